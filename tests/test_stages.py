# Cells of several stages: reference widths for each stage, stages that share a rail column in both strips, and
# the Elmore estimate of each stage and of their sum.

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "klayout" / "python"))

from laneslice import elmore, plan as planner  # noqa: E402
from laneslice.char.arcs import Function  # noqa: E402
from laneslice.elmore import Device, ElmoreError, HandDevice, HandModel, Netlist  # noqa: E402
from laneslice_pcells import gate  # noqa: E402
from laneslice_pcells.geometry import LayoutError  # noqa: E402

CASES = REPO / "tests" / "cases"
LIMITS = {"nmos": 1.56, "pmos": 1.92}
BUFFER = {"function": "X = A", "pins": {"A": "input", "X": "output"}}


def planned(name, entry, table=None):
    return planner.plan_cell(name, entry, table or {}, LIMITS)


def widths(found):
    """[(NMOS um, PMOS um)] of the one device of each stage, fingers added up."""
    result = []
    for stage in found["stages"]:
        totals = [sum(device["width"] for run in stage[kind]["runs"] for device in run["devices"]) for kind in ("nmos", "pmos")]
        result.append(tuple(round(total, 6) for total in totals))
    return result


# reference widths of each stage

def test_each_stage_takes_its_own_width_and_the_drive_scales_the_last():
    found = planned("BUF_X2", BUFFER | {"wn_ref": [0.64, 0.74], "wp_ref": [1.0, 1.12]})
    assert widths(found) == [(0.64, 1.0), (1.48, 2.24)]
    assert found["reference"] == {"wn": [0.64, 1.48], "wp": [1.0, 2.24], "drive": 2}
    assert [stage["fingers"] for stage in found["stages"]] == [{"A": 1}, {"X_n": 2}]


def test_one_width_for_every_stage_scales_only_the_last():
    found = planned("BUF_X2", BUFFER | {"wn_ref": 0.5, "wp_ref": 0.7})
    assert widths(found) == [(0.5, 0.7), (1.0, 1.4)]


def test_drive_of_the_last_stage_just_past_the_finger_limit():
    # 0.96 um times 2 is exactly the PMOS finger limit of 1.92 um, and 0.965 um passes it
    at = planned("BUF_X2", BUFFER | {"wn_ref": [0.5, 0.5], "wp_ref": [0.7, 0.96]})
    past = planned("BUF_X2", BUFFER | {"wn_ref": [0.5, 0.5], "wp_ref": [0.7, 0.965]})
    assert at["stages"][1]["fingers"] == {"X_n": 1}
    assert past["stages"][1]["fingers"] == {"X_n": 2}
    # the first stage is not scaled, so 1.92 um there stays one finger and 1.925 um takes two
    assert planned("BUF_X2", BUFFER | {"wn_ref": [0.5, 0.5], "wp_ref": [1.92, 0.5]})["stages"][0]["fingers"] == {"A": 1}
    assert planned("BUF_X2", BUFFER | {"wn_ref": [0.5, 0.5], "wp_ref": [1.925, 0.5]})["stages"][0]["fingers"] == {"A": 2}


@pytest.mark.parametrize("value, message", [
    ([0.5, 0.74, 0.9], r"\[0.5, 0.74, 0.9\] gives 3 widths, and its function is planned in 2 stages, so it needs one number or 2"),
    ([0.5], r"\[0.5\] gives 1 width, and its function is planned in 2 stages"),
    ([], r"\[\] gives 0 widths"),
    (["0.5", 0.74], r"gives stage 1 '0.5', which is no positive width"),
    ([0.5, 0.0], r"gives stage 2 0.0, which is no positive width"),
    ([0.5, -0.005], r"gives stage 2 -0.005, which is no positive width"),
    ([True, 0.74], r"gives stage 1 True, which is no positive width"),
    ([[0.5], 0.74], r"gives stage 1 \[0.5\], which is no positive width"),
    ("0.5", r"'0.5' is no positive width"),
])
def test_garbled_or_wrong_length_widths_fail(value, message):
    with pytest.raises(planner.PlanError, match=r"cell BUF_X2: wn_ref = .*" + message):
        planned("BUF_X2", BUFFER | {"wn_ref": value, "wp_ref": 0.7})


def test_least_positive_width_of_a_stage_is_taken():
    assert widths(planned("BUF_X2", BUFFER | {"wn_ref": [0.005, 0.5], "wp_ref": 0.7}))[0][0] == 0.005


def test_list_for_a_cell_of_one_stage_needs_one_entry():
    entry = {"function": "Y = !A", "pins": {"A": "input", "Y": "output"}, "wp_ref": 1.0}
    assert widths(planned("INV", entry | {"wn_ref": [0.5]})) == [(0.5, 1.0)]
    with pytest.raises(planner.PlanError, match="gives 2 widths, and its function is planned in 1 stage, so it needs one number or 1"):
        planned("INV", entry | {"wn_ref": [0.5, 0.6]})


def test_missing_width_without_a_reference_cell_fails():
    with pytest.raises(planner.PlanError, match="cell BUF_X2 gives no wp_ref, and the table has no INV_X1"):
        planned("BUF_X2", BUFFER | {"wn_ref": [0.5, 0.5]})


def test_missing_width_takes_the_reference_cell_for_every_stage():
    table = {"INV_X1": {"wn_ref": 0.66, "wp_ref": 1.115}}
    assert widths(planned("BUF_X2", BUFFER, table)) == [(0.66, 1.115), (1.32, 2.23)]


# stages that share a rail column

def rail_ends(stage, index, side):
    return stage["nmos"]["runs"][index]["nets"][side], stage["pmos"]["runs"][index]["nets"][side]


def test_buffer_stages_meet_at_the_rails():
    found = planned("BUF_X2", BUFFER | {"wn_ref": [0.64, 0.74], "wp_ref": [1.0, 1.12]})
    first, second = found["stages"]
    assert found["shared"] == [0]
    assert first["nmos"]["runs"][0]["nets"] == ["X_n", "VSS"] and first["pmos"]["runs"][0]["nets"] == ["X_n", "VDD"]
    assert second["nmos"]["runs"][0]["nets"] == ["VSS", "X", "VSS"] and second["pmos"]["runs"][0]["nets"] == ["VDD", "X", "VDD"]


def test_turned_run_keeps_its_devices_and_order():
    found = planned("AND2", {"function": "X = A & B", "pins": {"A": "input", "B": "input", "X": "output"}, "wn_ref": 0.5, "wp_ref": 0.74})
    assert found["shared"] == [0]
    inverter = found["stages"][1]
    assert rail_ends(inverter, 0, 0) == ("VSS", "VDD") and rail_ends(inverter, 0, -1) == ("X", "X")
    for kind in ("nmos", "pmos"):
        run = inverter[kind]["runs"][0]
        assert [device["gate"] for device in run["devices"]] == run["gates"] == inverter["order"]
        for at, device in enumerate(run["devices"]):
            assert (device["left"], device["right"]) == (run["nets"][at], run["nets"][at + 1])
            assert device["drain"] == "X"


def test_turned_run_does_not_turn_again_for_the_next_stage():
    # B_n's inverter turns to face A_n's, so it cannot also face the last stage
    found = planned("T3", {"function": "Y = !(!A & !B & C)", "pins": {"A": "input", "B": "input", "C": "input", "Y": "output"},
                           "wn_ref": 0.5, "wp_ref": 0.74})
    assert [stage["output"] for stage in found["stages"]] == ["A_n", "B_n", "Y"]
    assert found["shared"] == [0]
    assert rail_ends(found["stages"][1], 0, 0) == ("VSS", "VDD")


def test_runs_that_do_not_end_on_both_rails_keep_apart():
    found = planned("T", {"function": "Y = !A & !B | C", "pins": {"A": "input", "B": "input", "C": "input", "Y": "output"},
                          "wn_ref": 0.5, "wp_ref": 0.74})
    assert found["shared"] == []


def test_share_rails_false_keeps_the_searched_runs():
    apart = planned("BUF_X2", BUFFER | {"wn_ref": 0.5, "wp_ref": 0.7, "share_rails": False})
    assert apart["shared"] == []
    with pytest.raises(planner.PlanError, match="share_rails = 'no' is neither true nor false"):
        planned("BUF_X2", BUFFER | {"wn_ref": 0.5, "wp_ref": 0.7, "share_rails": "no"})


def test_plan_of_one_stage_has_no_shared_key():
    found = planned("NAND2", {"function": "Y = !(A & B)", "pins": {"A": "input", "B": "input", "Y": "output"}, "wn_ref": 0.5, "wp_ref": 0.7})
    assert "shared" not in found and found["reference"] == {"wn": 0.5, "wp": 0.7, "drive": 1}


# the gate assembly

def buffer_plan(**entry):
    return planned("BUF_X2", BUFFER | {"wn_ref": [0.64, 0.74], "wp_ref": [1.0, 1.12]} | entry)


def test_buffer_is_one_strip_in_each_network():
    found = buffer_plan()
    (nmos, pmos, _), = gate._strips(found, *_rules_and_length(), "rails")
    assert [name for name, _, _ in nmos["gates"]] == ["A", "X_n", "X_n"]
    assert [net for net, _ in nmos["columns"]] == ["X_n", "VSS", "X", "VSS"]
    assert [net for net, _ in pmos["columns"]] == ["X_n", "VDD", "X", "VDD"]
    width, shapes, _ = gate.layout_cell(found, 5)
    region = db.Region([db.Box(*(round(value * 1000) for value in box)) for box in shapes["Activ"]]).merged()
    assert region.count() == 2


def _rules_and_length():
    rules, template = gate.tech()
    return rules, template["gate.length"]


def test_shared_column_saves_the_break():
    joined, apart = buffer_plan(), buffer_plan(share_rails=False)
    assert gate.least_sites(joined) == 5 and gate.least_sites(apart) == 6


@pytest.mark.parametrize("shared, message", [
    ([1], r"shared = \[1\] names no boundary between two of its 2 runs"),
    ([-1], r"shared = \[-1\] names no boundary"),
    (["0"], r"shared = \['0'\] names no boundary"),
    (0, r"shared = 0 names no boundary"),
])
def test_garbled_shared_boundary_fails(shared, message):
    found = buffer_plan()
    found["shared"] = shared
    with pytest.raises(LayoutError, match=message):
        gate.least_sites(found)


def test_shared_boundary_off_the_rails_fails():
    found = buffer_plan()
    found["stages"][0]["nmos"]["runs"][0]["nets"] = ["VSS", "X_n"]
    found["stages"][0]["pmos"]["runs"][0]["nets"] = ["VDD", "X_n"]
    with pytest.raises(LayoutError, match="shares a rail column between runs that do not meet at VSS"):
        gate.least_sites(found)


# the Elmore estimate of each stage

# junction 0.6 fF a terminal, overlap 0.2 fF/um, and Cox L of 1 fF/um
SIMPLE = HandModel({kind: HandDevice(cj=1e-3, cjsw=0.1e-9, keq_bottom=0.5, keq_side=0.5, cgdo=0.2e-9, cox=1e-9 / elmore.LENGTH)
                    for kind in ("nmos", "pmos")})
UNITS = {"nmos": 2000.0, "pmos": 4000.0}
STAGES = (("X_n", frozenset({"X_n"})), ("X", frozenset({"X"})))


def buffer_cell(devices=None):
    terminals = dict(ad=1e-12, pd=2e-6, as_=1e-12, ps=2e-6)
    rows = devices or [("N1", "nmos", "X_n", "A", "VSS", 1e-6), ("P1", "pmos", "X_n", "A", "VDD", 1e-6),
                       ("N2", "nmos", "X", "X_n", "VSS", 2e-6), ("P2", "pmos", "X", "X_n", "VDD", 2e-6)]
    found = tuple(Device(name, kind, drain, gate_, source, "VSS" if kind == "nmos" else "VDD", width, **terminals)
                  for name, kind, drain, gate_, source, width in rows)
    return elmore.Cell("BUF", Function("X = A", ["A"]), Netlist(found, ()), STAGES)


def test_buffer_by_hand():
    # X_n: two drains of 0.6 fF junction and 2 x 0.2 fF overlap each, 2.0 fF; the gates of N2 and P2, each 2 fF of
    # channel and 3 x 0.4 fF of overlap (once at the rail, twice at X), 6.4 fF. X: 2 x (0.6 + 0.8) fF and 10 fF.
    found = elmore.arc_estimates(buffer_cell(), SIMPLE, UNITS, 10e-15, 1.2)
    rise, fall = found[("A", "rise")], found[("A", "fall")]
    # X rising: X_n falls through N1 (2 kohm), then X rises through P2 (4000 / 2 = 2 kohm)
    assert [(part.output, part.edge) for part in rise.stages] == [("X_n", "fall"), ("X", "rise")]
    assert [part.delay_ps for part in rise.stages] == pytest.approx([0.69 * 2 * 8.4, 0.69 * 2 * 12.8], rel=1e-9)
    assert rise.delay_ps == pytest.approx(0.69 * 42.4, rel=1e-9)
    assert rise.stages[0].load == pytest.approx(6.4e-15, rel=1e-9) and rise.stages[1].load == 10e-15
    # X falling: X_n rises through P1 (4 kohm), then X falls through N2 (1 kohm)
    assert [(part.output, part.edge) for part in fall.stages] == [("X_n", "rise"), ("X", "fall")]
    assert [part.delay_ps for part in fall.stages] == pytest.approx([0.69 * 4 * 8.4, 0.69 * 1 * 12.8], rel=1e-9)
    assert fall.delay_ps == pytest.approx(0.69 * 46.4, rel=1e-9)
    assert [node.net for node in fall.nodes] == ["X"]


def test_stage_levels_settle_in_turn():
    assert elmore.stage_levels(buffer_cell(), {"A": 1}, 1.2) == {"X_n": 0, "X": 1}
    assert elmore.stage_levels(buffer_cell(), {"A": 0}, 1.2) == {"X_n": 1, "X": 0}


def test_stage_without_its_pull_up_fails():
    rows = [("N1", "nmos", "X_n", "A", "VSS", 1e-6), ("N2", "nmos", "X", "X_n", "VSS", 2e-6), ("P2", "pmos", "X", "X_n", "VDD", 2e-6)]
    with pytest.raises(ElmoreError, match="the stage output X_n is joined to neither rail"):
        elmore.arc_estimates(buffer_cell(rows), SIMPLE, UNITS, 10e-15, 1.2)


def test_stages_out_of_order_fail():
    cell = buffer_cell()
    swapped = elmore.Cell(cell.name, cell.function, cell.netlist, STAGES[::-1])
    with pytest.raises(ElmoreError, match="has its gate on X_n, which no input or earlier stage drives"):
        elmore.arc_estimates(swapped, SIMPLE, UNITS, 10e-15, 1.2)


def test_two_stage_plan_and_netlist_with_extracted_spelling():
    cell = elmore.load_cell("BUF", CASES / "elmore_buf.json", CASES / "elmore_buf.spice")
    assert cell.stages == STAGES
    found = elmore.arc_estimates(cell, SIMPLE, UNITS, 10e-15, 1.2)
    assert found[("A", "rise")].delay_ps == pytest.approx(0.69 * 42.4, rel=1e-9)


def test_two_stage_plan_without_runs_fails(tmp_path):
    plan = json.loads((CASES / "elmore_buf.json").read_text())
    del plan["stages"][1]["pmos"]["runs"][0]["nets"]
    (tmp_path / "plan.json").write_text(json.dumps(plan))
    with pytest.raises(ElmoreError, match="lacks a stage field or holds a garbled one"):
        elmore.load_cell("BUF", tmp_path / "plan.json", CASES / "elmore_buf.spice")


def test_every_arc_of_the_built_buffer(tmp_path):
    plan, netlist = REPO / "build" / "plan" / "BUF_X2.json", REPO / "build" / "extracted" / "BUF_X2.spice"
    if not plan.exists() or not netlist.exists():
        pytest.fail("build/plan/BUF_X2.json or build/extracted/BUF_X2.spice is missing; run make")
    found = elmore.estimates("BUF_X2", "tt", 23.4e-15, plan, netlist)
    assert sorted(found) == [("A", "fall"), ("A", "rise")]
    for estimate in found.values():
        assert [part.output for part in estimate.stages] == ["X_n", "X"]
        assert estimate.delay_ps == pytest.approx(sum(part.delay_ps for part in estimate.stages))
        assert 0 < estimate.stages[0].load < 23.4e-15


# the datasheet generator on a two-stage cell, with stand-in figures

def buffer_stand_ins(tmp_path):
    """Runs, Liberty files and areas of the datasheet tests with BUF_X2 beside sg13g2_buf_2 added, each figure
    taken over from INV_X1 and sg13g2_inv_1, whose pin is A as well."""
    import test_datasheet as cases

    folders = cases.stand_in(tmp_path)
    for corner, folder in folders.items():
        for load in cases.LOADS:
            path = cases.post(folders, corner, load)
            lines = [line for line in path.read_text().splitlines() if "INV_X1" in line or "sg13g2_inv_1" in line]
            added = [line.replace("INV_X1", "BUF_X2").replace("sg13g2_inv_1", "sg13g2_buf_2") for line in lines]
            path.write_text(path.read_text() + "\n".join(added) + "\n")
    libs = {}
    for corner, path in cases.OUR_LIBS.items():
        text = path.read_text()
        start = text.index("  cell (INV_X1) {")
        group = text[start:text.index("  cell (NAND4) {")]
        group = group.replace("cell (INV_X1)", "cell (BUF_X2)").replace("pin (Y)", "pin (X)").replace('function : "!A"', 'function : "A"')
        libs[corner] = tmp_path / f"ours_{corner}.lib"
        libs[corner].write_text(text[:start] + group + text[start:])
    report = json.loads((CASES / "datasheet_lvs_report.json").read_text())
    report["figures"]["BUF_X2.area_um2"] = 12.096
    areas = tmp_path / "report.json"
    areas.write_text(json.dumps(report))
    return cases, folders, libs, areas


def stage_stand_in(delay, first, second):
    from types import SimpleNamespace

    parts = (SimpleNamespace(output="X_n", edge=first, delay_ps=delay * 0.4, load=6.4e-15),
             SimpleNamespace(output="X", edge=second, delay_ps=delay * 0.6, load=23.4e-15))
    return SimpleNamespace(delay_ps=delay, stages=parts)


def buffer_estimates(total=None):
    from types import SimpleNamespace

    def estimates(names, runs, nominal, plans, netlists):
        found = {}
        for scale, corner in enumerate(("tt", "ss"), 1):
            units = SimpleNamespace(nmos=1500.0 * scale, pmos=3000.0 * scale)
            rise, fall = stage_stand_in(100.0 * scale, "fall", "rise"), stage_stand_in(110.0 * scale, "rise", "fall")
            if total is not None:
                rise.delay_ps = total
            found[corner] = {"BUF_X2": {"units": units, "arcs": {("A", "rise"): rise, ("A", "fall"): fall}}}
        return found

    return estimates


def test_datasheet_of_a_two_stage_cell(tmp_path, monkeypatch):
    from laneslice import datasheet

    cases, folders, libs, areas = buffer_stand_ins(tmp_path)
    monkeypatch.setattr(datasheet, "elmore_estimates", buffer_estimates())
    assert cases.generate(tmp_path, folders, "BUF_X2", libs=libs, areas=areas) == 0
    text = (tmp_path / "out" / "BUF_X2.rst").read_text()
    prose = " ".join(text.split())
    assert "Elmore estimate by stage" in text
    assert "so A to X, X rising is made of X_n falling, then X rising." in prose
    assert "tt      A to X, X rising   X_n           falling   6.40     40.0" in text
    assert "tt      A to X, X rising   X             rising    23.40    60.0" in text
    assert "ss      A to X, X falling  X_n           rising    6.40     88.0" in text
    # the arc's own row carries the sum
    assert "A to X, X rising   116.2" in text and "100.0" in text
    note = (tmp_path / "elmore.rst").read_text()
    assert "BUF_X2  A to X, X rising   100.0" in note


def test_datasheet_stops_where_the_stages_do_not_add_up(tmp_path, monkeypatch, capsys):
    from laneslice import datasheet

    cases, folders, libs, areas = buffer_stand_ins(tmp_path)
    monkeypatch.setattr(datasheet, "elmore_estimates", buffer_estimates(total=100.5))
    assert cases.generate(tmp_path, folders, "BUF_X2", libs=libs, areas=areas) == 1
    assert "BUF_X2: the Elmore estimate of A to X, X rising at tt is 100.5 ps, and its stages add up to 100 ps" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_datasheet_of_one_stage_cells_has_no_stage_table(tmp_path, monkeypatch):
    from laneslice import datasheet

    cases, folders, libs, areas = buffer_stand_ins(tmp_path)
    monkeypatch.setattr(datasheet, "elmore_estimates", cases.stand_in_estimates)
    assert cases.generate(tmp_path, folders, "INV_X1", libs=libs, areas=areas) == 0
    assert "by stage" not in (tmp_path / "out" / "INV_X1.rst").read_text()
