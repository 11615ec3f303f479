* a two-input NAND whose sizes make the hand calculations of the Elmore tests short
.subckt NAND2 A B Y VDD VSS VNW VSUB
X0 Y A n1 VSUB sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u pre_layout=0
X1 VSS B n1 VSUB sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.13u pre_layout=0
X2 Y A VDD VNW sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u pre_layout=0
X3 VDD B Y VNW sg13_lv_pmos ad=1p pd=2u as=1p ps=2u
+ w=1u l=0.13u pre_layout=0
Cw0 Y n1 1f
Cw1 n1 VSS 2f
.ends NAND2
