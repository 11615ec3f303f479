laneslice unit resistance: one device of each type moves a large load through half the supply
* laneslice.elmore runs this deck beside a corner.inc of its own, which selects the corner's models and sets
* .temp and the parameters vdd, width and cload. Each device starts with its gate fully on and its load at the
* far rail, and R = t50 / (0.69 cload) is the equivalent resistance of the Elmore estimate.

.include corner.inc

* NMOS discharges its load from vdd
vgn gn 0 {vdd}
xn yn gn 0 0 sg13_lv_nmos w={width} l=0.13u pre_layout=0
cn yn 0 {cload}

* PMOS charges its load from 0
vdd dd 0 {vdd}
xp yp 0 dd dd sg13_lv_pmos w={width} l=0.13u pre_layout=0
cp yp 0 {cload}

.ic v(yn)={vdd} v(yp)=0
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 2p uic
wrdata unit.txt v(yn) v(yp)
echo laneslice: unit done
quit
.endc
.end
