* BUF_X2: written by make cdl (laneslice.cdl) from BUF_X2.json
.SUBCKT BUF_X2 A X VDD VSS VNW VSUB
*.PININFO A:I X:O VDD:B VSS:B VNW:B VSUB:B
MN0 X_n A VSS VSUB sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
MP0 X_n A VDD VNW sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
MN1 X X_n VSS VSUB sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP1 X X_n VDD VNW sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
.ENDS
