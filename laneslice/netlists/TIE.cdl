* TIE: L_HI and L_LO, each driven through a device whose gate a diode-connected device holds, so that no gate is
* on a supply. The device order of each kind is its strip's order, and the two strips share their gate columns.
.SUBCKT TIE L_HI L_LO VDD VSS VNW VSUB
*.PININFO L_HI:O L_LO:O VDD:B VSS:B VNW:B VSUB:B
MN0 hold_hi hold_hi VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN1 L_LO hold_lo VSS VSUB sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 L_HI hold_hi VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 hold_lo hold_lo VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ENDS
