Sizing study
============

The specification asks for at least three of INV_X1, NAND4, AOI22 and OAI21 to draw a lower peak supply current
than the nearest kit cell at no larger worst-arc delay, at tt and at ss. The bench ``kit_compare`` measures every
arc of each cell and of its kit cell from its own DC operating point, with a 96.6 ps input transition (20 to 80 %)
and 23.4 fF on Y. The peak of every cell is the pull-up's current at the end of the input ramp, while Y is still
low, so it follows the width of the conducting PMOS. The worst delay follows that width over Y's total capacitance.
The cells were first sized for speed, so most of the study trades delay slack for peak current, and where there is
no slack (AOI22 and INV_X1) it takes capacitance off Y.

NAND3, NOR3, AOI21, INV_X4 and BUF_X2 of the second wave were sized later to the same goal, which the
specification prints for them as stretch rows that gate nothing. Their study is given after the central cells.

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

INV_X4
------

``sg13g2_inv_4`` holds 2.96 um of NMOS and 4.48 um of PMOS, each as one device of four 0.74 um and 1.12 um
fingers. INV_X4 may take 6 sites (1.4 times the kit's 10.8864 um2). The planner scales the reference widths of an
``_X4`` entry by 4, so INV_X1's 0.66/1.115 um give 2.64/4.46 um. That PMOS needs three fingers of at most 1.92 um,
and the NMOS takes the same count, so each strip holds three fingers with Y on two columns, one between two fingers
and one at the strip's end. The gate assembly wires it in 5 sites in every run below.

The bench is the one of the other cells, with a 96.6 ps input transition and 23.4 fF on Y, the same load as
INV_X1's. That is a light load for a cell four times as strong. Of the 39.9 fC that ``sg13g2_inv_4`` draws for a
rising Y at tt, the load takes 28.1 fC, and the rest goes into the cell's own drains, wiring and crossover current.
The worst arc of both cells is Y rising, and the peak current comes from the same arc, so as for NOR3 both follow
the PMOS width, and our cell can win only by the capacitance that it keeps off Y. Since a light load favours
exactly that, the later runs set the cell at four times the load as well (93.6 fF, with ``--at cload=93.6f``).

Run v0 used ``signoff/laneslice.toml`` as ``make views`` writes it, with INV_X4's plan, CDL and layout built but
without its Liberty. Runs v1 to v4 and v6 to v10 used a copy of that configuration in ``build/scratch`` whose bench
holds only INV_X1 and INV_X4 beside their kit cells (written by ``python -m laneslice.kitbench --table`` from a
table of those two, and read by ``python -m laneslice.kitpost --table`` from the same table), so that each run took
11 s. A run of that bench on the cell of v0 gave v0's figures of INV_X4 and ``sg13g2_inv_4`` to the last printed
digit. Each run is ``signoff sim CONFIG kit_compare --corner tt,ss -j 2``, on the extracted netlists and then with
``--schematic``, pinned to two cores, in the clone of INV_X4 on 2026-12-21. Runs v5 and v11 are the spec check of
``signoff run`` on the cell as built by ``make views``, followed by the schematic run of the whole bench.

=====  ============  ====================================================================================
run    UTC           clone
=====  ============  ====================================================================================
v0     00:05         INV_X1's widths times 4 (2.64/4.455 um drawn), strips against the rails
v1     00:10         the same widths, ``strips = "channel"``
v2     00:11         PMOS at ``wp_ref`` 1.1 (4.395 um drawn)
v3     00:11         NMOS at ``wn_ref`` 0.64 (2.565 um drawn), PMOS as in v2
v4     00:12         PMOS at ``wp_ref`` 1.09 (4.365 um drawn), NMOS as in v3
v5     00:23, 00:28  the widths of v3 with every view built
v6     00:31, 00:35  the cell of v3 at 93.6 fF (the schematic at both loads)
v7     00:31, 00:34  the cell of v1 at 23.4 and 93.6 fF
v8     00:32, 00:34  NMOS as in v3, PMOS at ``wp_ref`` 1.118 (4.47 um drawn), at 23.4 and 93.6 fF
v9     00:32, 00:35  PMOS at ``wp_ref`` 1.12 (4.485 um drawn), at 23.4 and 93.6 fF
v10    00:33         the cell of v8 at 11.7, 23.4, 46.8, 93.6 and 187.2 fF, extracted only
v11    00:48, 00:53  the widths of v8 with every view built
=====  ============  ====================================================================================

The first time given is the start of the extracted run and the second that of the schematic run. The CDL of v0
and v1 is the same, so v0 has no schematic run of its own. The worst delay is the larger of the two arcs, and the
peak is that of Y rising in every run.

=====  =====  =====  =========  ============  ============  ============  ============
run    NMOS   PMOS   netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  =========  ============  ============  ============  ============
kit    2.96   4.48   schematic  61.6          591.5         80.0          453.9
kit                  extracted  62.9          587.4         81.5          447.5
v0     2.64   4.455  extracted  62.8          577.0         81.6          437.9
v1     2.64   4.455  schematic  63.8          598.6         83.0          452.7
v1                   extracted  61.8          575.6         80.5          439.9
v2     2.64   4.395  schematic  64.2          594.9         83.4          448.5
v2                   extracted  62.2          571.7         80.9          436.1
v3     2.565  4.395  schematic  64.1          593.7         83.3          448.0
v3                   extracted  62.1          570.9         80.8          435.6
v4     2.565  4.365  schematic  64.3          591.9         83.5          445.9
v4                   extracted  62.3          569.1         81.0          433.7
v8     2.565  4.47   schematic  63.9          598.6         82.8          453.3
v8                   extracted  61.9          575.7         80.4          440.3
v9     2.565  4.485  schematic  63.9          599.7         82.9          454.3
v9                   extracted  61.9          576.6         80.4          441.3
=====  =====  =====  =========  ============  ============  ============  ============

At 93.6 fF:

=====  =====  =====  =========  ============  ============  ============  ============
run    NMOS   PMOS   netlist    delay tt      peak tt       delay ss      peak ss
=====  =====  =====  =========  ============  ============  ============  ============
kit    2.96   4.48   schematic  113.9         894.7         156.6         538.3
kit                  extracted  114.7         885.0         158.1         531.2
v6     2.565  4.395  schematic  117.0         875.0         162.2         524.4
v6                   extracted  115.2         866.0         159.5         517.6
v7     2.64   4.455  schematic  116.1         885.7         160.9         531.0
v7                   extracted  114.4         876.4         158.2         524.1
v8     2.565  4.47   schematic  115.8         888.2         160.4         532.5
v8                   extracted  114.1         878.9         157.7         525.6
v9     2.565  4.485  schematic  115.6         890.8         160.1         534.2
v9                   extracted  113.9         881.5         157.4         527.2
=====  =====  =====  =========  ============  ============  ============  ============

With INV_X1's widths and its strips against the rails (v0), INV_X4 draws 1.8 % less peak current than the kit cell
at tt, since its PMOS is 25 nm narrower and its NMOS 0.32 um narrower, but it is as slow (62.83 against 62.86 ps at
tt) and 0.14 ps slower at ss. The extracted netlist gives Y 1.27 fF of wiring capacitance to the rails and bodies,
against 1.11 fF in the kit cell. With ``strips = "channel"`` (v1) that falls to 0.33 fF, and the cell wins by about
1 ps at both corners. The next three runs traded that slack for peak current. A PMOS of 4.395 um (v2) lowers the
peak by 0.7 % at tt, and an NMOS of 2.565 um (v3) takes drain off Y while its falling arc stays behind the rising
one (61.9 against 62.1 ps at tt). A PMOS of 4.365 um (v4) lowers the peak by another 1.8 uA but leaves the ss delay
only 0.5 ps short of the kit's, so v3 was built first (v5, the figures of v3 to the last printed digit).

At four times the load the picture changes, because Y's own capacitance weighs less there and the drive of the
PMOS counts for more. The cell of v3 loses at 93.6 fF at both corners (v6), by 0.6 ps at tt and 1.4 ps at ss, and
the cell of v1 by 0.05 ps at ss (v7). A PMOS of 4.47 um with v3's NMOS (v8) wins at both loads and both corners,
with its falling arc now the worst at 23.4 fF (61.9 ps at tt). At 4.485 um (v9), wider than the kit's PMOS, the
win at 93.6 fF grows, but the peak at 23.4 fF comes within 1.4 % of the kit's, so v8 is kept. Across the loads of
v10, the cell of v8 wins from 11.7 to 93.6 fF at both corners, and at 187.2 fF at tt, while at 187.2 fF at ss it is
0.7 ps (0.3 %) slower than the kit cell (260.2 against 259.5 ps) at 1.1 % less peak current.

No run wins on the schematic. Our CDL gives three devices of one finger each without drain areas, and the kit's
ngspice model of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` then gives each finger a full drain of its width times
0.34 um, while the kit's single four-finger device shares its drains and gets its width times 0.19 um in all. The
schematic therefore gives our Y 1.55 times the kit's NMOS drain area and 1.79 times its PMOS drain area. The
extracted netlists carry the drawn areas, and the specification's row is judged on them. In v8 they give Y 0.62 pm2
of NMOS and 1.07 pm2 of PMOS drain against the kit cell's 0.56 and 0.85 pm2, so our Y has more drain than the kit's
in the layout as well, because one of its two columns in each strip lies at the strip's end and is not shared by
two fingers. The cell wins by its shorter wiring. Four fingers in each strip would put Y on inner columns only, but
the planner takes the least finger count that holds the widths, and the table has no key that asks for more.

At 0.855/1.49 um fingers (``wn_ref`` 0.64, ``wp_ref`` 1.118) INV_X4 is 1.5 % faster than ``sg13g2_inv_4`` and draws
2.0 % less peak current at tt, and 1.3 % and 1.6 % at ss, on the extracted netlists of v11, which gave the figures
of v8 to the last printed digit. On the schematic it is 3.6 % slower at both corners. The win is thin, like AOI22's
and NOR3's, and at ss it ends between 93.6 and 187.2 fF. INV_X4 is drawn in 5 sites (12.096 um2, 1.11 times the kit
cell's area).

BUF_X2
------

BUF_X2 must stay within 1.4 times the area of ``sg13g2_buf_2`` (9.072 um2), which allows 5 sites. The kit cell's
first stage is 0.64/1.0 um (NMOS/PMOS) and its output inverter 1.48/2.24 um. Our two stages share the rail columns
(the design note "Gate planner"), so one NMOS and one PMOS strip hold both, and the first stage has reference widths
of its own (``wn_ref`` and ``wp_ref`` as lists, the drive of 2 on the output inverter alone).

The bench meters the VDD port of each cell with its own 0 V source, and both stages of our cell and of the kit
cell draw through that one port, so the peak current is that of the whole cell. Ours adds VNW, as for every cell.
The input is a voltage ramp, so the first stage's input capacitance costs no delay in the bench. That is why we
widen the first stage: it sharpens the edge at X_n, which lets a narrower output inverter keep the delay, and
the output inverter's PMOS sets the peak, which is drawn on the rising output.

Every run below is ``signoff sim signoff/laneslice.toml kit_compare --corner tt,ss -j 2`` on the extracted
netlists and then the same with ``--schematic``, pinned to two cores, on 2026-12-21, in the working tree with
BUF_X2's plan, CDL, layout and extracted netlist built but without its Liberty. The times are the starts of the
extracted and the schematic run. The kit cell's figures did not change between runs.

=====  ============  ==========================================================================================
run    UTC           BUF_X2 (first stage; output inverter, NMOS/PMOS)
=====  ============  ==========================================================================================
b0     00:09, 00:14  the kit's widths, 0.64/1.0 um; 1.48/2.24 um in two fingers, 5 sites. Only the schematic
                     run's figures were kept; the extracted run won at tt and missed at ss.
b1     00:21, 00:27  1.2/1.8 um; 1.48/2.0 um in two fingers, 5 sites
b2     00:31, 00:36  1.2/1.8 um; 1.2/1.7 um in one finger, 5 sites
b3     00:43, 00:50  1.2/1.8 um; 1.0/1.6 um in one finger, 5 sites
b4     00:53, 00:57  the kit's widths again, for the extracted figures that b0 did not keep
b5     01:01         b3's widths in 4 sites, extracted only, since the schematic is b3's
=====  ============  ==========================================================================================

=====  ===========  =========  ============  ============  ============  ============
run    widths       netlist    delay tt      peak tt       delay ss      peak ss
=====  ===========  =========  ============  ============  ============  ============
kit    kit's        schematic  119.2         397.3         166.9         228.1
kit                 extracted  122.0         392.6         172.9         224.6
b4     kit's        schematic  124.2         389.7         174.9         223.1
b4                  extracted  119.9         392.2         169.6         224.7
b1     1.48/2.0     schematic  107.9         375.4         152.5         219.6
b1                  extracted  102.5         373.7         145.5         221.8
b2     1.2/1.7      schematic  111.4         321.3         159.6         187.9
b2                  extracted  107.9         317.2         155.6         187.2
b3     1.0/1.6      schematic  111.8         303.6         161.2         178.5
b3                  extracted  109.0         300.1         157.7         177.7
b5     1.0/1.6      extracted  106.8         299.4         154.8         178.4
=====  ===========  =========  ============  ============  ============  ============

Delay is the worst arc in ps and peak the greatest current in uA. The widths column gives the output inverter, and
the first stage is 1.2/1.8 um from b1 on. b0's schematic figures equal b4's to the last printed digit.

At the kit's widths (b4) our cell is 2.1 ps faster than the kit cell at tt on the extracted netlists, with its
peak 0.4 uA lower, but at ss its peak is 0.1 uA higher, so it does not win there. On the schematic it is 5 ps
slower than the kit cell's schematic at tt. The worst arc is X falling at both corners, which waits for X_n to
rise through the first stage's 1.0 um PMOS. b1 widens the first stage to 1.2/1.8 um and narrows the output
PMOS to 2.0 um. Both arcs then get faster by 14 to 29 ps, while the peak drops by only 4.7 % at tt and 1.3 % at
ss, so there is delay to trade. b2 takes the output inverter to 1.2/1.7 um, one finger, and the peak falls by
another 15 % at both corners. In b3 the output
NMOS goes down to 1.0 um, which takes gate capacitance off X_n, and the PMOS to 1.6 um. The two arcs are then
within 1.6 ps of each other at tt and 1 ps at ss, and the schematic's margin at ss is 5.7 ps (3.4 %), so a further
step would narrow both devices of the output inverter together and was not taken.

With one finger in the output inverter, the strips hold two gates, X_n | A | VSS | X_n | X, and the gate assembly
wires them in 4 sites as well. b5 draws b3's widths in 4 sites, whose shorter wires make both arcs 2.2 to 3.2 ps
faster at a peak within 0.7 uA of b3's, and the table keeps that width. BUF_X2 at 1.2/1.8 um and 1.0/1.6 um
(``wn_ref`` [1.2, 0.5], ``wp_ref`` [1.8, 0.8], 4 sites, 9.6768 um2, 1.07 times the kit cell's area) is 12.4 %
faster than ``sg13g2_buf_2`` and draws 23.7 % less peak current at tt, and 10.5 % and 20.6 % at ss, on the
extracted netlists (6.2 % and 23.6 %, and 3.4 % and 21.8 %, on the schematic of b3). The price is its input
capacitance, which the bench does not count: A is 4.96 fF in our Liberty at tt against the kit's 2.62 fF (4.77 and
2.45 fF at ss), 1.9 times as much, so the gate that drives BUF_X2 is slowed and draws more current itself. A cell
that must keep the kit's input load would take a narrower first stage and a wider output inverter than ours, and
lose part of the peak current saved here.
