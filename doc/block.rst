The comparator block
====================

The comparator (``eq = en & (a == b)`` on two 8-bit words) is the block in which the library's rows, taps, body
nets and power grid are placed and routed. ``rtl/comparator.v`` is the reference, and
``flow/comparator/comparator_cells.v`` builds it from every logic cell of the library, because signoff's ``routed``
check requires the block to use every row cell. An AOI22 with both inputs and their complements is the XNOR of each
of bits 0 to 6. Bit 7 is compared by an XOR, an AOI21 whose product is ``a[7] & b[7]`` and whose third input is the
NOR of the two bits, from a NOR3 whose spare input the TIE cell holds low. A NAND4 over bits 0 to 3 and a NAND3
over bits 4 to 6 go high when those bits differ, and a NOR3 of the two and bit 7's XOR is the byte match. ``en`` is
buffered by a BUF_X2, an OAI21 with one of its OR inputs held low by TIE is the NAND2 of the match and the enable,
and an INV_X4 drives ``eq``. TIE's L_HI output is left open. ``make proof`` shows with Yosys that the netlist
equals the RTL. ``make block`` runs OpenROAD-flow-scripts on the netlist in ``build/block``, with the platform that
``make platform`` assembles in ``build/platform/laneslice`` from our LEF, Liberty and GDS and the kit's technology
files.


=======  =====  ===================================================
cell     count  use
=======  =====  ===================================================
INV_X1   14     input complements of bits 0 to 6
AOI22    7      XNORs of bits 0 to 6
AOI21    1      XOR of bit 7
NOR3     2      NOR of bit 7 and the byte match
NAND4    1      mismatch of bits 0 to 3
NAND3    1      mismatch of bits 4 to 6
BUF_X2   1      the enable
OAI21    1      NAND2 of the match and the enable
INV_X4   1      the output ``eq``
TIE      1      constant 0 on the spare inputs of NOR3 and OAI21
TAP      8      two columns of four slices
FILL     160    every gap, before routing
=======  =====  ===================================================

Floorplan and rows
------------------

The die is 46.08 um by 30.24 um and the core 36.48 um by 20.16 um (4.80 um to 41.28 um, 5.04 um to 25.20 um), so it
holds four rows of 76 sites of ``laneslice_site``, alternately flipped so that neighbouring rows share a rail. The
core area is 735.4 um². The 30 cells of the netlist take 309.7 um², the TAP slices 38.7 um², and OpenROAD reports
348 um² and 47 % utilisation for the two together (``make block`` on 2026-12-21, with every cell of the table), so
the die of four rows still holds the netlist with room to route. Global placement runs at a density of 0.60 with
timing- and routability-driven placement off, and ``OR_SEED`` is 1.

The structural netlist is the design, so ``dont_touch.tcl`` marks every instance and every signal net
dont_touch, after the global connections of the four supplies. The flow's steps that add cells (tie-fanout
repair, port buffers, repair_design, clock tree synthesis and every timing repair) are switched off by their own
variables (``SKIP_REPAIR_TIE_FANOUT``, ``DONT_BUFFER_PORTS``, ``REMOVE_ABC_BUFFERS`` and the ``SKIP_*`` repair
switches). repair_design and clock_tree_synthesis have no switch in the flow's scripts, so ``no_repair.tcl`` and
``no_cts.tcl`` replace them with a note. Antenna repair is off too, because the library holds no diode.

Taps and fill
-------------

``tapcell.tcl`` puts TAP slices in columns at the same x in every row and marks them LOCKED. The pitch is
``tap.column_sites`` of the template, 72 sites (34.56 um), checked there against LU.a (20 um), so that no device
lies more than 17.28 um from a tie. In this core the columns stand at x = 4.80 um and 39.36 um. OpenROAD's own
``tapcell`` staggers the taps of odd and even rows, which would break the columns.

After detailed placement ``fill.tcl`` fills every gap with FILL, a one-site slice of rails and wells, and joins
the new instances to the supplies. The gaps are filled before routing, because a slice dropped into a routed
gap would land on the wires that the router ran across it. Every placed row therefore holds one-site gaps filled
with FILL, which the routed ``drc`` and ``lvs`` judge.

Tracks and supplies
-------------------

``make_tracks.tcl`` puts the tracks of Metal1 to Metal5 on the cell's 0.42 um tracks and on its 0.48 um pin
columns at an offset of 0.24 um. Signals route on Metal2 to Metal5, and the cells use Metal1 only. The platform
scripts take these numbers, and every other layout number they use, from ``template.tcl``, which
``python -m laneslice.template --tcl`` writes from the checked template when ``make platform`` assembles the
platform.

VDD and VSS run on the Metal1 rails of the rows. ``pdn.tcl`` joins the rails of all four rows with Metal4 stripes
0.44 um wide, which are the block's VDD and VSS pins. The stripes follow the TAP columns, because a stripe over a
column would land on the TAP's own VNW and VSUB pins on Metal4. ``pdn.tcl`` reads the x spans of the TAP
instances, which ``tapcell.tcl`` has placed in the step before, and divides the rows into the gaps between the
columns and the row ends. Every stripe and every pad of its via stacks keeps ``stripe.tap_space`` (0.10 um) from
the outline of a column. The widest pad is the minimum-area pad that pdngen draws on Metal3, 0.72 um long
(``stripe.pad_width``), so the nearest stripe centre stands 0.72 um from a column and leaves one free site beside
it.

Each gap takes as many VDD and VSS pairs as fit at ``stripe.pitch`` (8.64 um, or 18 sites). The VDD stripes of a
gap stand one pitch apart on pin columns, each VSS stripe stands half a pitch right of its VDD stripe, and the
whole set is centred between the outermost pin columns that keep the clearance to the columns. Because n pairs
span n - 1/2 pitches from the first VDD stripe to the last VSS stripe, a gap of g sites between two columns holds
n pairs from g = 18 n - 6 on. For example, a gap of 29 sites takes one pair and a gap of 30 sites two. The
template checks that half a pitch takes the outer pads, their space to the columns and up to one site at either
end, so a gap of n whole pitches always holds at least n pairs. The pitch must be an even number of sites, so
that both stripes of a pair stand on pin columns, and ``pdn.tcl`` stops the flow on any other pitch.

A gap too narrow for a pair at half a pitch (below 12 sites) still takes one pair, a quarter of the way in from
either end, if its two stripes can stand at least ``stripe.pair_sites`` (2) sites apart. That takes a gap of five
sites, and a narrower gap gets no stripe. If no gap is wide enough the flow stops. ``body_stripes.tcl`` runs after
pdngen and stops the flow if any VDD or VSS shape above the rails comes nearer to a column than
``stripe.tap_space``.

In the comparator's core the 70 sites between the columns take four pairs, and the two sites right of the second
column take none.

======  ==============================
net     stripe centres (um)
======  ==============================
VDD     7.44, 16.08, 24.72, 33.36
VSS     11.76, 20.40, 29.04, 37.68
======  ==============================

The TAP slice carries VNW and VSUB on Metal3 and Metal4 straps that stop 0.105 um short of each row edge, and
``body_stripes.tcl`` lays a Metal4 stripe over each strap of each column from the bottom row to the top row, so
the straps of stacked rows join into one column and each stripe ends in a pin of the block. The logic cells' body
pins are joined to VNW and VSUB in the database and never to VDD or VSS (see the note on body nets).

Runs
----

The floorplan figures, the instance counts and the picture come from the ``make block`` of 2026-12-21 whose flow
started at 01:36 UTC and took 61 s on 2 cores, the first with every cell of the table in the structural netlist
(the Yosys proof of ``make proof`` passed on it). Its detailed router ended with no violation. signoff's ``routed``
check on it passed in the ``signoff run signoff/laneslice.toml`` that followed at 01:49 UTC: ``lvs`` found the
circuits to match uniquely (netgen counts 154 devices in each), ``drc`` found no violation, and the block uses every
row cell. The run of 2026-12-20 at 20:29 UTC, the first with NAND3 and NOR3, had matched 147 devices.

The stripe positions come from the ``make block`` of the change to ``stripe.pitch``, on 2026-12-20, whose flow
started at 03:21 UTC and took 63 s on 2 cores, on the former netlist of 29 logic cells (17 INV_X1, 9 AOI22,
2 NAND4 and one OAI21). Its detailed router ended with no violation, and signoff's ``routed`` check on it passed,
with 128 devices matched by ``lvs`` and no ``drc`` violation. The run of ``make check`` on 2026-12-19, whose flow
started at 23:29 and took 46 s, had the same netlist and passed the same way.

``tests/test_block.py`` reads the final database and checks that its logic instances are exactly those of the
structural netlist and that the TAP columns stand at the same x in every row, LOCKED.
``tests/test_flow_scripts.py`` runs ``make_tracks.tcl``, ``tapcell.tcl``, ``pdn.tcl`` and ``body_stripes.tcl`` on
small floorplans. Among them are the comparator's core, rows of 38 and 39 sites on either side of the rule that
adds a column at the row end, and rows of 41, 42, 50 and 76 sites, in which every VDD and VSS stripe and via must
keep the layer's spacing from every pin and obstruction of every TAP. Further cases are gaps just wide enough and
just too narrow for a pair of stripes, gaps of 5 to 84 sites on either side of each step in the number of pairs and
at whole pitches, a narrow and a wide gap in either order, a pitch from a changed template, a stripe pair at
``stripe.tap_space`` from a column and one grid step nearer, the former fixed-pitch stripes, a TAP outside the
columns under another name, an inverter named like a tap, a platform without TAP, a row of another width, a row
narrower than TAP, a block without tap columns, pitches of 17 and 17.5 sites and a template without a pitch. Every
case that breaks a rule must stop the flow.

.. figure:: comparator.png

   The routed comparator, rendered by ``make picture`` from ``6_final.gds`` of the ``make block`` of 2026-12-20
   at 20:29 UTC.
