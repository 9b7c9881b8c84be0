// ------------------------------------------------------------------------------------------------------------
// test_loop_wrapper.sv   Co-simulation wrapper starts tracking from its preset
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

// One wrapper with the loop's update clock at a given phase against reset. The wrapper's host clock runs from
// reset, so how soon its load reaches the update side depends on where the update edges fall; the load must
// still arrive before the divider clear ends, or the sequencer jumps to the search's first boundary.
module wrapper_case #(
  parameter int PHASE = 0
) (
  output int failed
);

  localparam int PERIOD = 8000;
  localparam int PRESET = 301;
  localparam int START  = 2 + 2 + 3;   // gate, the loop's bias wait and the divider clear, in updates

  logic        clk_upd    = 1'b0;
  logic        rst_n;
  logic        dec        = 1'b0;
  logic        bias_ready = 1'b0;
  logic [19:0] loop_out;
  logic [31:0] loop_wo;
  int          updates    = 0;
  int          clears     = 0;
  int          first_move = -1;
  int          tracking   = -1;
  int          left_start = 0;

  cuydel_loop #(
    .PRESET   (PRESET),
    .BIASWAIT (2)
  ) dut (
    .loop_in  ({clk_upd, rst_n, dec, bias_ready}),
    .loop_out (loop_out),
    .loop_wo  (loop_wo)
  );

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failed++;
      $display("FAIL phase %0d ps, %0t ps: %s", PHASE, $time, what);
    end
  endtask

  // the divider runs once the bias is up, its first edge PHASE after it
  initial begin
    failed = 0;
    wait (bias_ready);
    #(PHASE);
    forever #(PERIOD / 2) clk_upd = !clk_upd;
  end

  // decisions: late above the preset, early below it
  always @(negedge clk_upd) begin
    updates++;
    dec = (loop_out[10:2] > 9'(PRESET));
    if (loop_out[10:2] != 9'(PRESET) && first_move < 0) first_move = updates;
    if (dut.state == 4'd5 && tracking < 0) tracking = updates;
    if (dut.state != 4'd0 && dut.state != 4'd1 && dut.state != 4'd5) left_start++;
  end

  always @(posedge loop_out[1]) clears++;

  // the limit-cycle monitor closes only after LOCK, and only once the position has reversed twice
  int changes_locked = 0;
  logic [8:0] last_position;
  always @(posedge clk_upd) begin
    if (loop_out[18] && loop_out[10:2] != last_position) changes_locked++;
    last_position = loop_out[10:2];
  end
  always @(posedge loop_out[19]) check(changes_locked >= 3, $sformatf("cycle_done after %0d changes in lock", changes_locked));

  // reset falls from unknown, as an asynchronous reset needs an edge
  initial begin
    rst_n = 1'b0;
    #1;
    check(loop_out[10:2] == 9'(PRESET) && !$isunknown(loop_wo), "codes at the preset in reset");
    check(loop_out[0] == 1'b1, "tails off in reset");
    #(3 * PERIOD - 1) rst_n = 1'b1;
    #(2 * PERIOD) bias_ready = 1'b1;
    #(60 * PERIOD);
    check(left_start == 0, $sformatf("%0d updates outside bias wait, clear and tracking", left_start));
    check(clears == 1, $sformatf("%0d divider clears", clears));
    check(tracking > 0 && tracking <= START + 1, $sformatf("tracking from update %0d", tracking));
    check(first_move > 0 && first_move < 20, $sformatf("first move at update %0d", first_move));
    check(loop_out[18], "no lock about the preset");
    check(loop_out[19], "no whole limit cycle seen");
    check(dut.host_done, "host clock still running");
    check(loop_out[10:2] >= 9'(PRESET - 2) && loop_out[10:2] <= 9'(PRESET + 2), "lock away from the preset");
  end

endmodule

// Run with `vvp -N`, so that the $stop taken on a failure gives a non-zero exit code.
module test_loop_wrapper;

  localparam int PHASES = 32;

  int failed [PHASES];

  // the update clock's first edge at every quarter nanosecond of its 8 ns period, on the host clock's edges too
  for (genvar i = 0; i < PHASES; i++) begin : phase
    wrapper_case #(.PHASE(250 * i)) case_at (.failed(failed[i]));
  end

  initial begin
    int total;
    #(70 * 8000);
    total = 0;
    foreach (failed[i]) total += failed[i];
    $display("wrapper: %0d phases, %0d failed checks", PHASES, total);
    if (total != 0) $stop(0);
    $finish(0);
  end

endmodule
