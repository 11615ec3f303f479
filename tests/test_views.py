import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BUILT = REPO / "build" / "gds" / "INV_X1.gds"


def site(*args):
    return subprocess.run([sys.executable, "-m", "laneslice.site", *map(str, args)], cwd=REPO, capture_output=True, text=True, timeout=60)


def test_site_from_template(tmp_path):
    template = tmp_path / "template.json"
    template.write_text(json.dumps({"cell.site_width": 0.48, "cell.height": 5.04}))
    run = site(template, tmp_path / "site.lef")
    assert run.returncode == 0, run.stderr
    text = (tmp_path / "site.lef").read_text()
    assert "SITE laneslice_site" in text and "SIZE 0.480 BY 5.040 ;" in text and "SYMMETRY Y ;" in text


def test_site_missing_or_garbled_template(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell.height": 5.04')
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"cell.height": 5.04}))
    for template in (tmp_path / "absent.json", garbled, short):
        run = site(template, tmp_path / "site.lef")
        assert run.returncode != 0
        assert not (tmp_path / "site.lef").exists()


def magic_lef(tmp_path, pins, gds=BUILT):
    out = tmp_path / "cell.lef"
    environment = dict(os.environ, CELL="INV_X1", GDS=str(gds), OUT=str(out), CLASS="CORE", PINS=pins)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/ihp-sg13g2.magicrc"), str(REPO / "magic/lef.tcl")]
    run = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    return run.stdout + run.stderr, out


def test_lef_with_every_pin(tmp_path):
    assert BUILT.exists(), "run make library first"
    log, out = magic_lef(tmp_path, "A:input:signal Y:output:signal VDD:inout:power VSS:inout:ground")
    text = out.read_text()
    for pin in ("A", "Y", "VDD", "VSS"):
        assert f"PIN {pin}\n" in text, log
    assert "SITE laneslice_site ;" in text and "ANTENNAGATEAREA" in text


# Listed miss (signoff/pending, plan:lef:INV_X1/gatpoly_pin): Magic writes the poly that pin A's net touches into
# the pin, which the kit's own abstracts never do. Erasing the poly before lef write joins source and drain through
# the uncovered diffusion, so the fix needs a metal-only copy of the layout for the second pass.
@pytest.mark.xfail(strict=True, reason="Magic writes pin A with GatPoly shapes; listed in signoff/pending")
def test_lef_pins_are_metal_only(tmp_path):
    assert BUILT.exists(), "run make library first"
    log, out = magic_lef(tmp_path, "A:input:signal Y:output:signal VDD:inout:power VSS:inout:ground")
    assert "LAYER GatPoly" not in out.read_text()


def test_lef_pin_without_label(tmp_path):
    assert BUILT.exists(), "run make library first"
    log, out = magic_lef(tmp_path, "A:input:signal B:input:signal")
    assert "has no label for its pin B" in log
    assert not out.exists()


def test_lef_missing_gds(tmp_path):
    log, out = magic_lef(tmp_path, "A:input:signal", gds=tmp_path / "absent.gds")
    assert not out.exists()
