// ------------------------------------------------------------------------------------------------------------
// cuydel_logic.sv   Deskew loop logic, synthesisable top
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module cuydel_logic #(
  parameter int BIASWAIT       = 125,
  parameter int RESET_POSITION = 64,
  parameter int ALIVE_CYCLES   = 8
) (
  input  logic        clk_upd,
  input  logic        rst_n,
  input  logic        dec,
  input  logic        bias_ready,
  input  logic        standby,
  input  logic        host_clk,
  input  logic        host_write,
  input  logic [3:0]  host_address,
  input  logic [15:0] host_wdata,
  output logic [15:0] host_rdata,
  output logic        lock,
  output logic        oor,
  output logic [2:0]  sel_e,
  output logic [2:0]  sel_o,
  output logic [31:0] wo,
  output logic [8:0]  position,
  output logic [3:0]  state,
  output logic        div_rst,
  output logic        tails_on
);

  logic       clk;
  logic       standby_sync;
  logic       acknowledge;
  logic       frozen;
  logic       late;
  logic       step_up;
  logic       step_down;
  logic       filter_enable;
  logic [3:0] threshold;
  logic       jump;
  logic       codes_ready;
  logic       lol;
  logic [1:0] guard;
  logic [8:0] preset;
  logic [3:0] threshold_track;
  logic [3:0] threshold_relock;
  logic [3:0] run_lol;
  logic [7:0] wake_wait;
  logic [7:0] bias_wait;
  logic       load;
  logic       clear_flags;

  // ----------------------------------------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------------------------------------

  clock_control clocks (
    .clk_upd      (clk_upd),
    .rst_n        (rst_n),
    .bias_ready   (bias_ready),
    .standby      (standby),
    .frozen       (frozen),
    .clk_gated    (clk),
    .standby_sync (standby_sync),
    .acknowledge  (acknowledge),
    .tails_on     (tails_on)
  );

  // ----------------------------------------------------------------------------------------------------------
  // Decision and filter
  // ----------------------------------------------------------------------------------------------------------

  // A decision taken on update n moves the position on n+1 and the codes on n+2, so the decision of update
  // n+3 is the first to see it (latency 3). A step that fills a side takes one update more, select first.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) late <= 1'b0;
    else        late <= dec;
  end

  vote_filter filter (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (filter_enable),
    .late      (late),
    .threshold (threshold),
    .step_up   (step_up),
    .step_down (step_down)
  );

  // ----------------------------------------------------------------------------------------------------------
  // Sequencer and codes
  // ----------------------------------------------------------------------------------------------------------

  sequencer #(
    .RESET_POSITION (RESET_POSITION)
  ) sequence_control (
    .clk              (clk),
    .rst_n            (rst_n),
    .standby          (standby_sync),
    .late             (late),
    .step_up          (step_up),
    .step_down        (step_down),
    .codes_ready      (codes_ready),
    .guard            (guard),
    .threshold_track  (threshold_track),
    .threshold_relock (threshold_relock),
    .run_lol          (run_lol),
    .wake_wait        (wake_wait),
    .bias_wait        (bias_wait),
    .load             (load),
    .load_position    (preset),
    .clear_flags      (clear_flags),
    .state            (state),
    .position         (position),
    .jump             (jump),
    .threshold        (threshold),
    .filter_enable    (filter_enable),
    .lock             (lock),
    .lol              (lol),
    .oor              (oor),
    .frozen           (frozen),
    .div_rst          (div_rst)
  );

  code_stage #(
    .RESET_POSITION (RESET_POSITION)
  ) codes (
    .clk      (clk),
    .rst_n    (rst_n),
    .position (position),
    .jump     (jump),
    .sel_e    (sel_e),
    .sel_o    (sel_o),
    .wo       (wo),
    .ready    (codes_ready)
  );

  // ----------------------------------------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------------------------------------

  registers #(
    .BIASWAIT     (BIASWAIT),
    .ALIVE_CYCLES (ALIVE_CYCLES)
  ) host (
    .host_clk         (host_clk),
    .rst_n            (rst_n),
    .host_write       (host_write),
    .host_address     (host_address),
    .host_wdata       (host_wdata),
    .host_rdata       (host_rdata),
    .clk              (clk),
    .position         (position),
    .state            (state),
    .lock             (lock),
    .oor              (oor),
    .lol              (lol),
    .guard            (guard),
    .preset           (preset),
    .threshold_track  (threshold_track),
    .threshold_relock (threshold_relock),
    .run_lol          (run_lol),
    .wake_wait        (wake_wait),
    .bias_wait        (bias_wait),
    .load             (load),
    .clear_flags      (clear_flags)
  );

endmodule
