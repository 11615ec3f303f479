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

The figures below are from ``make coverage COVERAGE_JOBS=2`` on 2026-12-20 at commit 28dde15, with 2 workers on
cores 2,3.

.. list-table::
   :header-rows: 1

   * - of 81 combinations
     - NARROW (0.37/0.56 um)
     - KIT (0.74/1.12 um)
     - DOUBLE (1.48/2.24 um)
     - all
   * - drawn
     - 26
     - 13
     - 7
     - 46
   * - drc clean
     - 25
     - 13
     - 7
     - 45
   * - lvs clean
     - 26
     - 13
     - 7
     - 46
   * - drawn, drc and lvs clean
     - 25
     - 13
     - 7
     - 45

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - placement, the sum over the combinations
     - 3936.9
   * - placement and LEF, wall clock with 2 workers
     - 2063.8
   * - signoff drc
     - 46.3
   * - signoff lvs
     - 36.5
   * - the whole run, wall clock
     - 2111.7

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
     - 0.53
   * - INV_KIT
     - ``Y = !A``
     - 0.74/1.12
     - 3
     - clean
     - clean
     - 0.31
   * - INV_DOUBLE
     - ``Y = !A``
     - 1.48/2.24
     - 4
     - clean
     - clean
     - 0.10
   * - BUF_NARROW
     - ``X = A``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 1.76
   * - BUF_KIT
     - ``X = A``
     - 0.74/1.12
     - 5
     - clean
     - clean
     - 0.26
   * - BUF_DOUBLE
     - ``X = A``
     - 1.48/2.24
     - 7
     - clean
     - clean
     - 3.07
   * - NAND2_NARROW
     - ``Y = !(A & B)``
     - 0.37/0.56
     - 4
     - clean
     - clean
     - 0.10
   * - NAND2_KIT
     - ``Y = !(A & B)``
     - 0.74/1.12
     - 4
     - clean
     - clean
     - 0.12
   * - NAND2_DOUBLE
     - ``Y = !(A & B)``
     - 1.48/2.24
     - 6
     - clean
     - clean
     - 1.16
   * - NAND3_NARROW
     - ``Y = !(A & B & C)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 0.19
   * - NAND3_KIT
     - ``Y = !(A & B & C)``
     - 0.74/1.12
     - 8
     - clean
     - clean
     - 23.97
   * - NAND3_DOUBLE
     - ``Y = !(A & B & C)``
     - 1.48/2.24
     - ``parameter function = 'Y = !(A & B & C)' gives no cell: GATE: the gate assembly draws no cell of 11 to 12 sites (GATE: a strip of Y is taller than the template's strip)``
     - not drawn
     - not drawn
     - 0.03
   * - NAND4_NARROW
     - ``Y = !(A & B & C & D)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 0.61
   * - NAND4_KIT
     - ``Y = !(A & B & C & D)``
     - 0.74/1.12
     - 10
     - clean
     - clean
     - 39.85
   * - NAND4_DOUBLE
     - ``Y = !(A & B & C & D)``
     - 1.48/2.24
     - ``parameter wn_ref = 1.48 um folds the function 'Y = !(A & B & C & D)' into 16 fingers, which take at least 19 sites, more than the 12 sites that a gate can have; wn_ref can be at most 0.78 um here``
     - not drawn
     - not drawn
     - 0.00
   * - NOR2_NARROW
     - ``Y = !(A | B)``
     - 0.37/0.56
     - 4
     - clean
     - clean
     - 0.13
   * - NOR2_KIT
     - ``Y = !(A | B)``
     - 0.74/1.12
     - 6
     - clean
     - clean
     - 1.71
   * - NOR2_DOUBLE
     - ``Y = !(A | B)``
     - 1.48/2.24
     - 8
     - clean
     - clean
     - 7.08
   * - NOR3_NARROW
     - ``Y = !(A | B | C)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 0.30
   * - NOR3_KIT
     - ``Y = !(A | B | C)``
     - 0.74/1.12
     - 8
     - clean
     - clean
     - 13.23
   * - NOR3_DOUBLE
     - ``Y = !(A | B | C)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A | B | C)' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.01
   * - NOR4_NARROW
     - ``Y = !(A | B | C | D)``
     - 0.37/0.56
     - 12
     - fails: ``Cnt.f: KLayout: 3 of 'Min. Cont on Activ space to GatPoly = 0.11' at (4.98, 4.17), (4.98, 3.76), (4.98, 4.58)``
     - clean
     - 399.73
   * - NOR4_KIT
     - ``Y = !(A | B | C | D)``
     - 0.74/1.12
     - ``parameter wp_ref = 1.12 um folds the function 'Y = !(A | B | C | D)' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 0.96 um here``
     - not drawn
     - not drawn
     - 0.01
   * - NOR4_DOUBLE
     - ``Y = !(A | B | C | D)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A | B | C | D)' into 20 fingers, which take at least 23 sites, more than the 12 sites that a gate can have; wp_ref can be at most 0.96 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AND2_NARROW
     - ``X = A & B``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 1.26
   * - AND2_KIT
     - ``X = A & B``
     - 0.74/1.12
     - 6
     - clean
     - clean
     - 0.72
   * - AND2_DOUBLE
     - ``X = A & B``
     - 1.48/2.24
     - 9
     - clean
     - clean
     - 13.05
   * - AND3_NARROW
     - ``X = A & B & C``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 2.17
   * - AND3_KIT
     - ``X = A & B & C``
     - 0.74/1.12
     - 10
     - clean
     - clean
     - 100.59
   * - AND3_DOUBLE
     - ``X = A & B & C``
     - 1.48/2.24
     - ``parameter wn_ref = 1.48 um folds the function 'X = A & B & C' into 11 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wn_ref can be at most 1.04 um here``
     - not drawn
     - not drawn
     - 0.00
   * - OR2_NARROW
     - ``X = A | B``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 8.40
   * - OR2_KIT
     - ``X = A | B``
     - 0.74/1.12
     - 9
     - clean
     - clean
     - 24.82
   * - OR2_DOUBLE
     - ``X = A | B``
     - 1.48/2.24
     - ``parameter function = 'X = A | B' gives no cell: GATE: the gate assembly draws no cell of 11 to 12 sites (GATE: none of the 14 net orders tried wires every net, and the first stopped at net X_n: no free way to the pmos column of X_n at x = 1.605)``
     - not drawn
     - not drawn
     - 74.49
   * - OR3_NARROW
     - ``X = A | B | C``
     - 0.37/0.56
     - ``parameter function = 'X = A | B | C' gives no cell: GATE: the gate assembly draws no cell of 7 to 12 sites (GATE: none of the 26 net orders tried wires every net, and the first stopped at net A: gate A at x = 1.86 has no node whose shapes keep clear of the other nets)``
     - not drawn
     - not drawn
     - 64.83
   * - OR3_KIT
     - ``X = A | B | C``
     - 0.74/1.12
     - 10
     - clean
     - clean
     - 36.24
   * - OR3_DOUBLE
     - ``X = A | B | C``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'X = A | B | C' into 14 fingers, which take at least 18 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.28 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AOI21_NARROW
     - ``Y = !(A1 & A2 | B1)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 3.22
   * - AOI21_KIT
     - ``Y = !(A1 & A2 | B1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1)' gives no cell: GATE: the gate assembly draws no cell of 8 to 12 sites (GATE: none of the 38 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 1.32 to the nmos column of n1 at x = 2.34)``
     - not drawn
     - not drawn
     - 169.54
   * - AOI21_DOUBLE
     - ``Y = !(A1 & A2 | B1)``
     - 1.48/2.24
     - 11
     - clean
     - clean
     - 60.84
   * - AOI22_NARROW
     - ``Y = !(A1 & A2 | B1 & B2)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 18.90
   * - AOI22_KIT
     - ``Y = !(A1 & A2 | B1 & B2)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2)' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net p1: no free way from the pmos column of p1 at x = 1.35 to the pmos column of p1 at x = 2.37)``
     - not drawn
     - not drawn
     - 229.19
   * - AOI22_DOUBLE
     - ``Y = !(A1 & A2 | B1 & B2)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A1 & A2 | B1 & B2)' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AOI211_NARROW
     - ``Y = !(A1 & A2 | B1 | C1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 6.95
   * - AOI211_KIT
     - ``Y = !(A1 & A2 | B1 | C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 | C1)' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.83)``
     - not drawn
     - not drawn
     - 322.09
   * - AOI211_DOUBLE
     - ``Y = !(A1 & A2 | B1 | C1)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A1 & A2 | B1 | C1)' into 16 fingers, which take at least 19 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.28 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AOI221_NARROW
     - ``Y = !(A1 & A2 | B1 & B2 | C1)``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 10.60
   * - AOI221_KIT
     - ``Y = !(A1 & A2 | B1 & B2 | C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 | B1 & B2 | C1)' gives no cell: GATE: its strips alone need 13 sites, more than the 12 that are searched``
     - not drawn
     - not drawn
     - 0.10
   * - AOI221_DOUBLE
     - ``Y = !(A1 & A2 | B1 & B2 | C1)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A1 & A2 | B1 & B2 | C1)' into 20 fingers, which take at least 23 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.28 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AOI31_NARROW
     - ``Y = !(A1 & A2 & A3 | B1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 13.88
   * - AOI31_KIT
     - ``Y = !(A1 & A2 & A3 | B1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 & A3 | B1)' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net p1: no free way from the pmos column of p1 at x = 0.81 to the pmos column of p1 at x = 1.83)``
     - not drawn
     - not drawn
     - 314.14
   * - AOI31_DOUBLE
     - ``Y = !(A1 & A2 & A3 | B1)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A1 & A2 & A3 | B1)' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.00
   * - AOI32_NARROW
     - ``Y = !(A1 & A2 & A3 | B1 & B2)``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 39.92
   * - AOI32_KIT
     - ``Y = !(A1 & A2 & A3 | B1 & B2)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A1 & A2 & A3 | B1 & B2)' gives no cell: GATE: its strips alone need 13 sites, more than the 12 that are searched``
     - not drawn
     - not drawn
     - 0.07
   * - AOI32_DOUBLE
     - ``Y = !(A1 & A2 & A3 | B1 & B2)``
     - 1.48/2.24
     - ``parameter wn_ref = 1.48 um folds the function 'Y = !(A1 & A2 & A3 | B1 & B2)' into 15 fingers, which take at least 18 sites, more than the 12 sites that a gate can have; wn_ref can be at most 1.04 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AOI222_NARROW
     - ``Y = !(A1 & A2 | B1 & B2 | C1 & C2)``
     - 0.37/0.56
     - 9
     - clean
     - clean
     - 58.27
   * - AOI222_KIT
     - ``Y = !(A1 & A2 | B1 & B2 | C1 & C2)``
     - 0.74/1.12
     - ``parameter wp_ref = 1.12 um folds the function 'Y = !(A1 & A2 | B1 & B2 | C1 & C2)' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 0.64 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AOI222_DOUBLE
     - ``Y = !(A1 & A2 | B1 & B2 | C1 & C2)``
     - 1.48/2.24
     - ``parameter wn_ref = 1.48 um folds the function 'Y = !(A1 & A2 | B1 & B2 | C1 & C2)' into 24 fingers, which take at least 27 sites, more than the 12 sites that a gate can have; wn_ref can be at most 0.78 um here``
     - not drawn
     - not drawn
     - 0.01
   * - OAI21_NARROW
     - ``Y = !((A1 | A2) & B1)``
     - 0.37/0.56
     - 5
     - clean
     - clean
     - 2.41
   * - OAI21_KIT
     - ``Y = !((A1 | A2) & B1)``
     - 0.74/1.12
     - 7
     - clean
     - clean
     - 13.97
   * - OAI21_DOUBLE
     - ``Y = !((A1 | A2) & B1)``
     - 1.48/2.24
     - 10
     - clean
     - clean
     - 40.41
   * - OAI22_NARROW
     - ``Y = !((A1 | A2) & (B1 | B2))``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 9.63
   * - OAI22_KIT
     - ``Y = !((A1 | A2) & (B1 | B2))``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2) & (B1 | B2))' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 1.35 to the nmos column of n1 at x = 2.37)``
     - not drawn
     - not drawn
     - 329.11
   * - OAI22_DOUBLE
     - ``Y = !((A1 | A2) & (B1 | B2))``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !((A1 | A2) & (B1 | B2))' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.01
   * - OAI211_NARROW
     - ``Y = !((A1 | A2) & B1 & C1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 9.37
   * - OAI211_KIT
     - ``Y = !((A1 | A2) & B1 & C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2) & B1 & C1)' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos column of n1 at x = 1.32 to the nmos column of n1 at x = 2.355)``
     - not drawn
     - not drawn
     - 500.37
   * - OAI211_DOUBLE
     - ``Y = !((A1 | A2) & B1 & C1)``
     - 1.48/2.24
     - ``parameter wn_ref = 1.48 um folds the function 'Y = !((A1 | A2) & B1 & C1)' into 12 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wn_ref can be at most 1.04 um here``
     - not drawn
     - not drawn
     - 0.01
   * - OAI31_NARROW
     - ``Y = !((A1 | A2 | A3) & B1)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 11.16
   * - OAI31_KIT
     - ``Y = !((A1 | A2 | A3) & B1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2 | A3) & B1)' gives no cell: GATE: the gate assembly draws no cell of 9 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 4.14)``
     - not drawn
     - not drawn
     - 263.86
   * - OAI31_DOUBLE
     - ``Y = !((A1 | A2 | A3) & B1)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !((A1 | A2 | A3) & B1)' into 14 fingers, which take at least 17 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.01
   * - OAI221_NARROW
     - ``Y = !((A1 | A2) & (B1 | B2) & C1)``
     - 0.37/0.56
     - 7
     - clean
     - clean
     - 19.95
   * - OAI221_KIT
     - ``Y = !((A1 | A2) & (B1 | B2) & C1)``
     - 0.74/1.12
     - ``parameter function = 'Y = !((A1 | A2) & (B1 | B2) & C1)' gives no cell: GATE: its strips alone need 13 sites, more than the 12 that are searched``
     - not drawn
     - not drawn
     - 0.19
   * - OAI221_DOUBLE
     - ``Y = !((A1 | A2) & (B1 | B2) & C1)``
     - 1.48/2.24
     - ``parameter wn_ref = 1.48 um folds the function 'Y = !((A1 | A2) & (B1 | B2) & C1)' into 15 fingers, which take at least 18 sites, more than the 12 sites that a gate can have; wn_ref can be at most 1.04 um here``
     - not drawn
     - not drawn
     - 0.01
   * - AO21_NARROW
     - ``X = A1 & A2 | B1``
     - 0.37/0.56
     - 8
     - clean
     - clean
     - 162.94
   * - AO21_KIT
     - ``X = A1 & A2 | B1``
     - 0.74/1.12
     - ``parameter function = 'X = A1 & A2 | B1' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net X_n: no free way from the nmos column of X_n at x = 1.32 to the nmos column of X_n at x = 2.88)``
     - not drawn
     - not drawn
     - 203.91
   * - AO21_DOUBLE
     - ``X = A1 & A2 | B1``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'X = A1 & A2 | B1' into 11 fingers, which take at least 15 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.01
   * - OA21_NARROW
     - ``X = (A1 | A2) & B1``
     - 0.37/0.56
     - 8
     - clean
     - clean
     - 93.52
   * - OA21_KIT
     - ``X = (A1 | A2) & B1``
     - 0.74/1.12
     - 9
     - clean
     - clean
     - 36.00
   * - OA21_DOUBLE
     - ``X = (A1 | A2) & B1``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'X = (A1 | A2) & B1' into 10 fingers, which take at least 14 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.92 um here``
     - not drawn
     - not drawn
     - 0.01
   * - LECT1_NARROW
     - ``Y = !(A | B | C & D)``
     - 0.37/0.56
     - 6
     - clean
     - clean
     - 8.04
   * - LECT1_KIT
     - ``Y = !(A | B | C & D)``
     - 0.74/1.12
     - ``parameter function = 'Y = !(A | B | C & D)' gives no cell: GATE: the gate assembly draws no cell of 10 to 12 sites (GATE: none of the 60 net orders tried wires every net, and the first stopped at net Y: no free way to the pmos column of Y at x = 1.32)``
     - not drawn
     - not drawn
     - 163.45
   * - LECT1_DOUBLE
     - ``Y = !(A | B | C & D)``
     - 1.48/2.24
     - ``parameter wp_ref = 2.24 um folds the function 'Y = !(A | B | C & D)' into 16 fingers, which take at least 19 sites, more than the 12 sites that a gate can have; wp_ref can be at most 1.28 um here``
     - not drawn
     - not drawn
     - 0.01
