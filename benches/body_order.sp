INV_X1 body supply order
* Each supply pin has a 0 V source of its own, so the current through VNW is
* seen apart from VDD's even where both pins hang on the same supply.
* Instances ending in 0 hold A low, those ending in 1 tie A to VDD.

* supplies
vsa sa 0 pwl(0 0 1u {vdd})
vbnw bnw 0 pwl(0 0 10u 0 11u {vdd})
vcsub csub 0 pwl(0 0 2u 0 3u {vdd/2} 6u {vdd/2} 7u {vdd})

* allowed order, VNW with VDD
vdd_a0 sa dd_a0 0
vnw_a0 sa nw_a0 0
vsub_a0 sub_a0 0 0
xa0 0 y_a0 dd_a0 0 nw_a0 sub_a0 INV_X1
vdd_a1 sa dd_a1 0
vnw_a1 sa nw_a1 0
vsub_a1 sub_a1 0 0
xa1 sa y_a1 dd_a1 0 nw_a1 sub_a1 INV_X1

* VNW held at 0 V for 10 us
vdd_b0 sa dd_b0 0
vnw_b0 bnw nw_b0 0
vsub_b0 sub_b0 0 0
xb0 0 y_b0 dd_b0 0 nw_b0 sub_b0 INV_X1
vdd_b1 sa dd_b1 0
vnw_b1 bnw nw_b1 0
vsub_b1 sub_b1 0 0
xb1 sa y_b1 dd_b1 0 nw_b1 sub_b1 INV_X1

* VSUB at vdd/2, then vdd
vdd_c0 sa dd_c0 0
vnw_c0 sa nw_c0 0
vsub_c0 csub sub_c0 0
xc0 0 y_c0 dd_c0 0 nw_c0 sub_c0 INV_X1
vdd_c1 sa dd_c1 0
vnw_c1 sa nw_c1 0
vsub_c1 csub sub_c1 0
xc1 sa y_c1 dd_c1 0 nw_c1 sub_c1 INV_X1

.tran 1n 16u 0 10n

* figures in uA
* Forward current leaves the cell at VNW and enters it at VSUB. Past about 1 V
* of forward bias the kit's junction current grows only linearly (IMAX), so the
* two forward figures show fully-on junctions, not what a real supply would give.
.meas tran allowed_well_ua max par('max(abs(i(vnw_a0)), abs(i(vnw_a1)))*1e6')
.meas tran late_vnw_forward_ua max par('max(-i(vnw_b0), -i(vnw_b1))*1e6')
.meas tran vsub_high_forward_ua max par('max(i(vsub_c0), i(vsub_c1))*1e6') from=7u to=16u

.end
