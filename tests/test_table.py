# The cell table's facts for the Makefile, and the sign-off configuration against the table.

import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


def table(*args):
    return subprocess.run(["/usr/bin/python3", "-m", "laneslice.table", *map(str, args)], cwd=REPO, capture_output=True,
                          text=True, timeout=60)


def test_cells_class_and_pins():
    names = table("cells").stdout.split()
    assert names[0] == "INV_X1" and "TAP" in names
    assert table("class", "INV_X1").stdout.strip() == "CORE"
    assert table("class", "TAP").stdout.strip() == "CORE WELLTAP"
    assert table("pins", "OAI21").stdout.split() == ["A1:input:signal", "A2:input:signal", "B1:input:signal", "Y:output:signal",
                                                     "VDD:inout:power", "VSS:inout:ground"]
    assert table("pins", "TAP").stdout.split() == ["VDD:inout:power", "VSS:inout:ground", "VNW:inout:power", "VSUB:inout:ground"]
    assert table("bodies", "NAND4").stdout.split() == ["VNW:power", "VSUB:ground"]
    assert table("bodies", "TAP").stdout.strip() == ""
    assert table("bodies", "FILL").stdout.split() == ["VNW:power", "VSUB:ground"]


def test_unknown_cell_and_garbled_table(tmp_path):
    run = table("pins", "NOPE")
    assert run.returncode == 1 and "NOPE" in run.stderr
    garbled = tmp_path / "cells.toml"
    garbled.write_text("[INV_X1\nfunction = ")
    run = table("--table", garbled, "cells")
    assert run.returncode == 1 and not run.stdout
    assert table("--table", tmp_path / "absent.toml", "cells").returncode == 1
    assert table("size", "INV_X1").returncode == 2


def test_signoff_names_the_cells_of_the_table():
    config = tomllib.loads((REPO / "signoff" / "laneslice.toml").read_text())
    assert config["library"]["cells"] == table("cells").stdout.split()


# widths in sites

LOGIC = '[X]\nfunction = "Y = !A"\npins = { A = "input", Y = "output" }\n'
FIXED_CELL = '[F]\nfunction = ""\nclass = "CORE SPACER"\n'


@pytest.mark.parametrize("text, words", [
    (LOGIC + "sites = 0\n", "sites = 0, which is no whole number"),
    (LOGIC + 'sites = "3"\n', "sites = '3', which is no whole number"),
    (LOGIC + "sites = 2.5\n", "sites = 2.5, which is no whole number"),
    (LOGIC + "sites = true\n", "sites = True, which is no whole number"),
    (FIXED_CELL, "cell F has a fixed netlist and no sites"),
])
def test_garbled_or_missing_sites_fail(tmp_path, text, words):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    run = table("--table", path, "cells")
    assert run.returncode == 1 and words in run.stderr, run.stderr


@pytest.mark.parametrize("value, words", [
    ('"yes"', "central = 'yes', which is neither true nor false"),
    ("1", "central = 1, which is neither true nor false"),
    ("0", "central = 0, which is neither true nor false"),
])
def test_garbled_central_fails(tmp_path, value, words):
    path = tmp_path / "cells.toml"
    path.write_text(LOGIC + f"central = {value}\n")
    run = table("--table", path, "cells")
    assert run.returncode == 1 and words in run.stderr, run.stderr


def test_central_cells_of_the_library():
    from laneslice import table as cell_table

    library = cell_table.read()
    assert [name for name, entry in library.items() if cell_table.central(entry)] == ["INV_X1", "NAND4", "AOI22", "OAI21"]
    path = REPO / "tests" / "cases" / "cells_fixed.toml"
    assert not any(cell_table.central(entry) for entry in cell_table.read(path).values())


def test_sites_may_be_left_to_the_gate_assembly(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text(LOGIC + FIXED_CELL + "sites = 1\n")
    assert table("--table", path, "cells").stdout.split() == ["X", "F"]
    path.write_text(LOGIC + "sites = 1\n")
    assert table("--table", path, "cells").returncode == 0


# cells with a fixed netlist

FIXED_TABLE = REPO / "tests" / "cases" / "cells_fixed.toml"


def test_fixed_cells_from_the_table_alone():
    from laneslice import table as cell_table

    found = cell_table.read(FIXED_TABLE)
    assert [name for name, entry in found.items() if cell_table.fixed(entry)] == ["FILL_X2", "TAP_X3", "DECAP_X2"]
    assert table("--table", FIXED_TABLE, "class", "FILL_X2").stdout.strip() == "CORE SPACER"
    assert table("--table", FIXED_TABLE, "class", "INV_X2").stdout.strip() == "CORE"
    bodies = {name: table("--table", FIXED_TABLE, "bodies", name).stdout.split() for name in found}
    assert bodies == {"INV_X2": ["VNW:power", "VSUB:ground"], "FILL_X2": ["VNW:power", "VSUB:ground"], "TAP_X3": [],
                      "DECAP_X2": ["VNW:power", "VSUB:ground"]}
    library = cell_table.read()
    assert [name for name, entry in library.items() if cell_table.fixed(entry)] == ["FILL", "TAP", "TIE"]


@pytest.mark.parametrize("old, new, words", [
    ('class = "CORE SPACER"\n', "", "cell FILL_X2 has neither a function nor, for a fixed netlist, a class"),
    ('class = "CORE SPACER"', 'class = ""', "cell FILL_X2 has class = '', which is no LEF class"),
    ('class = "CORE SPACER"', "class = 2", "cell FILL_X2 has class = 2, which is no LEF class"),
    ('function = "Y = !A"', "function = 1", "cell INV_X2 has function = 1, which is no string"),
    ('function = "Y = !A"', 'function = "  "', "cell INV_X2 has neither a function"),
    ("# Cells with", "STRAY = 2\n# Cells with", "STRAY is no [STRAY] table"),
])
def test_garbled_fixed_cell(tmp_path, old, new, words):
    text = FIXED_TABLE.read_text()
    assert text.count(old) == 1
    garbled = tmp_path / "cells.toml"
    garbled.write_text(text.replace(old, new))
    run = table("--table", garbled, "cells")
    assert run.returncode == 1 and not run.stdout
    assert words in run.stderr, run.stderr


def test_case_cells_are_drawn_and_judged_alike():
    # the Makefile's CASES, the case table and signoff/cases.toml name the same test cells, with the plan's ports
    import re

    from laneslice import plan

    makefile = (REPO / "Makefile").read_text()
    drawn = re.search(r"^CASES := (.*)$", makefile, re.M)[1].split()
    table_path = REPO / "tests" / "cases" / "cells_cases.toml"
    cases = plan.read_table(table_path)
    config = tomllib.loads((REPO / "signoff" / "cases.toml").read_text())
    judged = [name for name in config["library"]["cells"] if name in cases]
    assert drawn == list(cases) == judged
    ports = {entry["name"]: entry["ports"].split() for entry in config["cell"]}
    for name in drawn:
        assert ports[name] == plan.ports(name, cases[name]), name
