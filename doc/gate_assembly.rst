Gate assembly
=============

Every logic cell is drawn by one builder (``klayout/python/laneslice_pcells/gate.py``) from its plan in
``build/plan/CELL.json``. ``make gds`` runs it through ``klayout/assemble.py``, and the ``gate`` PCell of the
``laneslice`` library runs the same code, so a ``gate`` placed with ``cell = "NAND4"`` equals
``build/gds/NAND4.gds``.

Strips and gates
----------------

Each run of the plan becomes an NMOS strip on the bottom edge of the template's NMOS band (``nmos.activ_bottom``)
and a PMOS strip on the top edge of its PMOS band (``pmos.activ_top``). Both strips take the plan's gate order and
one gap for each diffusion, the larger of the two strips' least gaps and the contacted gap, so every gate is one
straight GatPoly rectangle from Gat.c below the NMOS to Gat.c above the PMOS. The outer gates of both strips
also keep the same distance from their end contact columns, the larger of the two strips' least. An end contact
keeps Cnt.f from a gate at least as tall as the contact pad and Gat.d + Cnt.c from a narrower one, so a folded
NOR3 at 0.5/0.74 um, with NMOS fingers of 0.25 um and PMOS fingers of 1.11 um, would otherwise have its PMOS gates
0.03 um off the poly and its last PMOS contact column 0.08 um from the poly. Runs sit side by side Act.b apart,
and the strips are centred in the cell. A cell whose table entry sets ``strips = "channel"`` has its strips placed
against the channel instead: the NMOS strip ends Cnt.e and half a contact below the track ``channel.lowest``, and
the PMOS strip starts at ``pmos.activ_bottom``. Its gates are shorter and its output has a shorter way from strip
to strip, which INV_X1 needs to match the kit inverter's delay at a lower peak current (see the sizing study). The
VSS and VDD columns then reach their rails with longer straps.

Stages whose runs the plan lists in ``shared`` are drawn as one strip in each network. The left run ends on the
rail and the right run starts on it, so the two share that diffusion column (VSS in the NMOS strip, VDD in the PMOS
strip), and each diffusion is contacted as the stage of its own run needs it. BUF_X2 at the kit's widths
(0.64/1.0 um and 1.48/2.24 um) is one NMOS and one PMOS strip of three gates (A and two fingers of X_n) and fits in
5 sites, where its two stages in strips of their own need 6. As sized (1.2/1.8 um and 1.0/1.6 um), its strips read
``X_n | A | VSS | X_n | X`` and ``X_n | A | VDD | X_n | X`` and it is drawn in 4 sites. X_n reaches the gate of the
output inverter from the column at the left end. The test cell SHARED_AND2 (``X = A & B`` at 0.5/0.74 um, 5 sites) shares the rail columns of its NAND2
with an output inverter that the planner turned end to end.

Sharing takes the diffusion break away, but it also leaves the router less room between the stages, and the
builder does not fall back to separate strips by itself. ``Y = !(!A & !B & C)`` at 0.5/0.74 um, whose two input
inverters share their rails, found no wiring at 8 or 9 sites in a run on 2026-12-21, where the same stages in
strips of their own are drawn in 10 sites. A table cell can set ``share_rails = false`` for that, and the ``gate``
PCell has no such parameter yet.

The seven functions of the coverage list that are planned in two stages were placed with sharing on 2026-12-21
through ``laneslice.coverage place`` with one worker, at half the kit's widths and at the kit's, and BUF, AND2 and OR2
at twice the kit's, and ``signoff run --only drc,lvs`` passed every one that was drawn. Every combination that the
run of 00612ed drew (the note "Gate assembly coverage") was drawn again, at the same width or narrower, and AO21 at
the kit's widths was still not drawn. AND3, OR3, AO21 and OA21 at twice the kit's widths were not placed again,
and the note's score was not made again.

================  =============  ============
combination       sites before   with sharing
================  =============  ============
BUF_NARROW        5              4
BUF_KIT           5              4
BUF_DOUBLE        7              6
AND2_NARROW       6              5
AND2_KIT          6              5
AND2_DOUBLE       9              9
OR2_NARROW        6              5
OR2_KIT           8              8
OR2_DOUBLE        11             10
OA21_KIT          9              8
================  =============  ============

AND3, OR3, AO21 and OA21 at half the kit's widths, and AND3, OR3 and OA21 at the kit's, kept their widths.

A strip steps its Activ where two gates differ in width. The wide part covers its contacts with Cnt.c and ends
Gat.d before the narrow gate, which costs Cnt.c + Gat.d - Cnt.f (0.03 um) on that gap. OAI21's PUN shows it: A1
and A2 are 1.34 um wide and B1 0.67 um.

Wiring
------

The router (``router.py``) wires Metal1 on a grid of the cell's own lines: the diffusion columns, the gates and
the pin columns across, the tracks and half tracks up. Each net is routed terminal by terminal with Dijkstra's
algorithm and a cost for each bend. A wire keeps M1.b from every other net, and a gap under M1.b between two
shapes of one net is filled, so that no notch is left.

==================  ==============================================================================
terminal            what reaching it adds
==================  ==============================================================================
diffusion column    nothing at first: each column starts with its full strap of contacts
gate                a poly contact in the channel, Gat.d and Cnt.e clear of both strips, with its pad
pin                 a Metal1 pin bar over two Via1 points on the Metal2 tracks, upright on a pin
                    column first, along a track if no upright bar is free
rail                nothing: the VDD or VSS rail is already connected
==================  ==============================================================================

A wire that crosses the channel next to a gate leaves that gate no room for its poly contact, because the gate sits
only 0.255 um from each diffusion column. So the rails are routed first, then the nets that drive no gate while
every gate keeps the channel tracks (``channel.lowest`` to ``channel.highest``) at its own column, and then the
gates' nets. Only those tracks are kept, because the range of a gate between narrow strips reaches far into both
strips' bands, and keeping all of it left NAND4 at 0.94/0.62 um and AOI22 at 0.74/1.11 um no way for Y past the
gates. Where no order of the nets works, the columns start from one contact instead, and each strap grows along its
column as far as the wiring leaves room, which lets a net pass over a column in a strip. A column whose contacts
lie between two tracks, as the single contact of a narrow strip often does, is reached from the nearest track by a
short stub. A cell that the builder cannot wire stops the build with the net and the terminal that could not be
reached, and is never drawn with a short or an open.

Logic cells use GatPoly and Metal1 only. Metal2 and above stay free for the router of the block.

The router checks M1.b for every grid edge that a search looks at, against the Metal1 of the other nets. It looks
the metal up in columns 0.5 um wide and keeps that lookup while the metal is unchanged, so each check reads only
the shapes near the edge. ``tests/test_router.py`` compares the check with the plain distance of two boxes on every
side and corner, and after each kind of change to the metal.

Wiring techniques
-----------------

The kit's cells wire a crossing output with Metal1 alone by a few techniques, and the builder has them as
choices of the router. It first wires a cell as above. Where that fails at a width, it tries again with all of
them:

===================  ===========================================================================================
technique            what the router may then do
===================  ===========================================================================================
``offset``           put a poly contact off its gate's centre, its pad on one side and still over the gate, so
                     that a wire can run up the diffusion column beside the gate. Two gates with a crossing
                     between them move their pads apart.
``bridge``           join two neighbouring fingers of one input with a GatPoly bar in the channel, so that the
                     pair needs one poly contact and a wire can cross the channel over the bar
``inputs_first``     route the gates' nets before the others (in turn with the orders above), with no channel
                     kept, so that the output finds its way around the poly contacts already placed
``partial``          start the rails' columns from one contact while the other columns keep their straps, or the
                     reverse, so that a leg inside a strip passes over a column whose contacts keep to one end
``rows``             put poly contacts on rows a row pitch apart at either end of each gate's range, closer than
                     the tracks allow, so that two pads that face each other can stand on two rows
===================  ===========================================================================================

A leg over the opposite strip, over uncontacted series nodes, was open to the router before, as was the mode in
which every column starts from one contact. Each new pad and bar keeps Gat.b from all other GatPoly, and a pad of
the same net either touches it or keeps Gat.b too. Pads keep Gat.d and Cnt.e from the Activ at their own place.

The budgets are derived from the rule values in one place (``gate.budgets``), and ``tests/test_budgets.py``
compares them with the plan's section "Gate assembly":

=============================  =========================================================  ==========
budget                         from the rules                                             at p = 0.51
=============================  =========================================================  ==========
least offset of a pad          M1.b + wire width - (Cnt.f + Cnt.a / 2 + l / 2)            0.085 um
most offset toward a gate      p - (l / 2 + Gat.b + Cnt.a / 2 + Cnt.d)                    0.115 um
two offsets at a crossing      2 (M1.b + wire width) - p                                  0.17 um
leg over a partial column      Cnt.c + Cnt.a + M1.c1 + M1.b + M1.a                        0.62 um
poly bridge height             Gat.a                                                      0.13 um
row pitch                      2 (Cnt.a / 2 + Cnt.d) + Gat.b                              0.48 um
=============================  =========================================================  ==========

A pad moves no farther than half its own width, so it always overlaps its gate. Away from a neighbour that is
farther than the contacted pitch, the budget of the pad's half width (0.15 um) applies instead.

Each technique has a test cell in ``tests/cases/cells_cases.toml`` that ``tests/test_techniques.py`` draws with
every technique and, without the technique, sees stop naming a net:

================  ==========================================  =============================================
cell              function, widths, sites                     stops without
================  ==========================================  =============================================
TECH_OFFSET       ``X = A``, 0.37/0.56 um, 5                  ``offset``
TECH_CROSSING     ``Y = !(A & B)``, 0.3/0.45 um, strips at    ``offset``, ``inputs_first``
                  the channel, 5
TECH_BRIDGE       ``Y = !(A | B)``, 0.74/1.12 um, strips at   ``bridge``, ``partial``
                  the channel, 7
TECH_PARTIAL      ``X = A``, 0.5/0.74 um, strips at the       ``partial``
                  channel, 5
================  ==========================================  =============================================

The test also checks in each drawing that the technique is there: a pad off its gate by the least offset or
more, a wire across the channel between two pads that move away from it, Y's leg inside the NMOS strip over A's
gate and the uncontacted node beside it (TECH_CROSSING), two GatPoly bridges with Metal1 over them, and a column of
one contact. All four pass ``drc`` and ``lvs`` in ``signoff run signoff/cases.toml`` in every ``make check``.

Two techniques have no such cell. The leg over the opposite strip was open to the router before and is no choice
that can be taken away, so TECH_CROSSING shows it without a test of its need. No cell was found that needs
``rows``: a search on 2026-12-20, with the builder before its contact spacing check, of 136 combinations of 13 small
functions (INV, BUF, NAND2 to NAND4, NOR2, NOR3, AND2, OR2, AOI21, AOI22, OAI21 and OAI22), nine width pairs from 0.3/0.45 to
1.0/1.5 um and strips at the rails and at the channel, at the least width and the next, found 24 that need a
technique and none that needs this one. Two pads that face each other need their centres 0.48 um apart, and where the channel is tall enough for that,
the half tracks mostly give 0.63 um as well. ``tests/test_budgets.py`` checks the facing pads at the row pitch and
5 nm under it, and the missing cell is a listed miss in ``signoff/pending``.

Width
-----

A logic cell of the table without ``sites``, and every ``gate`` PCell made from a function, is drawn as narrow as
the builder can wire it. The search starts at the least width that holds the strips. The strips are centred, so
from one width to the next they move half a site against the pin columns, and a cell two sites wider than another
is the same cell with one more pin column and more free room on each side. The builder therefore draws the least
width and the next one, and widens either of them by two sites only while its failure names a pin, which the
wider cell gives more places. A failure between diffusion columns and gates comes back in the wider cell, whose
added room lies beside the strips. We checked this on the 27 functions of the coverage list at their three widths
on 2026-12-20, with the builder before its wiring techniques and every width from the least up to 16 sites. Every cell that was drawn was
drawn at the least width or the next, and none of the combinations that failed at both was drawn at a wider one.

A function that the builder cannot wire is refused with the widths that were tried and the failure at the least
width, where the strips fit. For example, AOI21 at the kit's widths (0.74/1.12 um) is refused with "the gate
assembly draws no cell at 8, 9 sites, ... at 8 sites, the least that holds its strips, none of the 38 net orders
tried wires every net, and the first stopped at net n1". The ``gate`` PCell keeps its last result, keyed by its
parameters and the cell table, template and rules that it read, so ``place()`` and the ``produce()`` that KLayout
runs for the same variant plan and draw it once.

Limits
------

The builder tries at most 60 orders of the nets (``MOST_ORDERS``) in each of its two plain attempts, and the
attempts with the techniques share 60 orders among their four ways of starting the columns (15 each). It fills at
most 50 notches of one net (``MOST_NOTCHES``), and names the limit when it stops there. ``tests/test_router.py`` tests both at the limit and
one past it.

A function is searched up to 28 sites (``MOST_SITES`` of the PCell library). That is the least width of AOI222 at
twice the kit's widths (1.48/2.24 um), the widest strips of the coverage list, so that every combination of the
list is refused for its wiring, if at all, and never for its width. The widest cell of the list that was drawn is
NOR4 at those widths, in 26 sites.

The builder does not find a wiring for every plan. The design note "Gate assembly coverage" gives, for each
function and width of the coverage list, the sites or the failure, and every combination that is not drawn or not
clean is a listed miss under ``plan:gate:wiring`` in ``signoff/pending``. In 10 of the 19 misses of the run of
00612ed, the first net order stops while it joins two columns of an inner net of a folded stack (n1, p1 or X_n)
with an output column between them, and in the other 9 while it takes Y to a column of the other strip. AOI21 at the kit's widths shows why: its NMOS strip reads n1, Y, n1 from the left, and Y must also reach the
PMOS strip, so the join of n1 and the way of Y would cross in Metal1 whatever the router chooses. Such cells need
another gate order from the planner (both copies of a folded chain with inner nets of their own), which it does
not make yet. ``Y = !((A | B) & (C | D) | E)``, whose plan is kept in
``tests/cases/gate_unwirable.json``, was still not wired at 14 sites with every technique in a run on 2026-12-20,
before the contact spacing check. The cells of the library
and the test cells below are wired.

Checks
------

``tests/test_gate.py`` draws every logic cell of the table and checks that each gate is one rectangle crossing
both strips, that no poly pad touches the Activ, that only GatPoly, Metal1 and the implant and well layers are
drawn, and that every pin bar holds two Via1 points. Whether the wiring matches the CDL is for ``lvs``. The test
cells of ``tests/cases/cells_cases.toml`` go through ``signoff run signoff/cases.toml --only drc,lvs`` in every
``make check``.

==============  ==========================================================================================
test cell       what it holds
==============  ==========================================================================================
BREAK1          ``Y = !(A & (B & C | D & E))``, one diffusion break
FOLD2           a two-stack folded into two fingers a device, its inner net joined
FOLD1           an inverter in two fingers
NOR3_CNTF       NOR3 at 0.5/0.74 um in 9 sites, NMOS fingers narrower than the contact pad beside wide PMOS fingers
NOR4_CNTF       NOR4 at 0.5/0.74 um in 11 sites, the same
NAND3_GRID      NAND3 at 1.48/2.24 um in 11 sites, 2.24 um of PMOS in three fingers of 0.745 um
SHARED_AND2     ``X = A & B`` at 0.5/0.74 um in 5 sites, the NAND2 and its output inverter on shared rail columns
FOLD4           an inverter at 4/6 um in 6 sites, four fingers in each strip against the rails
==============  ==========================================================================================

The activity study's cells (ACT_NAND4_OUT, ACT_NAND4_RAIL and ACT_NAND2) are judged with them.
