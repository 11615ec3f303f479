// BUF_X2: written by python -m laneslice.char.verilog from laneslice_tt.lib.
// Path delays are cell_rise and cell_fall at 0.0966 ns input transition and 0.0234 pF load.
`timescale 1ns/1ps
`celldefine
module BUF_X2 (X, A);
  output X;
  input A;
  assign X = A;
  specify
    (A => X) = (0.107, 0.105);
  endspecify
endmodule
`endcelldefine
