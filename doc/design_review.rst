Review findings
===============

The design review of the plan found ten faults (R1 to R10). A second review added the case of the body supply
order (B1), and a review of the gate and block work added R11 to R16. A third review, of what had landed up to the
block, found R17 and fifteen faults of the project's own (T1 to T15). R18 to R20 of the plan's review came with the
kit comparison, R21 with the activity study, and R22 to R26 with the review of the second wave. T16 came from a probe of the Liberty at light load. Each row gives the failing case in short, the fix that the project carries, and
the test or run that covers it. Where the part is not built yet, the row names the part that will carry the test,
and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A device wider than a strip finger (NAND4's 2.96 um NMOS stack) folded inside the PCell after the gate
       order was chosen gives two series chains, which LVS cannot merge with the CDL.
     - Size, fold, then search, with one finger count per input for both networks and the CDL written from the
       folded plan. The finger limits are template entries: ``nmos.finger_max`` = 1.56 um and
       ``pmos.finger_max`` = 1.92 um, derived from the strip edges and the two channel tracks.
     - ``tests/test_template.py`` checks the limits against the rules, and ``mos_strip`` refuses a finger above
       its limit (``tests/test_strip.py``). ``tests/test_planner.py`` plans NAND4 at ``wn_ref`` = 0.74 um, NOR3
       and INV_X4 folded (finger counts, finger widths, a consistent order and the joined internal nets), and
       INV_X4 at the widths of the cell table, and ``tests/test_cdl.py`` writes the eight 1.48 um NMOS fingers of
       that NAND4. The first folded cells drawn were the test cells FOLD2 (a two-stack of 2.4 um NMOS in two
       fingers a device, its inner net contacted and joined) and FOLD1, and FOLD4 (four fingers in each strip
       against the rails) joined them. All three go through ``drc`` and ``lvs`` in ``signoff run
       signoff/cases.toml --only drc,lvs`` in every ``make check``. INV_X4, three fingers in each strip, is the
       first folded library cell, judged by every check of ``signoff run signoff/laneslice.toml``.
   * - R2
     - high
     - View targets that write straight into the committed folders let a stale view pass ``rebuilt``.
     - Views are built into ``build/views/``, ``make views`` copies them, and ``[[rebuilt]]`` compares the two.
     - ``rebuilt`` in every ``signoff run``. Shown once, on 2026-12-19 in a copy of the project: with the committed
       ``lef/INV_X1.lef`` made stale by editing
       one number in that copy (the top of pin Y moved from 4.710 to 4.690 um, with ``build/views/lef`` left as
       built), ``rebuilt`` failed with "differs from
       build/views/lef/INV_X1.lef", while ``lef`` still passed.
   * - R3
     - high
     - PCell sub-cells named ``mos_strip`` in every cell's GDS are added together when a flow reads all cell GDS
       files into one layout.
     - Each cell's GDS is written flat.
     - ``tests/test_merge.py`` merges every cell GDS into one layout and compares each cell with its own file, and
       shows on two made-up cells that shared sub-cell names do break the comparison. The routed block's
       ``drc`` and ``lvs`` follow with the block.
   * - R4
     - high
     - With one reference inverter for all cells, INV_X1 and AOI22 cannot lower peak IDD without slowing their
       worst arc, so three wins against the kit were not assured.
     - Per-cell reference widths (``wn_ref``, ``wp_ref`` in the cell table) and a study of self-capacitance.
       INV_X1 starts from the kit inverter's 0.74/1.12 um.
     - The kit comparison bench ``kit_compare`` in every ``signoff run`` judges ``peak_idd_wins`` and the four
       stretch rows at tt and ss, and the note on sizing records each attempt with its widths and figures. INV_X1
       keeps 3 sites, with its NMOS trimmed to 0.66 um, its PMOS at 1.115 um and its strips placed against the
       channel (``strips = "channel"``); AOI22 has 0.6 um NMOS where the kit's are 0.74 um, and Y on one shared
       column in each strip (``share_output``).
   * - R5
     - high
     - A one-site gap between two cells whose NWell stops at the side edges leaves a notch or an untied well.
     - NWell overhangs each side edge by 0.24 um (``nwell.overhang``), and the template checks that two overhangs
       bridge one site.
     - ``abutment`` (every row cell in every pair and flip) and ``tests/test_template.py``. In a placed row,
       the comparator's gaps (one site and wider) take FILL, and signoff's ``routed`` check passes ``drc`` and
       ``lvs`` on that block in every ``make check`` (see the note on the comparator block).
   * - R6
     - medium
     - The technology LEF has no NWell or substrate layer, so no logic instance in the routed database has a body
       terminal.
     - Each logic cell's LEF carries VNW and VSUB as pins without geometry (``laneslice.lefbody``), and the
       flow connects them to the block's VNW and VSUB before the instances are marked dont_touch (see the note
       on body nets).
     - ``lvs`` on every cell, and a run with a body moved to a rail in the CDL, which failed. signoff's ``routed``
       check compares every transistor's body in the routed block, whose ``lvs`` passes (see the note on the
       comparator block for the runs). Run of 2026-12-19 without the body pins: it failed with every body on a
       rail.
   * - R7
     - medium
     - Flipped rows share rails only in pairs, so a block of three rows has separate VDD and VSS pieces.
     - Vertical VDD and VSS stripes, and VNW and VSUB stripes on Metal4 over the TAP columns. TAP is two sites
       wide so that both Metal4 stripes fit over it (``tap.sites`` is checked against M4.a and M4.b).
     - The comparator has four rows, joined by Metal4 VDD and VSS stripes at a pitch of 8.64 um and by the VNW
       and VSUB stripes of two TAP columns. signoff's ``routed`` check passes its ``lvs`` and ``drc`` in every
       ``make check``.
   * - R8
     - medium
     - The tap-short fault rebuilt only TAP's GDS, so the block's merged GDS kept the clean TAP.
     - The fault's build also rewrites the block's GDS, and the fault has two entries.
     - ``faults`` in every ``signoff run``: ``tap_shorted_to_vss`` rebuilds TAP's GDS and fails ``lvs`` on
       TAP, and ``tap_shorted_to_vss_in_block`` also streams the block's GDS again (``make block-gds``, without
       routing again) and fails ``routed``.
   * - R9
     - medium
     - A non-inverting function went through the single-stage planner and came out inverted; the grammar was
       ambiguous.
     - Cells as lists of stages, fixed netlists for TIE and the slices, one grammar for both operator sets.
     - ``tests/test_planner.py``: every entry of the cell table parsed and its truth table compared with its
       Liberty function as liberty-parser reads it, both operator sets read alike, garbled strings (``!(A&B)junk``,
       unbalanced and mismatched brackets, an unknown operator, an empty string) refused with their position,
       and stages that compute the function for an inverter, a buffer, an AND and the lecture's Example 4.
       ``logic`` on BUF_X2 follows when it is built; the gate assembly does not wire BUF_X2 yet
       (``plan:gate:wiring``).
   * - R10
     - medium
     - With the packages missing, the rules came from the fallback and the test compared the fallback with
       itself.
     - The comparison test fails unless the PDKMaster path ran.
     - ``tests/test_rules.py``: every rule held by both sources compared exactly, one rule hidden from
       PDKMaster, the packages hidden, a rule missing from both, and a garbled rule table.
   * - B1
     - high
     - VNW is a separate supply. If it rises after VDD, every PMOS source on VDD is forward biased into the
       n-well and the parasitic PNP injects into the shared substrate. Every sign-off run biases VNW = VDD from
       the start, so nothing showed it, and nothing told the user.
     - The supply order is stated in the README and in the note on the body supply order: VNW never below VDD,
       VSUB never above VSS, at power-up and power-down, and the views hold only for VNW = VDD and VSUB = VSS.
       Each datasheet will state it too.
     - The body order bench (see the note on the body supply order) simulates both orders on the extracted
       INV_X1.
   * - R11
     - high
     - With the PDN's series order kept as written, ``Y=!(A & (B | C) & D)`` got a diffusion break that moving D
       next to A avoids.
     - Every chain of either network is permutable, and candidates rank by the fewest breaks, then the fewest
       chains moved, then the literal order of the function.
     - ``tests/test_planner.py``: that function gets an unbroken order with a PDN chain moved,
       ``Y=!((A | B) & (C | D) | E)`` and ``Y=!(A & B | C & D | E & F)`` get one break each, the second key is
       shown on ``Y=(A*B+C*D)'``, and the fewest breaks of a generated set of functions of up to five literals
       are compared with an independent brute-force count (``tests/brute_breaks.py``).
   * - R12
     - high
     - OAI21's PUN holds a widened two-stack beside a single device, and a strip of one width cannot draw both.
     - The plan gives a width for each device, and ``mos_strip`` will take a width for each gate and step the
       Activ between them.
     - ``tests/test_planner.py`` sizes OAI21's PUN at 2.24 um for A1 and A2 and 1.12 um for B1 (at INV_X1's
       widths), ``tests/test_strip.py`` checks the step by hand, and OAI21, whose PUN steps from 1.92 um to
       0.96 um, passes ``drc`` and ``lvs`` in 5 sites in every ``signoff run``.
   * - R13
     - high
     - The central cells hold no buffer, so the flow's tie-fanout repair, port buffering and repair_design stop,
       or insert kit cells that cannot sit on ``laneslice_site``.
     - The assembled platform holds only our cells, and the steps that add cells are switched off by the flow's
       own variables. repair_design and clock tree synthesis, which have no switch, are replaced by a note in
       the platform's hooks.
     - ``make block`` in every CI run, and ``tests/test_block.py``, which finds exactly the netlist's instances
       plus the TAP and FILL slices in the final database.
   * - R14
     - high
     - A filler dropped into a routed gap lands its straps and pads on wires that the router ran across it.
     - FILL goes into every gap after detailed placement and before routing (``fill.tcl``), and FILL carries no
       metal above the rails.
     - The routed block's ``drc`` and ``lvs`` in every ``make check``, on 166 FILL slices.
   * - R15
     - medium
     - OpenROAD's ``tapcell`` staggers taps from row to row, so TAP straps never stack into columns.
     - ``tapcell.tcl`` places TAP columns at the same x in every row, LOCKED, at the template's
       ``tap.column_sites`` (checked against LU.a), and the VNW and VSUB stripes follow the same x.
     - ``tests/test_block.py`` (the same columns in every row, LOCKED), ``tests/test_flow_scripts.py`` (the
       script on small floorplans, and a row of another width, which stops it) and the routed block's ``lvs`` on
       four rows.
   * - R16
     - medium
     - TAP's CDL holds no device, so a short of its VSUB strap to VSS might pass ``lvs`` on TAP.
     - The fault's first entry was run once before it was relied on. ``lvs`` on TAP does see the short
       ("the ports VSS and VSUB are shorted (that net is the substrate's)", ``signoff run`` of 2026-12-19), so
       the entry stays under ``lvs:TAP`` and needs no own command. The entry on the block fails ``routed`` with
       the same ports shorted in the merged GDS.
     - ``faults`` in every ``signoff run``.
   * - R17
     - high
     - The block's Metal4 VDD and VSS stripes stood at a fixed 8.64 um pitch while the row-end tap column stands at
       the row width less two sites, so rows of 41, 42 and 50 sites put a rail stripe over a VNW or VSUB stripe; the
       comparator's 76 sites missed it by chance. Moving the body stripes to another layer would not help, because
       the TAP's own VNW and VSUB pins are on Metal4.
     - ``pdn.tcl`` places the stripes from the placed TAP columns: in each gap between columns, as many VDD and VSS
       pairs as fit at ``stripe.pitch`` (8.64 um), every shape of a stripe and its via pads at least
       ``stripe.tap_space`` from a column. ``body_stripes.tcl`` stops the flow (FLW-0908) where a VDD or VSS shape
       above Metal1 comes nearer a TAP column than that, which is a rule of our own and not a search for shorts.
     - ``tests/test_flow_scripts.py``: floorplans of 41, 42, 50 and 76 sites with every stripe, via and pad checked
       against every TAP instance's pin and obstruction shapes; the old fixed-pitch grid
       (``tests/cases/pdn_fixed_pitch.tcl``) on 41 sites, which the check shows near a tap and the flow stops; a
       stripe at ``stripe.tap_space`` and one grid step nearer on each side; pair counts on both sides of each step.
       The comparator keeps four pairs, and ``routed`` passes on it in every ``make check``.
   * - R18
     - high
     - A widening fault whose build remakes the CDL and keeps the Liberty cannot be built: signoff reads the
       committed CDL, and the only target that refreshes it (``make views``) also characterises the faulty cell
       again, so ``arcs`` passes and the fault is missed.
     - The fault ``nand4_widening_dropped`` patches the planner so that NAND4 alone keeps its NMOS at the reference
       width, and its build is ``make gds``. signoff extracts the drawn layout and re-simulates the committed Liberty
       on the narrower stack. No fault's build runs ``make views`` or ``make char``. Before the gate assembly wired
       narrow strips, this fault's build stopped on NAND4, which the faults check reports as an error and not as a
       catch.
     - ``faults`` in every ``signoff run``: the entry is caught by ``arcs:NAND4`` on a falling delay (``A-Y/fall`` at
       tt), read in ``report.json``.
   * - R19
     - medium
     - A make target that extracts the kit cells for the comparison bench would be a second netlist beside the one
       signoff judges, and a test of a missing kit netlist would test a file that the signed-off run never reads.
     - ``benches/kit_compare.sp`` (written by ``python -m laneslice.kitbench``) instantiates the kit cells by name
       and signoff supplies both netlists; load and transition are deck parameters, and ``make datasheets`` runs
       ``signoff sim ... --at cload=...``. The run length grows with the load (2 ns plus 50 ns/pF), because the kit
       NAND4's falling output did not settle at 100 fF in 2 ns.
     - the bench in every ``signoff run``, and ``tests/test_kit_compare.py`` (the committed deck equals the
       generator's output, side states in both orders, garbled and truncated runs, a missing kit cell and a stuck
       output).
   * - R20
     - medium
     - The comparison rows are locked, so the project cannot give an unmet row ``out_of_reach``; and INV_X1's
       two-finger lever does not fit in 3 sites.
     - Only levers that fit a cell's sites were tried, and each attempt is recorded in the note on sizing. An unmet
       row would stay a listed miss with three recorded attempts.
     - the note on sizing, and ``spec`` in every ``signoff run``.
   * - R21
     - medium
     - The lecture's 0.09 and 0.02 are the output of the first gate of a chain, a static node with probability
       p0 x p1. An inner stack node charges, discharges or holds, so p0 x p1 is wrong there. For a NAND2 with inputs
       of 0.5 and 0.2, the inner node rises with probability 0.133 with the 0.5 input nearest the output and 0.083
       with it nearest the rail.
     - p0 x p1 for gate outputs only. Inner nodes take r c / (r + c) from the vectors that discharge and charge them,
       read from the cell's plan, and the study reports what it measures, including that ``active`` picks the order
       that switches more for the NAND2 of this row.
     - ``tests/test_activity.py``: ``test_intermediate_node_of_the_reordered_chain`` and
       ``test_chain_and_tree_of_and2`` (the lecture's figures), ``test_nand2_of_the_review`` (0.133 and 0.083),
       and ``test_ngspice_rises_match_the_replay_and_the_model`` (ngspice against the model on the test cell
       ACT_NAND2), and ``make activity`` for the note "Activity and input order".
   * - R22
     - high
     - TIE has no way through the build: ``klayout/assemble.py`` draws only the tap and fill classes, the CDL writer
       takes devices from plan stages only, and the Liberty writer makes a fixed cell a physical cell.
     - A third kind of table entry: ``netlist`` names a committed netlist and ``constants`` gives each output pin
       "1" or "0", and ``laneslice/table.py`` refuses a garbled entry. The planner reads the netlist
       (``laneslice/netlist.py``), refuses a gate on a supply, and takes each kind's devices in netlist order as one
       strip, so that the gate assembly draws TIE with its own strips and router in 4 sites (9.6768 um2 against
       14.5152 um2 for the kit's two tie cells). ``make cdl`` copies the netlist's subcircuit, the characteriser
       simulates the leakage with the outputs open, the Liberty gives L_HI and L_LO their functions with no arc and
       no ``dont_use``, the Verilog assigns the constants without a ``specify`` block, the kit bench leaves TIE out,
       and ``laneslice/tie_datasheet.py`` writes its datasheet with each output's resistance from
       ``benches/tie_resistance.sp``. FILL and TAP keep their drawing by class, and their GDS, CDL, LEF, Liberty
       and Verilog came out of ``make views`` unchanged.
     - ``signoff run signoff/laneslice.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,rebuilt``
       on 2026-12-21: drc, lvs, pex, lef, original, logic (both outputs at tt and ss, Liberty and Verilog),
       liberty and rebuilt pass for TIE. arcs passes and notes that TIE has no arc, so it compares no leakage of
       TIE. abutment failed on a pSD corner where TIE and NAND4 met two TAPs across a shared VDD rail, because TAP
       had no pSD at its rails while every logic cell's pSD band reaches its top corners. TAP now carries a pSD
       band along its VDD edge above the ntap (``tap.psd_bottom`` in the template, checked against pSD.d and
       pSD.a, and ``test_tap_psd_runs_along_its_vdd_edge`` in ``tests/test_tap.py``), and the full
       ``signoff run signoff/laneslice.toml`` of 2026-12-21 at 01:49 UTC passed abutment, routed (the comparator
       with TIE's L_LO on two spare inputs) and every other check but faults, whose two older patches no longer
       applied to the changed planner and gate assembly and were made again. ``tests/test_tie.py`` covers the entry's refusals, the netlist reader's (a width just below
       Act.a, off the grid, a gate on a supply, strips that do not line up), the plan, CDL, Liberty and Verilog,
       the leakage of the extracted cell at tt and ss against the bench's supply current at rest (refused past a
       factor of 1.35, in either order), the output resistance against a second simulation of the output devices
       alone (within 15% at tt and ss), and the datasheet generator on stand-in figures.
   * - R23
     - high
     - ``kit_compare.wins`` sums over every logic cell with a kit cell, so once NAND3 and NOR3 are benched a
       central cell could lose while ``wins`` stays at 3.
     - The cell table marks INV_X1, NAND4, AOI22 and OAI21 with ``central = true``, which ``laneslice/table.py``
       refuses unless it is true or false, and ``wins`` counts only those. Every benched cell still prints its
       ``CELL_win``, and the post script stops on a table that marks no cell central or marks one that the bench
       does not compare with a kit cell.
     - ``tests/test_kit_compare.py``: ``test_wins_counts_the_central_cells_alone`` (a winning non-central cell
       leaves ``wins`` unchanged and a losing central cell lowers it, with the non-central cell first and last in
       the table) and ``test_central_cell_unbenched_garbled_or_missing_fails``; ``tests/test_table.py``:
       ``test_garbled_central_fails`` and ``test_central_cells_of_the_library``.
   * - R24
     - high
     - The AOI21 pin-swap fault cannot be built as the fault table said, since signoff reads the committed CDL,
       which only ``make views`` writes.
     - The patch ``tests/faults/aoi21_pins_swapped.patch`` swaps A1 and B1 in the planner's gate binding for AOI21
       alone. The fault's build runs ``make gds cdl`` and copies the copy's built CDL over ``cells/AOI21.cdl``, and
       never characterises, so lvs on AOI21 passes and logic on AOI21 fails. AOI21's strips stay at the rails,
       because with them against the channel the gate assembly could not wire the swapped copy in 5 sites and the
       build stopped, which is no catch.
     - ``faults`` in every ``signoff run``: the fault ``aoi21_pins_swapped`` in ``signoff/laneslice.in.toml``. Its
       first run (``signoff run signoff/laneslice.toml --only faults`` on 2026-12-21 at 01:02 UTC) stopped in the
       build on the swapped copy with the strips against the channel. The run at 01:24 UTC, with the strips at the
       rails, was caught by ``logic:AOI21`` (8 of 26 steps differ at tt and ss, against both the Liberty and the
       Verilog view), read in ``report.json``. The faults check runs only logic in the copy, so
       ``signoff run --only lvs,logic`` was run once at 01:30 UTC on a copy patched and built the same way, where
       ``lvs:AOI21`` passed and ``logic:AOI21`` failed. ``tests/test_faults.py`` applies the patch to a copy of the planner and checks that AOI21's plan
       computes !(B1 & A2 | A1) while AOI22 and OAI21 plan as before.
   * - R25
     - medium
     - BUF_X2 runs into code built for one stage (one set of reference widths for every stage, stages in separate
       strips, and an Elmore estimate of one stage only).
     - ``wn_ref`` and ``wp_ref`` may be lists with one width a stage, and the drive scales the last stage alone.
       Where two stages can meet at the rails, the planner turns their runs to face each other and the gate
       assembly draws them as one strip in each network on shared VSS and VDD columns (``share_rails = false``
       keeps them apart). The Elmore estimate settles the stages in turn, estimates each stage that switches, the
       earlier ones loaded by the gates that they drive, and sums them, and the datasheet gives each stage.
     - ``tests/test_stages.py``: widths of each stage, the drive on the last stage and the finger limit at
       1.92 um and one grid step past it, garbled, wrong-length and missing widths, the turned runs, the buffer
       as one strip in each network (5 sites at the kit's widths, 6 apart), garbled ``shared`` lists, a buffer
       worked by hand for both edges, stages with no pull-up or out of order, and the datasheet generator on
       BUF_X2 with stand-in figures. The test cell SHARED_AND2 passes ``drc`` and ``lvs`` in ``signoff run
       signoff/cases.toml``. The cells of one stage were drawn and planned again and compared with the drawings
       before the change, plans byte for byte and GDS by an XOR of every layer. BUF_X2 in 4 sites was sized by the
       kit comparison runs b0 to b5 of the sizing study. ``signoff run signoff/laneslice.toml --only
       drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,rebuilt`` on 2026-12-21 passed every check but
       ``abutment``, with ``BUF_X2_vs_kit`` met at tt and ss. ``abutment`` failed pSD.a and pSD.b at a corner where
       two TAPs stand diagonally between NOR3 and OAI21 in abutting rows, a placement that BUF_X2's width brings
       into the check's sample. It is the TAP's missing pSD at its VDD edge that R22's row describes, mended there,
       and the full ``signoff run`` of 01:49 UTC passed abutment with BUF_X2 and the comparator's ``routed`` with
       BUF_X2 buffering ``en``.
   * - R26
     - medium
     - Making the build add a cell in one place by a rule that copies the CDL into ``cells/`` or writes
       ``signoff/laneslice.toml`` would let CI compare a committed file with itself, so a stale view or
       configuration would pass.
     - Make never rewrites a committed file. The build's configuration is written from the cell table into
       ``build/config/``, a committed CDL is copied in only when absent, and ``make views`` alone refreshes the
       committed views, ``signoff/laneslice.toml`` and the kit comparison bench. ``.ci/run`` fails when
       ``git status --porcelain`` is not empty after ``make check``.
     - ``tests/test_ci.py`` (a changed file, an added file, two files, and a tree that git cannot read),
       ``tests/test_make.py`` (a committed CDL left alone when the built one is newer, a missing one copied in),
       ``tests/test_signoff_config.py`` and ``tests/test_kit_compare.py`` (the committed configuration and bench
       against their generators), and one run of ``.ci/run`` on a copy whose ``make check`` changed a committed
       file, which failed.
   * - T1
     - medium
     - Layout numbers were typed again outside the template: the track pitches and offsets in ``make_tracks.tcl``,
       the rail width in ``pdn.tcl``, Metal1's half width in the router and the gate length in the gate assembly.
     - New template entries ``gate.length``, ``wire.width`` and ``stripe.*``, each checked against its rules;
       ``python -m laneslice.template --tcl`` writes the platform's Tcl include, and the PCells read the template as
       before. The strip PCell's parameter default ``l = 0.13u`` stays, because KLayout shows it before any template
       is read.
     - ``tests/test_flow_scripts.py`` (tracks, rail width and pitch from the template, a template without pitch stops
       the flow), ``tests/test_gate.py`` (gate length and wire width from the template) and
       ``tests/test_template.py`` (each new entry at its limit and one step past, the Tcl include on missing, garbled
       and non-numeric entries).
   * - T2
     - low
     - ``tapcell.tcl`` on a row narrower than TAP stopped with a Tcl error, and ``body_stripes.tcl`` found taps by
       instance name, so a TAP of another name got no body stripe and an instance named ``TAP_*`` was taken for one.
     - A row narrower than TAP stops the flow with FLW-0904, and taps are found by master.
     - ``tests/test_flow_scripts.py``: rows of 1 and 2 sites, a TAP named WELLTIE, and an inverter named
       ``TAP_decoy``.
   * - T3
     - low
     - Two tests of the routed block repeated signoff's ``routed`` check (the bodies of every logic instance, and the
       masters used).
     - Both are gone. The block tests keep what our own flow promises: the instances equal the structural netlist
       plus TAP and FILL, and TAP columns stand LOCKED at the same x in every row.
     - ``routed`` in every ``signoff run``, and ``tests/test_block.py``.
   * - T4
     - high
     - The characteriser skipped a ``[[corner]]`` that lacked name, process, vdd or temp, so a corner could vanish
       with exit 0 (without ``temp`` on ss only the tt Liberty was written).
     - Corners are joined by name across the configuration and its includes, and one that lacks a key stops the
       characteriser naming the corner and the key. The Liberty rule removes the old files first and checks that
       every corner's file was written.
     - ``tests/test_char.py`` (each missing key, a corner without a name, a non-numeric value, a key given twice with
       two values) and ``tests/test_make.py`` (``make char`` with a stand-in characteriser that writes one corner
       only).
   * - T5
     - high
     - ``magic/lef.tcl`` exited 0 after its own refusals ("has no label for its pin B"), and the test cells' LEF rule
       did not remove the old file, so a stale LEF could pass.
     - The script runs in a ``catch`` and exits 1 on a refusal or a Tcl error, removes its output first, and refuses
       an unknown pin direction or use. Both LEF rules remove the target first.
     - ``tests/test_views.py`` (INV_X1's GDS with its label A removed, a garbled pin entry, no environment) and
       ``tests/test_make.py`` (a test cell's LEF with and without a pin label, the old LEF gone after a failed run).
   * - T6
     - medium
     - The comparator's proof limited Yosys by 60 seconds, a limit by time.
     - No time limit. The proof is a one-step ``sat`` on a combinational miter, which is complete, and a miter
       holding a flip-flop, latch or memory is refused with a reason. An undecided or failed proof still fails.
     - ``tests/test_proof.py``: a latching cell model, Yosys missing, a run without a result and an interrupted
       solver.
   * - T7
     - low
     - The gate PCell's no-venv test depended on whether the machine's system Python had networkx.
     - The case hides networkx and pyparsing itself (``sys.modules`` entries set to None) and imports the planner
       again.
     - ``tests/test_gate_pcell.py`` with the packages put on KLayout's path, where the old case placed the gate.
   * - T8
     - low
     - The README did not list every tool that ``make check`` calls, ``.ci/run`` did not look for them, and the
       README named a ``tests/fixtures/`` folder that does not exist.
     - The README lists Python, KLayout, Magic, ngspice, Yosys, OpenROAD, OpenROAD-flow-scripts, Icarus Verilog and
       signoff, and ``.ci/run`` stops naming any that is missing. The layout table names only folders that exist.
     - ``tests/test_ci.py``: ``.ci/run`` on a path of stand-ins with each tool removed in turn, the README table
       against the script's list, and every path of the layout table.
   * - T9
     - low
     - Cells with a fixed netlist were listed twice (planner and assembly), and the cell table had three readers.
     - ``laneslice/table.py`` is the one reader; a cell has a fixed netlist when its function is empty and it has a
       LEF class, and the assembly draws fixed cells by class.
     - ``tests/test_table.py``, ``tests/test_planner.py`` and ``tests/test_pcells.py`` on a table of fixed cells of
       other names and sizes, a garbled one and a class the assembly cannot draw.
   * - T10
     - medium
     - FILL's LEF had no VNW and VSUB pins, while its CDL and the configuration list them.
     - Every body net that a cell's ``supplies`` leave out gets a LEF pin without geometry, so FILL has both, like
       the logic cells, and TAP keeps its Metal4 pins.
     - ``tests/test_views.py`` compares every cell's LEF pins with its CDL ports, committed and built; the block
       built with the new FILL LEF passes ``routed``.
   * - T11
     - medium
     - The search and table code picked limits and greatest values with no test at the edge, and three of them were
       wrong there: a walk counted only finished states, so NAND4 planned with ``MOST_STATES`` set one below its
       count; the router refused a net with exactly 50 notches and took the nearest terminal by the count of grid
       nodes, not by cost; and the input capacitance took a greatest value in which a missing charge could become
       zero, depending on the order.
     - States are counted as they are entered, the notch limit allows 50 and refuses 51, terminals join cheapest
       first, and a missing run, edge or charge fails the capacitance with a message. Every library cell and test
       cell draws exactly as before.
     - ``tests/test_planner.py`` (``MOST_ARRANGEMENTS`` with NAND4's 24 arrangements at 24 and 23, ``MOST_STATES`` at
       its limit and one below, NAND4 at ``wn_ref`` 0.39 um with one finger and 0.391 um with two),
       ``tests/test_char.py`` (the greatest capacitance in both orders, and four broken runs) and
       ``tests/test_router.py`` (clearance at M1.b and one grid step below, the notch fill at its threshold, the
       nearest terminal in both orders, ``MOST_ORDERS`` and ``MOST_NOTCHES`` at their limits and one past).
   * - T12
     - medium
     - The planner had no limit on its whole search: NAND6 at 2.96/4.48 um (12 fingers) ran past 120 s with no
       message, and AOI2222 at 4 fingers for 65 s.
     - ``MOST_CELL_STATES`` (1,000,000) counts the states of every stage and arrangement of a cell, and the planner
       stops past it naming the cell and the limit. The largest plan of the tables, BREAK1, takes 1,160 states.
     - ``tests/test_planner.py``: NAND4 and a two-stage AND3 at their counts and one below, and every cell of both
       tables within the limits.
   * - T13
     - high
     - A name of more than one letter was read as one-letter inputs side by side: ``Y = !(En & B)`` gave a
       three-input NAND with pins E, n and B, and ``!(A&B)junk`` read as more inputs. A pin named like an inner net
       (``n1``) was planned onto that net.
     - A name is read whole (letters, digits, underscore), and operands stand side by side only where a bracket or a
       prime meets the join, so the lecture's ``Y = [(A + C')B']'`` still reads and its Example 4 is written
       ``A'B*C'``. Pin names that a netlist would merge with an inner net, a supply or another pin differing in case
       are refused.
     - ``tests/test_planner.py``: names read whole, side by side at a bracket or prime and elsewhere, and clashing
       pin names. Every function of the tables, the cases and the notes plans as before, apart from three test
       strings that relied on the old reading.
   * - T14
     - medium
     - ``Y = A | !A`` and ``Y = A & !A`` built a cell with a constant output and no warning, while ``1`` and ``0``
       were refused only as unreadable.
     - A function that does not depend on one of its inputs is refused naming that input, and constants are refused
       as not supported. The check reads the whole truth table, so a function has at most 16 inputs
       (``MOST_INPUTS``).
     - ``tests/test_planner.py``: both constant forms, an unused input, ``0`` and ``1``, and 16 and 17 inputs.
   * - T15
     - high
     - The ``mos_strip`` PCell broke M1.d for fingers from 0.30 to 0.60 um and Gat.e at 0.30 um, drew nothing below
       0.30 um, drew no NWell around a PMOS strip, and did not say which total width it drew.
     - Contact columns grow their Metal1 to M1.d and short gates grow to Gat.e; below 0.30 um the diffusion widens to
       a contact pad beside the gate, down to Act.a (0.15 um). A ``well`` parameter draws the NWell (off in the gate
       assembly, which draws its own). The drawn total, the nearest that the fingers allow on the grid, is in the
       plan and the cell's description. The library cells' GDS did not change.
     - ``tests/test_strip.py`` (each rule over 120 variants, and each pad and growth at its limit and one step past)
       and fourteen strip test cells (both types, series and parallel, 0.15 to 5 um, one to six fingers) beside a
       TAP, judged by ``drc`` and ``lvs`` in ``signoff run signoff/cases.toml`` in every ``make check``. With the
       growth switched off, ``drc`` failed Gat.e on two bare-gate cases and M1.d on eight others; with the well off,
       ``lvs`` failed all seven PMOS cases.
   * - T16
     - high
     - Rising tables at 1 fF were 7.9 % fast after a held input (NOR3 C to Y, tt).
     - Each output edge starts from the operating point of its held input state.
     - ``tests/test_held_input.py``, failing on the Liberty of 7d47c74
