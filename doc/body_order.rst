Body supply order
=================

Every logic cell has four supply pins. VDD and VSS are the Metal1 rails, VNW
biases the n-well under the PMOS and VSUB the substrate under the NMOS. The tap
slice ties VNW and VSUB to nets of their own, which the user supplies. Timing
and the Liberty views hold only for the sign-off bias, VNW = VDD and VSUB = VSS.

The rule
--------

VNW must never fall below VDD, and VSUB must never rise above VSS. This holds at
power-up and power-down as well as in operation. VNW must therefore rise no
later than VDD and fall no earlier, and VSUB must stay at VSS while VDD is up.
Taking VNW from the VDD supply and VSUB from VSS meets the rule.

When VDD leads VNW, the p+ source of every PMOS on VDD is forward biased to the
n-well. That junction is the emitter of the vertical PNP whose collector is the
substrate shared with the analog blocks, so the well current is injected into
the substrate and can start latch-up. VSUB above VSS forward biases every NMOS
source junction in the same way.

Simulation
----------

The bench ``benches/body_order.sp`` powers the extracted INV_X1 up in three
ways, each with A low and with A tied to VDD, and meters every supply pin.

=========  ============================================  ========================  =======  =======
Case       Supplies                                      Figure (uA)               tt       ss
=========  ============================================  ========================  =======  =======
allowed    VDD and VNW 0 to vdd in 1 us, VSUB = 0        ``allowed_well_ua``       0.0019   0.0014
VNW late   VDD 0 to vdd in 1 us, VNW at 0 V until 10 us  ``late_vnw_forward_ua``   17054    11107
VSUB high  VDD = VNW = vdd, VSUB at vdd/2, then vdd      ``vsub_high_forward_ua``  17241    15239
=========  ============================================  ========================  =======  =======

In the allowed order the well current only charges the well capacitance. With
VNW late, VDD drives into the well the current that leaves at VNW. As a hand
check, the JUNCAP2 equations worked from the netlist's as and ps and the card's
saturation current densities give 16.85 mA for the PMOS source junction at
1.2 V. A separate ngspice run of the A-high instance alone at tt (a scratch deck
on 2026-12-19, not kept in the repository) gave 16.89 mA. The bench prints the
larger instance, the one with A low, in which the drain junction adds about
0.17 mA.

The figures were made on 2026-12-19 with signoff 1.6c by
``signoff sim signoff/laneslice.toml body_order --corner tt`` and
``--corner ss``. Every ``signoff run`` runs the bench again and holds
``allowed_well_ua`` to at most 0.1 uA (row ``body_order_allowed``).

What the netlist leaves out
---------------------------

The kit's ``sg13_lv_pmos`` and ``sg13_lv_nmos`` are PSP 103.6 with JUNCAP2
source and drain junctions (``swjuncap = 3``), and the forward junction current
is simulated. The extracted netlist holds no n-well to substrate junction and no
parasitic bipolars. In the VNW-late case VSUB therefore carries only charging
current (under 3 nA), and latch-up itself is not simulated. Past about 1 V of
forward bias JUNCAP2 grows only linearly (``imax`` is 1.66 mA for the PMOS), and
the supplies are ideal with no well or tap resistance, so the mA figures show
fully-on junctions rather than the current a real supply would deliver.
