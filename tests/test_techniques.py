# The wiring techniques of the gate assembly on their test cells (tests/cases/cells_cases.toml): each cell is
# wired with every technique and stops without the one that it stands for, and the drawing shows the technique.

import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "klayout" / "python"))

from laneslice import plan as planner  # noqa: E402
from laneslice_pcells import gate, geometry  # noqa: E402
from laneslice_pcells.geometry import LayoutError  # noqa: E402

CASE_TABLE = REPO / "tests" / "cases" / "cells_cases.toml"
NEEDS = {"TECH_OFFSET": ["offset"], "TECH_CROSSING": ["offset", "inputs_first"], "TECH_BRIDGE": ["bridge", "partial"],
         "TECH_PARTIAL": ["partial"]}


def case(name):
    table = planner.read_table(CASE_TABLE)
    plan = planner.plan_cell(name, table[name], table, planner.limits_of(REPO / "build" / "template.json"))
    return plan, table[name]["sites"]


@pytest.fixture(scope="module")
def drawn():
    return {name: gate.layout_cell(*case(name)) for name in NEEDS}


def gates_of(shapes):
    """x of each straight gate, from the tall GatPoly shapes."""
    return sorted(round((box[0] + box[2]) / 2, 6) for box in shapes["GatPoly"] if box[3] - box[1] > 2.0)


def pads_of(shapes):
    rules, _ = geometry.tech()
    side = 2 * (rules["Cnt.a"] / 2 + rules["Cnt.d"])
    return [box for box in shapes["GatPoly"] if abs(box[2] - box[0] - side) < 1e-6 and abs(box[3] - box[1] - side) < 1e-6]


def offset_of(pad, gates):
    """The distance of a pad's centre from the nearest gate."""
    centre = (pad[0] + pad[2]) / 2
    return min(abs(centre - x) for x in gates)


@pytest.mark.parametrize("name, technique", [(name, technique) for name, needs in NEEDS.items() for technique in needs])
def test_cell_stops_without_its_technique(name, technique):
    plan, sites = case(name)
    without = tuple(each for each in gate.TECHNIQUES if each != technique)
    with pytest.raises(LayoutError, match=r"net \w+"):
        gate.layout_cell(plan, sites, techniques=without)


def test_plain_wiring_stops_on_every_test_cell():
    for name in NEEDS:
        plan, sites = case(name)
        with pytest.raises(LayoutError):
            gate.layout_cell(plan, sites, techniques=())


def test_offset_pad(drawn):
    _, shapes, _ = drawn["TECH_OFFSET"]
    least = gate.budgets()["offset_least"]
    offsets = [offset_of(pad, gates_of(shapes)) for pad in pads_of(shapes)]
    assert any(offset >= least - 1e-9 for offset in offsets), offsets


def test_crossing_between_two_offset_pads(drawn):
    """A Metal1 wire crosses the channel between two gates whose pads both move away from it by offset_least."""
    rules, template = geometry.tech()
    _, shapes, _ = drawn["TECH_CROSSING"]
    gates = gates_of(shapes)
    pads = pads_of(shapes)
    low, high = template["channel.lowest"] * template["cell.track_pitch"], template["channel.highest"] * template["cell.track_pitch"]
    least = gate.budgets()["offset_least"]
    metal = db.Region([db.Box(*(round(value * 1000) for value in box)) for box in shapes["Metal1"]]).merged()
    found = []
    for left, right in zip(gates, gates[1:]):
        middle = round((left + right) / 2 * 1000)
        band = db.Region(db.Box(middle - 1, round(low * 1000), middle + 1, round(high * 1000)))
        crossing = (band - metal).is_empty()
        moved_left = any((pad[0] + pad[2]) / 2 <= left - least + 1e-9 for pad in pads)
        moved_right = any((pad[0] + pad[2]) / 2 >= right + least - 1e-9 for pad in pads)
        found.append(crossing and moved_left and moved_right)
        if found[-1]:
            assert sum(abs((pad[0] + pad[2]) / 2 - x) for pad, x in zip(sorted(pads), (left, right))) >= gate.budgets(right - left)["crossing"] - 1e-9
    assert any(found)


def test_leg_over_the_opposite_strip(drawn):
    """Y's leg runs inside the NMOS strip's band over a gate and the uncontacted node beside it."""
    _, shapes, _ = drawn["TECH_CROSSING"]
    gates = gates_of(shapes)
    nmos = [box for box in shapes["Activ"] if box[3] < 2.5]
    low, high = min(box[1] for box in nmos), max(box[3] for box in nmos)
    metal = db.Region([db.Box(*(round(value * 1000) for value in box)) for box in shapes["Metal1"]]).merged()
    contacts = [(box[0] + box[2]) / 2 for box in shapes["Cont"] if box[3] < high]
    middle = (gates[0] + gates[1]) / 2
    assert not any(abs(x - middle) < 1e-6 for x in contacts)
    over = [y for y in range(round(low * 1000), round(high * 1000), 5)
            if (db.Region(db.Box(round(gates[0] * 1000), y, round(middle * 1000), y + 1)) - metal).is_empty()]
    assert over


def test_bridges_join_fingers(drawn):
    """A GatPoly bar joins two neighbouring gates of one input, and Metal1 passes over it."""
    _, shapes, _ = drawn["TECH_BRIDGE"]
    gates = gates_of(shapes)
    bridges = [box for box in shapes["GatPoly"] if box[3] - box[1] < 0.2 and box[2] - box[0] > 0.4]
    assert len(bridges) == 2
    for box in bridges:
        assert box[3] - box[1] >= gate.budgets()["bridge"] - 1e-9
        assert sum(box[0] <= x <= box[2] for x in gates) == 2
        assert any(metal[0] < box[2] and box[0] < metal[2] and metal[1] < box[1] and box[3] < metal[3] for metal in shapes["Metal1"])


def test_partial_column(drawn):
    """Some diffusion column holds fewer contacts than its Activ would take."""
    rules, _ = geometry.tech()
    plan, sites = case("TECH_PARTIAL")
    _, shapes, _ = drawn["TECH_PARTIAL"]
    columns = {}
    for box in shapes["Cont"]:
        columns.setdefault(round((box[0] + box[2]) / 2, 6), []).append(box)
    full = gate.layout_cell(plan, sites)  # the same drawing, so the counts are stable
    assert full[1]["Cont"] == shapes["Cont"]
    assert min(len(boxes) for boxes in columns.values()) == 1


def test_unknown_technique_fails():
    plan, sites = case("TECH_OFFSET")
    with pytest.raises(LayoutError, match="knows no wiring technique 'vias'"):
        gate.layout_cell(plan, sites, techniques=("offset", "vias"))
