# Test cells of the gate assembly, drawn and judged by signoff/cases.toml but not part of the library.
# BREAK1's networks need one diffusion break, which is the least for this function.

[BREAK1]
function = "Y = !(A & (B & C | D & E))"
sites = 8
wn_ref = 0.39
wp_ref = 0.96
pins = { A = "input", B = "input", C = "input", D = "input", E = "input", Y = "output" }

# Folded: each NMOS of the two-stack is 2.4 um wide and takes two fingers, so its inner net is contacted and joined.
[FOLD2]
function = "Y = !(A & B)"
sites = 6
wn_ref = 1.2
wp_ref = 2.2
pins = { A = "input", B = "input", Y = "output" }

# Folded: two fingers in each strip, the output between them.
[FOLD1]
function = "Y = !A"
sites = 4
wn_ref = 2.96
wp_ref = 2.4
pins = { A = "input", Y = "output" }

# The activity study's cells, at the library NAND4's widths. ACT_NAND4_OUT keeps the high-activity input A nearest
# Y in the NMOS stack, and ACT_NAND4_RAIL is given the gate order that puts A nearest VSS.
[ACT_NAND4_OUT]
function = "Y = !(A & B & C & D)"
sites = 6
wn_ref = 0.235
wp_ref = 0.62
active = "A"
pins = { A = "input", B = "input", C = "input", D = "input", Y = "output" }

[ACT_NAND4_RAIL]
function = "Y = !(A & B & C & D)"
sites = 6
wn_ref = 0.235
wp_ref = 0.62
order = ["D", "C", "B", "A"]
pins = { A = "input", B = "input", C = "input", D = "input", Y = "output" }

# The two-stack of the activity model's comparison with ngspice, with the NAND4's device widths (0.94 um NMOS,
# 0.62 um PMOS). A is nearest Y.
[ACT_NAND2]
function = "Y = !(A & B)"
sites = 4
wn_ref = 0.47
wp_ref = 0.62
pins = { A = "input", B = "input", Y = "output" }

# Test cells of the wiring techniques. Each is drawn at a width where the router needs the technique that its
# name gives, which tests/test_techniques.py shows by taking the technique away. TECH_OFFSET's inner net crosses
# the channel beside A's gate, so A's poly contact moves off the gate's centre. The two buffers keep each stage
# in strips of its own (share_rails = false), since their wiring needs the technique only in that drawing.
[TECH_OFFSET]
function = "X = A"
share_rails = false
sites = 5
wn_ref = 0.37
wp_ref = 0.56
pins = { A = "input", X = "output" }

# Y crosses the channel between A and B, whose poly contacts move apart, and its leg in the NMOS strip passes
# over the uncontacted node between A and B.
[TECH_CROSSING]
function = "Y = !(A & B)"
sites = 5
wn_ref = 0.3
wp_ref = 0.45
strips = "channel"
pins = { A = "input", B = "input", Y = "output" }

# Two fingers of A and two of B, each pair with Y between them; a poly bridge joins each pair under Y's wire.
[TECH_BRIDGE]
function = "Y = !(A | B)"
sites = 7
wn_ref = 0.74
wp_ref = 1.12
strips = "channel"
pins = { A = "input", B = "input", Y = "output" }

# The rails' columns keep their straps while the others start from one contact.
[TECH_PARTIAL]
function = "X = A"
share_rails = false
sites = 5
wn_ref = 0.5
wp_ref = 0.74
strips = "channel"
pins = { A = "input", X = "output" }

# Folded NOR3 and NOR4 whose NMOS fingers (0.25 um) are narrower than the contact pad and whose PMOS fingers are
# not. Their strips end their outer gates at the NMOS strip's distance, Gat.d + Cnt.c, so that the poly stays
# Cnt.f from the last PMOS contact column.
[NOR3_CNTF]
function = "Y = !(A | B | C)"
sites = 9
wn_ref = 0.5
wp_ref = 0.74
pins = { A = "input", B = "input", C = "input", Y = "output" }

[NOR4_CNTF]
function = "Y = !(A | B | C | D)"
sites = 11
wn_ref = 0.5
wp_ref = 0.74
pins = { A = "input", B = "input", C = "input", D = "input", Y = "output" }

# NAND3 at twice the kit's widths: 2.24 um of PMOS in three fingers of 0.745 um, each on the grid.
[NAND3_GRID]
function = "Y = !(A & B & C)"
sites = 11
wn_ref = 1.48
wp_ref = 2.24
pins = { A = "input", B = "input", C = "input", Y = "output" }

# Stages that share a rail column: the output inverter's run is turned end to end to start on the rails, next to
# the NAND2's VSS and VDD columns.
[SHARED_AND2]
function = "X = A & B"
wn_ref = 0.5
wp_ref = 0.74
pins = { A = "input", B = "input", X = "output" }

# Folded: four fingers in each strip against the rails, wider than INV_X4's three, with Y on two columns and the
# rail on three.
[FOLD4]
function = "Y = !A"
sites = 6
wn_ref = 4.0
wp_ref = 6.0
pins = { A = "input", Y = "output" }
