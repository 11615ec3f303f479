# laneslice

laneslice is a static CMOS cell library for IHP SG13G2 that sits in 12-track slices beside receiver front ends.
Each cell is generated from its Boolean function. A planner turns the function into sized and folded transistor
networks with one gate order for both (a consistent Euler path), KLayout PCells draw one diffusion strip for each
network on a 5.04 um tall site of our own (`laneslice_site`), the CDL is written from the plan and never from the
layout,
Magic writes the LEF abstracts, our own ngspice runs on the extracted netlists give the Liberty and Verilog views,
and the project's sign-off command judges the result.

Logic cells have no taps. Their n-well and substrate are separate nets, VNW and VSUB, which the tap slice TAP
ties and straps on Metal3 and Metal4, so the switching current of the logic never returns through the substrate that the
analog block shares.

## Cells

| cell | function | sites | area (um2) | kit cell | kit area (um2) | ratio |
|---|---|---|---|---|---|---|
| INV_X1 | Y = !A | 3 | 7.2576 | sg13g2_inv_1 | 5.4432 | 1.33 |
| NAND4 | Y = !(A & B & C & D) | 6 | 14.5152 | sg13g2_nand4_1 | 10.8864 | 1.33 |
| AOI22 | Y = !(A1 & A2 \| B1 & B2) | 6 | 14.5152 | sg13g2_a22oi_1 | 10.8486 | 1.34 |
| OAI21 | Y = !((A1 \| A2) & B1) | 5 | 12.096 | sg13g2_o21ai_1 | 9.072 | 1.33 |
| NAND3 | Y = !(A & B & C) | 5 | 12.096 | sg13g2_nand3_1 | 9.072 | 1.33 |
| NOR3 | Y = !(A \| B \| C) | 5 | 12.096 | sg13g2_nor3_1 | 9.072 | 1.33 |
| AOI21 | Y = !(A1 & A2 \| B1) | 5 | 12.096 | sg13g2_a21oi_1 | 9.072 | 1.33 |
| INV_X4 | Y = !A | 5 | 12.096 | sg13g2_inv_4 | 10.8864 | 1.11 |
| BUF_X2 | X = A | 4 | 9.6768 | sg13g2_buf_2 | 9.072 | 1.07 |
| TAP | ties VNW and VSUB, no logic | 2 | 4.8384 | none | | |
| FILL | rails and wells across a gap, no device | 1 | 2.4192 | sg13g2_fill_1 | 1.8144 | 1.33 |
| TIE | L_HI = 1, L_LO = 0 | 4 | 9.6768 | sg13g2_tiehi + sg13g2_tielo | 14.5152 | 0.67 |

Our areas are the figures `CELL.area_um2` of `signoff run signoff/laneslice.toml` on 2026-12-19 (NAND3 and NOR3
on 2026-12-20, AOI21, INV_X4, BUF_X2 and TIE on 2026-12-21), and the kit's are the `area` of its typical Liberty
(`sg13g2_stdcell_typ_1p20V_25C.lib`), for TIE the sum of its two tie cells. Every cell has its layout, CDL, LEF,
Liberty at tt and ss, and Verilog; the Liberty and Verilog of TAP and FILL hold no signal pin, and TAP's bench
`tap_isolation` stands in for logic and arcs. TIE's outputs are constants with no timing arc, and its Liberty
gives their functions and its leakage. The cells of the next release are listed in `signoff/pending` until they are built.

Every reader of the cell table `laneslice/cells.toml` (the planner, the characteriser, `klayout/assemble.py` and
the Makefile) goes through `laneslice/table.py`. A cell with an empty function and a LEF class has a fixed
netlist, and `klayout/assemble.py` draws it by its class (`CORE WELLTAP` as the tap slice, `CORE SPACER` as a
fill). A cell with a `netlist` key is a committed netlist with constant outputs (TIE), which the gate assembly draws
from the netlist's two strips. TIE's devices are ordinary strip devices, so it shares the strips and router of the
logic cells rather than the drawing by class of TAP and FILL. The supplies are the supply pins drawn on metal (VDD and VSS unless the entry says
otherwise), and VNW or VSUB left out of them gets a LEF pin without geometry, so that the LEF of every cell has the
ports of its CDL.

### Adding a cell

A cell is added in one place, its entry in the cell table. Take a two-input NAND as the example:

    [NAND2]
    function = "Y = !(A & B)"
    kit_cell = "sg13g2_nand2_1"
    pins = { A = "input", B = "input", Y = "output" }

The entry needs a function and its pins. `wn_ref` and `wp_ref` (um) give the reference inverter, and are taken
from INV_X1 where the entry leaves them out. A cell of several stages can give them as lists with one width a
stage, first stage first (BUF_X2 has `wn_ref = [1.2, 0.5]`), and a single number serves every stage. The drive of
a cell named `_Xn` scales the last stage only. Stages whose strips can meet at the rails share the VSS and VDD
columns between them, and `share_rails = false` keeps every stage in strips of its own. `sites` is optional for a
logic cell: without it the cell is drawn as narrow as the gate assembly can wire it, and with it a width too
narrow for the strips stops `make gds` with the least width that holds them. A cell with a fixed netlist must give `sites`, and may add keys of its signoff
`[[cell]]` entry in a `signoff` table (TAP names its bench there). The comment at the top of the table describes
the keys that choose the gate order (`active`, `order`, `share_output`, `strips`).

A cell whose outputs are constants, such as TIE, is written as its netlist instead of a function:

    [TIE]
    netlist = "laneslice/netlists/TIE.cdl"
    kit_cell = "sg13g2_tiehi sg13g2_tielo"
    sites = 4
    pins = { L_HI = "output", L_LO = "output" }
    constants = { L_HI = "1", L_LO = "0" }

The netlist (a path from the repository's root) holds one `.SUBCKT` with the ports of the entry in the usual
order (the pins, then VDD, VSS, VNW and VSUB), and one line for each device, `sg13_lv_nmos` on VSUB and
`sg13_lv_pmos` on VNW, at l = 0.13 um with ng and m of 1. The planner reads it and refuses a gate on a supply. The
NMOS devices, in the order of the netlist, must form one unbroken strip, the PMOS devices another, and both strips
must have the same gates in the same order, since the gate assembly draws each gate column as one poly. Every pin
is an output with the constant "1" or "0", and the entry must give `sites`. `make cdl` copies the netlist's
subcircuit, the characteriser simulates its leakage with the outputs open, and the Liberty gives each output its
function and no arc. Its LEF class is `CORE`: LEF's `CORE TIEHIGH` and `CORE TIELOW` each name one constant, and a
cell with both outputs is neither. The kit bench leaves such a cell out, and `make datasheets` writes its own
datasheet.

Then, in this order:

1. `make` builds every view of NAND2 into `build/`: its plan, its CDL, its layout (the build prints the width in
   sites that it chose), its LEF, its extracted netlist, the Liberty of every corner and its Verilog. signoff's
   configuration for the build is written from the table into `build/config/laneslice.toml`, and since no CDL of
   NAND2 is committed yet, the built one is copied to `cells/NAND2.cdl` for `signoff extract`. `make` never
   rewrites a committed file.
2. `make views` copies the built views into `cells/`, `lef/`, `lib/` and `verilog/`, and writes
   `signoff/laneslice.toml` and the kit comparison bench `benches/kit_compare.sp` again, both generated from the
   table. Commit them with the table.
3. `make check` runs the tests, which compare `signoff/laneslice.toml` and the bench with their generators, and
   `signoff run signoff/laneslice.toml` judges NAND2 with the other cells. `.ci/run` fails when `make check`
   leaves the tree changed, so a view that was not refreshed and committed cannot pass CI.

| port | where | meaning |
|---|---|---|
| VDD, VSS | Metal1 rails on y = 5.04 and y = 0 | logic supply |
| VNW | NWell (logic cells and FILL, a LEF pin without geometry), Metal3 and Metal4 strap (TAP, LEF pin on Metal4) | PMOS bulk |
| VSUB | substrate (logic cells and FILL, a LEF pin without geometry), Metal3 and Metal4 strap (TAP, LEF pin on Metal4) | NMOS bulk |

## Supply order

VNW must never be below VDD, and VSUB must never be above VSS, at any time, including power-up and power-down.
If VDD rises while VNW is still low, the source junction of every PMOS on VDD is forward biased into the n-well,
and the parasitic PNP injects current into the substrate that the analog block shares, which can start
latch-up. Feed VNW from VDD itself or from a supply that rises no later and falls no earlier than VDD, and keep
VSUB at VSS. Timing and power views hold only for VNW = VDD and VSUB = VSS, and every sign-off run biases them
so. The design note "Body supply order" (in `doc/`) gives the simulation of both orders.

## Building

The build needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), GNU make, and the tools below, which
`make check` calls and `.ci/run` looks for before it starts.

| tool | called by |
|---|---|
| `/usr/bin/python3` | the `.venv` (with Debian's `python3-venv`), the cell table's reader in the Makefile, and the Python that `klayout -zz` embeds |
| `klayout` | `make gds`, `make cases`, `make coverage`, `make picture`, the PCell and tap tests, and the block flow's GDS merge |
| `magic` | `make lef`, `make cases`, `make coverage` and the LEF tests |
| `ngspice` | `make char`, the characteriser and tap tests |
| `yosys` | `make proof`, the proof tests, and the block flow's netlist step |
| `openroad` | `make block` and the tests of the routed block and the flow scripts |
| OpenROAD-flow-scripts in `FLOW_HOME` (default `/opt/orfs/flow`), with its `ihp-sg13g2` platform | `make platform`, `make block` and `make block-gds` |
| `iverilog` | the tests of the Verilog views |
| `signoff` | `make extract`, `make coverage` and the sign-off runs of `make check` |

`signoff` is the sign-off command of this workplace. Only a `signoff run` whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

On a fresh machine, two commands:

    make            # set up .venv from requirements.txt and build the library into build/
    make check      # the comparator block, pytest, then signoff run signoff/laneslice.toml

`.ci/run` installs the Debian packages that the build uses, stops on a missing tool of the table above, runs
`make check`, and fails when `make check` has changed or added a file that git sees.

| target | writes |
|---|---|
| `make setup` | `.venv`, pinned packages from `requirements.txt` |
| `make rules` | `build/rules.json` and `build/report/rules.txt`, naming the source of every rule |
| `make template` | `build/template.json`, the slice template checked against the rules |
| `make plan` | `build/plan/CELL.json`: stages, widths, fingers and the gate order of each cell |
| `make config` | `build/config/laneslice.toml`, signoff's configuration written from the cell table (`laneslice/signoff_config.py`), which extraction and characterisation read |
| `make cdl`, `make gds`, `make lef` | `build/views/cells/` (from the plans), `build/gds/`, `build/views/lef/` |
| `make extract` | `build/extracted/CELL.spice` by `signoff extract`, the netlist that is characterised and signed off |
| `make char` | `build/views/lib/laneslice_tt.lib` and `laneslice_ss.lib`, one ngspice session per corner |
| `make verilog` | `build/views/verilog/CELL.v`, with path delays from the tt Liberty |
| `make views` | copies the built views into `cells/`, `lef/`, `lib/` and `verilog/`, which signoff's rebuilt check compares, and writes `signoff/laneslice.toml` and `benches/kit_compare.sp` from the table |
| `make proof` | the Yosys proof that the comparator's structural netlist (`flow/comparator/comparator_cells.v`) equals its RTL (`rtl/comparator.v`) |
| `make platform`, `make block` | the ORFS platform of our cells in `build/platform/laneslice`, and the comparator placed and routed in `build/block` (the design note "The comparator block" in `doc/`), which signoff's routed check judges |
| `make block-gds` | the block's GDS streamed again from the routed database with the cells' GDS as now built, without routing again |
| `make picture` | `doc/comparator.png`, the routed block rendered by KLayout |
| `make datasheets` | `doc/datasheets/TIE.rst` (its area and leakage beside the kit's two tie cells, and each output's resistance to its rail from `benches/tie_resistance.sp`), and `doc/datasheets/CELL.rst` and `CELL.png` of each logic cell beside its kit cell, from `signoff sim` of the bench `kit_compare` over a sweep of loads at tt and ss, led by a summary of every arc's delay and its margin against the kit cell, with input capacitance and leakage from the committed Liberty and the kit's at the same corners, the Elmore estimate of every arc (`laneslice/elmore.py`) and the design note's table of estimates `doc/elmore_estimates.rst` (not part of `make check`) |
| `make cases` | the test cells of the gate assembly (`tests/cases/cells_cases.toml`) into `build/cases/`, which `signoff run signoff/cases.toml --only drc,lvs` judges in `make check` |
| `make coverage` | `doc/coverage.rst`: the gate assembly's coverage score, every combination of `tests/cases/coverage.toml` placed through the `gate` PCell and judged by drc and lvs (not part of `make check`) |
| `make activity` | `doc/activity_figures.rst`: the activity model against ngspice on a NAND2 test cell, and the two input orders of a NAND4 test cell under random inputs (the design note "Activity and input order"; not part of `make check`) |

Rules come from PDKMaster (`c4m-pdk-ihpsg13g2`), with a fallback for each rule to the kit's KLayout rule
table. The Liberty files are built, written and read back with liberty-parser, a Liberty library from PyPI. The template (`laneslice/template.toml`) holds every shared number with its derivation from the rules, and
the build stops on a value that breaks one.

## Layout of the repository

| path | holds |
|---|---|
| `laneslice/` | rules, template, cell table, the planner (`logic`, `networks`, `euler`, `plan`), CDL and site writers, the reader of a committed netlist (`netlist`), the Elmore estimate, the activity model and its study (`elmore`, `activity`, `activity_study`), the datasheet generator and TIE's (`tie_datasheet`), and the gate assembly's coverage score (`coverage`) |
| `laneslice/char/` | the characteriser, the Liberty and Verilog writers and a Liberty comparison |
| `klayout/python/laneslice_pcells/`, `klayout/pymacros/` | the PCell library `laneslice` (`mos_strip`, `tap`, `gate`), the gate assembly and its router, and the autorun macro |
| `klayout/assemble.py`, `klayout/picture.py`, `klayout/coverage.py` | draws each cell of the table and writes it flat; renders a GDS to a picture; places the combinations of the coverage list through the `gate` PCell |
| `magic/lef.tcl`, `laneslice/lefbody.py` | writes a LEF abstract from a cell's GDS; adds the body pins of a logic cell or FILL |
| `rtl/`, `flow/comparator/`, `flow/platform/` | the comparator's RTL, its structural netlist and ORFS design, and the files of our ORFS platform |
| `cells/`, `lef/`, `lib/`, `verilog/` | committed views, refreshed by `make views` |
| `laneslice/netlists/` | the committed netlists of the cells that the table gives by `netlist` (TIE) |
| `benches/` | sign-off benches (body supply order, tap isolation, the kit comparison), the unit resistance bench of the Elmore estimate and TIE's output resistance bench |
| `signoff/` | sign-off configuration (`laneslice.toml`, written from the cell table and the fixed part `laneslice.in.toml`), the locked limits and the pending list |
| `tests/` | pytest, with the inputs that the tests use in `cases/` |
| `doc/` | design notes and the table of review findings |

## PCells

The PCell library `laneslice` holds `mos_strip` (one diffusion strip of series or parallel transistors with
straight gates), `tap` (the tap slice) and `gate` (a logic cell, planned and drawn as `make gds` draws it). To use
them in KLayout, put the kit's and this repository's `klayout` folders on `KLAYOUT_PATH` and set the layout's
technology to `sg13g2`; the library reads the checked rules and template from `build/`. The `gate` PCell plans
with the project's `.venv` (made by `make setup`), which the autorun macro puts on the path. The design notes
"Gate planner" and "Gate assembly" in `doc/` describe how a cell is planned and drawn.

A script places a PCell with `laneslice_pcells.place(layout, name, parameters)`, which reads every parameter
first and raises `LayoutError` with the parameter's name and limit before anything is searched or drawn.
KLayout's own `layout.create_cell(name, "laneslice", parameters)` runs the same checks, but KLayout catches the
error, prints it on stderr and leaves an empty cell, and it drops an unknown parameter name without a word, so a
script built on it runs on.

    import laneslice_pcells

    nand = laneslice_pcells.place(layout, "gate", {"function": "Y = !(A & B)", "wn_ref": "0.74u", "wp_ref": "1.115u"})

Every parameter is a string, as in the kit's PCells. A length is in um, written plain (`0.74`) or with a suffix
(`0.74u`, `740n`), and must lie on the 0.005 um grid. The rule and template values in parentheses below are
those of the current `build/rules.json` and `build/template.json`; the PCells read them from there.

| `mos_strip` | default | meaning | limits |
|---|---|---|---|
| `type` | `nmos` | device: `nmos` or `sg13_lv_nmos`, `pmos` or `sg13_lv_pmos` (the kit's names draw the same strip) | one of these four |
| `gates` | `A` | gate names in strip order, comma-separated | |
| `nets` | `VSS,Y` | diffusion nets | one more than the gates |
| `w` | `0.74u` | width in um, one for the strip or one for each gate | at least Act.a (0.15 um); each finger at most `nmos.finger_max` (1.56 um) or `pmos.finger_max` (1.92 um) |
| `l` | `0.13u` | length in um | at least Gat.a (0.13 um) |
| `fingers` | empty, one each | fingers of each gate | 1 to 64 |
| `contacts` | empty, all | contacted diffusions, 1 or 0 each | both ends contacted |
| `cont_low`, `cont_high` | empty, Cnt.c | contact keep-out from the lower and upper Activ edge, in um | at least Cnt.c (0.07 um) |
| `poly_low`, `poly_high` | empty, Gat.c | gate extension below and above the Activ, in um | at least Gat.c (0.18 um), and each gate at least Gat.e (0.09 um2) |
| `implant`, `well` | `yes` | draw the pSD and the NWell of a pmos strip | yes or no |
| `align` | `bottom` | edge that gates of unequal width share | bottom or top |

| `tap` | default | meaning | limits |
|---|---|---|---|
| `width` | `2` | width in sites | `tap.sites` (2) to 72 |

A tap slice of 72 sites is as wide as the pitch of the block's TAP columns (`tap.column_sites`), so a wider one
would leave no room for logic between two columns.

| `gate` | default | meaning | limits |
|---|---|---|---|
| `cell` | `INV_X1` | logic cell of the cell table, used while `function` is empty | no cell with a fixed netlist (TAP, FILL, TIE) |
| `function` | empty | cell function such as `Y = !(A & B)`, which replaces `cell` | at most 16 inputs, and at most 720 orders of its chains |
| `wn_ref`, `wp_ref` | empty, the table's or INV_X1's | reference inverter NMOS and PMOS width in um | from Act.a (0.15 um) up to 39 um (NMOS) and 48 um (PMOS), and less for most functions |

The planner sizes each transistor by its stack depth against the reference widths and folds it into fingers of
at most the finger limit, and one input's fingers are shared by both strips. Those fingers must fit in the cell,
which is the table's width for a table cell and at most 28 sites (`MOST_SITES`) for a function. A strip of 28
sites holds 25 fingers, so an inverter can take 25 fingers of 1.56 um (NMOS) and 1.92 um (PMOS), which are the
upper limits above. A deeper stack folds into more fingers, and the error then gives the limit for that function
(for `Y = !(A & B)`, `wn_ref` can be at most 9.36 um). A `wn_ref` that folds an input into many fingers beside a
narrow `wp_ref` would leave its PMOS fingers below Act.a, and is refused as well, as is a function whose gates do
not fit at one finger each. Each finger takes the 0.005 um grid step nearest to its share of the device (2.24 um in
three fingers gives 0.745 um each), so that the CDL holds the drawn width.

A `gate` made from a function is drawn as narrow as the gate assembly can wire it, from the least width that holds
its strips, and the design note "Gate assembly" describes how far the search goes. Where the plain wiring fails at
a width, the router tries the Metal1 techniques of the kit's cells as well (poly contacts off their gate's centre,
poly bridges between fingers, the gates' nets first, contact columns chosen one by one and two rows of poly
contacts), which that note lists with their test cells. A function that cannot be wired
is refused with the widths that were tried and the failure at the least width. The PCell keeps its last result for
the same parameters, cell table, template and rules, so `place()` and the `produce()` that KLayout runs after it
plan and draw the gate once.

A chain is the list of operands of one AND or OR. The planner tries every order of every chain, n! orders for a
chain of n operands, multiplied over the chains, and stops above 720. One chain can therefore have at most 6
operands, and fewer beside other chains (`Y = !((A | B | C | D | E) & F & G)` takes 5! times 3!, exactly 720).

### Coverage score

`make coverage` measures how much of what a user would place the gate assembly can draw. It places 27 functions
(every logic cell of the specification, the next release's among them, and small functions such as AO21 and the
lecture's first worked example) at three reference widths, half the kit's, the kit's (0.74/1.12 um) and twice the
kit's, through `laneslice_pcells.place` with string parameters. Each drawn cell gets its CDL from the plan that the
PCell drew and its LEF from Magic, and `signoff run build/coverage/coverage.toml --only drc,lvs` judges every drawn
cell beside TAP. The design note "Gate assembly coverage" gives, for each of the 81 combinations, the sites or the
first line of the error, drc, lvs and the seconds of its placement, with the totals and the run that made them.
The placements run in `COVERAGE_JOBS` KLayout workers (2 unless set), each with its own folder under
`build/coverage/run/`. The score is no gate: `make check` leaves it out, and every combination that is not drawn or
not clean is a listed miss under `plan:gate:wiring` in `signoff/pending`.
