// ------------------------------------------------------------------------------------------------------------
// position_map.sv   Position to mux selects and interpolator weights
// ------------------------------------------------------------------------------------------------------------

`timescale 1ps / 1ps

module position_map (
  input  logic [8:0]  position,
  output logic [2:0]  sel_e,
  output logic [2:0]  sel_o,
  output logic [31:0] wo
);

  logic [3:0] interval;
  logic [4:0] fine;
  logic [5:0] units_odd;

  assign interval = position[8:5];
  assign fine     = position[4:0];

  // weights reverse on odd intervals
  assign units_odd = interval[0] ? 6'd32 - {1'b0, fine} : {1'b0, fine};

  // taps 2*ceil(k/2) and 2*floor(k/2)+1
  assign sel_e = 3'((interval + 4'd1) >> 1);
  assign sel_o = interval[3:1];

  // thermometer, units below units_odd steer odd
  always_comb begin
    for (int i = 0; i < 32; i++)
      wo[i] = (6'(i) < units_odd);
  end

endmodule
