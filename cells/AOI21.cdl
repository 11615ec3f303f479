* AOI21: written by make cdl (laneslice.cdl) from AOI21.json
.SUBCKT AOI21 A1 A2 B1 Y VDD VSS VNW VSUB
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B VNW:B VSUB:B
MN0 VSS A2 n1 VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN1 Y A1 n1 VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN2 Y B1 VSS VSUB sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
MP0 Y A2 p1 VNW sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP1 Y A1 p1 VNW sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
MP2 p1 B1 VDD VNW sg13_lv_pmos w=1.13u l=0.13u ng=1 m=1
.ENDS
