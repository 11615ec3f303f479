TIE's output devices alone, from the kit's models without layout, each drain 20 mV from its rail
* tests/test_tie.py runs this deck in place of benches/tie_resistance.sp, beside the same corner.inc, as a second
* simulation of each output's resistance. The gates sit on the far rail, where the cell's diodes hold them.

.include corner.inc

vdd dd 0 {vdd}
vph ph 0 {vdd - 0.02}
xp ph 0 dd dd sg13_lv_pmos w=1.12u l=0.13u
vnl nl 0 0.02
xn nl dd 0 0 sg13_lv_nmos w=0.74u l=0.13u

.control
set num_threads=1
op
let l_hi_ohm = 0.02 / abs(i(vph))
let l_lo_ohm = 0.02 / abs(i(vnl))
echo laneslice-figures begin
print l_hi_ohm l_lo_ohm
echo laneslice-figures end
quit
.endc
.end
