// OAI21: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module OAI21 (Y, A1, A2, B1);
  output Y;
  input A1;
  input A2;
  input B1;
  assign Y = ~((A1 | A2) & B1);
  specify
    (A1 => Y) = (0.170, 0.143);
    (A2 => Y) = (0.173, 0.149);
    (B1 => Y) = (0.179, 0.153);
  endspecify
endmodule
`endcelldefine
