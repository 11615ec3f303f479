# The gate assembly on each cell's plan: straight gates through both strips, GatPoly and Metal1 only, and pins
# with two via points. Whether the wiring matches the CDL is lvs's to judge.

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "klayout" / "python"))

from laneslice import networks, plan as planner  # noqa: E402
from laneslice_pcells import gate, geometry  # noqa: E402
from laneslice_pcells.geometry import LayoutError, snap  # noqa: E402

CASES = REPO / "tests" / "cases"
DRAWN = {"Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "pSD", "NWell", "prBoundary"}


def logic_cells():
    table = planner.read_table()
    return [name for name, entry in table.items() if entry.get("function")]


def drawn(name):
    path = REPO / "build" / "plan" / f"{name}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; run make plan")
    plan = json.loads(path.read_text())
    return plan, gate.layout_cell(plan, planner.read_table()[name]["sites"])


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


@pytest.mark.parametrize("name", logic_cells())
def test_straight_gates_and_layers(name):
    rules, template = geometry.tech()
    plan, (width, shapes, labels) = drawn(name)
    assert set(shapes) <= DRAWN, f"{name} draws {sorted(set(shapes) - DRAWN)}"

    # one straight rectangle a gate, reaching Gat.c past both strips
    order = [gate_ for stage in plan["stages"] for gate_ in stage["order"]]
    nmos = [box for box in shapes["Activ"] if box[3] <= template["nwell.bottom"]]
    pmos = [box for box in shapes["Activ"] if box[1] >= template["nwell.bottom"]]
    low, high = min(box[1] for box in nmos) - rules["Gat.c"], max(box[3] for box in pmos) + rules["Gat.c"]
    if plan["strips"] == "rails":
        assert low == pytest.approx(template["nmos.activ_bottom"] - rules["Gat.c"])
        assert high == pytest.approx(template["pmos.activ_top"] + rules["Gat.c"])
    tall = [box for box in shapes["GatPoly"] if box[3] - box[1] > 2.0]
    assert len(tall) == len(order)
    for box in tall:
        assert box[2] - box[0] == pytest.approx(template["gate.length"]) and box[1] == pytest.approx(low) and box[3] == pytest.approx(high)
        crossed = [active for active in shapes["Activ"] if overlap(box, active)]
        assert any(active[3] <= template["nwell.bottom"] for active in crossed)
        assert any(active[1] >= template["nwell.bottom"] for active in crossed)

    # poly contact pads stay off the Activ, so each gate is its rectangle where it crosses a strip
    pads = [box for box in shapes["GatPoly"] if box not in tall]
    assert pads and not any(overlap(pad, active) for pad in pads for active in shapes["Activ"])


def via_points(box, rules, template):
    """Via1 landings on pin columns and Metal1 tracks that lie inside a pin box, either way round."""
    via, side, end = rules["V1.a"] / 2, rules["V1.c"], rules["V1.c1"]
    found = []
    columns = [template["cell.column_offset"] + j * template["cell.site_width"] for j in range(40)]
    tracks = [k * template["cell.track_pitch"] for k in range(template["cell.tracks"] + 1)]
    for x in columns:
        for y in tracks:
            for dx, dy in ((via + side, via + end), (via + end, via + side)):
                if box[0] <= x - dx + 1e-9 and x + dx <= box[2] + 1e-9 and box[1] <= y - dy + 1e-9 and y + dy <= box[3] + 1e-9:
                    found.append((x, y))
                    break
    return found


@pytest.mark.parametrize("name", logic_cells())
def test_pins_have_two_via_points(name):
    rules, template = geometry.tech()
    plan, (_, shapes, labels) = drawn(name)
    named = {text: (x, y) for layer, text, x, y in labels if layer == "Metal1.label"}
    assert set(named) == set(plan["pins"])
    for pin, (x, y) in named.items():
        (box,) = [box for box in shapes["Metal1.pin"] if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        assert len(via_points(box, rules, template)) >= 2, pin


def test_via_point_count_on_a_bar():
    rules, template = geometry.tech()
    upright = (0.135, 0.275, 0.345, 0.985)
    assert via_points(upright, rules, template) == [(0.24, 0.42), (0.24, 0.84)]
    short = (0.135, 0.275, 0.345, 0.935)
    assert via_points(short, rules, template) == [(0.24, 0.42)]


def test_unwirable_plan_names_the_net(monkeypatch):
    # 14 sites is the least that holds its strips, so the search draws that width alone
    plan = json.loads((CASES / "gate_unwirable.json").read_text())
    assert gate.least_sites(plan) == 14
    # the plain wiring only: the techniques would search for minutes here and find none either
    monkeypatch.setattr(gate, "TECHNIQUES", ())
    with pytest.raises(LayoutError, match=r"draws no cell at 14 sites, and 14 sites are the most that are searched; at 14 "
                                          r"sites, the least that holds its strips, none of the \d+ net orders .* net \w+"):
        gate.narrowest(plan, 14)


# Narrow strips widen each gate's channel range, and reserving all of it for the poly contacts left Y no way past
# the gates of NAND4 and AOI22. AOI22S's 0.6 um NMOS puts each single contact between two tracks, so the columns
# that start from one contact reach a track with a stub.
NARROW = {
    "NAND4": {"function": "Y = !(A & B & C & D)", "wn_ref": 0.235, "wp_ref": 0.62, "pins": {name: "input" for name in "ABCD"} | {"Y": "output"}},
    "AOI22": {"function": "Y = !(A1 & A2 | B1 & B2)", "wn_ref": 0.37, "wp_ref": 0.555,
              "pins": {name: "input" for name in ("A1", "A2", "B1", "B2")} | {"Y": "output"}},
}
NARROW["AOI22S"] = NARROW["AOI22"] | {"wn_ref": 0.3, "share_output": True}
# OAI21S joins its inner NMOS net under Y's column on the track next to VSS, so its stub must stay a wire wide there.
NARROW["OAI21S"] = {"function": "Y = !((A1 | A2) & B1)", "wn_ref": 0.4, "wp_ref": 0.67, "share_output": True,
                    "pins": {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}}


@pytest.mark.parametrize("name", NARROW)
def test_narrow_strips_are_wired(name):
    rules, template = geometry.tech()
    limits = planner.limits_of(REPO / "build" / "template.json")
    plan = planner.plan_cell(name, NARROW[name], {}, limits)
    width, shapes, _ = gate.layout_cell(plan, 6)
    pads = [box for box in shapes["GatPoly"] if box[3] - box[1] < 2.0]
    assert len(pads) == len(plan["stages"][0]["order"])

    # no Metal1 space or notch under M1.b
    metal = db.Region()
    for box in shapes["Metal1"]:
        metal.insert(db.Box(*(round(value * 1000) for value in box)))
    found = [(edge.first.bbox().center().x / 1000, edge.first.bbox().center().y / 1000)
             for edge in metal.merged().space_check(round(rules["M1.b"] * 1000)).each()]
    assert not found, found


def channel_edges():
    rules, template = geometry.tech()
    keep = rules["Cnt.e"] + rules["Cnt.a"] / 2
    return (template["channel.lowest"] * template["cell.track_pitch"] - keep,
            max(template["pmos.activ_bottom"], template["channel.highest"] * template["cell.track_pitch"] + keep))


@pytest.mark.parametrize("wn", [0.66, 1.56])
def test_strips_against_the_channel(wn):
    # from INV_X1's widths up to a whole nmos.finger_max
    rules, template = geometry.tech()
    entry = {"function": "Y = !A", "wn_ref": wn, "wp_ref": 1.115, "strips": "channel", "pins": {"A": "input", "Y": "output"}}
    plan = planner.plan_cell("INV", entry, {}, planner.limits_of(REPO / "build" / "template.json"))
    _, shapes, _ = gate.layout_cell(plan, 3)
    nmos = [box for box in shapes["Activ"] if box[3] <= template["nwell.bottom"]]
    pmos = [box for box in shapes["Activ"] if box[1] >= template["nwell.bottom"]]
    top, bottom = channel_edges()
    assert max(box[3] for box in nmos) == pytest.approx(top) and min(box[1] for box in nmos) == pytest.approx(top - wn)
    assert min(box[1] for box in pmos) == pytest.approx(bottom) and max(box[3] for box in pmos) == pytest.approx(bottom + 1.115)
    assert min(box[1] for box in nmos) >= template["nmos.activ_bottom"] - 1e-9
    (poly,) = [box for box in shapes["GatPoly"] if box[3] - box[1] > 2.0]
    assert poly[1] == pytest.approx(top - wn - rules["Gat.c"]) and poly[3] == pytest.approx(bottom + 1.115 + rules["Gat.c"])


def test_strip_past_the_channel_place_or_garbled_placement_fails():
    entry = {"function": "Y = !A", "wn_ref": 1.56, "wp_ref": 1.115, "strips": "channel", "pins": {"A": "input", "Y": "output"}}
    plan = planner.plan_cell("INV", entry, {}, planner.limits_of(REPO / "build" / "template.json"))
    top, _ = channel_edges()
    _, template = geometry.tech()

    def widened(width):
        changed = json.loads(json.dumps(plan))
        for run in changed["stages"][0]["nmos"]["runs"]:
            for device in run["devices"]:
                device["width"] = width
        return changed

    # at the limit the strip reaches down to nmos.activ_bottom, one grid step more is refused
    _, shapes, _ = gate.layout_cell(widened(round(top - template["nmos.activ_bottom"], 3)), 3)
    assert min(box[1] for box in shapes["Activ"]) == pytest.approx(template["nmos.activ_bottom"])
    with pytest.raises(LayoutError, match="taller than the template's strip"):
        gate.layout_cell(widened(round(top - template["nmos.activ_bottom"] + 0.005, 3)), 3)
    with pytest.raises(LayoutError, match="neither the rails nor the channel"):
        gate.layout_cell(plan | {"strips": "middle"}, 3)
    with pytest.raises(planner.PlanError, match="strips"):
        planner.plan_cell("INV", entry | {"strips": "middle"}, {}, planner.limits_of(REPO / "build" / "template.json"))


def test_plan_that_does_not_fit():
    plan, _ = drawn("NAND4")
    least = gate.least_sites(plan)
    with pytest.raises(LayoutError, match=f"do not fit in {least - 1} sites; {least} sites is the least that holds them"):
        gate.layout_cell(plan, least - 1)
    try:
        gate.layout_cell(plan, least)
    except LayoutError as error:
        assert "do not fit" not in str(error)


def test_narrowest_cell_and_its_bounds():
    plan, _ = drawn("INV_X1")
    least = gate.least_sites(plan)
    sites, (width, _, _) = gate.narrowest(plan, least + 2)
    assert least <= sites <= planner.read_table()["INV_X1"]["sites"]
    assert width == pytest.approx(sites * geometry.tech()[1]["cell.site_width"])
    with pytest.raises(LayoutError, match=f"need {least} sites, more than the {least - 1} that are searched"):
        gate.narrowest(plan, least - 1)


def test_fixed_or_garbled_plan_fails():
    with pytest.raises(LayoutError, match="fixed netlist"):
        gate.layout_cell({"cell": "TAP", "fixed": True, "stages": []}, 2)
    plan, _ = drawn("INV_X1")
    broken = json.loads(json.dumps(plan))
    broken["stages"][0]["pmos"]["runs"][0]["gates"] = ["B"]
    with pytest.raises(LayoutError, match="differ in their gates"):
        gate.layout_cell(broken, 3)


def with_template(monkeypatch, drop=(), **changes):
    """The checked template, changed for one test, in place of the one that the PCells have read."""
    _, template = geometry.tech()
    changed = {name: value for name, value in template.items() if name not in drop}
    changed.update({name.replace("_", "."): value for name, value in changes.items()})
    monkeypatch.setitem(geometry._loaded, "template", changed)


def test_gate_length_from_the_template(monkeypatch):
    plan, _ = drawn("INV_X1")
    with_template(monkeypatch, gate_length=0.15)
    _, shapes, _ = gate.layout_cell(plan, planner.read_table()["INV_X1"]["sites"])
    tall = [box for box in shapes["GatPoly"] if box[3] - box[1] > 2.0]
    assert tall and all(box[2] - box[0] == pytest.approx(0.15) for box in tall)


def test_wire_width_from_the_template(monkeypatch):
    plan, _ = drawn("INV_X1")
    with_template(monkeypatch, wire_width=0.2)
    _, shapes, _ = gate.layout_cell(plan, planner.read_table()["INV_X1"]["sites"])
    # the strap over each column of diffusion contacts is a wire wide
    for cont in shapes["Cont"]:
        x = (cont[0] + cont[2]) / 2
        assert any(box[0] == pytest.approx(x - 0.1) and box[2] == pytest.approx(x + 0.1) and box[1] <= cont[1] and cont[3] <= box[3]
                   for box in shapes["Metal1"]), cont


def test_template_without_gate_length_fails(monkeypatch):
    plan, _ = drawn("INV_X1")
    with_template(monkeypatch, drop=("gate.length",))
    with pytest.raises(KeyError, match=r"gate\.length"):
        gate.layout_cell(plan, planner.read_table()["INV_X1"]["sites"])


def test_net_orders_at_their_limit_and_one_past(monkeypatch):
    # AOI22 at 0.74/0.96 um in its written order wires with its twelfth plain net order, once its columns start from one
    # contact
    entry = NARROW["AOI22"] | {"wn_ref": 0.74, "wp_ref": 0.96}
    plan = planner.plan_cell("AOI22", entry, {}, planner.limits_of(REPO / "build" / "template.json"))
    reference = gate.layout_cell(plan, 6, techniques=())
    monkeypatch.setattr(gate, "MOST_ORDERS", 12)
    assert gate.layout_cell(plan, 6, techniques=()) == reference
    monkeypatch.setattr(gate, "MOST_ORDERS", 11)
    with pytest.raises(LayoutError, match=r"AOI22: none of the 11 net orders tried wires every net, and the first stopped at net"):
        gate.layout_cell(plan, 6, techniques=())


# strips that share their gates

def function_plan(function, wn, wp):
    """The plan of a function with its pins in literal order, as the gate PCell plans it."""
    _, inputs, _ = networks.stages(function)
    output = function.split("=")[0].strip()
    entry = {"function": function, "wn_ref": wn, "wp_ref": wp, "pins": {pin: "input" for pin in inputs} | {output: "output"}}
    return planner.plan_cell("GATE", entry, {}, planner.limits_of(REPO / "build" / "template.json"))


# NOR3 and NOR4 at 0.5/0.74 um fold every input into two fingers, 0.25 um in the NMOS strip, narrower than the
# contact pad, and 1.11 or 1.48 um in the PMOS strip. The NMOS end contacts sit Gat.d + Cnt.c from their gates
# and the PMOS ones Cnt.f, so the PMOS gates lay 0.03 um off the poly, which came within Cnt.f of the last PMOS
# contact column.
@pytest.mark.parametrize("function", ["Y = !(A | B | C)", "Y = !(A | B | C | D)"])
def test_strips_share_their_gates(function):
    rules, template = geometry.tech()
    plan = function_plan(function, 0.5, 0.74)
    for nmos, pmos, _ in gate._strips(plan, rules, template["gate.length"], "rails"):
        assert [x for _, x, _ in nmos["gates"]] == [x for _, x, _ in pmos["gates"]]
        assert nmos["length"] == pmos["length"]
        assert min(w for *_, w in nmos["gates"]) < geometry.pad_height(rules) <= min(w for *_, w in pmos["gates"])


def test_end_distance_beside_a_gate_at_and_below_the_contact_pad():
    rules, _ = geometry.tech()
    pad = geometry.pad_height(rules)
    below = snap(pad - rules["grid"])
    assert geometry.end_gaps([pad, below], rules) == (rules["Cnt.f"], snap(rules["Gat.d"] + rules["Cnt.c"]))
    assert geometry.end_gaps([below, pad], rules) == (snap(rules["Gat.d"] + rules["Cnt.c"]), rules["Cnt.f"])


def test_strip_end_below_its_least_or_garbled_is_refused():
    rules, _ = geometry.tech()
    least = snap(rules["Gat.d"] + rules["Cnt.c"])
    arguments = ("nmos", ["A"], ["VSS", "Y"], [0.25], 0.13)
    plan = geometry.strip_plan(*arguments, ends=[least, least])
    assert plan["gates"] == geometry.strip_plan(*arguments)["gates"]
    with pytest.raises(LayoutError, match=f"the last gate is {snap(least - rules['grid'])} um from its end contact column"):
        geometry.strip_plan(*arguments, ends=[least, snap(least - rules["grid"])])
    with pytest.raises(LayoutError, match="ends has 1 entries for the two ends of a strip"):
        geometry.strip_plan(*arguments, ends=[least])


# fingers on the grid

def test_finger_width_is_the_nearest_grid_step():
    # 2.24 um in three fingers is 0.7467 um each and 2.225 um is 0.7417 um
    assert networks.finger_width(2.24, 3) == 0.745
    assert networks.finger_width(2.225, 3) == 0.74
    assert networks.finger_width(1.92, 1) == 1.92


def test_nand3_at_twice_the_kits_widths():
    # the PMOS of 2.24 um takes three fingers, which 0.7467 um each had put 0.0017 um above pmos.activ_top
    _, template = geometry.tech()
    plan = function_plan("Y = !(A & B & C)", 1.48, 2.24)
    devices = [device for run in plan["stages"][0]["pmos"]["runs"] for device in run["devices"]]
    assert {device["width"] for device in devices} == {0.745}
    _, shapes, _ = gate.layout_cell(plan, gate.least_sites(plan))
    assert max(box[3] for box in shapes["Activ"]) == pytest.approx(template["pmos.activ_top"])


def test_plan_off_the_grid_is_refused():
    plan = function_plan("Y = !(A & B & C)", 1.48, 2.24)
    plan["stages"][0]["pmos"]["runs"][0]["devices"][0]["width"] = 0.746667
    with pytest.raises(LayoutError, match="a pmos finger of Y is 0.746667 um wide, off the 0.005 um grid"):
        gate.layout_cell(plan, 11)


# the width search

COLUMN = ("none of the 60 net orders tried wires every net, and the first stopped at net n1: no free way from the nmos "
          "column of n1 at x = {} to the nmos column of n1 at x = 1.38")
PIN = "none of the 60 net orders tried wires every net, and the first stopped at net A: no free way to the pin of A"
A_CELL = (2.4, {}, [])


def search(monkeypatch, outcomes, most=12):
    """(widths drawn, result or error) of narrowest() on a plan whose strips fit 5 sites, where layout_cell
    gives outcomes[sites]: a failure's text, or A_CELL, which stands for a drawn cell."""
    tried = []

    def draw(plan, sites):
        tried.append(sites)
        outcome = outcomes[sites]
        if isinstance(outcome, str):
            raise LayoutError(f"{plan['cell']}: {outcome}")
        return outcome

    monkeypatch.setattr(gate, "least_sites", lambda plan: 5)
    monkeypatch.setattr(gate, "layout_cell", draw)
    try:
        return tried, gate.narrowest({"cell": "GATE"}, most)
    except LayoutError as error:
        return tried, str(error)


def test_search_stops_where_no_failure_names_a_pin(monkeypatch):
    tried, message = search(monkeypatch, {5: COLUMN.format(0.36), 6: COLUMN.format(0.6)} | {n: A_CELL for n in range(7, 13)})
    assert tried == [5, 6]
    assert message == ("GATE: the gate assembly draws no cell at 5, 6 sites, and none of the failures names a pin, which a "
                       f"wider cell gives more places; at 5 sites, the least that holds its strips, {COLUMN.format(0.36)}")


@pytest.mark.parametrize("outcomes, widths", [
    ({5: PIN, 6: COLUMN.format(0.6), 7: COLUMN.format(0.84), 8: A_CELL}, [5, 6, 7]),
    ({5: COLUMN.format(0.36), 6: PIN, 7: A_CELL, 8: COLUMN.format(1.08)}, [5, 6, 8]),
    ({5: PIN, 6: PIN, 7: PIN, 8: COLUMN.format(1.08), 9: COLUMN.format(1.32), 11: A_CELL}, [5, 6, 7, 8, 9]),
])
def test_search_widens_while_a_failure_names_a_pin(monkeypatch, outcomes, widths):
    tried, message = search(monkeypatch, outcomes)
    assert tried == widths
    assert message.endswith(f"at 5 sites, the least that holds its strips, {outcomes[5]}")


def test_search_returns_the_first_cell_drawn(monkeypatch):
    tried, found = search(monkeypatch, {5: COLUMN.format(0.36), 6: A_CELL, 7: A_CELL})
    assert tried == [5, 6] and found == (6, A_CELL)


@pytest.mark.parametrize("most, widths", [(5, [5]), (6, [5, 6]), (9, [5, 6, 7, 8, 9])])
def test_search_up_to_its_most_sites(monkeypatch, most, widths):
    tried, message = search(monkeypatch, {n: PIN for n in range(5, 13)}, most)
    assert tried == widths
    assert f"draws no cell at {', '.join(map(str, widths))} sites, and {most} sites are the most that are searched" in message
