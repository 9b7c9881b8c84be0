// ------------------------------------------------------------------------------------------------------------
// clock_control.sv   Update-clock gate, bias qualification and standby handshake
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module clock_control (
  input  logic clk_upd,
  input  logic rst_n,
  input  logic bias_ready,
  input  logic standby,
  input  logic frozen,
  output logic clk_gated,
  output logic standby_sync,
  output logic acknowledge,
  output logic tails_on
);

  // ----------------------------------------------------------------------------------------------------------
  // Bias qualification
  // ----------------------------------------------------------------------------------------------------------

  // bias_ready clears both flops at once and sets them over two clean edges, so the gate shuts as soon as
  // the bias drops and opens only on a divider that has run two updates with its bias up
  logic       bias_clear_n;
  logic [1:0] bias_sync;

  assign bias_clear_n = rst_n && bias_ready;

  always_ff @(posedge clk_upd or negedge bias_clear_n) begin
    if (!bias_clear_n) bias_sync <= 2'b00;
    else               bias_sync <= {bias_sync[0], 1'b1};
  end

  // ----------------------------------------------------------------------------------------------------------
  // Standby handshake
  // ----------------------------------------------------------------------------------------------------------

  logic [1:0] standby_meta;
  logic       enable;

  always_ff @(posedge clk_upd or negedge rst_n) begin
    if (!rst_n) standby_meta <= 2'b00;
    else        standby_meta <= {standby_meta[0], standby};
  end

  assign standby_sync = standby_meta[1];

  // acknowledged once the sequencer holds its codes, or at once while the gate keeps it stopped
  always_ff @(posedge clk_upd or negedge rst_n) begin
    if (!rst_n)                   acknowledge <= 1'b0;
    else if (!standby_sync)       acknowledge <= 1'b0;
    else if (frozen || !enable)   acknowledge <= 1'b1;
  end

  // the tails restart on the pin alone, since the divider gives no edge until they do
  assign tails_on = !(standby && acknowledge);

  // ----------------------------------------------------------------------------------------------------------
  // Gate
  // ----------------------------------------------------------------------------------------------------------

  assign enable = bias_sync[1] && !acknowledge;

  clock_gate gate (
    .clk       (clk_upd),
    .rst_n     (rst_n),
    .enable    (enable),
    .clk_gated (clk_gated)
  );

endmodule
