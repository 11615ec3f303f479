Gate assembly coverage
======================

The coverage score places 27 functions at 3 reference widths through the ``gate`` PCell with string parameters, as a
user would. Magic writes the LEF of every drawn cell as it does for the test cells of ``make cases``, and signoff's
drc and lvs judge the cell between TAP slices, with VNW at VDD and VSUB at ground, against the CDL of the plan that
the PCell drew. A combination that was not drawn is not judged.

It is a score and not a gate, so ``make check`` leaves it out. A combination that is not drawn, or is drawn and
fails drc or lvs, is a listed miss of the gate assembly's wiring in the pending list. The list of functions and
widths is ``tests/cases/coverage.toml``, and ``make coverage`` writes this page again.

Run
---

The figures below are from ``make coverage COVERAGE_JOBS=6`` on 2026-12-20 at commit 00612ed, with 6 workers on
cores 2,3,4,5,6,7.

.. list-table::
   :header-rows: 1

   * - of 81 combinations
     - NARROW (0.37/0.56 um)
     - KIT (0.74/1.12 um)
     - DOUBLE (1.48/2.24 um)
     - all
   * - drawn
     - 27
     - 15
     - 20
     - 62
   * - drc clean
     - 27
     - 15
     - 20
     - 62
   * - lvs clean
     - 27
     - 15
     - 20
     - 62
   * - drawn, drc and lvs clean
     - 27
     - 15
     - 20
     - 62

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - placement, the sum over the combinations
     - 11854.4
   * - placement and LEF, wall clock with 6 workers
     - 2586.0
   * - signoff drc
     - 19.3
   * - signoff lvs
     - 11.7
   * - the whole run, wall clock
     - 2606.9

The times are a benchmark of this run on a shared machine and never a pass mark. A combination's time is that of its
placement alone, and the wall clock of the workers also holds KLayout's start and Magic's LEF.

Combinations
------------

.. list-table::
   :header-rows: 1

   * - combination
     - function
     - wn_ref/wp_ref (um)
     - sites or error
     - drc
     - lvs
     - seconds
   * - INV_NARROW
     - ``Y = !A``
     - 0.37/0.56
     - 3
     - clean
     - clean
     - 0.31
   * - INV_KIT
     - ``Y = !A``
     - 0.74/1.12
     - 3
     - clean
     - clean
     - 0.30
   * - INV_DOUBLE
     - ``Y = !A``
     - 1.48/2.24
     - 4
     - clean
     - clean
     - 0.31
   * - BUF_NARROW
     - ``X = A``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 0.71
   * - BUF_KIT
     - ``X = A``
     - 0.74/1.12
     - 5
     - clean
     - clean
     - 0.38
   * - BUF_DOUBLE
     - ``X = A``
     - 1.48/2.24
     - 7
     - clean
     - clean
     - 0.99
   * - NAND2_NARROW
     - ``Y = !(A & B)``
     - 0.37/0.56
     - 4
     - clean
     - clean
     - 0.05
   * - NAND2_KIT
     - ``Y = !(A & B)``
     - 0.74/1.12
     - 4
     - clean
     - clean
     - 0.03
   * - NAND2_DOUBLE
     - ``Y = !(A & B)``
     - 1.48/2.24
     - 6
     - clean
     - clean
     - 0.19
   * - NAND3_NARROW
     - ``Y = !(A & B & C)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 0.07
   * - NAND3_KIT
     - ``Y = !(A & B & C)``
     - 0.74/1.12
     - 8
     - clean
     - clean
     - 4.58
   * - NAND3_DOUBLE
     - ``Y = !(A & B & C)``
     - 1.48/2.24
     - 11
     - clean
     - clean
     - 4.21
   * - NAND4_NARROW
     - ``Y = !(A & B & C & D)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 0.17
   * - NAND4_KIT
     - ``Y = !(A & B & C & D)``
     - 0.74/1.12
     - 10
     - clean
     - clean
     - 5.62
   * - NAND4_DOUBLE
     - ``Y = !(A & B & C & D)``
     - 1.48/2.24
     - 19
     - clean
     - clean
     - 39.69
   * - NOR2_NARROW
     - ``Y = !(A | B)``
     - 0.37/0.56
     - 4
     - clean
     - clean
     - 0.03
   * - NOR2_KIT
     - ``Y = !(A | B)``
     - 0.74/1.12
     - 6
     - clean
     - clean
     - 0.51
   * - NOR2_DOUBLE
     - ``Y = !(A | B)``
     - 1.48/2.24
     - 8
     - clean
     - clean
     - 1.21
   * - NOR3_NARROW
     - ``Y = !(A | B | C)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 0.05
   * - NOR3_KIT
     - ``Y = !(A | B | C)``
     - 0.74/1.12
     - 8
     - clean
     - clean
     - 2.41
   * - NOR3_DOUBLE
     - ``Y = !(A | B | C)``
     - 1.48/2.24
     - 15
     - clean
     - clean
     - 20.61
   * - NOR4_NARROW
     - ``Y = !(A | B | C | D)``
     - 0.37/0.56
     - 12
     - clean
     - clean
     - 102.43
   * - NOR4_KIT
     - ``Y = !(A | B | C | D)``
     - 0.74/1.12
     - 16
     - clean
     - clean
     - 70.74
   * - NOR4_DOUBLE
     - ``Y = !(A | B | C | D)``
     - 1.48/2.24
     - 26
     - clean
     - clean
     - 264.70
   * - AND2_NARROW
     - ``X = A & B``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 0.31
   * - AND2_KIT
     - ``X = A & B``
     - 0.74/1.12
     - 6
     - clean
     - clean
     - 0.11
   * - AND2_DOUBLE
     - ``X = A & B``
     - 1.48/2.24
     - 9
     - clean
     - clean
     - 1.78
   * - AND3_NARROW
     - ``X = A & B & C``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 0.25
   * - AND3_KIT
     - ``X = A & B & C``
     - 0.74/1.12
     - 10
     - clean
     - clean
     - 14.03
   * - AND3_DOUBLE
     - ``X = A & B & C``
     - 1.48/2.24
     - ``parameter function = 'X = A & B & C' gives no cell: GATE: the gate assembly draws no cell at 15, 16 sites, and none of the failures names a pin, which a wider cell gives more places; at 15 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 1.05 to the nmos column of n1 at x = 2.07``
     - not drawn
     - not drawn
     - 844.86
   * - OR2_NARROW
     - ``X = A | B``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 1.12
   * - OR2_KIT
     - ``X = A | B``
     - 0.74/1.12
     - 8
     - clean
     - clean
     - 10.54
   * - OR2_DOUBLE
     - ``X = A | B``
     - 1.48/2.24
     - 11
     - clean
     - clean
     - 61.31
   * - OR3_NARROW
     - ``X = A | B | C``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 3.73
   * - OR3_KIT
     - ``X = A | B | C``
     - 0.74/1.12
     - 10
     - clean
     - clean
     - 4.75
   * - OR3_DOUBLE
     - ``X = A | B | C``
     - 1.48/2.24
     - 18
     - clean
     - clean
     - 199.27
   * - AOI21_NARROW
     - ``Y = !(A1 & A2 | B1)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 1.00
   * - AOI21_KIT
     - ``Y = !(A1 & A2 | B1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1)' gives no cell: GATE: the gate assembly draws no cell at 8, 9 sites, and none of the failures names a pin, which a wider cell gives more places; at 8 sites, the least that holds its strips, none of the 38 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 0.36 to the nmos column of n1 at x = 1.38``
     - not drawn
     - not drawn
     - 81.71
   * - AOI21_DOUBLE
     - ``Y = !(A1 & A2 | B1)``
     - 1.48/2.24
     - 11
     - clean
     - clean
     - 8.24
   * - AOI22_NARROW
     - ``Y = !(A1 & A2 | B1 & B2)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 3.07
   * - AOI22_KIT
     - ``Y = !(A1 & A2 | B1 & B2)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2)' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net p1: no free way from the pmos column of p1 at x = 0.87 to the pmos column of p1 at x = 1.89``
     - not drawn
     - not drawn
     - 135.71
   * - AOI22_DOUBLE
     - ``Y = !(A1 & A2 | B1 & B2)``
     - 1.48/2.24
     - 16
     - clean
     - clean
     - 289.16
   * - AOI211_NARROW
     - ``Y = !(A1 & A2 | B1 | C1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 1.27
   * - AOI211_KIT
     - ``Y = !(A1 & A2 | B1 | C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 | C1)' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.35``
     - not drawn
     - not drawn
     - 149.19
   * - AOI211_DOUBLE
     - ``Y = !(A1 & A2 | B1 | C1)``
     - 1.48/2.24
     - ``parameter function = 'Y = !(A1 & A2 | B1 | C1)' gives no cell: GATE: the gate assembly draws no cell at 19, 20 sites, and none of the failures names a pin, which a wider cell gives more places; at 19 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.47``
     - not drawn
     - not drawn
     - 1736.55
   * - AOI221_NARROW
     - ``Y = !(A1 & A2 | B1 & B2 | C1)``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 2.42
   * - AOI221_KIT
     - ``Y = !(A1 & A2 | B1 & B2 | C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2 | C1)' gives no cell: GATE: the gate assembly draws no cell at 13, 14 sites, and none of the failures names a pin, which a wider cell gives more places; at 13 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.53``
     - not drawn
     - not drawn
     - 177.45
   * - AOI221_DOUBLE
     - ``Y = !(A1 & A2 | B1 & B2 | C1)``
     - 1.48/2.24
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2 | C1)' gives no cell: GATE: the gate assembly draws no cell at 23, 24 sites, and none of the failures names a pin, which a wider cell gives more places; at 23 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.38``
     - not drawn
     - not drawn
     - 1747.38
   * - AOI31_NARROW
     - ``Y = !(A1 & A2 & A3 | B1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 3.78
   * - AOI31_KIT
     - ``Y = !(A1 & A2 & A3 | B1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 & A3 | B1)' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net p1: no free way from the pmos column of p1 at x = 0.33 to the pmos column of p1 at x = 1.35``
     - not drawn
     - not drawn
     - 151.19
   * - AOI31_DOUBLE
     - ``Y = !(A1 & A2 & A3 | B1)``
     - 1.48/2.24
     - 15
     - clean
     - clean
     - 7.32
   * - AOI32_NARROW
     - ``Y = !(A1 & A2 & A3 | B1 & B2)``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 5.98
   * - AOI32_KIT
     - ``Y = !(A1 & A2 & A3 | B1 & B2)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 & A3 | B1 & B2)' gives no cell: GATE: the gate assembly draws no cell at 13, 14 sites, and none of the failures names a pin, which a wider cell gives more places; at 13 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net p1: no free way from the pmos column of p1 at x = 0.54 to the pmos column of p1 at x = 1.56``
     - not drawn
     - not drawn
     - 217.59
   * - AOI32_DOUBLE
     - ``Y = !(A1 & A2 & A3 | B1 & B2)``
     - 1.48/2.24
     - 18
     - clean
     - clean
     - 9.50
   * - AOI222_NARROW
     - ``Y = !(A1 & A2 | B1 & B2 | C1 & C2)``
     - 0.37/0.56
     - 9
     - clean
     - clean
     - 7.99
   * - AOI222_KIT
     - ``Y = !(A1 & A2 | B1 & B2 | C1 & C2)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2 | C1 & C2)' gives no cell: GATE: the gate assembly draws no cell at 16, 17 sites, and none of the failures names a pin, which a wider cell gives more places; at 16 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.545``
     - not drawn
     - not drawn
     - 256.55
   * - AOI222_DOUBLE
     - ``Y = !(A1 & A2 | B1 & B2 | C1 & C2)``
     - 1.48/2.24
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2 | C1 & C2)' gives no cell: GATE: the gate assembly draws no cell at 28 sites, and 28 sites are the most that are searched; at 28 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.365``
     - not drawn
     - not drawn
     - 1051.83
   * - OAI21_NARROW
     - ``Y = !((A1 | A2) & B1)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 0.43
   * - OAI21_KIT
     - ``Y = !((A1 | A2) & B1)``
     - 0.74/1.12
     - 7
     - clean
     - clean
     - 1.77
   * - OAI21_DOUBLE
     - ``Y = !((A1 | A2) & B1)``
     - 1.48/2.24
     - 10
     - clean
     - clean
     - 5.02
   * - OAI22_NARROW
     - ``Y = !((A1 | A2) & (B1 | B2))``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 2.02
   * - OAI22_KIT
     - ``Y = !((A1 | A2) & (B1 | B2))``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2) & (B1 | B2))' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 0.87 to the nmos column of n1 at x = 1.89``
     - not drawn
     - not drawn
     - 156.28
   * - OAI22_DOUBLE
     - ``Y = !((A1 | A2) & (B1 | B2))``
     - 1.48/2.24
     - 15
     - clean
     - clean
     - 21.19
   * - OAI211_NARROW
     - ``Y = !((A1 | A2) & B1 & C1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 1.75
   * - OAI211_KIT
     - ``Y = !((A1 | A2) & B1 & C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2) & B1 & C1)' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 0.84 to the nmos column of n1 at x = 1.875``
     - not drawn
     - not drawn
     - 292.28
   * - OAI211_DOUBLE
     - ``Y = !((A1 | A2) & B1 & C1)``
     - 1.48/2.24
     - 15
     - clean
     - clean
     - 19.41
   * - OAI31_NARROW
     - ``Y = !((A1 | A2 | A3) & B1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 3.96
   * - OAI31_KIT
     - ``Y = !((A1 | A2 | A3) & B1)``
     - 0.74/1.12
     - 9
     - clean
     - clean
     - 24.60
   * - OAI31_DOUBLE
     - ``Y = !((A1 | A2 | A3) & B1)``
     - 1.48/2.24
     - ``parameter function = 'Y = !((A1 | A2 | A3) & B1)' gives no cell: GATE: the gate assembly draws no cell at 17, 18 sites, and none of the failures names a pin, which a wider cell gives more places; at 17 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the nmos column of Y at x = 7.17``
     - not drawn
     - not drawn
     - 813.30
   * - OAI221_NARROW
     - ``Y = !((A1 | A2) & (B1 | B2) & C1)``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 2.42
   * - OAI221_KIT
     - ``Y = !((A1 | A2) & (B1 | B2) & C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2) & (B1 | B2) & C1)' gives no cell: GATE: the gate assembly draws no cell at 13, 14 sites, and none of the failures names a pin, which a wider cell gives more places; at 13 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 1.02 to the nmos column of n1 at x = 2.055``
     - not drawn
     - not drawn
     - 298.51
   * - OAI221_DOUBLE
     - ``Y = !((A1 | A2) & (B1 | B2) & C1)``
     - 1.48/2.24
     - 18
     - clean
     - clean
     - 11.03
   * - AO21_NARROW
     - ``X = A1 & A2 | B1``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 16.29
   * - AO21_KIT
     - ``X = A1 & A2 | B1``
     - 0.74/1.12
     - ``parameter function = 'X = A1 & A2 | B1' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net X_n: no free way from the nmos column of X_n at x = 0.84 to the nmos column of X_n at x = 2.4``
     - not drawn
     - not drawn
     - 163.99
   * - AO21_DOUBLE
     - ``X = A1 & A2 | B1``
     - 1.48/2.24
     - ``parameter function = 'X = A1 & A2 | B1' gives no cell: GATE: the gate assembly draws no cell at 15, 16 sites, and none of the failures names a pin, which a wider cell gives more places; at 15 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net X_n: no free way from the nmos column of X_n at x = 0.525 to the nmos column of X_n at x = 1.545``
     - not drawn
     - not drawn
     - 869.50
   * - OA21_NARROW
     - ``X = (A1 | A2) & B1``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 16.12
   * - OA21_KIT
     - ``X = (A1 | A2) & B1``
     - 0.74/1.12
     - 9
     - clean
     - clean
     - 3.88
   * - OA21_DOUBLE
     - ``X = (A1 | A2) & B1``
     - 1.48/2.24
     - 15
     - clean
     - clean
     - 258.43
   * - LECT1_NARROW
     - ``Y = !(A | B | C & D)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 1.69
   * - LECT1_KIT
     - ``Y = !(A | B | C & D)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A | B | C & D)' gives no cell: GATE: the gate assembly draws no cell at 10, 11 sites, and none of the failures names a pin, which a wider cell gives more places; at 10 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 0.84``
     - not drawn
     - not drawn
     - 99.76
   * - LECT1_DOUBLE
     - ``Y = !(A | B | C & D)``
     - 1.48/2.24
     - ``parameter function = 'Y = !(A | B | C & D)' gives no cell: GATE: the gate assembly draws no cell at 19, 20 sites, and none of the failures names a pin, which a wider cell gives more places; at 19 sites, the least that holds its strips, none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 0.96``
     - not drawn
     - not drawn
     - 1063.51
