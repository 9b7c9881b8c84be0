// ------------------------------------------------------------------------------------------------------------
// tracker.sv   Position register, lock detection and hitless code stage
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module tracker #(
  parameter int PRESET = 240
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        step_up,
  input  logic        step_down,
  input  logic [3:0]  threshold_relock,
  input  logic [3:0]  threshold_track,
  input  logic [3:0]  run_lol,
  output logic [3:0]  threshold,
  output logic [8:0]  position,
  output logic        lock,
  output logic        lol,
  output logic        oor,
  output logic [2:0]  sel_e,
  output logic [2:0]  sel_o,
  output logic [31:0] wo
);

  // ----------------------------------------------------------------------------------------------------------
  // Reset codes
  // ----------------------------------------------------------------------------------------------------------

  // a preset past the line is held at its end, never wrapped
  localparam int POSITION_LAST  = 479;
  localparam int START          = (PRESET > POSITION_LAST) ? POSITION_LAST : ((PRESET < 0) ? 0 : PRESET);
  localparam int START_INTERVAL = START / 32;
  localparam int START_FINE     = START % 32;
  localparam int START_UNITS    = (START_INTERVAL % 2 == 1) ? 32 - START_FINE : START_FINE;

  localparam logic [2:0]  START_SEL_E = 3'((START_INTERVAL + 1) / 2);
  localparam logic [2:0]  START_SEL_O = 3'(START_INTERVAL / 2);
  localparam logic [31:0] START_WO    = 32'((64'd1 << START_UNITS) - 64'd1);

  // ----------------------------------------------------------------------------------------------------------
  // Threshold in force
  // ----------------------------------------------------------------------------------------------------------

  // A threshold under 2 is raised to 2, since a step on consecutive updates would outrun the code stage.
  logic [3:0] threshold_wanted;

  assign threshold_wanted = lock ? threshold_track : threshold_relock;
  assign threshold        = (threshold_wanted < 4'd2) ? 4'd2 : threshold_wanted;

  // ----------------------------------------------------------------------------------------------------------
  // Position
  // ----------------------------------------------------------------------------------------------------------

  logic at_last;
  logic at_first;

  assign at_last  = (position == 9'(POSITION_LAST));
  assign at_first = (position == 9'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= 9'(START);
      oor      <= 1'b0;
    end else if (step_up) begin
      if (at_last) oor <= 1'b1;
      else         position <= position + 9'd1;
    end else if (step_down) begin
      if (at_first) oor <= 1'b1;
      else          position <= position - 9'd1;
    end
  end

  // ----------------------------------------------------------------------------------------------------------
  // Lock and loss of lock
  // ----------------------------------------------------------------------------------------------------------

  // A blocked step at either end still counts as a step in its direction.
  logic       stepped;
  logic       last_valid;
  logic       last_up;
  logic       reversal;
  logic [4:0] run;
  logic [4:0] run_next;

  assign stepped  = step_up || step_down;
  assign reversal = stepped && last_valid && (step_up != last_up);
  assign run_next = run + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_valid <= 1'b0;
      last_up    <= 1'b0;
      lock       <= 1'b0;
      lol        <= 1'b0;
      run        <= '0;
    end else if (stepped) begin
      last_valid <= 1'b1;
      last_up    <= step_up;
      if (reversal) begin
        lock <= 1'b1;
        run  <= 5'd1;
      end else if (lock) begin
        if (run_next >= {1'b0, run_lol}) begin
          lock <= 1'b0;
          lol  <= 1'b1;
          run  <= '0;
        end else begin
          run  <= run_next;
        end
      end
    end
  end

  // ----------------------------------------------------------------------------------------------------------
  // Code stage
  // ----------------------------------------------------------------------------------------------------------

  // A select changes only on an update that holds the weights while its side carries no unit. A step that
  // fills a side therefore takes its select first and its weights one update later. A step that empties
  // a side moves the weights first and the select follows. The stage assumes at most one step in two
  // updates, which the threshold floor guarantees.
  logic [2:0]  target_sel_e;
  logic [2:0]  target_sel_o;
  logic [31:0] target_wo;
  logic        even_empty;
  logic        odd_empty;
  logic        move_e;
  logic        move_o;

  position_map map (
    .position (position),
    .sel_e    (target_sel_e),
    .sel_o    (target_sel_o),
    .wo       (target_wo)
  );

  // thermometer ends give the empty sides
  assign even_empty = wo[31];
  assign odd_empty  = !wo[0];
  assign move_e     = (sel_e != target_sel_e) && even_empty;
  assign move_o     = (sel_o != target_sel_o) && odd_empty;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_e <= START_SEL_E;
      sel_o <= START_SEL_O;
      wo    <= START_WO;
    end else if (move_e || move_o) begin
      if (move_e) sel_e <= target_sel_e;
      if (move_o) sel_o <= target_sel_o;
    end else begin
      wo <= target_wo;
    end
  end

endmodule
