* INV_X4: written by make cdl (laneslice.cdl) from INV_X4.json
.SUBCKT INV_X4 A Y VDD VSS VNW VSUB
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VSUB:B
MN0 Y A VSS VSUB sg13_lv_nmos w=0.855u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.855u l=0.13u ng=1 m=1
MN2 Y A VSS VSUB sg13_lv_nmos w=0.855u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=1.49u l=0.13u ng=1 m=1
MP1 Y A VDD VNW sg13_lv_pmos w=1.49u l=0.13u ng=1 m=1
MP2 Y A VDD VNW sg13_lv_pmos w=1.49u l=0.13u ng=1 m=1
.ENDS
