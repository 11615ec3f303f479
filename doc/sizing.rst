Sizing study
============

The specification asks for at least three of INV_X1, NAND4, AOI22 and OAI21 to draw a lower peak supply current
than the nearest kit cell at no larger worst-arc delay, at tt and at ss. The bench ``kit_compare`` measures every
arc of each cell and of its kit cell from its own DC operating point, with a 96.6 ps input transition (20 to 80 %)
and 23.4 fF on Y. The peak of every cell is the pull-up's current at the end of the input ramp, while Y is still
low, so it follows the width of the conducting PMOS. The worst delay follows that width over Y's total capacitance.
The cells were first sized for speed, so most of the study trades delay slack for peak current, and where there is
no slack (AOI22 and INV_X1) it takes capacitance off Y.

NAND3 and NOR3 of the second wave were sized later to the same goal, which the specification prints for them as
stretch rows that gate nothing, and AOI21 followed. Their study is given after the central cells.

Every figure below comes from ``signoff sim signoff/laneslice.toml kit_compare --corner tt`` and ``--corner ss``,
once with ``--schematic`` (the committed CDL) and once on the extracted netlists, in the clone of the study on
2026-12-20. Delays are in ps and peaks in uA. The kit cells' figures moved by less than 0.01 between runs, because
all cells share one transient, so they are given once for each cell.

Result
------

=======  ===========  ============  =============  ===============  ===============  ===============  ===============
cell     NMOS (um)    PMOS (um)     layout         delay tt         peak tt          delay ss         peak ss
=======  ===========  ============  =============  ===============  ===============  ===============  ===============
INV_X1   0.66         1.115         strips at the  115.3 / 115.4    219.5 / 220.3    159.2 / 159.5    131.8 / 132.2
                                    channel
NAND4    0.94         0.62          A B C D        216.0 / 277.1    128.3 / 218.2    339.3 / 443.2    75.2 / 129.7
AOI22    0.6          1.11          A2 A1 B1 B2    217.7 / 221.3    144.7 / 146.2    326.1 / 331.8    84.4 / 85.4
OAI21    0.8          1.34, 0.67    A2 A1 B1       179.2 / 244.3    138.6 / 186.9    259.0 / 361.6    81.6 / 113.1
=======  ===========  ============  =============  ===============  ===============  ===============  ===============

Each pair is ours over the kit cell's, on the extracted netlists of run ``final``. All four cells win at both
corners, on the schematic netlists as well. NAND4 and OAI21 win by a fifth or more in both figures, AOI22 by 1.1 to
1.7 %, and INV_X1 by 0.17 ps (0.15 %) of delay at tt and 0.3 ps at ss, which is thin. The widths are the cell
table's ``wn_ref`` and ``wp_ref`` widened by stack depth (INV_X1 0.66/1.115, NAND4 0.235/0.62, AOI22 0.3/0.555,
OAI21 0.4/0.67).

Runs
----

=======================  =========  ==========================================================================
run                      UTC        clone
=======================  =========  ==========================================================================
a0                       04:32      the widths and the gate assembly before the study
a1                       04:36      the starting points of the study, and each gate keeping only the channel
                                    tracks while the plain nets route
a2                       04:38      ``share_output`` on AOI22, INV_X1 at 0.7/1.115 um
a3                       05:20      AOI22's NMOS at 0.6 um, and a stub from a track to a column's contact
a4                       05:23      OAI21's NMOS at 0.8 um with ``share_output``
x1, x2                   05:27,     INV_X1 at 0.68 and 0.66/1.115 um, in a scratch copy of the clone whose
                         05:30      ``gate.py`` placed INV_X1's strips against the channel, as
                                    ``strips = "channel"`` does now
a5                       05:39      ``strips = "channel"`` on INV_X1 at 0.66/1.115 um
final                    06:19      the router checking the first terminal's shapes, the stub a wire wide,
                                    and the bench with its later fixes
=======================  =========  ==========================================================================

Runs a0 to a5, x1 and x2 used the bench as first committed, which counted a tie in peak current as a win where the
netlists are identical (INV_X1 in a0 on the schematic). The bench of run ``final`` judges the printed figures.

NAND4
-----

=====  =====  =====  =========  ============  ============  ============  ============
run    NMOS   PMOS   netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  =========  ============  ============  ============  ============
kit    0.74   1.12   schematic  293.6         221.9         469.8         131.8
kit                  extracted  277.1         218.2         443.2         129.7
a0     1.56   1.12   schematic  164.5         226.3         251.5         133.7
a0                   extracted  149.9         224.2         229.1         132.6
a1     0.94   0.62   schematic  228.2         129.3         357.9         75.7
a1                   extracted  216.0         128.3         339.3         75.2
=====  =====  =====  =========  ============  ============  ============  ============

The worst arc (Y falling through the four-stack as D rises) was 127 ps faster than the kit's, so both networks
narrowed: the PMOS to 0.62 um and the NMOS to 0.94 um, where the falling arcs (216.0 ps for D) and the rising ones
(199.5 ps for D) are nearly even. At 0.94/0.62 um the gate assembly first found no wiring, because each gate kept
its whole channel range, which narrow strips make reach far into both bands, and Y had no way past the gates. Now
only the channel tracks are kept for the poly contacts while the output routes.

OAI21
-----

=====  =====  ==========  =========  =========  ============  ============  ============  ============
run    NMOS   PMOS        order      netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  ==========  =========  =========  ============  ============  ============  ============
kit    0.74   1.12                   schematic  254.9         188.9         376.8         114.6
kit                                  extracted  244.3         186.9         361.6         113.1
a0     1.48   1.92, 0.96  A1 A2 B1   schematic  159.9         197.1         228.7         117.9
a0                                   extracted  152.2         192.8         216.8         114.0
a1     1.48   1.34, 0.67  A1 A2 B1   schematic  206.7         140.7         302.3         83.7
a1                                   extracted  196.2         138.5         285.9         81.3
a4     0.8    1.34, 0.67  A2 A1 B1   schematic  185.3         139.5         270.6         83.4
a4                                   extracted  179.4         138.7         259.2         81.6
=====  =====  ==========  =========  =========  ============  ============  ============  ============

In a1 the PMOS is 0.7 of its former width, and OAI21 wins. Its falling arcs were then near 100 ps against 196 ps
rising, so a4 narrows the NMOS to 0.8 um and takes the gate order with Y on one column in each strip (A2 A1 B1 puts
the PMOS's Y between A1 and B1, where A1 A2 B1 had it at both ends). Both take drain off Y, and the worst arc (B1
rising) fell from 195.8 to 179.4 ps at the same peak. The kit's o21ai_1 draws its gates 0.15 um long, ours are 0.13
um.

AOI22
-----

=====  =====  =====  ============  =========  ============  ============  ============  ============
run    NMOS   PMOS   order         netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  ============  =========  ============  ============  ============  ============
kit    0.74   1.12                 schematic  235.6         145.7         353.5         84.8
kit                                extracted  221.3         146.2         331.8         85.4
a0     1.48   1.92   A1 A2 B2 B1   schematic  185.5         242.2         275.4         141.2
a0                                 extracted  168.1         240.7         249.2         141.3
a1     0.74   1.11   A1 A2 B2 B1   schematic  237.1         144.4         355.9         84.1
a1                                 extracted  223.9         144.7         336.3         84.5
a2     0.74   1.11   A2 A1 B1 B2   extracted  222.5         144.9         333.7         84.5
a3     0.6    1.11   A2 A1 B1 B2   schematic  230.7         144.2         345.7         84.0
a3                                 extracted  217.7         144.7         326.1         84.4
=====  =====  =====  ============  =========  ============  ============  ============  ============

AOI22 has no delay slack at the kit's widths: at 0.74/1.11 um (a1) its peak is below the kit's but its worst arc
(B2 rising through B2 and A2, which charges the PUN's inner net as well) is 2.7 ps slower at tt. Its win comes from
capacitance on Y. In a2 the planner's ``share_output`` key takes the order A2 A1 B1 B2, which puts Y between A1 and
B1 in the NMOS strip and between A2 and A1 in the PMOS strip, where A1 A2 B2 B1 put Y at both ends of the NMOS
strip and joined them with a wire across it. The schematic is the same in a1 and a2. In a3 the NMOS narrows to 0.6
um, where the falling arcs (199 ps for B2 at tt) still leave the rising ones the worst. At 0.5 um, in a run outside
the project on the extracted netlist of a2 with its NMOS widths scaled, a falling arc became the worst (232.6 ps at
tt), so 0.6 um was kept. The 0.6 um strip's single contacts lie between two tracks, and the gate assembly reaches
them with a short stub, which is a wire wide where it leaves its track, so it keeps M1.b from the rail.

INV_X1
------

=====  =====  =====  ==========  =========  ============  ============  ============  ============
run    NMOS   PMOS   strips      netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  ==========  =========  ============  ============  ============  ============
kit    0.74   1.12               schematic  115.9         223.9         160.1         134.7
kit                              extracted  115.4         220.3         159.5         132.2
a0     0.74   1.12   rails       schematic  115.9         223.9         160.1         134.7
a0                               extracted  116.2         220.4         160.7         132.3
a1     0.63   1.12   rails       schematic  115.4         223.7         162.9         134.6
a1                               extracted  115.6         220.2         163.2         132.1
a2     0.7    1.115  rails       schematic  116.0         222.9         160.3         134.1
a2                               extracted  116.3         219.5         160.9         131.7
x1     0.68   1.115  channel     schematic  116.0         222.9         160.1         134.1
x1                               extracted  115.4         219.6         159.3         131.8
a5     0.66   1.115  channel     schematic  115.9         222.9         160.0         134.1
a5                               extracted  115.3         219.5         159.2         131.8
=====  =====  =====  ==========  =========  ============  ============  ============  ============

INV_X1 has the kit's devices and, in a0, comes within 0.1 uA of the kit's peak at 0.7 ps more delay, which its
longer Y wire costs (0.68 fF of wiring capacitance on Y against the kit's 0.46 fF, from ``signoff extract`` of
both). Trimming the NMOS to 0.63 um (a1) takes drain off Y but makes the falling edge the worst at ss (163.2 ps). A
PMOS of 1.115 um with 0.7 um NMOS (a2) lowers the peak by 0.9 uA but adds 0.1 ps. The cell is 3 sites wide, too
narrow for two fingers, so the remaining lever is the layout: with ``strips = "channel"`` the strips stand against
the channel tracks instead of the rails, Y's wire from strip to strip is shorter (0.43 fF of wiring on Y in the
final cell), and so is the gate. That takes INV_X1 below the kit's delay (x1), and at 0.66 um NMOS (a5, the same
cell as x2) the falling edge at ss is 156.3 ps, 2.9 ps short of the rising one. A shorter strap on Y, one contact
on each output column, was not taken: the extraction gives no wire or contact resistance, so it would show the
strap's capacitance saved and not the resistance added.

Second wave
-----------

NAND3 and NOR3 must stay within 1.4 times the area of their kit cells (9.072 um2), which allows 5 sites
(12.096 um2). In 5 sites the gate assembly wires NAND3 for an NMOS of up to 1.35 um (``wn_ref`` 0.45) and NOR3 for a
PMOS of up to 1.8 um (``wp_ref`` 0.6), each unfolded. A folded stack needs 8 or 9 sites, so the study kept to
those widths and below. Both kit cells keep their three-stack at the width of a single device (0.74 um NMOS in
``sg13g2_nand3_1``, 1.12 um PMOS in ``sg13g2_nor3_1``), so at the widest stacks that fit our cells are far faster and
have delay to trade for peak current.

Every run below is ``signoff sim signoff/laneslice.toml kit_compare --corner tt,ss -j 2`` on the extracted netlists
and then the same with ``--schematic``, pinned to two cores, in the clone of the second wave on 2026-12-20. The time
given is the start of the extracted run, and the schematic run followed within 4 minutes. The kit cells' figures
did not change between runs. Runs w0 to w3 used the working tree with the plans, CDL and layouts of both cells
built, but without their Liberty.

=====  =====  ===========================================================================================
run    UTC    clone
=====  =====  ===========================================================================================
w0     18:44  NAND3 at 1.35/1.115 um and NOR3 at 0.66/1.8 um (NMOS/PMOS of one device), the widest stacks
              that 5 sites hold
w1     18:51  NAND3 at 0.9/0.78 um, NOR3 at 0.4/1.125 um
w2     18:57  NAND3 at 0.81/0.68 um, NOR3 at 0.3/1.095 um
w3     19:02  NAND3 at 0.81/0.64 um, NOR3 at 0.25/1.095 um
w4     19:14  NAND3 at 0.81/0.64 um with every view built (``make views``), before NOR3 was in the table
w5     19:42  NAND3 as in w4 and NOR3 at 0.3/1.095 um, both with every view built
=====  =====  ===========================================================================================

NAND3
-----

=====  =====  =====  =========  ============  ============  ============  ============
run    NMOS   PMOS   netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  =========  ============  ============  ============  ============
kit    0.74   1.12   schematic  220.7         222.8         347.7         132.8
kit                  extracted  212.4         218.3         334.9         130.0
w0     1.35   1.115  schematic  140.1         224.8         209.9         133.4
w0                   extracted  134.5         219.6         199.4         130.4
w1     0.9    0.78   schematic  182.8         160.8         283.2         95.0
w1                   extracted  176.6         158.0         273.9         93.3
w2     0.81   0.68   schematic  197.1         141.2         307.2         83.1
w2                   extracted  191.3         138.9         298.8         81.8
w3     0.81   0.64   schematic  196.4         133.4         306.0         78.4
w3                   extracted  190.7         131.3         297.7         77.2
=====  =====  =====  =========  ============  ============  ============  ============

The kit cell's worst arc is C falling through its 0.74 um stack (212.4 ps at tt), while its rising arcs through
one 1.12 um PMOS take 121 to 126 ps. At the widest stack (w0), NAND3 is 78 ps faster than the kit cell at a 0.6 %
higher peak, so both networks narrow, first to 0.9/0.78 um (w1) and then to 0.81/0.68 um (w2). There the falling
arcs were still 14 ps slower than the rising ones at tt (C falling 191.3 ps, C rising 177.3 ps), so w3 narrows the
PMOS alone to 0.64 um. That lowers the peak by another 5.5 % and leaves C falling 5.5 ps ahead of C rising, and
since the narrower PMOS takes drain off Y, the falling arc even got 0.6 ps faster. With both edges nearly even, a
further step would narrow both networks together, and it was not taken.

NAND3 wins from w1 on, at both corners and on both netlists. At 0.81/0.64 um (``wn_ref`` 0.27, ``wp_ref`` 0.64,
gate order A B C with A nearest Y, as in the kit cell) it is 10.2 % faster and draws 39.9 % less peak current
than ``sg13g2_nand3_1`` at tt, and 11.1 % and 40.6 % at ss, on the extracted netlists. Run w4 of the cell as built
gave the figures of w3 to the last printed digit.

NOR3
----

=====  =====  =====  =========  ============  ============  ============  ============
run    NMOS   PMOS   netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  =========  ============  ============  ============  ============
kit    0.77   1.12   schematic  304.0         82.9          464.9         50.6
kit                  extracted  290.7         78.3          446.3         47.4
w0     0.66   1.8    schematic  216.0         131.3         325.3         80.7
w0                   extracted  203.4         122.8         308.1         74.5
w1     0.4    1.125  schematic  290.9         83.2          443.0         50.7
w1                   extracted  280.3         78.5          429.0         47.6
w2     0.3    1.095  schematic  293.2         81.0          446.5         49.4
w2                   extracted  286.1         76.5          438.1         46.4
w3     0.25   1.095  schematic  291.4         81.0          443.5         49.4
w3                   extracted  286.5         76.5          438.8         46.3
=====  =====  =====  =========  ============  ============  ============  ============

The kit cell's worst arc is Y rising as the input of its device at VDD falls (A in ``sg13g2_nor3_1``, 290.7 ps
at tt), because that device charges both inner nodes of the stack besides Y, and the same arc draws the peak
current. Our gate order puts C at VDD and A nearest Y, and C's arc is the worst in the same way. At the widest
stack (w0, 1.8 um PMOS with INV_X1's 0.66 um NMOS), NOR3 is 87 ps faster than the kit cell but draws 57 % more
peak current. Unlike NAND3, the peak comes from the arc that sets the delay, so both follow the PMOS width nearly
one for one, and the cell can win only by the capacitance that it keeps off Y.

In w1 the PMOS stack is narrowed to 1.125 um, next to the kit's 1.12 um, and the NMOS to 0.4 um, which the
falling arcs can afford (160 to 169 ps at tt against 280 ps rising). NOR3 is then 3.6 % faster at a 0.3 % higher
peak. w2 narrows the PMOS by another 30 nm to 1.095 um and the NMOS to 0.3 um, and wins. A further step to
0.25 um NMOS (w3) changed the extracted figures by less than 1 ps and 0.1 uA, with the delay slower at both
corners, so NOR3 keeps the widths of w2.

At 0.3/1.095 um (``wn_ref`` 0.3, ``wp_ref`` 0.365) NOR3 is 1.6 % faster than ``sg13g2_nor3_1`` and draws 2.2 %
less peak current at tt, and 1.8 % and 2.3 % at ss, on the extracted netlists (3.6 % and 2.3 %, and 4.0 % and
2.3 %, on the schematic). The win is as thin as AOI22's. Run w5 of the cell as built gave the figures of w2, and
NAND3's of w4, to the last printed digit. In w5 every logic cell won at both corners, and ``wins`` stayed at 4,
since it counts only the central cells.

AOI21
-----

AOI21 must stay within 5 sites as well (1.4 times the 9.072 um2 of ``sg13g2_a21oi_1``). Folded at INV_X1's widths
the gate assembly finds no wiring for it, so the study kept every device unfolded. The kit cell has 0.74 um NMOS
and 1.12 um PMOS throughout, with B1's PMOS next to Y and the PMOS of A1 and A2 at VDD. Our NMOS stack of A1 and
A2 is twice ``wn_ref`` and B1's NMOS is ``wn_ref`` alone, while all three PMOS are twice ``wp_ref``.

The runs are the same commands as above, in the clone of AOI21 on 2026-12-21. Runs w0 to w3 had the plan, CDL
and layout of AOI21 built but not its Liberty, and w4 followed the first ``make views`` (of w2). w0 and w4 were
run on the extracted netlists only, w4 because its CDL is that of w2.

=====  =====  ===========================================================================================
run    UTC    clone
=====  =====  ===========================================================================================
w0     00:05  0.6/0.3 um NMOS (stack/B1) and 1.11 um PMOS, the widths that the gate assembly first drew in 5
              sites, in the planner's gate order A1 A2 B1 with B1's PMOS at VDD
w1     00:11  0.8/0.4 um NMOS and 1.11 um PMOS, with ``share_output`` and ``strips = "channel"``
w2     00:22  0.7/0.35 um NMOS and 1.13 um PMOS, as w1 otherwise
w3     00:33  the widths of w2 in the kit cell's order (``order = ["B1", "A1", "A2"]``, B1's PMOS at Y)
w4     01:08  w2 with its strips at the rails
=====  =====  ===========================================================================================

=====  ==========  =====  =========  ============  ============  ============  ============
run    NMOS        PMOS   netlist    delay tt      peak tt       delay ss      peak ss
=====  ==========  =====  =========  ============  ============  ============  ============
kit    0.74        1.12   schematic  215.9         147.0         323.3         85.9
kit                       extracted  207.0         145.6         309.9         85.0
w0     0.6/0.3     1.11   extracted  207.7         140.8         326.1         82.3
w1     0.8/0.4     1.11   schematic  220.0         142.9         329.8         83.8
w1                        extracted  208.0         140.9         311.7         82.3
w2     0.7/0.35    1.13   schematic  214.7         145.3         321.4         85.2
w2                        extracted  206.3         143.0         309.2         83.5
w3     0.7/0.35    1.13   schematic  211.4         147.9         316.1         86.5
w3                        extracted  202.6         147.2         303.4         86.0
w4     0.7/0.35    1.13   extracted  203.9         143.2         305.3         83.7
=====  ==========  =====  =========  ============  ============  ============  ============

The kit cell's worst arc is Y rising as A2 falls (207.0 ps at tt), and its peak comes from Y rising as B1 falls,
when the charge of the node between the PMOS of B1 and those of A1 and A2 flows into Y and both A PMOS refill it
from VDD. In our gate order B1's PMOS sits at VDD and feeds Y alone, so at about the kit's PMOS width (w0) our peak
was 3.3 % lower. The same arc is our slowest rising one, however, since B1's PMOS charges the inner node and Y
together. In w0 the worst arc was Y falling through B1's 0.3 um NMOS (207.7 ps), and at ss it was 16 ps slower than
the kit cell.

w1 widened the NMOS to 0.8/0.4 um, which took B1's falling arc to 168.6 ps, and put Y on one column of the NMOS
strip with ``share_output`` and the strips against the channel. The worst arc was then B1's rising one, 1.0 ps
slower than the kit cell's worst at tt and 1.8 ps at ss, with a peak 3.2 % lower. w2 traded some of that peak for
delay. The PMOS grew by 20 nm to 1.13 um, and the NMOS narrowed to 0.7/0.35 um, which takes drain capacitance off
Y while B1's falling arc (187.9 ps) stays clear of the rising ones. AOI21 then wins at both corners and on both
netlists.

w3 tried the kit cell's order at the widths of w2. It was 4.4 ps faster than the kit cell, but its peak rose
above the kit's (147.2 uA against 145.6 uA at tt), because the arc of B1 again draws on both A PMOS. Narrowing its
PMOS until the peak wins would give up most of that delay, and would leave the two margins thinner in sum than
those of w2, so AOI21 keeps the order and widths of w2.

The planted fault that swaps A1 and B1 in the planner's gate binding must be drawn in the same 5 sites. With the
strips of w2 against the channel, the gate assembly found no way for Y in the swapped copy, so w4 places the
strips at the rails (the default), where both the cell and the swapped copy are wired. This lengthens Y's
columns, yet on the extracted netlist the worst arc became 2.4 ps faster at tt and the peak rose by only 0.3 uA,
so the margins of w4 are wider than those of w2. We have not looked into why the channel placement was slower
here.

At 0.7/0.35 um NMOS and 1.13 um PMOS (``wn_ref`` 0.35, ``wp_ref`` 0.565, gate order A2 A1 B1, strips at the
rails) AOI21 is 1.5 % faster than ``sg13g2_a21oi_1`` and draws 1.6 % less peak current at tt, and 1.5 % and
1.5 % at ss, on the extracted netlists of w4 (0.6 % and 1.2 %, and 0.6 % and 0.8 %, on the schematic of w2).
Its peak and its worst delay come from the same rising arc, as in NOR3. The bench of
``signoff run signoff/laneslice.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,rebuilt`` at
01:30 UTC, on the cell with every view built, gave the figures of w4 to the last printed digit, and its stretch row
``AOI21_vs_kit`` printed ``AOI21_win`` = 1 at tt and ss.
