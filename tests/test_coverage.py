# The coverage score's generator on records and signoff reports written here: drawn and clean, a drc failure, a
# combination not drawn, the totals, and the inputs that must stop it.

import json
import tomllib
from pathlib import Path

import pytest

from laneslice import coverage
from laneslice.coverage import CoverageError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SMALL = CASES / "coverage_small.toml"
PORTS = {"INV": ["A", "Y"], "NOR2": ["A", "B", "Y"]}


def record(combination, sites=None, error=None, seconds=1.5):
    function = combination["name"].rsplit("_", 1)[0]
    return {"name": combination["name"], "function": combination["function"], "wn_ref": combination["wn_ref"],
            "wp_ref": combination["wp_ref"], "worker": 0, "sites": sites, "error": error, "seconds": seconds,
            "ports": PORTS[function] + coverage.SUPPLIES if error is None else None, "lef_error": None}


def item(name, status="pass", text="no violation"):
    return {"name": name, "status": status, "text": text}


def lvs_items(name, status="pass", order="pass"):
    return [item(name, status, "4 devices and 7 ports match" if status == "pass" else "2 nets differ\nmore"),
            item(f"{name}/port_order", order, "as the configuration's ports")]


def signoff_report(drc, lvs):
    return {"version": "1.6c", "name": "coverage", "verdict": "FAIL",
            "checks": {"drc": {"status": "fail", "seconds": 12.0, "items": drc + [item("TAP")]},
                       "lvs": {"status": "fail", "seconds": 4.0, "items": lvs + lvs_items("TAP")}}}


@pytest.fixture
def run(tmp_path):
    """A run folder of the small list: INV_NARROW and INV_KIT clean, NOR2_NARROW failing drc, NOR2_KIT not drawn."""
    combinations = {each["name"]: each for each in coverage.read_list(SMALL)}
    records = {"INV_NARROW": record(combinations["INV_NARROW"], sites=3),
               "INV_KIT": record(combinations["INV_KIT"], sites=3, seconds=0.25),
               "NOR2_NARROW": record(combinations["NOR2_NARROW"], sites=4),
               "NOR2_KIT": record(combinations["NOR2_KIT"], error="GATE: the gate assembly draws no cell of 4 to 12 sites")}
    for name, each in records.items():
        write(tmp_path / "records" / f"{name}.json", each)
    write(tmp_path / "run.json", {"command": "make coverage COVERAGE_JOBS=2", "date": "2026-12-20", "commit": "f6b303d",
                                  "workers": 2, "cores": "2,3", "started": 1000.0, "placement_seconds": 40.0})
    write(tmp_path / "finished", "1100.0\n")
    write(tmp_path / "signoff" / "report.json", signoff_report(
        [item("INV_NARROW"), item("INV_KIT"), item("NOR2_NARROW/M1.b", "fail", "KLayout: 2 of 'Min. Metal1 space = 0.18' at (0.16, 2.3)\n(0.2, 2.3)"),
         item("NOR2_NARROW/Cnt.f", "fail", "KLayout: 1 of 'Min. Cont on Activ space to GatPoly = 0.11' at (1.0, 4.2)")],
        lvs_items("INV_NARROW") + lvs_items("INV_KIT") + lvs_items("NOR2_NARROW")))
    return tmp_path


def write(path, value):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(value if isinstance(value, str) else json.dumps(value))


def rows(text):
    """{combination: [cells]} of the table of combinations."""
    found, current = {}, None
    for line in text.split("Combinations", 1)[1].splitlines():
        if line.startswith("   * - "):
            current = found.setdefault(line[7:], [])
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return found


def test_coverage_list_holds_every_function_at_three_widths():
    combinations = coverage.read_list(CASES / "coverage.toml")
    assert len(combinations) == 81
    assert len({each["name"] for each in combinations}) == 81
    assert {each["width"]: (each["wn_ref"], each["wp_ref"]) for each in combinations} == {
        "NARROW": ("0.37u", "0.56u"), "KIT": ("0.74u", "1.12u"), "DOUBLE": ("1.48u", "2.24u")}
    names = {each["name"].rsplit("_", 1)[0]: each["function"] for each in combinations}
    assert len(names) == 27
    assert names["LECT1"] == "Y = !(A | B | C & D)"
    assert names["AOI222"] == "Y = !(A1 & A2 | B1 & B2 | C1 & C2)"


def test_drawn_clean_failing_and_not_drawn(run):
    text_out = run / "coverage.rst"
    counted = coverage.report(SMALL, run, text_out)
    text = text_out.read_text()
    table = rows(text)
    assert table["INV_KIT"] == ["``Y = !A``", "0.74/1.12", "3", "clean", "clean", "0.25"]
    assert table["NOR2_NARROW"][3:5] == ["fails: ``M1.b: KLayout: 2 of 'Min. Metal1 space = 0.18' at (0.16, 2.3)``", "clean"]
    assert table["NOR2_KIT"][2:5] == ["``GATE: the gate assembly draws no cell of 4 to 12 sites``", "not drawn", "not drawn"]
    assert counted == {"drawn": {"NARROW": 2, "KIT": 1, "all": 3}, "drc clean": {"NARROW": 1, "KIT": 1, "all": 2},
                       "lvs clean": {"NARROW": 2, "KIT": 1, "all": 3},
                       "drawn, drc and lvs clean": {"NARROW": 1, "KIT": 1, "all": 2}}
    assert "``make coverage COVERAGE_JOBS=2`` on 2026-12-20 at commit f6b303d" in text
    # placement sum 1.5 + 0.25 + 1.5 + 1.5, and the whole run from its start to now
    assert "   * - placement, the sum over the combinations\n     - 4.8" in text
    assert "   * - the whole run, wall clock\n     - 100.0" in text


def test_totals_count_each_width():
    combinations = coverage.read_list(SMALL)
    records = {each["name"]: record(each, sites=3) for each in combinations}
    judged = {each["name"]: {"drc": (True, ""), "lvs": (each["width"] == "KIT", "")} for each in combinations}
    counted = coverage.totals(combinations, records, judged)
    assert counted["lvs clean"] == {"NARROW": 0, "KIT": 2, "all": 2}
    assert counted["drawn, drc and lvs clean"] == {"NARROW": 0, "KIT": 2, "all": 2}
    assert counted["drawn"]["all"] == 4


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_lvs_item_that_fails_in_either_order(run, first, second):
    report_path = run / "signoff" / "report.json"
    report = json.loads(report_path.read_text())
    report["checks"]["lvs"]["items"] = [each for each in report["checks"]["lvs"]["items"] if not each["name"].startswith("INV_KIT")]
    report["checks"]["lvs"]["items"] += [item("INV_KIT", first, "4 devices match" if first == "pass" else "a net differs"),
                                        item("INV_KIT/port_order", second, "ports" if second == "pass" else "A and Y swapped")]
    write(report_path, report)
    records = coverage.read_records(run / "records", coverage.read_list(SMALL))
    judged, _ = coverage.verdicts(report_path, records)
    assert judged["INV_KIT"]["lvs"] == (False, "a net differs" if first == "fail" else "port_order: A and Y swapped")


def test_rule_items_of_one_cell_name_the_first_failure(run):
    records = coverage.read_records(run / "records", coverage.read_list(SMALL))
    judged, _ = coverage.verdicts(run / "signoff" / "report.json", records)
    assert judged["NOR2_NARROW"]["drc"] == (False, "M1.b: KLayout: 2 of 'Min. Metal1 space = 0.18' at (0.16, 2.3)")
    assert judged["NOR2_NARROW"]["lvs"] == (True, "")


def test_error_status_is_no_pass(run):
    report_path = run / "signoff" / "report.json"
    report = json.loads(report_path.read_text())
    report["checks"]["drc"]["items"][0] = item("INV_NARROW", "error", "INV_NARROW has no lef")
    write(report_path, report)
    judged, _ = coverage.verdicts(report_path, coverage.read_records(run / "records", coverage.read_list(SMALL)))
    assert judged["INV_NARROW"]["drc"] == (False, "INV_NARROW has no lef")


def test_missing_report_stops(run):
    (run / "signoff" / "report.json").unlink()
    with pytest.raises(CoverageError, match="report .* is missing"):
        coverage.report(SMALL, run, run / "coverage.rst")
    assert not (run / "coverage.rst").exists()


@pytest.mark.parametrize("check, name", [("lvs", "INV_KIT"), ("drc", "NOR2_NARROW")])
def test_report_lacking_a_combination_stops(run, check, name):
    report_path = run / "signoff" / "report.json"
    report = json.loads(report_path.read_text())
    report["checks"][check]["items"] = [each for each in report["checks"][check]["items"] if each["name"].split("/")[0] != name]
    write(report_path, report)
    with pytest.raises(CoverageError, match=f"no {check} item of {name}"):
        coverage.report(SMALL, run, run / "coverage.rst")


@pytest.mark.parametrize("change, words", [
    (lambda report: report["checks"].pop("drc"), "no drc section"),
    (lambda report: report["checks"]["lvs"].pop("items"), "no lvs section"),
    (lambda report: report["checks"]["drc"]["items"].append({"name": "INV_KIT", "status": "maybe", "text": ""}), "garbled drc item"),
    (lambda report: report["checks"]["drc"].update(seconds="long"), "drc seconds"),
    (lambda report: report["checks"]["drc"]["items"].append(item("NOR2_KIT")), "judges NOR2_KIT, which was not drawn"),
])
def test_garbled_report_stops(run, change, words):
    report_path = run / "signoff" / "report.json"
    report = json.loads(report_path.read_text())
    change(report)
    write(report_path, report)
    with pytest.raises(CoverageError, match=words):
        coverage.report(SMALL, run, run / "coverage.rst")


def test_report_that_is_no_json_stops(run):
    write(run / "signoff" / "report.json", '{"checks": {"drc": ')
    with pytest.raises(CoverageError, match="cannot be read"):
        coverage.report(SMALL, run, run / "coverage.rst")


@pytest.mark.parametrize("change, words", [
    (lambda each: each.update(sites=3, error="no wiring"), "either the sites or the first line"),
    (lambda each: each.update(sites=0), "no width in sites"),
    (lambda each: each.update(sites=True), "no width in sites"),
    (lambda each: each.update(seconds=-1), "no time"),
    (lambda each: each.update(seconds="1.5"), "no time"),
    (lambda each: each.update(function="Y = !(A & B)"), "gives function"),
    (lambda each: each.update(wn_ref="0.75u"), "gives wn_ref"),
    (lambda each: each.update(ports=["A", "Y"]), "gives ports"),
    (lambda each: each.update(lef_error=""), "lef_error"),
])
def test_garbled_record_stops(run, change, words):
    path = run / "records" / "INV_KIT.json"
    each = json.loads(path.read_text())
    change(each)
    write(path, each)
    with pytest.raises(CoverageError, match=words):
        coverage.report(SMALL, run, run / "coverage.rst")


def test_record_that_is_no_json_stops(run):
    write(run / "records" / "INV_KIT.json", '{"name": "INV_KIT", ')
    with pytest.raises(CoverageError, match="record of INV_KIT .* cannot be read"):
        coverage.report(SMALL, run, run / "coverage.rst")


def test_missing_record_stops(run):
    (run / "records" / "NOR2_KIT.json").unlink()
    with pytest.raises(CoverageError, match="NOR2_KIT has no record"):
        coverage.report(SMALL, run, run / "coverage.rst")


def test_error_line_with_a_second_line_stops(run):
    path = run / "records" / "NOR2_KIT.json"
    each = json.loads(path.read_text())
    each["error"] = "first\nsecond"
    write(path, each)
    with pytest.raises(CoverageError, match="first line of the error"):
        coverage.report(SMALL, run, run / "coverage.rst")


@pytest.mark.parametrize("text", [None, "soon", "1020.0"])
def test_end_of_run_missing_or_before_the_placement_stops(run, text):
    if text is None:
        (run / "finished").unlink()
    else:
        write(run / "finished", text)
    with pytest.raises(CoverageError, match="end of the run"):
        coverage.report(SMALL, run, run / "coverage.rst")


def test_missing_run_record_stops(run):
    (run / "run.json").unlink()
    with pytest.raises(CoverageError, match="run's record"):
        coverage.report(SMALL, run, run / "coverage.rst")


def test_configuration_lists_the_drawn_combinations_and_tap(run):
    records = coverage.read_records(run / "records", coverage.read_list(SMALL))
    config = tomllib.loads(coverage.config_text(records, "build/coverage"))
    assert config["kind"] == "cells"
    assert config["library"]["cells"] == ["INV_NARROW", "INV_KIT", "NOR2_NARROW", "TAP"]
    assert config["library"]["tap"] == "TAP"
    assert config["library"]["bias"] == {"VNW": "vdd", "VSUB": "0"}
    assert {each["name"]: each["ports"] for each in config["cell"]} == {
        "TAP": "VDD VSS VNW VSUB", "INV_NARROW": "A Y VDD VSS VNW VSUB", "INV_KIT": "A Y VDD VSS VNW VSUB",
        "NOR2_NARROW": "A B Y VDD VSS VNW VSUB"}


@pytest.mark.parametrize("text, words", [
    ('[functions]\nINV = "Y = !A"\n', "no \\[widths\\]"),
    ('[widths]\nKIT = { wn_ref = "0.74u", wp_ref = "1.12u" }\n', "no \\[functions\\]"),
    ('[widths]\nKIT = { wn_ref = "0.74u" }\n[functions]\nINV = "Y = !A"\n', "must give wn_ref and wp_ref"),
    ('[widths]\nKIT = { wn_ref = 0.74, wp_ref = 1.12 }\n[functions]\nINV = "Y = !A"\n', "not as strings"),
    ('[widths]\nKIT = { wn_ref = "0.74u", wp_ref = "1.12u" }\n[functions]\nnand = "Y = !(A & B)"\n', "capitals"),
    ('[widths]\nKIT = { wn_ref = "0.74u", wp_ref = "1.12u" }\n[functions]\nINV = "!A"\n', "no function"),
    ('[widths\n', "cannot be read"),
])
def test_garbled_list_stops(tmp_path, text, words):
    write(tmp_path / "list.toml", text)
    with pytest.raises(CoverageError, match=words):
        coverage.read_list(tmp_path / "list.toml")
