// AOI21: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module AOI21 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;
  assign Y = ~((A1 & A2) | B1);
  specify
    (A1 => Y) = (0.192, 0.159);
    (A2 => Y) = (0.199, 0.162);
    (B1 => Y) = (0.204, 0.186);
  endspecify
endmodule
`endcelldefine
