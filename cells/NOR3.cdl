* NOR3: written by make cdl (laneslice.cdl) from NOR3.json
.SUBCKT NOR3 A B C Y VDD VSS VNW VSUB
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B VNW:B VSUB:B
MN0 Y A VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN1 Y B VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 Y C VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP0 Y A p1 VNW sg13_lv_pmos w=1.095u l=0.13u ng=1 m=1
MP1 p1 B p2 VNW sg13_lv_pmos w=1.095u l=0.13u ng=1 m=1
MP2 p2 C VDD VNW sg13_lv_pmos w=1.095u l=0.13u ng=1 m=1
.ENDS
