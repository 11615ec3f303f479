// NAND3: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module NAND3 (Y, A, B, C);
  output Y;
  input A;
  input B;
  input C;
  assign Y = ~(A & B & C);
  specify
    (A => Y) = (0.175, 0.183);
    (B => Y) = (0.180, 0.189);
    (C => Y) = (0.185, 0.191);
  endspecify
endmodule
`endcelldefine
