INV_X1 alone at tt, driven and metered as in the kit comparison bench, with VDD and VNW read apart
* The test fills in the kit's models and the netlist of signoff extract.
.lib {models} mos_tt
.include {netlist}
.temp 25
.param vdd=1.2 tin=96.6p cload=23.4f
.csparam tin={tin}
.csparam vdd={vdd}
.csparam cload={cload}
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6

vsupply dd 0 {vdd}
vdd_inv_x1 dd inv_x1_vdd 0
vnw_inv_x1 dd inv_x1_vnw 0
vinv_x1_a inv_x1_a 0 pwl(0 0 1 0)
xinv_x1 inv_x1_a inv_x1_y inv_x1_vdd 0 inv_x1_vnw 0 INV_X1
cload_inv_x1 inv_x1_y 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_start = 20p
let t_stop = t_start + tin / 0.6
let t_end = t_stop + 2n + 5e4 * cload
echo split: ramp from $&t_start to $&t_stop s

* Y falling
alter @vinv_x1_a[pwl] = [ 0 0 $&t_start 0 $&t_stop $&vdd ]
tran 1p $&t_end 0 2p
wrdata fall.txt v(inv_x1_y) i(vdd_inv_x1) i(vnw_inv_x1)
destroy all

* Y rising
alter @vinv_x1_a[pwl] = [ 0 $&vdd $&t_start $&vdd $&t_stop 0 ]
tran 1p $&t_end 0 2p
wrdata rise.txt v(inv_x1_y) i(vdd_inv_x1) i(vnw_inv_x1)
echo split: done
.endc

.end
