* a two-stage buffer whose sizes make the hand calculation of the Elmore tests short, with its inner net spelled
* x_n as signoff extract writes it
.subckt BUF A X VDD VSS VNW VSUB
X0 x_n A VSS VSUB sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u pre_layout=0
X1 x_n A VDD VNW sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=0.13u pre_layout=0
X2 X x_n VSS VSUB sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.13u pre_layout=0
X3 X x_n VDD VNW sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.13u pre_layout=0
.ends BUF
