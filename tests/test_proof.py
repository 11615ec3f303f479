# The comparator netlist against its RTL, and the proof's refusals of broken netlists.

import re
import subprocess
import sys
from pathlib import Path

from laneslice import proof, table

REPO = Path(__file__).resolve().parent.parent
RTL = REPO / "rtl" / "comparator.v"
NETLIST = REPO / "flow" / "comparator" / "comparator_cells.v"
MODELS = REPO / "verilog"
CASES = REPO / "tests" / "cases"


def run_proof(netlist, models=MODELS, env=None):
    return subprocess.run([sys.executable, "-m", "laneslice.proof", RTL, netlist, models], cwd=REPO, capture_output=True,
                          text=True, timeout=120, env=env)


def assert_refused(run, reason):
    assert run.returncode != 0
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("proof: ") and reason in lines[0], run.stderr


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "comparator_cells.v"
    copy.write_text(text.replace(old, new))
    return copy


def test_netlist_equals_rtl():
    run = run_proof(NETLIST)
    assert run.returncode == 0, run.stderr
    assert "equals" in run.stdout and not run.stderr


def test_swapped_aoi22_inputs_differ(tmp_path):
    copy = edited(tmp_path, ".A2(b_n[3]), .B1(a_n[3]), .B2(b[3])", ".A2(b[3]), .B1(a_n[3]), .B2(b_n[3])")
    assert_refused(run_proof(copy), "differs from")


def test_enable_left_out_differs(tmp_path):
    copy = edited(tmp_path, "BUF_X2 buf_en (.A(en)", "BUF_X2 buf_en (.A(match)")
    assert_refused(run_proof(copy), "en=0")


def test_tie_outputs_swapped_differ(tmp_path):
    copy = edited(tmp_path, "TIE tie (.L_HI(tie_high), .L_LO(tie_low))", "TIE tie (.L_HI(tie_low), .L_LO(tie_high))")
    assert_refused(run_proof(copy), "differs from")


def test_missing_garbled_and_unknown_cell(tmp_path):
    assert_refused(run_proof(tmp_path / "absent.v"), "no file")

    text = NETLIST.read_text()
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text[:text.index("// bit XNORs")])
    assert_refused(run_proof(garbled), "ERROR")

    unknown = edited(tmp_path, "INV_X4 inv_eq", "INV_X2 inv_eq")
    assert_refused(run_proof(unknown), "INV_X2")

    assert_refused(run_proof(NETLIST, models=tmp_path / "no_models"), "no cell models")


def test_shorted_and_floating_nets_fail_the_check(tmp_path):
    shorted = edited(tmp_path, ".Y(a_n[2])", ".Y(a_n[1])")
    assert_refused(run_proof(shorted), "conflicting drivers")

    # a misspelt net is declared implicitly and has no driver
    floating = edited(tmp_path, ".A(low_differs)", ".A(low_differ)")
    assert_refused(run_proof(floating), "no driver")


def test_yosys_missing_or_without_a_result(tmp_path):
    assert_refused(run_proof(NETLIST, env={"PATH": str(tmp_path)}), "not on the PATH")

    fake = tmp_path / "yosys"
    fake.write_text("#!/bin/sh\necho 'Yosys pretending'\n")
    fake.chmod(0o755)
    assert_refused(run_proof(NETLIST, env={"PATH": str(tmp_path)}), "no proof result")

    # a solver that stops undecided prints neither verdict
    fake.write_text("#!/bin/sh\necho 'Automatically selected comparator as design top module.'\n"
                    "echo 'Automatically selected comparator as design top module.'\necho 'SAT solving finished - interrupted'\n")
    assert_refused(run_proof(NETLIST, env={"PATH": str(tmp_path)}), "no proof result")


def test_yosys_runs_without_a_time_limit(monkeypatch):
    calls = []
    real = subprocess.run

    def spy(*args, **kwargs):
        calls.append(kwargs)
        return real(*args, **kwargs)

    monkeypatch.setattr(proof.subprocess, "run", spy)
    assert proof.main([str(RTL), str(NETLIST), str(MODELS)]) == 0
    assert len(calls) == 1 and "timeout" not in calls[0]


def test_latch_in_a_cell_model_stops_the_proof(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for model in MODELS.glob("*.v"):
        (models / model.name).write_text(model.read_text())
    (models / "INV_X1.v").write_text((CASES / "proof_latching_inv.v").read_text())
    assert_refused(run_proof(NETLIST, models=models), "the design holds state")


def test_netlist_uses_every_cell_and_nothing_else():
    # every cell with a signal pin: the logic cells and TIE, whose outputs are constants
    logic_cells = {name for name, entry in table.read().items() if entry.get("pins")}
    body = NETLIST.read_text().partition(");")[2]
    instances = re.findall(r"^\s*([A-Za-z_]\w*)\s+[A-Za-z_]\w*\s*\(", body, re.MULTILINE)
    assert instances and set(instances) == logic_cells
