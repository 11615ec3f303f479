Characterisation
================

The Liberty views come from our own ngspice runs on the netlist that
``signoff extract`` writes for each cell (``build/extracted/CELL.spice``), the
same netlist that sign-off simulates again. ``make char`` runs
``python -m laneslice.char``, which starts one ngspice session per corner, the
corners side by side, each in its own run folder under ``build/char/CORNER``
with one thread and a fixed seed. The session's control block sources each
cell's circuit once, so the kit's models are parsed once per cell, and then
loops over every arc, side state, input transition and load by altering the
input sources and the load capacitor before each transient. Progress is printed
per cell and corner.

Conditions
----------

=============  ==============================================================
item           choice
=============  ==============================================================
corners        tt (``mos_tt``, 1.20 V, 25 C) and ss (``mos_ss``, 1.08 V,
               125 C), read from the locked limits file
body nets      VNW and VSUB biased as ``[library] bias`` of the sign-off
               configuration says (VNW at vdd, VSUB at 0)
grid           the kit's 7 x 7 index, 18.6 ps to 2.5074 ns input transition
               and 1 fF to 300 fF load, with points added where a table bends
thresholds     delay at 50 %, transition 20 to 80 %, slew derate 1.0
driver         straight ramp, 0 to 100 % in transition / 0.6
solver         gear, reltol 1e-4, longest step 1/200 of the window
=============  ==============================================================

Runs and measurements
---------------------

Each run turns one input over once, with the other inputs in one side state,
and starts from the DC operating point of the input state before the edge, as
if the input had been held there; a grid point of an arc takes two runs, one
for each output edge. The held input is the usual case in a block and the
slowest one: the inner nodes of a stack (NOR3's pull-up nodes between C, B and
A, AOI22's node between its input pairs) sit where leakage has taken them, and
a rising output must charge them before it moves. A window of the ramp plus
1 ns plus 30 ns/pF of load follows the input edge, and the output must be
within 1 % of its rail at the end of the window. A run whose output has not
crossed a threshold or settled by then runs again in a session of its own with
the settling time (1 ns plus 30 ns/pF) doubled, and then quadrupled, with a
longest step no longer than in the usual window. The PMOS three-stack of NOR3
needs this at ss, where 121 of its runs, rising outputs at loads of 52 fF and
more, settle only in the doubled window. Every other cell settles in the usual
one, so its tables come from a single session. A run
that does not converge, or an output that has not settled in the quadrupled
window, stops the build with the cell, arc, side state, input edge, input
transition and load.

* Delay runs from the input's 50 % point to the output's last 50 % crossing in
  the window, and the transition between the last 20 % and 80 % crossings.
* Internal energy of an output edge is the mean of the energy that the supply
  ports give (VDD and VNW) and the energy that the ground ports (VSS and VSUB)
  take back at vdd, less half of C V\ :sup:`2` of the load, each current taken
  less its standing value at the end of the window. A rise and a fall then
  each carry their own short-circuit and internal charge, and their sum is the
  energy of the cycle beyond the load's C V\ :sup:`2`. VNW is counted with the
  supplies, because the PMOS drain junctions charge through it.
* Leakage is the power at rest in every input state, from the supply and body
  ports and from each input that is held high, since a high input feeds the
  cell's gate leakage. ``cell_leakage_power`` is the mean over the states.
* Input capacitance is charge over swing of the input source, at the fastest
  input transition and lightest load, for the rising and the falling input.

Where an arc has several side states, each delay and transition table keeps
the slowest entry and each energy table the mean over the states, because a
table without ``when`` stands for every state and the states' energies differ
by up to a quarter in AOI22. A side state gets a timing group of its own with
``when`` only where its delay or transition lies further than the arc
tolerance (5 % or 2 ps) from the slowest.

The first round also runs the midpoints along the edges of the grid. Where a
midpoint's delay or transition lies further than the arc tolerance from the
straight line between its neighbours, that input transition or load joins the
grid, at most three per axis, and a second round fills the new rows and
columns. The added points are the union over the corners, so both files share
one grid. For INV_X1 the probes added 57.6 ps and 12.2 fF, which gives an
8 x 8 grid.

Views
-----

``liberty.py`` builds each library as liberty-parser groups, writes it, reads
it back and compares every attribute and table with what was written. The
header and the library's ``comment`` state that the figures hold only with VNW
at VDD and VSUB at VSS. Signal pins name VDD and VSS as their related power and
ground pins and VNW and VSUB as their bias pins (``pg_type`` nwell and pwell).
TAP is in the library as a physical cell with area and pg pins only.

``python -m laneslice.char.verilog`` writes one module per cell from the tt
library. Its ``assign`` comes from the Liberty function, and its specify block
gives ``cell_rise`` and ``cell_fall`` at 96.6 ps input transition and 23.4 fF
load, the kit comparison point, which must be a grid point.

Accuracy of the solver settings
-------------------------------

The production settings were compared with a run at reltol 1e-5 and a longest
step of 2 ps (``python -m laneslice.char --accuracy fine INV_X1``, 36.6 s on
two cores), by ``python -m laneslice.char.compare`` over the shared grid, on
2026-12-21, for INV_X1 as the gate assembly draws it, against the production
run of ``make char`` of the same day.

================  ==========  ==========
INV_X1 table      tt          ss
================  ==========  ==========
cell_rise         0.10 %      0.11 %
cell_fall         0.14 %      0.16 %
rise_transition   0.55 %      0.46 %
fall_transition   0.55 %      0.71 %
rise_power        3.81 %      3.19 %
fall_power        8.18 %      6.91 %
================  ==========  ==========

The energies differ most because each is a small difference of the supply
and ground energies at heavy loads. The sign-off bound on energy is a factor
of 1.35, and the one on delay and transition 5 % or 2 ps. On 2026-12-19 an
earlier setting (longest step 1/400 of the window and at most 20 ps, windows of 1.5 ns plus
60 ns/pF) kept the energies within 3.2 % but took 1.8 times as long.

Checks
------

``tests/test_char.py`` drives every measurement with synthetic waveforms,
including crossings just inside and just past each threshold, an output that
never completes its edge, side states in both orders, and broken ngspice
output. It checks that a run turns its input over once from the held level, in
both directions, that each grid point runs with each input edge, and that a
missing or a second output edge of a point fails. It also runs a real session on an ideal RC of 10 kohm and 10 fF, whose
50 % delay must be 0.693 RC within 1 % for a 1 ps ramp, and whose shift under a
1 ns ramp must match the closed-form ramp response within 1 %. Two slower
RCs check the longer windows: one of 0.3 ns settles in the doubled window, and
one of 1 ns, which needs 4.6 ns to settle, stops the build after the
quadrupled one. A cell whose output never switches must stop the build with
its name, arc and grid point.

Sign-off then simulates the Liberty files again (checks ``liberty``, ``arcs``
and ``logic``). In ``signoff run signoff/laneslice.toml -j 4`` (signoff 1.6c)
on 2026-12-21, on the nine logic cells, the 260 delay and transition entries
that it drew in one side state lay within 0.5 % (delay) and 1.1 %
(transition) of its own ngspice runs, the worst NAND4 A to Y rising at tt,
174 ps and 300 fF (table 1581 ps, ngspice 1589 ps, transition 2156 against
2179 ps). The 48 entries of merged side states lay within 0.5 % of the span
that it gives over the states. Capacitance lay within 2.1 % of the top of its
span of charge over swing (the input that switches the output), the rise plus
fall energy within 12.0 % (OAI21 at ss), and leakage agreed to the printed
digits.

``tests/test_held_input.py`` simulates NOR3 C and AOI22 B1 to Y rising at
1 fF, at tt and ss, from the operating point of the input state before the
edge, with ngspice's own ``.meas`` on the extracted netlist, and holds each
delay and transition to the table entry of that side state within the arc
tolerance.

Run time
--------

Characterising the nine logic cells at both corners, both rounds, took 550.5 s
of wall time and 780.0 s of ngspice CPU time on two cores (``taskset -c 0,1``,
``make char`` in a working copy on 2026-12-21): 11,979 transients and
operating points, 0.065 s of CPU each. Of them, 112 runs of NOR3 at ss ran
again in the doubled window in the first round and 9 in the second.
