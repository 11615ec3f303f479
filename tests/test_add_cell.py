# A cell added to a copy of the cell table, without sites, through the planner, the CDL writer and the gate
# assembly, as make runs them.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "klayout" / "python"))

from laneslice_pcells import gate  # noqa: E402

NAND2 = '''
[NAND2]
function = "Y = !(A & B)"
kit_cell = "sg13g2_nand2_1"
pins = { A = "input", B = "input", Y = "output" }
'''
ENVIRONMENT = os.environ | {"KLAYOUT_PATH": f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout:{REPO / 'klayout'}"}


def run(*command):
    return subprocess.run([str(word) for word in command], cwd=REPO, capture_output=True, text=True, timeout=600, env=ENVIRONMENT)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not (REPO / "build" / "template.json").exists():
        pytest.fail("build/template.json is missing; run make template")
    folder = tmp_path_factory.mktemp("nand2")
    table = folder / "cells.toml"
    table.write_text((REPO / "laneslice" / "cells.toml").read_text() + NAND2)
    steps = [
        (sys.executable, "-m", "laneslice.plan", "--table", table, "build/template.json", folder / "plan", "NAND2"),
        (sys.executable, "-m", "laneslice.cdl", folder / "cells", folder / "plan" / "NAND2.json"),
        ("klayout", "-zz", "-rd", "cells=NAND2", "-rd", f"out={folder / 'gds'}", "-rd", f"table={table}", "-rd", f"plans={folder / 'plan'}",
         "-r", "klayout/assemble.py"),
    ]
    outputs = []
    for step in steps:
        result = run(*step)
        assert result.returncode == 0, result.stdout + result.stderr
        outputs.append(result.stdout)
    return folder, outputs


def test_plan_and_cdl_of_the_new_cell(built):
    folder, _ = built
    cdl = (folder / "cells" / "NAND2.cdl").read_text()
    assert ".SUBCKT NAND2 A B Y VDD VSS VNW VSUB\n" in cdl
    devices = [line.split() for line in cdl.splitlines() if line.startswith(("MN", "MP"))]
    assert sorted(device[5] for device in devices) == ["sg13_lv_nmos"] * 2 + ["sg13_lv_pmos"] * 2


def test_layout_of_the_new_cell_is_the_narrowest_that_is_wired(built):
    import json

    folder, outputs = built
    layout = db.Layout()
    layout.read(str(folder / "gds" / "NAND2.gds"))
    cell = layout.cell("NAND2")
    assert cell is not None
    box = cell.dbbox_per_layer(layout.find_layer(189, 4))
    plan = json.loads((folder / "plan" / "NAND2.json").read_text())
    sites = round(box.width() / 0.48)
    assert box.width() == pytest.approx(sites * 0.48)
    assert f"({sites} sites)" in outputs[2]
    assert sites >= gate.least_sites(plan)
    # one site less is too narrow for the strips or for the wiring
    with pytest.raises(gate.LayoutError):
        gate.layout_cell(plan, sites - 1)


def test_too_narrow_a_table_width_names_the_least(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text(NAND2 + "sites = 2\n")
    planned = run(sys.executable, "-m", "laneslice.plan", "--table", table, "build/template.json", tmp_path / "plan", "NAND2")
    assert planned.returncode == 1 and "cell NAND2 gives no wn_ref, and the table has no INV_X1" in planned.stderr
    table.write_text(NAND2 + "sites = 2\nwn_ref = 0.66\nwp_ref = 1.115\n")
    planned = run(sys.executable, "-m", "laneslice.plan", "--table", table, "build/template.json", tmp_path / "plan", "NAND2")
    assert planned.returncode == 0, planned.stderr
    drawn = run("klayout", "-zz", "-rd", "cells=NAND2", "-rd", f"out={tmp_path / 'gds'}", "-rd", f"table={table}", "-rd",
                f"plans={tmp_path / 'plan'}", "-r", "klayout/assemble.py")
    assert drawn.returncode == 1
    assert "do not fit in 2 sites;" in drawn.stderr and "sites is the least that holds them" in drawn.stderr
    assert not (tmp_path / "gds" / "NAND2.gds").exists()
