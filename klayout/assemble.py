# Draws each cell of the cell table from laneslice PCells and writes it flat to build/gds/CELL.gds.
# Run with klayout -zz -rd cells=INV_X1,TAP -rd out=build/gds -r klayout/assemble.py, with the kit's and this
# repository's klayout folders on KLAYOUT_PATH.

import sys
import tomllib
from pathlib import Path

import pya

import laneslice_pcells
from laneslice_pcells.geometry import LayoutError, boxes_to_cell, frame_shapes, label, rail_pins, snap, strip_plan, tech

ROOT = Path(__file__).resolve().parents[1]


def column(template, j):
    return snap(template["cell.column_offset"] + j * template["cell.site_width"])


def track(template, k):
    return snap(k * template["cell.track_pitch"])


def frame(layout, cell, sites, template):
    width, shapes = frame_shapes(sites)
    boxes_to_cell(cell, layout, shapes)
    rail_pins(cell, layout, width)
    return width


def inverter(layout, cell, entry, template, rules):
    """A one-gate cell: an NMOS and a PMOS strip sharing gate A, the drain column on the last pin column."""
    sites, wn, wp = entry["sites"], entry["wn_ref"], entry["wp_ref"]
    width = frame(layout, cell, sites, template)
    for kind, w in (("nmos", wn), ("pmos", wp)):
        if w > template[f"{kind}.finger_max"]:
            raise LayoutError(f"{cell.name}: a {w} um {kind} finger is wider than the template's {template[f'{kind}.finger_max']}")
    y_n, y_p = template["nmos.activ_bottom"], snap(template["pmos.activ_top"] - wp)
    placing = (("nmos", wn, y_n, "VSS,Y"), ("pmos", wp, y_p, "VDD,Y"))
    strips = {kind: strip_plan(kind, ["A"], nets.split(","), w, 0.13) for kind, w, _, nets in placing}
    plan = strips["nmos"]
    half_contact, margin = rules["Cnt.a"] / 2, template["activ.side_margin"]

    # strip placement: the drain contact column ends inside the last pin column's via enclosure
    out_x = column(template, sites - 1)
    drain_x = min(out_x, width - margin - rules["Cnt.c"] - half_contact)
    x0 = snap(drain_x - plan["columns"][-1][1])
    if x0 < margin:
        raise LayoutError(f"{cell.name}: its strips do not fit in {sites} sites")
    for kind, w, y, nets in placing:
        variant = laneslice_pcells.place(layout, "mos_strip", {"type": kind, "gates": "A", "nets": nets, "w": f"{w}u", "l": "0.13u", "implant": "no"})
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DVector(x0, y))))
    gate_x = x0 + plan["gates"][0][1]
    source_x, drain_x = x0 + plan["columns"][0][1], x0 + plan["columns"][1][1]
    l = plan["l"]

    # gate bridge, and a poly contact on the input column at the first channel track
    in_x, in_y = column(template, 0), track(template, template["channel.lowest"])
    pad = half_contact + rules["Cnt.d"]
    poly = [(snap(gate_x - l / 2), snap(y_n + wn), snap(gate_x + l / 2), y_p),
            (snap(in_x - pad), snap(in_y - pad), snap(in_x + pad), snap(in_y + pad)),
            (in_x, snap(in_y - l / 2), snap(gate_x + l / 2), snap(in_y + l / 2))]
    cont = [(snap(in_x - half_contact), snap(in_y - half_contact), snap(in_x + half_contact), snap(in_y + half_contact))]

    # Metal1: input pin over three via points, output strap over the drain column, sources to their rails
    via = rules["V1.a"] / 2
    side, cap = via + rules["V1.c"], via + rules["V1.c1"]
    low, high = template["channel.lowest"] - 1, template["channel.highest"]
    a_pin = (snap(in_x - side), snap(track(template, low) - cap), snap(in_x + side), snap(track(template, high) + cap))
    n_metal, p_metal = strips["nmos"]["metal"], strips["pmos"]["metal"]
    y_pin = (snap(min(out_x - side, drain_x - half_contact)), snap(y_n + n_metal[0]),
             snap(max(out_x + side, drain_x + half_contact)), snap(y_p + p_metal[1]))
    if y_pin[2] - y_pin[0] >= rules["M1.e.width"]:
        raise LayoutError(f"{cell.name}: the output strap is {y_pin[2] - y_pin[0]:.3f} um wide, which M1.e treats as wide metal")
    rail = template["rail.width"] / 2
    metal = [a_pin, y_pin,
             (snap(source_x - half_contact), 0, snap(source_x + half_contact), snap(y_n + n_metal[1])),
             (snap(source_x - half_contact), snap(y_p + p_metal[0]), snap(source_x + half_contact), template["cell.height"])]
    boxes_to_cell(cell, layout, {"GatPoly": poly, "Cont": cont, "Metal1": metal, "Metal1.pin": [a_pin, y_pin]})
    label(cell, layout, "Metal1.label", "A", in_x, in_y)
    label(cell, layout, "Metal1.label", "Y", out_x, track(template, template["channel.lowest"]))

    # body labels: VNW on the NWell, VSUB on the substrate below it
    label(cell, layout, "NWell", "VNW", snap(width / 2), snap((template["nwell.bottom"] + y_p) / 2))
    label(cell, layout, "Substrate.label", "VSUB", snap(width / 2), snap((y_n + wn + template["nwell.bottom"]) / 2))
    return width


def tap(layout, cell, entry, template, rules):
    variant = laneslice_pcells.place(layout, "tap", {"width": str(entry["sites"])})
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))


BUILDERS = {"INV_X1": inverter, "TAP": tap}


def build(name, table, folder):
    if name not in table:
        raise LayoutError(f"cell {name} is not in the cell table")
    if name not in BUILDERS:
        raise LayoutError(f"cell {name} has no layout builder yet")
    rules, template = tech()
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    BUILDERS[name](layout, cell, table[name], template, rules)

    # flat, so that merging every cell into one layout can never join two sub-cells of the same name
    cell.flatten(-1, True)
    for other in [each for each in layout.each_cell() if each.cell_index() != cell.cell_index()]:
        other.delete()
    folder.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(folder / f"{name}.gds"), options)
    print(f"layout: {name} {table[name]['sites'] * template['cell.site_width']:.2f} x {template['cell.height']:.3f} um -> {folder / (name + '.gds')}")


def main():
    table = tomllib.loads((ROOT / "laneslice" / "cells.toml").read_text())
    chosen = [word for word in cells.split(",") if word] if "cells" in globals() else list(table)
    folder = Path(out) if "out" in globals() else ROOT / "build" / "gds"
    for name in chosen:
        build(name, table, folder)


try:
    main()
except LayoutError as error:
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
