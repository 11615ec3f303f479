Elmore delay estimate
=====================

``laneslice/elmore.py`` estimates the delay of every arc of a logic cell by hand-method rules, so that the
datasheets can set a first-order figure beside the bench's. It follows the section "Propagation delay, Elmore
delay" of "Section 5: CMOS Combinational Circuits", with the devices, sizes and wiring of the cell as built and
the capacitances of the kit's own device models.

Method
------

Each device of the extracted netlist is an ideal switch in series with a resistance R_unit / W. For an arc, the
switches are set by the final input state: the switching input at its new level and the other inputs in one side
state. The switching rail is VSS for a falling output and VDD for a rising one. The nets that the closed switches
join to that rail are the nodes of an RC network, and they include the nets of the other network that hang on Y
through its closed switches, since they are charged as well. The estimate is

    t = 0.69 sum_k R_Yk C_k

where R is the inverse of the conductance matrix of the closed switches with the rail grounded, and R_Yk is the
resistance that node k shares with Y on the way to the rail. For a stack this is the lecture's chain formula
t = 0.69 (R1 C1 + (R1 + R2) C2 + ...), and parallel switches add their conductances. Each arc is estimated at
every side state that lets Y follow the input, and the greatest estimate is kept together with its side state, as
the bench's figures are also the worst over side states.

A node's capacitance is the sum of

* the junction capacitance of every drain or source on it, from its AS/AD and PS/PD,
* the overlap capacitance of every device with a terminal on it, counted twice as the lecture does for a gate
  that swings against the node (Miller),
* every wiring capacitance of the extracted netlist from the node to any other net,
* and on Y, the load (23.4 fF by default, as in the bench).

Like the lecture, every node is taken from the rail that Y leaves to vdd/2, the gates held at their final levels,
and the intrinsic gate-to-channel charge is left out. An inner node that already sits at the far rail is counted as
if it moved too, which errs on the slow side. The plan and the netlist must hold the same devices (type, gate, the
nets they join and width), and the estimate stops on any difference.

Cells of several stages
-----------------------

A cell of several stages (BUF_X2 is ``X_n = !A`` and then ``X = !X_n``) is estimated stage by stage. The stages
are settled in turn at the final input state and at the state before the edge, and every stage whose output
changes is estimated as above, with its own devices only and every gate at its final level. A stage before the
last is loaded by the gates that its output drives. Each such gate adds its channel, Cox W L at the drawn length
with Cox from the card's ``epsroxo`` and ``toxo``, and the overlaps at both of its ends, the one at the rail once
and the one at the far end twice (Miller), since that end moves against the gate. The last stage is loaded by the
load. The arc's estimate is the sum over the stages that switch. The edges alternate, so the rising output of a
buffer comes from the falling edge of its first stage: for BUF_X2, X rising is X_n falling through the first
stage's NMOS and then X rising through the output inverter's PMOS.

signoff extract writes an inner net such as X_n in lower case (x_n), and SPICE reads names without regard to case,
so the netlist's nets are spelled as the plan spells them before the two are compared. The planner refuses pin
names that differ only in case, which makes the spelling unique.

``tests/test_stages.py`` works a buffer by hand (both edges, the load of the first stage, each stage's edge and
estimate, and the sum), reads a two-stage plan beside a netlist with the extracted spelling, and stops on a stage
that no rail drives and on stages out of order. The datasheet of a cell of several stages gives the estimate of
each stage besides the sum, and the generator is tested on BUF_X2 with stand-in figures.

Junction and overlap charges
----------------------------

The lecture's large-signal factor Keq is the secant of a junction's charge over the swing, from its built-in
potential and grading coefficient. We take the secant of the kit's own junction charge (JUNCAP2 in PSP 103.6)
over the node's swing, which is that Keq plus the model's small smoothing term near zero bias, for each of the
junction's three parts:

=================  =========================  ================================================
part               size                       parameters
=================  =========================  ================================================
bottom             AS (AD)                    ``cjorbot``, ``vbirbot``, ``pbot``, ``phigbot``
STI edge           PS (PD) less WE            ``cjorsti``, ``vbirsti``, ``psti``, ``phigsti``
gate edge          WE = W - 2 ``wot``         ``cjorgat``, ``vbirgat``, ``pgat``, ``phiggat``
=================  =========================  ================================================

The cards set ``swjuncap = 3``. Then PSP takes the perimeter that it is given to include the gate edge, as
Magic's PS and PD do, and subtracts WE from it for the STI edge. The lecture's PS leaves the gate edge out and has
one sidewall factor for the whole of it. ``swjunexp = 0`` selects the full JUNCAP2 charge, and ``swjunasym = 0``
gives the drain the source's parameters. The zero-bias capacitance and built-in voltage of each part are scaled
from ``trj`` (21 C) to the corner's temperature as the model does.

The overlap charge follows the model too. Its oxide capacitance is eps0 ``epsroxo`` / ``toxovo`` times ``lov``
(with ``pre_layout`` = 0, as in the extracted netlists) and the width W - 2 ``wot`` + ``dwq``, and the overlap
region depletes with doping ``novo`` when the gate is below the terminal (above it for a PMOS), which lowers the
capacitance. The outer fringe ``cfrw`` per um of W + ``dwq`` adds to it.

Every parameter is read at run time from the card ``sg13g2_lv_nmos_psp`` or ``sg13g2_lv_pmos_psp`` of
``libs.tech/ngspice/models/sg13g2_moslv_parm.lib``, with the corner multipliers (``sg13g2_lv_nmos_cjorbot``,
``sg13g2_lv_nmos_toxovo`` and the like) of section ``mos_tt`` or ``mos_ss`` of
``libs.tech/ngspice/models/cornerMOSlv.lib``. The estimate stops if a card has other switches (``swgeo``,
``swjuncap``, ``swjunasym``, ``swjunexp``) or a nonzero ``wvaro``, since the geometry above would no longer hold.

Unit resistance
---------------

``benches/unit_resistance.sp`` holds one device of each type, 1 um wide at the kit's L of 0.13 um, with its gate
fully on. The NMOS discharges a 1 pF capacitor from vdd and the PMOS charges one from 0, and
R_unit = t50 / (0.69 C) times the width, t50 being the time to vdd/2. Each device on a path is then R_unit / W.
The module writes a ``corner.inc`` beside a copy of the deck (the corner's models, temperature and vdd), runs it with
one ngspice thread in ``build/elmore/CORNER`` and keeps the result in ``unit.json`` there, which it reuses while
the deck, corner and kit are the same.

======  ====  =====  ==============  ==============
corner  vdd   temp   NMOS (ohm um)   PMOS (ohm um)
======  ====  =====  ==============  ==============
tt      1.2   25 C   2293            4459
ss      1.08  125 C  3817            6979
======  ====  =====  ==============  ==============

These are from ``python -m laneslice.elmore --corner tt INV_X1 NAND4 AOI22 OAI21`` and the same with
``--corner ss``, run on 2026-12-20. An ideal 2 kohm and 5 kohm in place of the devices come back within 0.5 %
through the same runner and measurement, as ln 2 / 0.69 = 1.0046.

Example 5 of the lecture
------------------------

The test ``test_example_5_*`` passes the example's own parameters through the same node-capacitance and Elmore
code: the AS, AD, PS and PD of its eight transistors, Cgso/gdo 0.31 and 0.27 fF/um, Cj0 2 and 1.9 fF/um2, Cjsw0
0.28 and 0.22 fF/um, R_N = 6.5 kohm at W = 0.5 um, NMOS 0.5 um and PMOS 0.375 um wide, and a 5 fF load. The
example's table prints its Keq columns as 0.57 and 0.79 for the NMOS and 0.61 and 0.86 for the PMOS, but its own
sums apply 0.57 (bottom) and 0.61 (sidewall) to the NMOS and 0.79 and 0.86 to the PMOS, which we follow.

=======================  =========  =========
figure                   example    ours
=======================  =========  =========
C1 = C2 = C3             0.85 fF    0.848 fF
C_L                      8.5 fF     8.469 fF
t_pHL from rounded C     175.4 ps   175.4 ps
t_pHL from exact C                  174.76 ps
=======================  =========  =========

These are the figures that ``python -m pytest -q tests/test_elmore.py`` checks, run on 2026-12-20. The exact
figure is 0.35 % below the example's, which rounds each capacitance before the sum.

Node capacitance against ngspice
--------------------------------

``python -m laneslice.elmore --corner CORNER --node NET CELL`` sets one inner net against ngspice. A source drives
the net over the swing of the estimate while every other net is held: the gates so that the devices on the net are
off, and their far ends beyond the swing, so that the net is their source. The charge that the source delivers,
less its standing current, is divided by the swing and compared with the module's value at the same bias, with
each overlap counted once, since no gate moves. NMOS nets are driven from vdd to vdd/2 and PMOS nets from 0 to
vdd/2.

=====  ===  ======  ============  =============
cell   net  corner  ngspice (fF)  estimate (fF)
=====  ===  ======  ============  =============
NAND4  n1   tt      1.1849        1.1850
NAND4  n1   ss      1.2215        1.2216
AOI22  n1   tt      0.7655        0.7655
AOI22  p1   tt      2.7269        2.7269
AOI22  p1   ss      2.8628        2.8628
OAI21  n1   tt      2.0123        2.0123
OAI21  p1   tt      1.2450        1.2451
OAI21  p1   ss      1.3032        1.3033
=====  ===  ======  ============  =============

These are from ``python -m laneslice.elmore --corner tt --node n1 NAND4 AOI22 OAI21``, ``--corner tt --node p1
AOI22 OAI21``, ``--corner ss --node n1 NAND4`` and ``--corner ss --node p1 AOI22 OAI21``, run on 2026-12-20.

The test ``test_nand4_inner_node_against_ngspice`` holds n1 of NAND4 at tt to 0.3 %. Taking the whole PS as STI
edge, as if the gate edge were not in it, gives 0.66 % less. Counting the gate edge twice (PS as STI edge and WE as
gate edge) gives 3.4 % more, and the factor 2 on the overlaps 70 % more, so the tolerance sets all three apart. The
test computes these three figures too and checks them against bands around them.

Estimates against ngspice
-------------------------

``make datasheets`` computes the estimate of every arc at the load of the datasheets' arc tables (23.4 fF) and
sets it beside the worst delay over side states of the bench ``kit_compare`` on the same extracted netlist. The
table below, and the Elmore column of each datasheet, come from that run. Nothing gates on the estimate.

.. include:: elmore_estimates.rst

The estimate is for a step at the input, while the bench drives ramps of 96.6 ps (20 to 80 %), so the time that
the input takes to reach the switching threshold is missing from it. That share is largest where the cell's own
RC is smallest, which is why INV_X1 comes out at 0.56 to 0.70 of the bench and the larger cells at 0.75 to 1.13.
A falling arc of NAND4 gives the same estimate whichever input switches, because every inner node is taken to
move from VDD, while in the bench the nodes below the switching input have already been discharged. So the
estimate lies above the bench for A (nearest Y) and below it for D (nearest VSS).

Use
---

``estimates(cell, corner_name, cload_farad, plan_path, netlist_path)`` returns
``{(pin, "rise" or "fall"): Estimate}``, rise and fall being the output's edge. An ``Estimate`` holds
``delay_ps``, the side state that gave it and its nodes, each with its capacitance and R_Yk.
``unit_resistances(find_corner("tt"))`` gives the R_unit used (ohm um of NMOS and PMOS), and may be passed to
``estimates`` as ``units`` so that the bench runs once for many cells.
``python -m laneslice.elmore --corner tt --cload 23.4f CELL...`` prints R_unit and every arc's estimate.
