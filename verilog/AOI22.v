// AOI22: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module AOI22 (Y, A1, A2, B1, B2);
  output Y;
  input A1;
  input A2;
  input B1;
  input B2;
  assign Y = ~((A1 & A2) | (B1 & B2));
  specify
    (A1 => Y) = (0.200, 0.181);
    (A2 => Y) = (0.206, 0.185);
    (B1 => Y) = (0.212, 0.196);
    (B2 => Y) = (0.218, 0.199);
  endspecify
endmodule
`endcelldefine
