// 8-bit equality comparator with enable, built from the laneslice cells only.
// Bits 0 to 6 are compared by an XNOR each, an AOI22 fed with both inputs and their complements. Bit 7 is compared
// by an XOR, an AOI21 whose product is a7 & b7 and whose third input is the NOR of a7 and b7 (a NOR3 with its spare
// input held low by the TIE cell). A NAND4 over bits 0 to 3 and a NAND3 over bits 4 to 6 go high when those bits
// differ, and a NOR3 of the two and the bit-7 XOR is the byte match. The enable is buffered by a BUF_X2. An OAI21
// with one OR input held low is the NAND2 of the match and the enable, and an INV_X4 drives eq.
module comparator (a, b, en, eq);
  input [7:0] a;
  input [7:0] b;
  input en;
  output eq;

  wire [6:0] a_n;
  wire [6:0] b_n;
  wire [6:0] same;
  wire tie_high;
  wire tie_low;
  wire neither7;
  wire differs7;
  wire low_differs;
  wire high_differs;
  wire match;
  wire en_buffered;
  wire eq_n;

  // constants
  TIE tie (.L_HI(tie_high), .L_LO(tie_low));

  // input complements
  INV_X1 inv_a0 (.A(a[0]), .Y(a_n[0]));
  INV_X1 inv_b0 (.A(b[0]), .Y(b_n[0]));
  INV_X1 inv_a1 (.A(a[1]), .Y(a_n[1]));
  INV_X1 inv_b1 (.A(b[1]), .Y(b_n[1]));
  INV_X1 inv_a2 (.A(a[2]), .Y(a_n[2]));
  INV_X1 inv_b2 (.A(b[2]), .Y(b_n[2]));
  INV_X1 inv_a3 (.A(a[3]), .Y(a_n[3]));
  INV_X1 inv_b3 (.A(b[3]), .Y(b_n[3]));
  INV_X1 inv_a4 (.A(a[4]), .Y(a_n[4]));
  INV_X1 inv_b4 (.A(b[4]), .Y(b_n[4]));
  INV_X1 inv_a5 (.A(a[5]), .Y(a_n[5]));
  INV_X1 inv_b5 (.A(b[5]), .Y(b_n[5]));
  INV_X1 inv_a6 (.A(a[6]), .Y(a_n[6]));
  INV_X1 inv_b6 (.A(b[6]), .Y(b_n[6]));

  // bit XNORs
  AOI22 xnor0 (.A1(a[0]), .A2(b_n[0]), .B1(a_n[0]), .B2(b[0]), .Y(same[0]));
  AOI22 xnor1 (.A1(a[1]), .A2(b_n[1]), .B1(a_n[1]), .B2(b[1]), .Y(same[1]));
  AOI22 xnor2 (.A1(a[2]), .A2(b_n[2]), .B1(a_n[2]), .B2(b[2]), .Y(same[2]));
  AOI22 xnor3 (.A1(a[3]), .A2(b_n[3]), .B1(a_n[3]), .B2(b[3]), .Y(same[3]));
  AOI22 xnor4 (.A1(a[4]), .A2(b_n[4]), .B1(a_n[4]), .B2(b[4]), .Y(same[4]));
  AOI22 xnor5 (.A1(a[5]), .A2(b_n[5]), .B1(a_n[5]), .B2(b[5]), .Y(same[5]));
  AOI22 xnor6 (.A1(a[6]), .A2(b_n[6]), .B1(a_n[6]), .B2(b[6]), .Y(same[6]));

  // bit 7 XOR
  NOR3 nor7 (.A(a[7]), .B(b[7]), .C(tie_low), .Y(neither7));
  AOI21 xor7 (.A1(a[7]), .A2(b[7]), .B1(neither7), .Y(differs7));

  // partial mismatches
  NAND4 nand_low (.A(same[0]), .B(same[1]), .C(same[2]), .D(same[3]), .Y(low_differs));
  NAND3 nand_high (.A(same[4]), .B(same[5]), .C(same[6]), .Y(high_differs));

  // byte match
  NOR3 nor_match (.A(low_differs), .B(high_differs), .C(differs7), .Y(match));

  // enable
  BUF_X2 buf_en (.A(en), .X(en_buffered));
  OAI21 nand_enable (.A1(match), .A2(tie_low), .B1(en_buffered), .Y(eq_n));
  INV_X4 inv_eq (.A(eq_n), .Y(eq));

endmodule
