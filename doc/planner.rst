Gate planner
============

The planner turns a cell's function into the plan that the CDL and the layout both follow. ``make plan`` runs
``python -m laneslice.plan``, which writes ``build/plan/CELL.json``, and ``make cdl`` writes each cell's CDL from
that file. A plan holds, for every stage, the gate order, the breaks, the finger count of each input, the width
of each device and, for each strip, the diffusion net between every pair of gates.

Functions and stages
--------------------

A function is written ``OUT = expression``. The grammar (``laneslice/logic.py``, pyparsing) takes Liberty's
operators and the lecture's:

==========  =====================  ==========================
operation   Liberty                lecture
==========  =====================  ==========================
NOT         ``!A``                 ``A'``
AND         ``A & B``              ``A*B``, ``A.B``, ``A'B``
OR          ``A | B``              ``A+B``
grouping    ``( )``                ``( )``, ``[ ]``
==========  =====================  ==========================

A name is a letter followed by any letters, digits and underscores, and it is read as a whole, so ``En`` is one
input and ``AB`` is another. Two operands side by side mean AND only where a bracket or a prime stands between
them and neither is a name of more than one letter. So ``(A+C')B'`` and ``A'B`` are products, while ``A B``,
``!(A&B)junk`` and the lecture's ``A'BC'`` are refused, the last to be written ``A'B*C'``. Every error names its
position in the string.

The output must depend on every input that the function reads, which is checked over the whole truth table, so
a function reads at most 16 inputs. ``Y = A | !A`` (a constant) and ``Y = A | A & B`` (B unused) are refused,
and so are the constants ``0`` and ``1``. A pin may not be named like a supply (VDD, VSS, VNW, VSUB) or like a
net that the planner makes itself (``n1``, ``p1`` and the ``_n`` outputs of inverters), and two pins may not
differ only in case, because a netlist would join them.

An inverting function is one stage. A function that is not inverting but needs no complemented input
(BUF_X2's ``X = A``) becomes its complement followed by an output inverter. A complemented input that is left
(the lecture's ``Y=[(A+C')B']'``) gets an input inverter whose output is the input's name with ``_n``. TAP has a
fixed netlist and is not planned.

Networks, sizing and folding
----------------------------

Each stage's PDN is built from its tree with AND in series and OR in parallel, and the PUN is its dual. Both are
networkx multigraphs whose vertices are diffusion nets and whose edges are transistors named by their gate
signal. As written, the first operand of a series chain sits nearest the output.

Each device is widened by its stack depth, the most series devices on any conducting path through it, against
the cell's reference inverter (``wn_ref`` and ``wp_ref`` in the cell table, by default INV_X1's, times n for a
cell named ``_Xn``). This is the rule of "Transistor sizing of a logic gate" applied to every branch. For
Example 6 of that section, ``F=[D+A*(B+C)]'`` against a 0.5/1.5 um inverter, it gives NMOS D 0.5 um and A, B, C
1.0 um, and PMOS A 3.0 um and B, C, D 4.5 um. The lecture's figures with the answers are not in the text that
we have, so ``tests/test_planner.py`` works Examples 6 and 7 by this rule, and checks the two-input NOR that the
text does give in numbers (PMOS 3 um against 1.5 um).

A cell of several stages can give each stage its own reference widths, as a list with one width a stage, first
stage first (``wn_ref = [0.64, 0.74]``). A single number serves every stage. Either way the drive of a cell named
``_Xn`` scales the last stage alone, since it is the stage that drives the load, and an earlier stage needs to be
sized only for the gates that it drives. BUF_X2's first stage is therefore its own inverter rather than a copy of
the output inverter. The planner refuses a list that is longer or shorter than the stages, an empty list, and an
entry that is not a positive number, naming the cell, the key and the stage. A list of one width is taken by a
cell of one stage.

Folding comes before the search. Each input gets one finger count for both networks, the larger of its NMOS
width over ``nmos.finger_max`` (1.56 um) and its PMOS width over ``pmos.finger_max`` (1.92 um), rounded up, and
each transistor becomes that many parallel edges. A finger takes the 0.005 um grid step nearest to its share of
the width (2.24 um in three fingers gives 0.745 um each), because the layout can only draw it on the grid and the
CDL must hold the width that is drawn. An internal net that a strip meets more than once is listed
in the plan's ``joined``, to be contacted and joined in Metal1.

Gate order
----------

The gate order is a sequence of gate signals that walks both networks as diffusion strips, a consistent Euler
path. The series order of every chain, in the PDN and in the PUN, may be changed, since the function does not
change. ``laneslice/euler.py`` tries every arrangement of the chains and ranks the results by

1. the fewest diffusion breaks,
2. then the fewest chains moved from their written order,
3. then the literal order of the function string.

For one arrangement the search keeps the set of states (a net in each strip, the edges left, the breaks left)
that the gates so far can reach, and takes each next gate in literal order, so the first complete walk is the
smallest in that order. Parallel fingers of one device are counted in one edge group, so folding does not grow
the search. An input that the cell table names as ``active`` stays first in every chain that holds it, nearest
the output, and the search permutes only the others.

===============================  =========================  ======  ============
function                         order                      breaks  chains moved
===============================  =========================  ======  ============
``Y=(A+B+C*D)'``                 A B C D                    0       0
``Y=(A*B+C*D)'``                 A B D C                    0       0
``Y=!(A & (B | C) & D)``         A D B C                    0       1
``Y=!((A | B) & (C | D) | E)``   A B, C D E                 1       0
NAND4 at ``wn_ref`` 0.74 um      A A B C D D C B            0       0
===============================  =========================  ======  ============

The first two are the lecture's answers to Examples 2 and 3 of "Physical design of complex logic gates". For
``Y=(A*B+C*D)'`` the order A, B, C, D is consistent as well, but only with the C and D chain reversed, so the
second key gives A, B, D, C. Each order in the table is asserted in ``tests/test_planner.py``, where the fewest
breaks of a generated set of functions are also compared with an independent brute-force count.

A cell whose table entry sets ``share_output = true`` is ranked by one more key, after the breaks: the fewest
diffusion columns of the output in both strips. Each column of Y adds its junction and its strap to the load
that the cell drives, and an output column between two gates is shared by both. AOI22 at A2, A1, B1, B2 has Y
between A1 and B1 in the NMOS strip and between A2 and A1 in the PMOS strip, two columns, where the written
order A1, A2, B2, B1 puts Y at both ends of the NMOS strip, three columns. The walk then keeps, for every
state, the fewest output columns that a walk from it still needs, and takes the smallest order in literal order
among the walks with the fewest in all. Without the key, the lecture's Example 3 keeps A, B, D, C, and with it
becomes B, A, C, D. The fewest columns of the generated set are compared with a brute-force count as well.

Explicit order
~~~~~~~~~~~~~~

A cell table entry can give the gate order itself, as ``order = ["D", "C", "B", "A"]``, and the planner then
walks the strips in exactly that order. Every input is named once for each of its fingers (a folded NAND4 at
INV_X1's widths needs ``["D", "D", "C", "B", "A", "A", "B", "C"]``). The order alone does not say which end of a
chain is nearest the output, since a strip can be walked from either end. Of the arrangements of the chains that
allow the order, the planner takes the one with the fewest breaks, then the one nearest to the order read as a
stack, in which each chain takes its operands in the order that the key first names them, the first nearest the
output. So NAND4 with ``order = ["D", "C", "B", "A"]`` has D nearest Y and A nearest VSS, and AOI22 with
``["A2", "A1", "B1", "B2"]`` keeps A1 nearest Y, because A2 there would cost two breaks.

The order must not cost a break that the search would not need. The planner refuses, with the cell named:

- an order that names something other than an input, or leaves an input out
- an input named more or fewer times than it has fingers
- an order that no consistent Euler path with the search's fewest breaks follows
- ``order`` beside ``share_output``, since an explicit order leaves nothing to rank
- ``order`` in a cell that is planned in more than one stage
- ``order`` beside ``active`` where no arrangement that keeps the active input nearest the output walks the strips
  in that order

NAND4 with ``active = "A"`` and ``order = ["D", "C", "B", "A"]`` is taken, as the stack A, B, C, D walked from
VSS, while NAND3 with ``active = "B"`` and ``order = ["A", "B", "C"]`` is refused.

An ``active`` that names no input is refused as well. Two orders can tie on some of the ranked measures. With
``active = "A"``, NAND3's A B C and A C B have no break and three output columns each, and A B C wins because it
moves no chain. With ``active = "B"``, B A C and A C B tie on breaks, columns and chains moved, and the literal order takes
A C B, walked from VSS with B nearest Y. The design note "Activity and input order" gives the model that tells
which of such orders switches less.

Limits
~~~~~~

The search is bounded by count, and a plan that reaches a limit stops with a message naming the cell:

=====================================  =========  ===================================
limit                                  count      reached by
=====================================  =========  ===================================
arrangements of the chains of a stage  720        a NAND7 (5040)
states of one arrangement's walk       100,000
states of the cell's whole search      1,000,000  NAND6 at 2.96/4.48 um (12 fingers)
=====================================  =========  ===================================

The cells of the table and the test cells each take less than 1,200 states (BREAK1 the most, 1,160, in 0.04 s). A
six-input NAND at INV_X1's widths, folded into three fingers an input, takes 756,424 states and about 20 s. The
limit stops the six-input NAND at 12 fingers after about 29 s, and an AOI2222 at 0.74/0.96 um (two fingers),
which would need 1,631,904 states, after about 39 s.

Stages side by side
~~~~~~~~~~~~~~~~~~~

Each stage is searched on its own, and its runs are placed left to right in stage order. Where the last run of a
stage and the first run of the next can both end on the rails in both networks (VSS in the NMOS strip and VDD in the
PMOS strip), the planner turns them end to end as needed so that they face each other on those rails, and records
the boundary in the plan's ``shared`` list. The gate assembly then draws the two runs as one strip in each network,
with the VSS column and the VDD column between the two stages, instead of two strips a diffusion break apart.

BUF_X2 shows it. Its first stage is ``X_n`` from A, and its output inverter has two fingers of X_n, so the NMOS
strip reads ``X_n | A | VSS | X_n | X | X_n | VSS`` and the PMOS strip the same with VDD. Turning a run end to end
reverses its gates, its diffusion nets and the stage's part of the gate order, and leaves every device on the same
nets. A run that already shares a boundary on its other side is not turned again, so in a function of three
stages such as ``Y = !(!A & !B & C)`` the two input inverters share their rails and the last stage keeps a strip of
its own. A run that does not end on both rails, such as a stage whose PUN ends on its output, keeps its own strip
as well.

A cell table entry can set ``share_rails = false`` to keep every stage in strips of its own. The test cells
TECH_OFFSET and TECH_PARTIAL do, since the technique that each of them tests is needed only in that drawing.
Every cell of one stage plans and draws as before. On 2026-12-21 the plans of the table's cells were compared with
those built before the change byte for byte, and their GDS and those of the test cells by an XOR of every layer and
by their labels.

CDL
---

``laneslice/cdl.py`` writes one device for each finger, in strip order, NMOS then PMOS for each stage, with the
drain on the net nearer the stage's output. A run that the planner turned to share a rail column is written in its
turned order, so the CDL follows the plan that the layout draws. Ports are the inputs, the output, VDD, VSS, VNW and VSUB.
