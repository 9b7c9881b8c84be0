// ------------------------------------------------------------------------------------------------------------
// cuydel_loop.sv   Tracking loop logic for ngspice co-simulation
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

// Each side of the top is a vector, so that both co-simulators see the same bit order. The co-simulation
// shim carries at most 32 bits a port, so the weights go out on a port of their own.
module cuydel_loop #(
  parameter int PRESET    = 240,
  parameter int TH_RELOCK = 2,
  parameter int TH_TRACK  = 4,
  parameter int RUN_LOL   = 8
) (
  input  logic [2:0]  loop_in,    // clk_upd rst_n dec
  output logic [16:0] loop_out,   // lock oor sel_e sel_o position
  output logic [31:0] loop_wo     // wo
);

  logic        clk_upd;
  logic        rst_n;
  logic        dec;
  logic        late;
  logic        late_valid;
  logic        step_up;
  logic        step_down;
  logic [3:0]  threshold;
  logic [8:0]  position;
  logic        lock;
  logic        lol;
  logic        oor;
  logic [2:0]  sel_e;
  logic [2:0]  sel_o;
  logic [31:0] wo;

  assign {clk_upd, rst_n, dec} = loop_in;
  assign loop_out              = {lock, oor, sel_e, sel_o, position};
  assign loop_wo               = wo;

  // decision register
  // A decision taken on update n moves the position on n+1 and the codes on n+2, so the decision of update
  // n+3 is the first to see it (latency 3). A step that fills a side takes one update more, select first.
  always_ff @(posedge clk_upd or negedge rst_n) begin
    if (!rst_n) begin
      late       <= 1'b0;
      late_valid <= 1'b0;
    end else begin
      late       <= dec;
      late_valid <= 1'b1;
    end
  end

  vote_filter filter (
    .clk        (clk_upd),
    .rst_n      (rst_n),
    .vote_valid (late_valid),
    .late       (late),
    .threshold  (threshold),
    .step_up    (step_up),
    .step_down  (step_down)
  );

  tracker #(
    .PRESET (PRESET)
  ) track (
    .clk              (clk_upd),
    .rst_n            (rst_n),
    .step_up          (step_up),
    .step_down        (step_down),
    .threshold_relock (4'(TH_RELOCK)),
    .threshold_track  (4'(TH_TRACK)),
    .run_lol          (4'(RUN_LOL)),
    .threshold        (threshold),
    .position         (position),
    .lock             (lock),
    .lol              (lol),
    .oor              (oor),
    .sel_e            (sel_e),
    .sel_o            (sel_o),
    .wo               (wo)
  );

endmodule
