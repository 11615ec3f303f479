laneslice unit resistance bench with ideal resistors in place of the devices
* runs through laneslice.elmore's bench runner and measurement like benches/unit_resistance.sp

.include corner.inc

rn yn 0 2k
cn yn 0 {cload}

vdd dd 0 {vdd}
rp yp dd 5k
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
