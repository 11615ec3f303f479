Kit comparison bench
====================

The bench ``kit_compare`` sets each logic cell beside the kit cell of the same function (INV_X1 and
``sg13g2_inv_1``, NAND4 and ``sg13g2_nand4_1``, AOI22 and ``sg13g2_a22oi_1``, OAI21 and ``sg13g2_o21ai_1``, NAND3
and ``sg13g2_nand3_1``, NOR3 and ``sg13g2_nor3_1``, INV_X4 and ``sg13g2_inv_4``) and
measures the worst-arc delay and the peak supply current of both. The specification's row ``peak_idd_wins`` counts
the central cells that draw a lower peak current than their kit cell with a worst-arc delay no larger than the kit
cell's, at each corner on its own. The central cells are those marked ``central = true`` in the cell table. Every
benched cell gets its own win figure, which the specification's stretch rows print, and only those of the central
cells add to the count.

How it runs
-----------

``benches/kit_compare.sp`` is written by ``python -m laneslice.kitbench`` from the cell table's functions and kit
cells, the ports in ``cells/*.cdl`` and the kit's CDL. A test checks that the committed deck equals the generator's
output, so the deck is regenerated after a change to the table. signoff supplies both netlists, each extracted by
Magic from its layout in the same way, so the project keeps no kit netlist.

Our cell and its kit cell hang on the same input sources, each with its own 23.4 fF load. Every supply pin is fed
through its own 0 V source from one ``vdd`` node, so the current of each cell is read apart: VDD plus VNW for ours
(VDD alone is printed beside it) and VDD for the kit's, whose wells are tied inside. The control block runs one
transient for each input edge of every arc and side state that makes the output follow the input, 58 in all. Each
starts from a fresh DC operating point, because a train of edges leaves the inner nodes of a stack unsettled.

=====================  ===========================================================================
item                   choice
=====================  ===========================================================================
input                  straight ramp, 96.6 ps from 20 to 80 % (``.param tin``), starting at 20 ps
load                   23.4 fF on each output (``.param cload``)
delay                  input at 50 % to the output's last crossing of 50 %
peak current           greatest current drawn from the supply over the run
charge                 current drawn from the supply, integrated over the whole run
run length             end of the ramp plus 2 ns and 50 ns/pF of load, with 1 % of the swing left at most
solver                 gear, reltol 1e-4, longest step 2 ps, one thread, one session a corner
=====================  ===========================================================================

The post script ``python -m laneslice.kitpost`` matches the runs named in the log against the arcs of the cell
table, reads each run's waveforms and prints the figures below. A cell or kit cell that the bench did not run, an
arc that is missing, a waveform file that is cut short or garbled, and an output that never crosses 50 % or has
not reached its rail stop it with the cell and the arc named, so no figure is printed from a partial run. The
names of the worst arcs go to ``kit_compare_arcs.txt`` in the run folder and, as comment lines, to the post
script's output.

=================================  ===================================================================
figure                             meaning
=================================  ===================================================================
``X_delay_ps``                     worst delay over every arc and side state
``X_peak_ua``                      peak supply current over every arc (VDD and VNW for ours)
``X_peak_vdd_ua``                  peak current of VDD alone (our cells only)
``X_q_rise_fc``, ``X_q_fall_fc``   charge drawn per rising and per falling output edge, worst over arcs
``X_PIN_rise_delay_ps`` etc.       delay, peak and charge of one input's arc by output edge, worst over
                                   side states
``CELL_win``, ``wins``             1 where our cell wins against its kit cell, and the count of wins
                                   among the central cells
=================================  ===================================================================

The win is judged on the figures as printed (six digits). On the schematic, INV_X1 and ``sg13g2_inv_1`` hold
the same two transistors and gave the same delay and peak, and the raw sums of the two currents differed by
4e-17 A, which would have counted as a win.

Results
-------

The figures come from ``signoff run signoff/laneslice.toml --only spec`` of 2026-12-20 (signoff 1.6c) on the
cells as they were before the sizing study, with runs 2 ns long after the ramp. The cells have since been resized,
and the note on sizing gives their figures now. Each arc is named by its input, the output edge and the side state.

.. table:: tt, 1.2 V, 25 C

   ================  =========  ===========================  =========  ===========================
   cell              delay ps   worst arc                    peak uA    peak arc
   ================  =========  ===========================  =========  ===========================
   INV_X1            116.18     A rise                       220.42     A rise
   sg13g2_inv_1      115.44     A rise                       220.32     A rise
   NAND4             149.94     D fall, A B C high           224.15     D rise, A B C high
   sg13g2_nand4_1    277.10     D fall, A B C high           218.20     D rise, A B C high
   AOI22             168.10     B2 rise, A1 B1 high, A2 low  240.72     A2 rise, A1 high, B1 B2 low
   sg13g2_a22oi_1    221.26     A2 rise, A1 B2 high, B1 low  146.22     B2 rise, B1 high, A1 A2 low
   OAI21             152.22     B1 rise, A1 A2 high          192.79     B1 rise, A1 A2 high
   sg13g2_o21ai_1    244.34     A1 rise, B1 high, A2 low     186.87     B1 rise, A1 high, A2 low
   ================  =========  ===========================  =========  ===========================

.. table:: ss, 1.08 V, 125 C

   ================  =========  ===========================  =========  ===========================
   cell              delay ps   worst arc                    peak uA    peak arc
   ================  =========  ===========================  =========  ===========================
   INV_X1            160.66     A rise                       132.25     A rise
   sg13g2_inv_1      159.48     A rise                       132.22     A rise
   NAND4             229.05     D fall, A B C high           132.62     D rise, A B C high
   sg13g2_nand4_1    443.22     D fall, A B C high           129.71     D rise, A B C high
   AOI22             249.22     B2 rise, A1 B1 high, A2 low  141.33     A2 rise, A1 high, B1 B2 low
   sg13g2_a22oi_1    331.81     A2 rise, A1 B2 high, B1 low   85.42     B2 rise, B1 high, A1 A2 low
   OAI21             216.77     B1 rise, A1 A2 high          114.02     B1 rise, A1 A2 high
   sg13g2_o21ai_1    361.64     A1 rise, B1 high, A2 low     113.09     B1 rise, A1 high, A2 low
   ================  =========  ===========================  =========  ===========================

No cell wins at either corner, so ``peak_idd_wins`` (at least 3) fails with 0. INV_X1 has the kit inverter's
widths, and its layout makes it 0.6 % slower at tt with a 0.05 % higher peak. NAND4, AOI22 and OAI21 are faster
than their kit cells at tt (by 46, 24 and 38 %), and each draws a higher peak current (by 2.7, 65 and 3.2 %).

``signoff sim`` of the bench at tt took 55 to 61 s, and signoff ran the two corners side by side in 62 s (115 s
of CPU time).
``signoff sim signoff/laneslice.toml kit_compare --schematic`` runs it on the schematics (47 s at tt).

Second calculations
-------------------

``tests/test_kit_compare.py`` runs the committed deck at tt on the extracted netlists and holds its figures to
the calculations below. The numbers here are from the run of the Results section, at both corners.

The inverters' delays were read from the Liberty tables at the same point (0.0966 ns, 0.0234 pF).

================  =====  ==========  ==========  =====================================================
cell              edge   bench ps    table ps    table
================  =====  ==========  ==========  =====================================================
INV_X1            rise   116.18      116.21      ``laneslice_tt``, 0.03 % apart
INV_X1            fall   103.60      103.50      ``laneslice_tt``, 0.10 % apart
sg13g2_inv_1      rise   115.44      127.38      kit typical, 9.4 % faster on the bench
sg13g2_inv_1      fall   103.01      117.85      kit typical, 12.6 % faster on the bench
INV_X1            rise   160.66      160.65      ``laneslice_ss``, 0.00 % apart
INV_X1            fall   144.88      144.73      ``laneslice_ss``, 0.10 % apart
sg13g2_inv_1      rise   159.48      172.20      kit slow at 1.08 V, 7.4 % faster on the bench
sg13g2_inv_1      fall   143.87      162.22      kit slow at 1.08 V, 11.3 % faster on the bench
================  =====  ==========  ==========  =====================================================

The extracted kit cell is 7 to 13 % faster than the kit's own tables, so the comparison is kept on the one
bench, where both cells are extracted and simulated alike, and never against the kit's Liberty.

Our Liberty starts each edge from the operating point of the input state before it as well. Its slowest delay of
each of the 46 arcs and output edges of the nine logic cells at 96.6 ps and 23.4 fF lies within 0.12 % of this
bench's at tt and at ss (``lib/laneslice_tt.lib`` and ``lib/laneslice_ss.lib`` against the bench's 23.4 fF runs
of ``make datasheets`` on 2026-12-21), the largest NOR3 C to Y falling, 206.48 against 206.72 ps at tt.

The charge per rising edge was set against C x VDD, with C the load plus the extracted capacitors on Y, and the
peak current against the current that C needs at the output's steepest slope (C dV/dt). Both bench figures lie
above the estimates, since C leaves out the drain junctions, the gate overlaps, the inner nodes that a rising
output charges through the stack, and the crowbar current.

================  ========  ===========  ================  ==============================
cell              C fF      Q / C VDD    Q / C VDD (ss)    peak / C dV/dt, tt (arcs)
================  ========  ===========  ================  ==============================
INV_X1            24.08     1.094        1.094             1.062
sg13g2_inv_1      23.87     1.095        1.094             1.063
NAND4             24.05     1.395        1.385             1.130 to 1.476
sg13g2_nand4_1    24.46     1.219        1.212             1.083 to 1.238
AOI22             24.22     1.495        1.485             1.141 to 1.490
sg13g2_a22oi_1    24.19     1.270        1.262             1.071 to 1.289
OAI21             24.23     1.340        1.335             1.129 to 1.356
sg13g2_o21ai_1    24.06     1.227        1.220             1.081 to 1.282
================  ========  ===========  ================  ==============================

The solver settings were compared at tt with a run at reltol 1e-5 and a 0.5 ps longest step (221 s). Every delay,
rising peak and rising charge of the production run was within 0.015 % of it. A 5 ps longest step took 25 s and was
within 0.1 %, which is more than the 0.05 % between the two inverters' peaks, so the 2 ps step was kept.
