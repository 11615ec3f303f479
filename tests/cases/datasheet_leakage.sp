INV_X1 at rest at tt: the power of each input state, set beside the leakage of our Liberty
* The test fills in the kit's models and the netlist of signoff extract.
.lib {models} mos_tt
.include {netlist}
.temp 25

vvdd vdd 0 1.2
vvnw vnw 0 1.2
vvss vss 0 0
vvsub vsub 0 0
va a 0 0
x1 a y vdd vss vnw vsub INV_X1

.control
set num_threads=1
op
echo leakage: state !A
print i(vvdd) i(vvnw) i(va)
alter va dc = 1.2
op
echo leakage: state A
print i(vvdd) i(vvnw) i(va)
echo leakage: done
.endc

.end
