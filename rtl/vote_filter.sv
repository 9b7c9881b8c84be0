// ------------------------------------------------------------------------------------------------------------
// vote_filter.sv   Vote accumulator with programmable step threshold
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module vote_filter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       late,
  input  logic [3:0] threshold,
  output logic       step_up,
  output logic       step_down
);

  logic signed [5:0] count;
  logic signed [5:0] count_next;
  logic        [3:0] threshold_last;
  logic              threshold_changed;

  // late votes down, early votes up
  assign count_next        = late ? count - 6'sd1 : count + 6'sd1;
  assign threshold_changed = (threshold != threshold_last);

  // steps are combinational so that the position moves on the same update
  assign step_up   = enable && !threshold_changed && (count_next >=  $signed({2'b00, threshold}));
  assign step_down = enable && !threshold_changed && (count_next <= -$signed({2'b00, threshold}));

  // count, cleared on a step, a new threshold or while disabled
  // The vote taken on the update where the threshold changes is dropped, so a count made under the old
  // threshold never carries over.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count          <= '0;
      threshold_last <= '0;
    end else begin
      threshold_last <= threshold;
      if (!enable || threshold_changed || step_up || step_down)
        count <= '0;
      else
        count <= count_next;
    end
  end

endmodule
