TIE output resistance: a DC current forced into each output, and the voltage that it moves
* python -m laneslice.tie_datasheet runs this deck beside a corner.inc of its own, which selects the corner's
* models, includes the extracted netlist of TIE and sets .temp and the parameter vdd. The current leaves L_HI and
* enters L_LO, so that each output moves away from its rail, and each figure is the change of the output's voltage
* between the two operating points over the current, so an offset at rest cancels out. The supply's current at
* rest gives the leakage, a second simulation beside the characteriser's.

.include corner.inc
.param itest=10u

* supplies, with the bodies on their rails
vdd dd 0 {vdd}
xtie hi lo dd 0 dd 0 TIE

* test currents, off at the first operating point
ihi hi 0 0
ilo 0 lo 0

.control
set num_threads=1
op
set rest = $curplot
alter ihi dc=10u
alter ilo dc=10u
op
let l_hi_ohm = ({$rest}.v(hi) - v(hi)) / 10u
let l_lo_ohm = (v(lo) - {$rest}.v(lo)) / 10u
let leakage_pw = -{$rest}.i(vdd) * {$rest}.v(dd) * 1e12
echo laneslice-figures begin
print l_hi_ohm l_lo_ohm leakage_pw
echo laneslice-figures end
quit
.endc
.end
