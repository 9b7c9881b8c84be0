// ------------------------------------------------------------------------------------------------------------
// code_stage.sv   Hitless mux selects and interpolator weights
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module code_stage #(
  parameter int RESET_POSITION = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [8:0]  position,
  input  logic        jump,
  output logic [2:0]  sel_e,
  output logic [2:0]  sel_o,
  output logic [31:0] wo,
  output logic        ready
);

  // ----------------------------------------------------------------------------------------------------------
  // Reset codes
  // ----------------------------------------------------------------------------------------------------------

  localparam int START          = (RESET_POSITION > 479) ? 479 : ((RESET_POSITION < 0) ? 0 : RESET_POSITION);
  localparam int START_INTERVAL = START / 32;
  localparam int START_FINE     = START % 32;
  localparam int START_UNITS    = (START_INTERVAL % 2 == 1) ? 32 - START_FINE : START_FINE;

  localparam logic [2:0]  START_SEL_E = 3'((START_INTERVAL + 1) / 2);
  localparam logic [2:0]  START_SEL_O = 3'(START_INTERVAL / 2);
  localparam logic [31:0] START_WO    = 32'((64'd1 << START_UNITS) - 64'd1);

  // ----------------------------------------------------------------------------------------------------------
  // Handover order
  // ----------------------------------------------------------------------------------------------------------

  // A select changes only on an update that holds the weights while its side carries no unit. A step that
  // fills a side therefore takes its select first and its weights one update later, and a step that empties
  // a side moves the weights first with the select following. A jump (a load, or the search's first
  // boundary) takes every code at once and is not hitless.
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

  // the next edge writes the weights, so a new position may be taken on it
  assign ready = !(move_e || move_o || jump);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_e <= START_SEL_E;
      sel_o <= START_SEL_O;
      wo    <= START_WO;
    end else if (jump) begin
      sel_e <= target_sel_e;
      sel_o <= target_sel_o;
      wo    <= target_wo;
    end else if (move_e || move_o) begin
      if (move_e) sel_e <= target_sel_e;
      if (move_o) sel_o <= target_sel_o;
    end else begin
      wo <= target_wo;
    end
  end

endmodule
