TIE
===

TIE holds L_HI at VDD and L_LO at VSS, for the inputs that a block ties to a constant. Each output is driven by a
device whose gate a diode-connected device holds (a PMOS whose gate a diode-connected NMOS holds low for L_HI, an
NMOS whose gate a diode-connected PMOS holds high for L_LO), so no gate is on a supply and no gate oxide sees a
spike on the rails. One TIE takes the place of sg13g2_tiehi and sg13g2_tielo. Its netlist is committed as it is
drawn (laneslice/netlists/TIE.cdl), and it has no timing arc.

Pins
----

====  =========  =====================================================
pin   direction  use
====  =========  =====================================================
L_HI  output     function "1", tied to VDD
L_LO  output     function "0", tied to VSS
VDD   inout      power, Metal1 rail at the top of the cell
VSS   inout      ground, Metal1 rail at the bottom of the cell
VNW   inout      n-well, the PMOS bulk (a LEF pin without geometry)
VSUB  inout      substrate, the NMOS bulk (a LEF pin without geometry)
====  =========  =====================================================

VNW must never be below VDD, and VSUB must never be above VSS, at any time, including power-up and power-down.

Area
----

===========================  ==========  =========================
cell                         area (um2)  from
===========================  ==========  =========================
TIE                          9.6768      signoff lvs, 2026-12-21
sg13g2_tiehi                 7.2576      the kit's typical Liberty
sg13g2_tielo                 7.2576      the kit's typical Liberty
sg13g2_tiehi + sg13g2_tielo  14.5152     sum
===========================  ==========  =========================

TIE takes 0.67 times the area of the two kit cells together.

Leakage
-------

==================  =================  ===============  ================================  ============
corner              TIE, Liberty (pW)  TIE, bench (pW)  sg13g2_tiehi + sg13g2_tielo (pW)  kit sum (pW)
==================  =================  ===============  ================================  ============
tt (1.2 V, 25 C)    31.88              31.88            58.07 + 57.85                     115.9
ss (1.08 V, 125 C)  8.975              8.975            14.34 + 12.6                      26.94
==================  =================  ===============  ================================  ============

Ours is cell_leakage_power of our Liberty at the corner, which the characteriser takes from ngspice on the
extracted netlist with both outputs open, and beside it the supply current at rest of the resistance bench below, a
second simulation of the same netlist. signoff's arcs check compares no leakage of a cell without arcs, so the
generator stops where the two lie more than a factor of 1.35 apart. The kit's are cell_leakage_power of its Liberty
at the same supply and temperature. At rest no device of our cell has the supply across its channel.

Output resistance
-----------------

==================  =================  =================
corner              L_HI to VDD (ohm)  L_LO to VSS (ohm)
==================  =================  =================
tt (1.2 V, 25 C)    1889               1048
ss (1.08 V, 125 C)  2596               1529
==================  =================  =================

Each figure is the DC resistance of an output to its rail, from ngspice on our extracted netlist (the bench
benches/tie_resistance.sp, 10 uA drawn out of L_HI and into L_LO). The kit gives no such figure. signoff does not
simulate it again.

Made by make datasheets on 2026-12-21.
