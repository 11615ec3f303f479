// INV_X4: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module INV_X4 (Y, A);
  output Y;
  input A;
  assign Y = ~A;
  specify
    (A => Y) = (0.062, 0.062);
  endspecify
endmodule
`endcelldefine
