// NOR3: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module NOR3 (Y, A, B, C);
  output Y;
  input A;
  input B;
  input C;
  assign Y = ~(A | B | C);
  specify
    (A => Y) = (0.273, 0.195);
    (B => Y) = (0.282, 0.201);
    (C => Y) = (0.286, 0.206);
  endspecify
endmodule
`endcelldefine
