import shutil
from pathlib import Path

import klayout.db as db
import pytest
from klayout_run import klayout

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NAND4 = REPO / "build" / "gds" / "NAND4.gds"
GATPOLY, ACTIV, METAL1, METAL1_LABEL = (5, 0), (1, 0), (8, 0), (8, 25)


def texts(layout, cell):
    """{(layer, datatype, text, x, y)} of every label below the cell."""
    found = set()
    for info in layout.layer_infos():
        shapes = cell.begin_shapes_rec(layout.layer(info))
        shapes.shape_flags = db.Shapes.STexts
        for each in shapes.each():
            text = each.shape().text.transformed(each.trans())
            found.add((info.layer, info.datatype, text.string, text.x, text.y))
    return found


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """(layout, the cell table's NAND4 variant, the function's variant), flattened."""
    out = tmp_path_factory.mktemp("gate") / "gate.gds"
    run = klayout(CASES / "gate_place.py", out=out)
    assert run.returncode == 0, run.stdout + run.stderr

    layout = db.Layout()
    layout.read(str(out))
    instances = sorted(layout.top_cell().each_inst(), key=lambda each: each.dcplx_trans.disp.x)
    assert [each.cell.name.split("$")[0] for each in instances] == ["nmos", "gate", "gate"]
    variants = [each.cell for each in instances[1:]]
    for cell in variants:
        cell.flatten(-1, True)
    return layout, *variants


def test_table_cell_matches_make_gds(placed):
    if not NAND4.exists():
        pytest.fail(f"{NAND4.relative_to(REPO)} is missing; run make gds first")
    layout, variant, _ = placed
    reference = db.Layout()
    reference.read(str(NAND4))
    built = reference.top_cell()

    infos = {(info.layer, info.datatype) for info in list(layout.layer_infos()) + list(reference.layer_infos())}
    for pair in sorted(infos):
        ours, theirs = layout.find_layer(*pair), reference.find_layer(*pair)
        drawn = db.Region(variant.begin_shapes_rec(ours)) if ours is not None else db.Region()
        expected = db.Region(built.begin_shapes_rec(theirs)) if theirs is not None else db.Region()
        difference = drawn ^ expected
        assert difference.is_empty(), f"layer {pair[0]}/{pair[1]} differs from make gds by {difference.count()} shapes"
    assert texts(layout, variant) == texts(reference, built)


def test_function_cell_is_drawn(placed):
    layout, _, variant = placed
    for pair in (GATPOLY, ACTIV, METAL1):
        assert not db.Region(variant.begin_shapes_rec(layout.layer(*pair))).is_empty(), f"nothing on {pair}"
    pins = {text for layer, datatype, text, _, _ in texts(layout, variant) if (layer, datatype) == METAL1_LABEL}
    assert {"A", "B", "C", "Y", "VDD", "VSS"} <= pins


@pytest.mark.parametrize("param, value, words", [
    ("function", "Y = !(A &", ["parameter function", "position 9"]),
    ("cell", "NOPE", ["parameter cell", "NOPE"]),
    ("cell", "FILL", ["parameter cell = 'FILL' has a fixed netlist"]),
    ("cell", "TIE", ["parameter cell = 'TIE' is drawn from its committed netlist by klayout/assemble.py"]),
    ("wn_ref", "0.7412u", ["parameter wn_ref", "0.005 um grid"]),
])
def test_garbled_gate_parameter(tmp_path, param, value, words):
    run = klayout(CASES / "gate_place.py", out=tmp_path / "gate.gds", **{param: value})
    assert run.returncode != 0, run.stdout + run.stderr
    for word in words:
        assert word in run.stderr, run.stderr
    assert not (tmp_path / "gate.gds").exists()


def test_gate_without_venv(tmp_path):
    # A copy of the klayout folder with no .venv beside it stands for a checkout before make setup. The .venv's
    # planner packages go on KLAYOUT_PYTHONPATH, as on a machine whose system Python has them, and the case hides them.
    checkout = tmp_path / "checkout"
    shutil.copytree(REPO / "klayout", checkout / "klayout", ignore=shutil.ignore_patterns("__pycache__"))
    (checkout / "laneslice").symlink_to(REPO / "laneslice")
    system = tmp_path / "system"
    system.mkdir()
    for package in ("networkx", "pyparsing"):
        found = list((REPO / ".venv" / "lib").glob(f"python3.*/site-packages/{package}"))
        assert len(found) == 1, f"the .venv has no {package}; run make setup"
        (system / package).symlink_to(found[0])
    environment = {"LANESLICE_BUILD": str(REPO / "build"), "KLAYOUT_PYTHONPATH": str(system)}

    # the same checkout places a gate with the packages in sight
    run = klayout(CASES / "gate_place.py", folder=checkout / "klayout", environment=environment, out=tmp_path / "gate.gds")
    assert run.returncode == 0, run.stdout + run.stderr

    out = tmp_path / "primitives.gds"
    run = klayout(CASES / "gate_no_venv.py", folder=checkout / "klayout", environment=environment, out=out)
    assert run.returncode != 0, run.stdout + run.stderr
    assert "make setup" in run.stderr, run.stderr

    layout = db.Layout()
    layout.read(str(out))
    names = {each.cell.name for each in layout.top_cell().each_inst()}
    assert names == {"mos_strip", "tap"}
    assert not db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*ACTIV))).is_empty()
