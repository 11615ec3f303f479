from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parent.parent


def cell_files():
    files = sorted((REPO / "build" / "gds").glob("*.gds"))
    if not files:
        pytest.fail("build/gds holds no GDS; run make library first")
    return files


def read(*paths):
    """One layout with every file read into it in turn, as a place-and-route flow does."""
    layout = db.Layout()
    for path in paths:
        layout.read(str(path))
    return layout


def flat(layout, name, info):
    cell = layout.cell(name)
    index = layout.find_layer(info)
    if index is None:
        return db.Region(), []
    shapes = cell.begin_shapes_rec(index)
    texts = sorted((text.string, text.x, text.y) for text in db.Texts(shapes).each())
    return db.Region(shapes), texts


def differences(merged, alone, name):
    """Layers on which cell name differs between the merged layout and its own file."""
    layers = {merged.get_info(index).to_s(): merged.get_info(index) for index in merged.layer_indexes()}
    layers.update({alone.get_info(index).to_s(): alone.get_info(index) for index in alone.layer_indexes()})
    found = []
    for key, info in sorted(layers.items()):
        merged_shapes, merged_texts = flat(merged, name, info)
        alone_shapes, alone_texts = flat(alone, name, info)
        if not (merged_shapes ^ alone_shapes).is_empty():
            found.append(f"{name} shapes on {key}")
        if merged_texts != alone_texts:
            found.append(f"{name} labels on {key}")
    return found


def test_cell_files_are_flat():
    for path in cell_files():
        layout = read(path)
        assert [cell.name for cell in layout.top_cells()] == [path.stem]
        others = [cell.name for cell in layout.each_cell() if not cell.name.startswith(path.stem)]
        assert not others, f"{path.name} holds foreign cells {others}"


def test_merge_keeps_every_cell():
    files = cell_files()
    merged = read(*files)
    for path in files:
        assert differences(merged, read(path), path.stem) == []


def test_merge_joins_shared_subcells(tmp_path):
    # two cells whose sub-cells share a name but not their shapes
    files = []
    for name, box in (("CELLA", db.Box(0, 0, 100, 100)), ("CELLB", db.Box(0, 0, 200, 50))):
        layout = db.Layout()
        top = layout.create_cell(name)
        strip = layout.create_cell("mos_strip")
        strip.shapes(layout.layer(1, 0)).insert(box)
        top.insert(db.CellInstArray(strip.cell_index(), db.Trans()))
        layout.write(str(tmp_path / f"{name}.gds"))
        files.append(tmp_path / f"{name}.gds")

    merged = read(*files)
    found = [each for path in files for each in differences(merged, read(path), path.stem)]
    assert found
