Activity and input order
========================

The charge that a cell draws depends on how often its nodes rise, and in a series stack that depends on the
order of the gates. ``laneslice/activity.py`` calculates it. For a gate output it uses the signal probability,
and for an inner node of a stack it uses the input vectors that charge and discharge the node. The cell table has
two keys that set the order of a cell: ``active`` keeps one input nearest the output, and ``order`` gives the
whole gate order (see the note "Gate planner").

Gate outputs
------------

A static node is 1 with the probability p1 that the truth table of its function gives for independent inputs, and
it rises in a cycle with probability p0 x p1. A chain or a tree of gates is worked gate by gate, each gate's inputs
taken as independent, as in "Power consumption, power reduction techniques (restructuring, input reordering,
glitches)" of "Section 5: CMOS Combinational Circuits". ``tests/test_activity.py`` reproduces the section's
figures:

===========================================================  ==========================
case                                                         0 to 1 probability
===========================================================  ==========================
two-input NOR, uniform inputs (Example 11)                   3/16
F = A B C D as a chain of AND2 (O1, O2, F)                   3/16, 7/64, 15/256
F = A B C D as a tree of AND2 (O1, O2, F)                    3/16, 3/16, 15/256
intermediate node, A (0.5) and B (0.2) in the first gate     0.09
intermediate node, B (0.2) and C (0.1) in the first gate     0.02 (0.0196 unrounded)
===========================================================  ==========================

Inner nodes of a stack
----------------------

An inner node of a stack is not static. It is read from the cell's plan (``build/plan/CELL.json``), whose devices
give each transistor's gate, drain and source. For every input vector, a node of the NMOS network is discharged
when devices that are on connect it to VSS, possibly through Y. It is charged when devices that are on connect it
to Y while Y is high, and otherwise it floats and keeps its level. A node of the PMOS network is the dual, charged
from VDD and discharged from a low Y.

Let r and c be the probabilities that one vector discharges or charges the node. With vectors independent from
cycle to cycle, the node is high in a share c / (r + c) of the cycles, and it rises when a charging vector finds
it low, so it rises with probability r c / (r + c) per cycle. A node that no vector drives (r + c = 0) never
changes and counts 0. For the NAND2 of row R21 of the plan's review:

============================  =====  =====  ===============
input of probability 0.5      r      c      r c / (r + c)
============================  =====  =====  ===============
A, nearest Y (B is 0.2)       0.2    0.4    0.133
B, nearest VSS (A is 0.2)     0.5    0.1    0.083
============================  =====  =====  ===============

The model also replays a given sequence of vectors at switch level and counts each node's rises, which is what the
ngspice runs below are compared with.

Which input belongs nearest the output
--------------------------------------

For a NAND2 with inputs x and y, x nearest Y gives r = p_y and c = p_x (1 - p_y), and x nearest VSS gives r = p_x
and c = p_y (1 - p_x). Both r + c equal p_x + p_y - p_x p_y, so the inner node rises less often with x nearest Y
exactly when p_x < p_y. The input that is more often high belongs nearest VSS, whatever the activity of either
input. In a PMOS stack, dually, the input that is more often low belongs nearest VDD. Both rules are tested.

The lecture's advice to put a busy input into the last gate is about a chain of gates, whose intermediate node is
a static gate output. In a stack the signal probability decides, not the activity. So ``active`` suits a NAND2
only when the active input is the one less often high, and it is wrong for the NAND2 of R21, where the busy input
(0.5) is high more often than the other (0.2). In the NAND4 study below the busy input is also the one least often
high, and there ``active`` suits the NAND4 as well.

Comparison with ngspice
-----------------------

``tests/test_activity.py`` drives the test cell ACT_NAND2 with one fixed-seed random sequence, once with the busy
input on A (nearest Y) and once on B (nearest VSS), and counts the rises of the inner node n1. The test file runs
in ``make check`` and takes about 6 s.

========================  ==================================================================================
item                      choice
========================  ==================================================================================
cell                      ACT_NAND2 of ``tests/cases/cells_cases.toml``: 0.94 um NMOS, 0.62 um PMOS
netlist                   ``build/extracted/ACT_NAND2.spice`` from ``signoff extract signoff/cases.toml``
corner                    tt (``mos_tt``, 1.2 V, 25 C), VNW at VDD and VSUB at 0 V, each on its own source
inputs                    0.5 and 0.2, independent, one vector a cycle, 600 cycles, numpy seed 2026
start                     DC operating point with both inputs high, so n1 starts low
edges                     straight ramps of 161 ps (96.6 ps from 20 to 80 %) at the start of each 2 ns cycle
load                      23.4 fF on Y
rise                      n1 passes 0.25 VDD after it was last below 0.15 VDD
bound                     3 standard deviations of the count, from renewal theory
solver                    gear, reltol 1e-4, longest step 50 ps, one thread
========================  ==================================================================================

An inner node that is charged through an NMOS from Y only reaches about VDD - Vth, and it moves when the gates
around it switch. In the waveforms of the run below, n1 ended a charging cycle between 0.83 and 0.92 V. Held
high it never sank below 0.40 V (the gate above it falling pulls it down), and held low it never rose above
0.19 V (it is lifted while the stack discharges Y). The band of 0.18 to 0.30 V lies between these, and the test
asserts on every run that the held levels stay outside it. The bound is that of a node whose low and high spells
are geometric with means 1/c and 1/r, so over n cycles the count has variance n s^2 / m^3, with m and s^2 the mean
and variance of one low spell and one high spell together. The test asserts that the swapped order's expectation
and a factor of 2 both lie outside the bound.

The figures below come from ``make activity`` on 2026-12-20, which runs the same comparison as the test.

.. include:: activity_figures.rst
   :end-before: .. the NAND4 study

The ngspice counts equal the switch-level replay in both orders, and both lie within the bound of r c / (r + c)
times the cycles. The busy input nearest Y gave 75 rises against 50, and the cell drew 2.396 fC per cycle
against 2.357 fC, so for these inputs the order that ``active`` would pick draws more charge.

The NAND4 study
---------------

ACT_NAND4_OUT and ACT_NAND4_RAIL are NAND4 test cells at the library NAND4's reference widths (``wn_ref``
0.235 um, ``wp_ref`` 0.62 um, so 0.94 um NMOS and 0.62 um PMOS). ACT_NAND4_OUT sets ``active = "A"``, so its NMOS
stack is A, B, C, D from Y to VSS. ACT_NAND4_RAIL sets ``order = ["D", "C", "B", "A"]``, so its stack is D, C, B,
A and A is nearest VSS. Their extracted netlists are the same once A and D, and B and C, exchange names, so the
runs differ only in which input drives which gate. Both pass
``signoff run signoff/cases.toml --only drc,lvs``, and both are simulated on their netlists from ``signoff
extract signoff/cases.toml`` with one input sequence of 1000 cycles (numpy seed 15), at the comparison's corner,
edges and period, at 23.4 fF and at 2 fF on Y.

A is 0.5 and B, C and D are 0.9. A is then the busiest input, and also the one least often high, so the rule
above and ``active`` agree. B, C and D being mostly on keep the rest of the stack conducting, so the nodes between
A and VSS follow A when A is nearest VSS. The sweep table shows that with B, C and D at 0.5 the two orders are
equal, and below 0.5 A nearest VSS is slightly better.

The figures come from ``make activity`` on 2026-12-20.

.. include:: activity_figures.rst
   :start-after: .. the NAND4 study

With A nearest VSS the cell drew 8.202 fC per cycle against 7.689 fC with A nearest Y at 23.4 fF, 6.7 % more,
and 2.322 fC against 1.756 fC at 2 fF, 32 % more. The difference, 0.51 and 0.57 fC per cycle, hardly depends on
the load, as charge on inner nodes should not, and it is 1.2 to 1.3 fC for each unit of the calculated summed
activity (0.665 against 0.230). The order that ``active`` keeps draws less charge here.

The rises from one cycle's end to the next are within 7 of the replay on every node. At each load, 24 of the 28
cycle-end rises that the replay lacks fall in cycles where the replay leaves the node floating while a gate joins
it to another inner node that is high. The two nodes then share their charge and settle between their levels,
which the switch-level replay does not follow. These counts come from the waveforms of the same run, read against
the replay's node states. The crossings within cycles are higher, most of all for n1 of ACT_NAND4_OUT
at 23.4 fF (290 against 111 at the cycle ends). 178 of those 290 fall in cycles where Y falls, because n1 sits
above three devices that carry the discharge of Y and is lifted through the band on the way. That charge comes
from Y, not from the supply.

One run of each cell at reltol 1e-5 with a longest step of 10 ps (ACT_NAND4_OUT at 23.4 fF and ACT_NAND4_RAIL at
2 fF, on 2026-12-20) changed the VDD charge by 0.13 % and 0.15 % and no count.

Running it
----------

``make activity`` extracts the three test cells if needed and runs ``python -m laneslice.activity_study
build/activity doc/activity_figures.rst``, which writes the tables above. It takes about 34 s with two ngspice
runs at a time, each on one thread, and ``make check`` leaves it out. A run stops with the cell named when a
netlist, plan or waveform is missing or garbled, when ngspice reports an error, or when the output has not
reached its level by the end of a cycle.
