# TIE, the cell with a committed netlist and constant outputs: its table entry, netlist, plan, CDL, Liberty,
# Verilog, leakage, kit bench, signoff entry and datasheet.

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from laneslice import kitbench, netlist, plan, signoff_config, table as cell_table, tie_datasheet
from laneslice.char import liberty, verilog
from laneslice.char.__main__ import CharError, constant_cells, constant_leakage
from laneslice.char.session import Corner, SessionError
from laneslice.datasheet import DatasheetError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SOURCE = REPO / "laneslice" / "netlists" / "TIE.cdl"
PORTS = ["L_HI", "L_LO", "VDD", "VSS", "VNW", "VSUB"]
TT = Corner("tt", "tt", 1.2, 25.0)
SS = Corner("ss", "ss", 1.08, 125.0)
EXTRACTED = REPO / "build" / "extracted" / "TIE.spice"
ENTRY = ('[T]\nnetlist = "laneslice/netlists/TIE.cdl"\nsites = 4\npins = { L_HI = "output", L_LO = "output" }\n'
         'constants = { L_HI = "1", L_LO = "0" }\n')


def table(*args):
    return subprocess.run(["/usr/bin/python3", "-m", "laneslice.table", *map(str, args)], cwd=REPO, capture_output=True,
                          text=True, timeout=60)


# the table entry

def test_tie_in_the_table():
    library = cell_table.read()
    assert [name for name, entry in library.items() if cell_table.constant(entry)] == ["TIE"]
    assert cell_table.fixed(library["TIE"])
    assert table("class", "TIE").stdout.strip() == "CORE"
    assert table("pins", "TIE").stdout.split() == ["L_HI:output:signal", "L_LO:output:signal", "VDD:inout:power", "VSS:inout:ground"]
    assert table("bodies", "TIE").stdout.split() == ["VNW:power", "VSUB:ground"]


@pytest.mark.parametrize("old, new, words", [
    ('netlist = "laneslice/netlists/TIE.cdl"', 'netlist = ""', "netlist = '', which is no file name"),
    ('netlist = "laneslice/netlists/TIE.cdl"', "netlist = 3", "netlist = 3, which is no file name"),
    ("sites = 4\n", 'function = "Y = !A"\nsites = 4\n', "both a function and a netlist"),
    ("sites = 4\n", "", "has a fixed netlist and no sites"),
    ('pins = { L_HI = "output", L_LO = "output" }', "pins = {}", "has a netlist and no pins"),
    ('L_LO = "output" }', 'L_LO = "output", A = "input" }', "its pin A is 'input'"),
    ('constants = { L_HI = "1", L_LO = "0" }', "", "has a netlist and no constants"),
    ('L_LO = "0" }', 'L_LO = "x" }', "constant L_LO = 'x', neither"),
    ('L_LO = "0" }', 'L_LO = 0 }', "constant L_LO = 0, neither"),
    (', L_LO = "0" }', " }", "gives no constant for its output L_LO"),
    ('L_LO = "0" }', 'L_LO = "0", Z = "1" }', "gives a constant for Z, which is no pin"),
])
def test_garbled_netlist_entry_fails(tmp_path, old, new, words):
    assert ENTRY.count(old) == 1
    path = tmp_path / "cells.toml"
    path.write_text(ENTRY.replace(old, new))
    run = table("--table", path, "cells")
    assert run.returncode == 1 and not run.stdout
    assert words in run.stderr, run.stderr


def test_constants_without_a_netlist_fail(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[X]\nfunction = "Y = !A"\npins = { A = "input", Y = "output" }\nconstants = { Y = "1" }\n')
    run = table("--table", path, "cells")
    assert run.returncode == 1 and "gives constants and no netlist" in run.stderr


def test_good_entry_is_read(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(ENTRY)
    assert table("--table", path, "cells").stdout.split() == ["T"]


# the netlist

def read(text, ports=PORTS):
    return netlist.read(text, "TIE", ports)


def test_committed_netlist_gives_two_strips_under_shared_gates():
    _, devices = read(SOURCE.read_text())
    stage = netlist.drawing(devices, "TIE", {"L_HI": "output", "L_LO": "output"})
    nmos, pmos = stage["nmos"]["runs"][0], stage["pmos"]["runs"][0]
    assert nmos["gates"] == pmos["gates"] == ["hold_hi", "hold_lo"]
    assert nmos["nets"] == ["hold_hi", "VSS", "L_LO"] and pmos["nets"] == ["L_HI", "VDD", "hold_lo"]
    assert [device["width"] for device in nmos["devices"]] == [0.3, 0.74]
    assert [device["width"] for device in pmos["devices"]] == [1.12, 0.3]
    # every diffusion but the rail is contacted
    assert stage["nmos"]["joined"] == ["L_LO", "hold_hi"] and stage["pmos"]["joined"] == ["L_HI", "hold_lo"]


@pytest.mark.parametrize("old, new, words", [
    ("MN0 hold_hi hold_hi VSS", "MN0 hold_hi VDD VSS", "the gate of MN0 is on VDD"),
    ("MP0 L_HI hold_hi VDD", "MP0 L_HI VSS VDD", "the gate of MP0 is on VSS"),
    ("VSS VSUB sg13_lv_nmos w=0.3u", "VSS VSS sg13_lv_nmos w=0.3u", "the bulk of MN0 is VSS"),
    ("VSS VSUB sg13_lv_nmos w=0.3u", "VSS VSUB sg13_hv_nmos w=0.3u", "MN0 is a sg13_hv_nmos"),
    ("MN1 L_LO hold_lo VSS", "MN1 L_LO hold_lo VDD", "MN1 has a diffusion on VDD"),
    ("w=0.3u l=0.13u ng=1 m=1\nMN1", "w=0.145u l=0.13u ng=1 m=1\nMN1", "0.145 um wide, below 0.15"),
    ("w=0.74u", "w=0.742u", "0.742 um wide"),
    ("w=0.74u l=0.13u", "w=0.74u l=0.15u", "l = 0.15 um"),
    ("w=0.74u l=0.13u ng=1", "w=0.74u l=0.13u ng=2", "ng or m other than 1"),
    ("w=0.74u l=0.13u ng=1 m=1", "w=0.74u", "gives no l"),
    ("w=0.74u l=0.13u", "w=0.74q l=0.13u", "'w=0.74q' is no size"),
    ("MN1 L_LO", "RN1 L_LO", "is no MOS device line"),
    ("\n.ENDS", "\n", "has no .ENDS"),
    (".SUBCKT TIE", ".SUBCKT TIE2", "holds .SUBCKT TIE2, not TIE"),
    (".SUBCKT TIE L_HI L_LO", ".SUBCKT TIE L_LO L_HI", "has the ports L_LO L_HI"),
    (".ENDS", ".ENDS\n.SUBCKT TIE L_HI\n.ENDS", "2 .SUBCKT lines"),
])
def test_garbled_netlist_fails(old, new, words):
    text = SOURCE.read_text()
    assert text.count(old) == 1, old
    with pytest.raises(netlist.NetlistError, match=None) as caught:
        read(text.replace(old, new))
    assert words in str(caught.value), caught.value


def test_widths_at_the_least_and_in_nanometres_are_read():
    text = SOURCE.read_text().replace("w=0.3u l=0.13u ng=1 m=1\nMN1", "w=150n l=130n\nMN1")
    _, devices = read(text)
    assert devices[0]["width"] == 0.15


@pytest.mark.parametrize("old, new, words", [
    # MN1 moved off the strip: its diffusions meet neither of MN0's
    ("MN1 L_LO hold_lo VSS", "MN1 L_LO hold_lo x", "share no diffusion"),
    # the PMOS strip in the other order puts its gates out of line with the NMOS strip's
    ("MP0 L_HI hold_hi VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\nMP1 hold_lo hold_lo VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
     "MP1 hold_lo hold_lo VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1\nMP0 L_HI hold_hi VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1",
     "cannot share poly columns"),
    ("MP0 L_HI hold_hi", "MP0 n9 hold_hi", "the pin L_HI is on no device's diffusion"),
])
def test_netlist_that_makes_no_strips_fails(old, new, words):
    text = SOURCE.read_text()
    assert text.count(old) == 1
    _, devices = read(text.replace(old, new))
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.drawing(devices, "TIE", {"L_HI": "output", "L_LO": "output"})
    assert words in str(caught.value), caught.value


def test_gate_that_nothing_holds_fails():
    text = SOURCE.read_text().replace("MN0 hold_hi hold_hi VSS", "MN0 hold_hi float VSS").replace("MP0 L_HI hold_hi", "MP0 L_HI float")
    _, devices = read(text)
    with pytest.raises(netlist.NetlistError, match="the gate net float meets no diffusion"):
        netlist.drawing(devices, "TIE", {"L_HI": "output", "L_LO": "output"})


# the plan and the CDL

def test_plan_and_cdl_of_tie(tmp_path):
    library = plan.read_table()
    found = plan.plan_cell("TIE", library["TIE"], library, {"nmos": 1.56, "pmos": 1.92})
    assert found["fixed"] and found["stages"] == [] and found["ports"] == PORTS
    assert found["constants"] == {"L_HI": "1", "L_LO": "0"}
    path = tmp_path / "TIE.json"
    path.write_text(json.dumps(found))
    from laneslice.cdl import main

    assert main([str(tmp_path / "out"), str(path)]) == 0
    written = (tmp_path / "out" / "TIE.cdl").read_text()
    assert written.splitlines()[0].startswith("* TIE: copied by make cdl")
    source = SOURCE.read_text()
    assert written.split("\n", 1)[1] == source[source.index(".SUBCKT"):]


def test_plan_of_a_missing_netlist_fails(tmp_path):
    library = plan.read_table()
    entry = dict(library["TIE"], netlist=str(tmp_path / "absent.cdl"))
    with pytest.raises(plan.PlanError, match="absent.cdl cannot be read"):
        plan.plan_cell("TIE", entry, library, {"nmos": 1.56, "pmos": 1.92})


def test_cdl_of_a_plan_with_a_garbled_netlist_fails(tmp_path, capsys):
    from laneslice.cdl import main

    path = tmp_path / "TIE.json"
    path.write_text(json.dumps({"cell": "TIE", "subckt": ".SUBCKT OTHER A\n.ENDS\n"}))
    assert main([str(tmp_path / "out"), str(path)]) == 1
    assert "holds no .SUBCKT TIE" in capsys.readouterr().err


# Liberty and Verilog

def tie_library(constants=None, leakage=3.2e-11):
    model = {"name": "TIE", "area": 9.6768, "constants": constants or {"L_HI": "1", "L_LO": "0"}, "leakage": leakage}
    return liberty.library("laneslice_ss", SS, [], [("TAP", 4.8384)], [model])


def test_liberty_of_a_tie(tmp_path):
    path = tmp_path / "tie.lib"
    liberty.write(path, tie_library(), SS, "a test")
    back = liberty.read(path)
    cells = {str(cell.args[0]): cell for cell in back.get_groups("cell")}
    tie = cells["TIE"]
    assert float(tie["area"]) == 9.6768 and float(tie["cell_leakage_power"]) == 32.0
    assert tie.get("dont_use") is None and tie.get("dont_touch") is None
    pins = {str(pin.args[0]): pin for pin in tie.get_groups("pin")}
    assert {name: (str(pin["direction"]), str(pin["function"].value)) for name, pin in pins.items()} == \
        {"L_HI": ("output", "1"), "L_LO": ("output", "0")}
    assert not any(pin.get_groups("timing") for pin in pins.values())
    assert [str(group.args[0]) for group in tie.get_groups("pg_pin")] == ["VDD", "VSS", "VNW", "VSUB"]
    # the physical cells keep their form
    assert str(cells["TAP"]["dont_use"]) == "true"


def test_verilog_of_a_tie(tmp_path):
    path = tmp_path / "tie.lib"
    liberty.write(path, tie_library(), SS, "a test")
    cells = {str(cell.args[0]): cell for cell in liberty.read(path).get_groups("cell")}
    text = verilog.module(cells["TIE"], "tie.lib")
    assert "module TIE (L_HI, L_LO);" in text
    assert "  assign L_HI = 1'b1;" in text and "  assign L_LO = 1'b0;" in text
    assert "specify" not in text and "Path delays" not in text


def test_verilog_of_a_tie_compiles(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    built = REPO / "verilog" / "TIE.v"
    bench = tmp_path / "bench.v"
    bench.write_text('module bench; wire h, l; TIE dut (.L_HI(h), .L_LO(l));\n'
                     'initial begin #1 if (h !== 1\'b1 || l !== 1\'b0) $display("WRONG"); else $display("RIGHT"); end endmodule\n')
    done = subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(bench), str(built)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True)
    assert "RIGHT" in run.stdout, run.stdout


def test_constant_output_with_an_arc_fails(tmp_path):
    path = tmp_path / "tie.lib"
    liberty.write(path, tie_library(), SS, "a test")
    cells = {str(cell.args[0]): cell for cell in liberty.read(path).get_groups("cell")}
    tie = cells["TIE"]
    pin = tie.get_groups("pin")[0]
    from liberty.types import Group

    pin.groups.append(Group("timing", [], [], []))
    with pytest.raises(verilog.VerilogError, match="is the constant 1 and has a timing arc"):
        verilog.module(tie, "tie.lib")


def test_logic_output_without_an_arc_fails(tmp_path):
    path = tmp_path / "tie.lib"
    liberty.write(path, tie_library({"L_HI": "1", "L_LO": "0"}), SS, "a test")
    cells = {str(cell.args[0]): cell for cell in liberty.read(path).get_groups("cell")}
    tie = cells["TIE"]
    tie.get_groups("pin")[1]["function"].value = "A"
    with pytest.raises(verilog.VerilogError, match="output L_LO has no timing arc"):
        verilog.module(tie, "tie.lib")


# leakage by the characteriser

def test_leakage_of_the_extracted_tie(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not built; run make extract")
    library = cell_table.read()
    cells = constant_cells(["INV_X1", "TIE", "TAP"], library, EXTRACTED.parent, {}, {"VNW": "vdd", "VSUB": "0"})
    assert [(cell.name, constants) for cell, constants, _ in cells] == [("TIE", {"L_HI": "1", "L_LO": "0"})]
    found = {corner.name: constant_leakage(corner, cells, tmp_path / corner.name, print)["TIE"] for corner in (TT, SS)}
    # a few tens of pW of gate current, far below one off device with the supply across it
    assert all(1e-12 < watts < 1e-9 for watts in found.values()), found


def test_leakage_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SessionError, match="does not exist"):
        constant_cells(["TIE"], cell_table.read(), tmp_path, {}, {})


def test_leakage_without_a_body_bias_fails(tmp_path):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not built; run make extract")
    cells = constant_cells(["TIE"], cell_table.read(), EXTRACTED.parent, {}, {})
    with pytest.raises(CharError, match="port VNW is no pin, no rail and has no bias"):
        constant_leakage(TT, cells, tmp_path, print)


# the kit bench and signoff

def test_kit_bench_has_no_tie():
    assert "TIE" not in [name for name, *_ in kitbench.logic_cells(cell_table.read())]
    assert "TIE" not in (REPO / "benches" / "kit_compare.sp").read_text()


def test_signoff_entry_of_tie():
    text = signoff_config.entries({"TIE": cell_table.read()["TIE"]})
    assert text == '[[cell]]\nname = "TIE"\nports = "L_HI L_LO VDD VSS VNW VSUB"\n'


# the datasheet: output resistance

def test_bench_readers():
    good = "x\nlaneslice-figures begin\nl_hi_ohm = 1.889e+03\nl_lo_ohm = 1.048e+03\nleakage_pw = 3.1e+01\nlaneslice-figures end\n"
    values = tie_datasheet.read_figures(good, "bench")
    assert tie_datasheet.read_resistances(values, "bench") == {"L_HI": 1889.0, "L_LO": 1048.0}
    assert tie_datasheet.read_leakage(values, "bench") == 31.0
    for bad, words in [(good.replace("l_lo_ohm = 1.048e+03\n", ""), "printed no l_lo_ohm"),
                       (good.replace("1.048e+03", "-1.048e+03"), "which is no resistance"),
                       (good.replace("1.048e+03", "0"), "which is no resistance"),
                       (good.replace("3.1e+01", "-3.1e+01"), "which is no leakage"),
                       (good.replace("leakage_pw = 3.1e+01\n", ""), "printed no leakage_pw"),
                       (good.replace("1.048e+03", "nan"), "is no figure"),
                       (good.replace("laneslice-figures end\n", ""), "printed no figures"),
                       ("", "printed no figures")]:
        with pytest.raises(DatasheetError, match=words):
            values = tie_datasheet.read_figures(bad, "bench")
            tie_datasheet.read_resistances(values, "bench")
            tie_datasheet.read_leakage(values, "bench")


def test_liberty_leakage_against_the_bench_at_rest(tmp_path):
    """The characteriser's leakage in the committed Liberty against the resistance bench's supply current at rest,
    at both corners."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not built; run make extract")
    for corner in (TT, SS):
        path = REPO / "lib" / f"laneslice_{corner.name}.lib"
        ours = tie_datasheet.leakage(path, "our Liberty", ["TIE"], (corner.vdd, corner.temp))["TIE"]
        bench = tie_datasheet.read_leakage(tie_datasheet.run_bench(corner, EXTRACTED, tmp_path / corner.name), "bench")
        tie_datasheet.leakage_agrees(ours, bench, corner.name)


@pytest.mark.parametrize("ours, bench", [(1.349, 1.0), (1.0, 1.349)])
def test_leakage_just_inside_the_factor_agrees(ours, bench):
    tie_datasheet.leakage_agrees(ours, bench, "here")


@pytest.mark.parametrize("ours, bench", [(1.351, 1.0), (1.0, 1.351)])
def test_leakage_just_past_the_factor_fails(ours, bench):
    with pytest.raises(DatasheetError, match="more than a factor of 1.35 apart"):
        tie_datasheet.leakage_agrees(ours, bench, "here")


def test_resistance_against_a_second_simulation(tmp_path):
    """The bench on the extracted cell against the output devices alone, driven from voltage sources rather than
    current: within 15%, which a factor of 2 in either figure breaks."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not built; run make extract")
    for corner in (TT, SS):
        bench = tie_datasheet.resistances(corner, EXTRACTED, tmp_path / corner.name / "bench")
        lone = tie_datasheet.resistances(corner, EXTRACTED, tmp_path / corner.name / "lone", deck=CASES / "tie_lone_devices.sp")
        for pin in ("L_HI", "L_LO"):
            assert 0.85 < bench[pin] / lone[pin] < 1.15, (corner.name, pin, bench[pin], lone[pin])
        # the wider NMOS's mobility against the PMOS's: L_LO is the stronger output
        assert bench["L_LO"] < bench["L_HI"]


def test_resistance_of_a_netlist_with_other_ports_fails(tmp_path):
    other = tmp_path / "TIE.spice"
    other.write_text(".subckt TIE L_LO L_HI VDD VSS VNW VSUB\n.ends TIE\n")
    with pytest.raises(DatasheetError, match="the bench places L_HI L_LO"):
        tie_datasheet.resistances(TT, other, tmp_path / "run")


def test_resistance_of_a_broken_netlist_fails(tmp_path):
    broken = tmp_path / "TIE.spice"
    broken.write_text(".subckt TIE L_HI L_LO VDD VSS VNW VSUB\nX0 L_HI 0 VDD VNW no_such_model w=1u l=0.13u\n.ends TIE\n")
    with pytest.raises(DatasheetError, match="failed|printed no"):
        tie_datasheet.resistances(TT, broken, tmp_path / "run")


# the datasheet: the generator with stand-in figures

STAND_IN = {"leaks": {"tt": (31.9, {"sg13g2_tiehi": 58.07, "sg13g2_tielo": 57.85}), "ss": (8.97, {"sg13g2_tiehi": 40.0, "sg13g2_tielo": 41.0})},
            "ohms": {"tt": {"L_HI": 1889.4, "L_LO": 1048.2}, "ss": {"L_HI": 3000.0, "L_LO": 1500.0}},
            "conditions": {"tt": "1.2 V, 25 C", "ss": "1.08 V, 125 C"}}


def test_sheet_with_stand_in_figures():
    entry = cell_table.read()["TIE"]
    text = tie_datasheet.sheet("TIE", entry, ["sg13g2_tiehi", "sg13g2_tielo"], 9.6768,
                               {"sg13g2_tiehi": 7.2576, "sg13g2_tielo": 7.2576}, STAND_IN["leaks"], STAND_IN["ohms"],
                               {"tt": 31.7, "ss": 9.1}, STAND_IN["conditions"], {"command": "a test", "date": "2026-12-21"})
    assert text.startswith("TIE\n===\n")
    assert "sg13g2_tiehi + sg13g2_tielo  14.5152" in text
    assert "0.67 times the area" in text
    assert "tt (1.2 V, 25 C)    31.9" in text and "31.7" in text and "115.9" in text
    assert "1889" in text and "1048" in text and "3000" in text
    assert 'function "1", tied to VDD' in text and 'function "0", tied to VSS' in text
    assert "Made by a test on 2026-12-21." in text


def report(tmp_path, status="pass", figures=None, name="report.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"checks": {"lvs": {"status": status}}, "figures": figures or {"TIE.area_um2": 9.6768}}))
    return path


def liberties(tmp_path, leaks=None):
    """Stand-in Liberty files of ours and of the kit at both corners, ours with leaks {corner: W}, by default near
    what the extracted cell leaks."""
    leaks = leaks or {"tt": 3.2e-11, "ss": 9e-12}
    found = []
    for corner in (TT, SS):
        ours = tmp_path / f"ours_{corner.name}.lib"
        liberty.write(ours, liberty.library(f"laneslice_{corner.name}", corner, [], [], [
            {"name": "TIE", "area": 9.6768, "constants": {"L_HI": "1", "L_LO": "0"}, "leakage": leaks[corner.name]}]), corner, "a test")
        kit = tmp_path / f"kit_{corner.name}.lib"
        kit.write_text(f'library (kit) {{\n  leakage_power_unit : "1pW";\n  capacitive_load_unit (1, pf);\n'
                       f'  nom_voltage : {corner.vdd:g};\n  nom_temperature : {corner.temp:g};\n'
                       f'  cell (sg13g2_tiehi) {{\n    area : 7.2576;\n    cell_leakage_power : 58.0661;\n  }}\n'
                       f'  cell (sg13g2_tielo) {{\n    area : 7.2576;\n    cell_leakage_power : 57.848;\n  }}\n}}\n')
        found += ["--lib", f"{corner.name}={ours}", "--kit-lib", f"{corner.name}={kit}"]
    return found


def test_generator_refuses_a_failed_lvs_or_a_missing_area(tmp_path, capsys):
    libs = liberties(tmp_path)
    for areas, words in [(report(tmp_path, "fail"), "lvs is fail"), (report(tmp_path, figures={"INV_X1.area_um2": 7.2576}, name="other.json"), "no TIE.area_um2")]:
        code = tie_datasheet.main(["--areas", str(areas), "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"), *libs])
        assert code == 1 and words in capsys.readouterr().err


def test_generator_refuses_a_liberty_of_the_other_corner(tmp_path, capsys):
    libs = liberties(tmp_path)
    swapped = [word.replace("ours_tt", "ours_ss") if word.startswith("tt=") else word for word in libs]
    code = tie_datasheet.main(["--areas", str(report(tmp_path)), "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"), *swapped])
    assert code == 1 and "not at 1.2 V, 25 C" in capsys.readouterr().err


def test_generator_refuses_a_logic_cell(tmp_path, capsys):
    code = tie_datasheet.main(["--areas", str(report(tmp_path)), "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"), "INV_X1"])
    assert code == 1 and "INV_X1 is no cell of the table with a netlist" in capsys.readouterr().err


def test_generator_end_to_end_with_stand_in_liberty(tmp_path, capsys):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not built; run make extract")
    code = tie_datasheet.main(["--areas", str(report(tmp_path)), "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"),
                               "--command", "a test", *liberties(tmp_path)])
    assert code == 0, capsys.readouterr().err
    text = (tmp_path / "out" / "TIE.rst").read_text()
    assert "58.07 + 57.85" in text and "Made by a test on" in text


def test_datasheets_target_runs_the_tie_part():
    done = subprocess.run(["make", "-n", "datasheets"], cwd=REPO, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    commands = done.stdout.replace("\\\n", " ").splitlines()
    line = next(line for line in commands if "laneslice.tie_datasheet" in line)
    assert "--areas build/datasheets/lvs/report.json" in line and "--out doc/datasheets" in line
    assert "--lib tt=lib/laneslice_tt.lib" in line and "--lib ss=lib/laneslice_ss.lib" in line


def test_generator_refuses_a_liberty_leakage_that_the_bench_does_not_give(tmp_path, capsys):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is not built; run make extract")
    code = tie_datasheet.main(["--areas", str(report(tmp_path)), "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out"),
                               *liberties(tmp_path, {"tt": 3.2e-11, "ss": 3e-11})])
    assert code == 1 and "TIE at ss: the Liberty gives 30 pW" in capsys.readouterr().err
    assert not (tmp_path / "out" / "TIE.rst").exists()


# the drawing

def planned(tmp_path, sites=None, drop_drawing=False):
    """A table and a plan folder in tmp_path for TIE, with its width or its plan changed."""
    text = (REPO / "laneslice" / "cells.toml").read_text()
    if sites is not None:
        text = text.replace('sites = 4\npins = { L_HI', f'sites = {sites}\npins = {{ L_HI')
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "cells.toml"
    path.write_text(text)
    assert plan.main(["--table", str(path), str(REPO / "build" / "template.json"), str(tmp_path / "plan"), "TIE"]) == 0
    if drop_drawing:
        found = json.loads((tmp_path / "plan" / "TIE.json").read_text())
        del found["drawing"]
        (tmp_path / "plan" / "TIE.json").write_text(json.dumps(found))
    return path


def test_assemble_draws_tie_from_its_netlist(tmp_path):
    import klayout.db as db
    from klayout_run import klayout

    table_path = planned(tmp_path)
    run = klayout(REPO / "klayout" / "assemble.py", cells="TIE", out=tmp_path / "gds", table=table_path, plans=tmp_path / "plan")
    assert run.returncode == 0, run.stdout + run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "TIE.gds"))
    cell = layout.top_cell()
    assert round(cell.dbbox_per_layer(layout.layer(189, 4)).width(), 3) == 1.92
    labels = {shape.text_string for shape in cell.shapes(layout.layer(8, 25)).each() if shape.is_text()}
    assert {"L_HI", "L_LO", "VDD", "VSS"} <= labels
    # two gate columns, each one poly from strip to strip
    gates = db.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged()
    assert sum(1 for polygon in gates.each() if polygon.bbox().height() > 3000) == 2


def test_assemble_refuses_tie_too_narrow_or_without_strips(tmp_path):
    from klayout_run import klayout

    table_path = planned(tmp_path / "narrow", sites=3)
    run = klayout(REPO / "klayout" / "assemble.py", cells="TIE", out=tmp_path / "gds", table=table_path, plans=tmp_path / "narrow" / "plan")
    assert run.returncode != 0 and "do not fit in 3 sites; 4 sites is the least" in run.stderr, run.stdout + run.stderr
    table_path = planned(tmp_path / "bare", drop_drawing=True)
    run = klayout(REPO / "klayout" / "assemble.py", cells="TIE", out=tmp_path / "gds", table=table_path, plans=tmp_path / "bare" / "plan")
    assert run.returncode != 0 and "its plan holds no strips of its netlist" in run.stderr, run.stdout + run.stderr
    assert not (tmp_path / "gds" / "TIE.gds").exists()
