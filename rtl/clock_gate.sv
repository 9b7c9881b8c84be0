// ------------------------------------------------------------------------------------------------------------
// clock_gate.sv   Latch clock gate
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic clk_gated
);

  logic open;

  // transparent while the clock is low, so the enable can only change between pulses
  always_latch begin
    if (!rst_n)    open = 1'b0;
    else if (!clk) open = enable;
  end

  assign clk_gated = clk && open;

endmodule
