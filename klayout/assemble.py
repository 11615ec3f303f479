# Draws each cell of the cell table from laneslice PCells and writes it flat to build/gds/CELL.gds. A logic cell
# without sites in the table is drawn as narrow as the gate assembly can wire it.
# Run with klayout -zz -rd cells=INV_X1,TAP -rd out=build/gds -r klayout/assemble.py, with the kit's and this
# repository's klayout folders on KLAYOUT_PATH. -rd table=FILE and -rd plans=FOLDER draw cells of another table.

import json
import sys
from pathlib import Path

import pya

import laneslice_pcells
from laneslice import table as cell_table
from laneslice_pcells.gate import layout_cell, narrowest
from laneslice_pcells.geometry import LayoutError, boxes_to_cell, build_folder, frame_shapes, label, rail_pins, snap, tech

ROOT = Path(__file__).resolve().parents[1]


def read_plan(name):
    path = Path(plans if "plans" in globals() else build_folder() / "plan") / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"{name}: no readable plan at {path} ({error}); run make plan first") from None


def logic(layout, cell, name, entry):
    """A logic cell drawn from its plan by the gate assembly."""
    plan = read_plan(name)
    if "sites" in entry:
        width, shapes, labels = layout_cell(plan, entry["sites"])
    else:
        _, (width, shapes, labels) = narrowest(plan, laneslice_pcells.MOST_SITES)
    boxes_to_cell(cell, layout, shapes)
    for layer, text, x, y in labels:
        label(cell, layout, layer, text, x, y)
    rail_pins(cell, layout, width)
    return width


def tap(layout, cell, name, entry):
    variant = laneslice_pcells.place(layout, "tap", {"width": str(entry["sites"])})
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))
    return snap(entry["sites"] * tech()[1]["cell.site_width"])


def fill(layout, cell, name, entry):
    """Rails, NWell and pSD with no device, labelled with the body nets that the row's wells carry."""
    width, shapes = frame_shapes(entry["sites"])
    boxes_to_cell(cell, layout, shapes)
    rail_pins(cell, layout, width)
    _, template = tech()
    label(cell, layout, "NWell", "VNW", snap(width / 2), snap(template["nwell.bottom"] + 0.1))
    label(cell, layout, "Substrate.label", "VSUB", snap(width / 2), snap((template["nmos.activ_top"] + template["nwell.bottom"]) / 2))
    return width


def constant(layout, cell, name, entry):
    """A cell with a committed netlist, whose two strips the planner read from it, drawn by the gate assembly."""
    plan = read_plan(name)
    if "drawing" not in plan:
        raise LayoutError(f"{name}: its plan holds no strips of its netlist; run make plan again")
    gates = {"cell": name, "pins": plan["pins"], "strips": "rails", "stages": [plan["drawing"]]}
    width, shapes, labels = layout_cell(gates, entry["sites"])
    boxes_to_cell(cell, layout, shapes)
    for layer, text, x, y in labels:
        label(cell, layout, layer, text, x, y)
    rail_pins(cell, layout, width)
    return width


# cells with a fixed netlist, drawn by their LEF class
DRAWINGS = {"CORE WELLTAP": tap, "CORE SPACER": fill}


def drawing(name, entry):
    if not cell_table.fixed(entry):
        return logic
    if cell_table.constant(entry):
        return constant
    if entry["class"] not in DRAWINGS:
        raise LayoutError(f"cell {name} has a fixed netlist and class {entry['class']!r}, which assemble.py cannot draw")
    return DRAWINGS[entry["class"]]


def build(name, table, folder):
    if name not in table:
        raise LayoutError(f"cell {name} is not in the cell table")
    rules, template = tech()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    width = drawing(name, table[name])(layout, cell, name, table[name])

    # flat, so that merging every cell into one layout can never join two sub-cells of the same name
    cell.flatten(-1, True)
    for other in [each for each in layout.each_cell() if each.cell_index() != cell.cell_index()]:
        other.delete()
    folder.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(folder / f"{name}.gds"), options)
    sites = round(width / template["cell.site_width"])
    print(f"layout: {name} {width:.2f} x {template['cell.height']:.3f} um ({sites} {'site' if sites == 1 else 'sites'}) -> "
          f"{folder / (name + '.gds')}")


def main():
    table = cell_table.read(globals().get("table", cell_table.CELLS))
    chosen = [word for word in cells.split(",") if word] if "cells" in globals() else list(table)
    folder = Path(out) if "out" in globals() else ROOT / "build" / "gds"
    for name in chosen:
        build(name, table, folder)


try:
    main()
except (LayoutError, cell_table.TableError) as error:
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
