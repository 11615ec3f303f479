# Rules of the Makefile, run by make in a scratch folder that holds the Makefile and links to the sources.

import os
import subprocess
from pathlib import Path

import pytest
from labels import without_label

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELLS = subprocess.run(["/usr/bin/python3", "-m", "laneslice.table", "cells"], cwd=REPO, capture_output=True, text=True,
                       check=True).stdout.split()


def scratch(tmp_path, *links):
    folder = tmp_path / "repo"
    folder.mkdir()
    (folder / "Makefile").write_text((REPO / "Makefile").read_text())
    for name in ("laneslice", *links):
        (folder / name).symlink_to(REPO / name)
    return folder


def make(folder, *arguments, environment=None):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, **(environment or {})))


# a committed CDL

def committed_cdl(tmp_path):
    folder = scratch(tmp_path)
    for path, text in (("build/views/cells/NEW.cdl", "new built\n"), ("build/views/cells/OLD.cdl", "old built again\n"),
                       ("cells/OLD.cdl", "old committed\n")):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(text)
    os.utime(folder / "cells/OLD.cdl", (1_000_000, 1_000_000))
    return folder


def test_new_cell_gets_its_committed_cdl(tmp_path):
    folder = committed_cdl(tmp_path)
    run = make(folder, "cells/NEW.cdl", "-o", "build/views/cells/NEW.cdl")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / "cells/NEW.cdl").read_text() == "new built\n"


def test_committed_cdl_is_never_rewritten(tmp_path):
    folder = committed_cdl(tmp_path)
    run = make(folder, "cells/OLD.cdl", "-o", "build/views/cells/OLD.cdl")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / "cells/OLD.cdl").read_text() == "old committed\n"
    run = make(folder, "-n", "build/extracted/OLD.spice", "-o", "build/gds/OLD.gds", "-o", "build/config/laneslice.toml")
    assert "signoff extract build/config/laneslice.toml OLD" in run.stdout and "cp " not in run.stdout


# Liberty of every corner

def liberty(tmp_path, written, stale=()):
    folder = scratch(tmp_path, "signoff")
    made = [".venv/done", "build/template.json", "build/config/laneslice.toml", *(f"build/extracted/{cell}.spice" for cell in CELLS),
            *(f"build/gds/{cell}.gds" for cell in CELLS)]
    for name in made:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    for corner in stale:
        (folder / "build/views/lib").mkdir(parents=True, exist_ok=True)
        (folder / f"build/views/lib/laneslice_{corner}.lib").write_text("library (old) { }\n")
    kept = [word for name in made for word in ("-o", name)]
    run = make(folder, "build/views/lib/laneslice_tt.lib", f"PYTHON={CASES / 'char_fake.sh'}", *kept,
               environment={"FAKE_CORNERS": " ".join(written)})
    return run, folder


def test_liberty_of_every_corner_is_made(tmp_path):
    run, folder = liberty(tmp_path, ["tt", "ss"])
    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(path.name for path in (folder / "build/views/lib").iterdir()) == ["laneslice_ss.lib", "laneslice_tt.lib"]


@pytest.mark.parametrize("stale", [(), ("ss",)])
def test_corner_without_liberty_stops_make(tmp_path, stale):
    run, folder = liberty(tmp_path, ["tt"], stale)
    assert run.returncode != 0, run.stdout
    assert "char: the characteriser wrote no build/views/lib/laneslice_ss.lib" in run.stdout
    assert not (folder / "build/views/lib/laneslice_ss.lib").exists()


# LEF of a test cell

@pytest.mark.parametrize("label, failed", [(None, False), ("E", True)])
def test_case_lef_with_and_without_a_pin_label(tmp_path, label, failed):
    built = REPO / "build" / "cases" / "gds" / "BREAK1.gds"
    assert built.exists(), "run make cases first"
    folder = scratch(tmp_path, "magic", "tests")
    (folder / "build/cases/gds").mkdir(parents=True)
    (folder / "build/cases/lef").mkdir(parents=True)
    lef = folder / "build/cases/lef/BREAK1.lef"
    lef.write_text((REPO / "build/cases/lef/BREAK1.lef").read_text())
    os.utime(lef, (1, 1))
    gds = folder / "build/cases/gds/BREAK1.gds"
    if label:
        assert without_label(built, gds, label) > 0
    else:
        gds.write_bytes(built.read_bytes())

    run = make(folder, "build/cases/lef/BREAK1.lef", "-o", "build/cases/gds/BREAK1.gds")
    if failed:
        assert run.returncode != 0, run.stdout
        assert f"lef: BREAK1 has no label for its pin {label}" in run.stdout
        assert not lef.exists()
    else:
        assert run.returncode == 0, run.stdout + run.stderr
        assert "PIN E\n" in lef.read_text() and lef.stat().st_mtime > 1


@pytest.mark.parametrize("target, gds", [("build/cases/lef/BREAK1.lef", "build/cases/gds/BREAK1.gds"),
                                         ("build/views/lef/INV_X1.lef", "build/gds/INV_X1.gds")])
def test_old_lef_goes_when_magic_fails(tmp_path, target, gds):
    folder = scratch(tmp_path, "magic", "tests")
    for name in (target, gds):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("old\n")
    os.utime(folder / target, (1, 1))
    run = make(folder, target, "-o", gds, "MAGIC=false")
    assert run.returncode != 0, run.stdout
    assert not (folder / target).exists()
