# signoff/laneslice.toml against its generator, and the generator on other tables and garbled fixed parts.

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from laneslice import signoff_config, table as cell_table

REPO = Path(__file__).resolve().parent.parent
FIXED = REPO / "signoff" / "laneslice.in.toml"
NAND2 = '''
[NAND2]
function = "Y = !(A & B)"
kit_cell = "sg13g2_nand2_1"
pins = { A = "input", B = "input", Y = "output" }
'''


def generate(*args, cwd=REPO):
    return subprocess.run([sys.executable, "-m", "laneslice.signoff_config", *map(str, args)], cwd=cwd, capture_output=True, text=True,
                          timeout=60, env=os.environ | {"PYTHONPATH": str(REPO)})


def test_committed_configuration_is_the_generators():
    expected = signoff_config.configuration(FIXED.read_text(), cell_table.read())
    assert (REPO / "signoff" / "laneslice.toml").read_text() == expected, \
        "signoff/laneslice.toml differs from what the cell table and signoff/laneslice.in.toml give; run make views"


def test_every_cell_of_the_table_has_its_entry():
    config = tomllib.loads((REPO / "signoff" / "laneslice.toml").read_text())
    table = cell_table.read()
    assert config["library"]["cells"] == list(table)
    entries = {entry["name"]: entry for entry in config["cell"]}
    assert list(entries) == list(table)
    assert entries["NAND4"]["ports"] == "A B C D Y VDD VSS VNW VSUB"
    assert entries["TAP"]["ports"] == "VDD VSS VNW VSUB" and entries["TAP"]["bench"] == "tap_isolation"
    for name, entry in entries.items():
        cdl = (REPO / "cells" / f"{name}.cdl").read_text()
        assert f".SUBCKT {name} {entry['ports']}\n" in cdl


def test_a_new_cell_joins_the_configuration(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text((REPO / "laneslice" / "cells.toml").read_text() + NAND2)
    out = tmp_path / "laneslice.toml"
    run = generate("--table", table, FIXED, out)
    assert run.returncode == 0, run.stderr
    config = tomllib.loads(out.read_text())
    assert config["library"]["cells"][-1] == "NAND2"
    assert config["cell"][-1] == {"name": "NAND2", "ports": "A B Y VDD VSS VNW VSUB"}
    assert config["bench"] == tomllib.loads(FIXED.read_text())["bench"]

    # signoff reads it from the project's root, as make extract does
    validated = subprocess.run(["signoff", "validate", str(out)], cwd=REPO, capture_output=True, text=True, timeout=120)
    assert validated.returncode == 0, validated.stdout + validated.stderr


def test_unchanged_output_keeps_its_time(tmp_path):
    out = tmp_path / "laneslice.toml"
    assert generate(FIXED, out).returncode == 0
    os.utime(out, (1_000_000, 1_000_000))
    run = generate(FIXED, out)
    assert run.returncode == 0 and "unchanged" in run.stdout
    assert out.stat().st_mtime == 1_000_000
    out.write_text(out.read_text() + "# stale\n")
    assert generate(FIXED, out).returncode == 0
    assert out.read_text() == (REPO / "signoff" / "laneslice.toml").read_text()


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("# @library cells\n", ""), "'# @library cells' 0 times"),
    (lambda text: text.replace("# @cell entries\n", "# @cell entries\n# @cell entries\n"), "'# @cell entries' 2 times"),
    (lambda text: text.replace("# @library cells\n", "").replace("[[corner]]\nname = \"tt\"", "[[corner]]\n# @library cells\nname = \"tt\"", 1),
     "not inside its one [library] table"),
    (lambda text: "# @cell entries\n" + text.replace("# @cell entries\n", ""), "opening comment"),
])
def test_garbled_fixed_part_fails(tmp_path, change, words):
    fixed = tmp_path / "fixed.toml"
    fixed.write_text(change(FIXED.read_text()))
    out = tmp_path / "laneslice.toml"
    run = generate(fixed, out)
    assert run.returncode == 1 and words in run.stderr, run.stderr
    assert not out.exists()


@pytest.mark.parametrize("extra, words", [
    ('signoff = "tap_isolation"', "no table of [[cell]] keys"),
    ('signoff = { ports = "A Y" }', "would replace the ports"),
    ('signoff = { density = 0.5 }', "neither a string"),
    ('signoff = { legal = [1, 2] }', "neither a string"),
])
def test_garbled_signoff_keys_fail(tmp_path, extra, words):
    table = tmp_path / "cells.toml"
    table.write_text(NAND2 + extra + "\n")
    run = generate("--table", table, FIXED, tmp_path / "out.toml")
    assert run.returncode == 1 and words in run.stderr, run.stderr


def test_signoff_keys_are_written_as_toml():
    entries = tomllib.loads(signoff_config.entries({"X": {"function": "Y = !A", "pins": {"A": "input", "Y": "output"},
                                                           "signoff": {"reason": 'a "quoted" reason', "row": False, "levels": 2,
                                                                       "joined": ["VSS"]}}}))
    assert entries["cell"] == [{"name": "X", "ports": "A Y VDD VSS VNW VSUB", "reason": 'a "quoted" reason', "row": False,
                                "levels": 2, "joined": ["VSS"]}]


def test_missing_or_garbled_inputs_fail(tmp_path):
    assert generate(tmp_path / "absent.toml", tmp_path / "out.toml").returncode == 1
    garbled = tmp_path / "cells.toml"
    garbled.write_text("[NAND2\nfunction = ")
    assert generate("--table", garbled, FIXED, tmp_path / "out.toml").returncode == 1
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    run = generate("--table", empty, FIXED, tmp_path / "out.toml")
    assert run.returncode == 1 and "gives no cell" in run.stderr
    wrong_pin = tmp_path / "pins.toml"
    wrong_pin.write_text(NAND2.replace('Y = "output"', 'Y = "inout"'))
    run = generate("--table", wrong_pin, FIXED, tmp_path / "out.toml")
    assert run.returncode == 1 and "neither input nor output" in run.stderr
    assert generate(FIXED).returncode == 2
