* NAND3: written by make cdl (laneslice.cdl) from NAND3.json
.SUBCKT NAND3 A B C Y VDD VSS VNW VSUB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VNW:B VSUB:B
MN0 Y A n1 VSUB sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MN1 n1 B n2 VSUB sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MN2 n2 C VSS VSUB sg13_lv_nmos w=0.81u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP1 Y B VDD VNW sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MP2 Y C VDD VNW sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
