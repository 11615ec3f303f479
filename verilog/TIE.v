// TIE: written by python -m laneslice.char.verilog from laneslice_tt.lib.
`timescale 1ns/1ps
`celldefine
module TIE (L_HI, L_LO);
  output L_HI;
  output L_LO;
  assign L_HI = 1'b1;
  assign L_LO = 1'b0;
endmodule
`endcelldefine
