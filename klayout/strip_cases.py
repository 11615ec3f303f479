# Draws each mos_strip variant of a strip case table beside a TAP, and writes CASE.gds (flat) to $out/gds and the
# CDL written from the same parameters to $out/cells.
# Run with klayout -zz -rd table=tests/cases/strip_cases.toml -rd out=build/cases -r klayout/strip_cases.py, with the
# kit's and this repository's klayout folders on KLAYOUT_PATH. -rd cells=A,B draws some of the cases only.
#
# The strip keeps its own shapes. Gates of one name are joined by a GatPoly bar above the strip (the second name
# below) with a poly contact and a Metal1 pin right of the strip's end. A net on several contact columns is joined
# by a Metal1 bar above the strip (the second such net below), and a net on one column has its pin on that column.
# A case with bare = "yes" leaves its gates unwired, because every poly contact pad would hide the area of the
# strip's own gates from Gat.e. Its gates are then inner nets of its CDL.

import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import pya

import laneslice_pcells
from laneslice_pcells.geometry import (LayoutError, boxes_to_cell, finger_width, label, length, names, snap, snap_up,
                                      strip_shapes, tech)

KEYS = {"type", "gates", "nets", "w", "l", "fingers", "contacts", "align"}
SUPPLIES = ["VDD", "VSS", "VNW", "VSUB"]
MODELS = {"nmos": ("MN", "VSUB", "sg13_lv_nmos"), "pmos": ("MP", "VNW", "sg13_lv_pmos")}
OVERLAP = 0.01


def parameters(name, entry):
    """(the PCell's string parameters, whether the gates stay bare) of a case, with its key names checked."""
    if not isinstance(entry, dict):
        raise LayoutError(f"{name}: the case is no table")
    unknown = sorted(set(entry) - KEYS - {"bare"})
    if unknown:
        raise LayoutError(f"{name}: the case has no key {unknown[0]}")
    missing = sorted({"type", "gates", "nets", "w"} - set(entry))
    if missing:
        raise LayoutError(f"{name}: the case gives no {missing[0]}")
    if any(not isinstance(value, str) for value in entry.values()):
        raise LayoutError(f"{name}: every value of the case is a string, as the PCell's parameters are")
    bare = entry.get("bare", "no").strip()
    if bare not in ("yes", "no"):
        raise LayoutError(f"{name}: bare = {bare!r} is neither yes nor no")
    return {key: value for key, value in entry.items() if key in KEYS}, bare == "yes"


def ports(values, plan, bare):
    """Wired gates, then the contacted diffusion nets in strip order, then the TAP's supplies."""
    found = [] if bare else list(dict.fromkeys(names(values["gates"], "gates")))
    found += [net for net in dict.fromkeys(net for net, x in plan["columns"] if x is not None) if net not in found]
    return found + SUPPLIES


def netlist(name, values, plan, bare):
    """CDL of a case from its parameters: each finger a device between its gate's two nets."""
    prefix, bulk, model = MODELS[plan["kind"]]
    gates, nets = names(values["gates"], "gates"), names(values["nets"], "nets")
    widths = [length(word, "w") for word in values["w"].split(",")]
    widths = widths * len(gates) if len(widths) == 1 else widths
    counts = [int(word) for word in values["fingers"].split(",")] if values.get("fingers", "").strip() else [1] * len(gates)
    l = length(values.get("l", "0.13u"), "l")
    lines = []
    for n, (gate, w, count) in enumerate(zip(gates, widths, counts)):
        for _ in range(count):
            lines.append(f"{prefix}{len(lines)} {nets[n + 1]} {gate} {nets[n]} {bulk} {model} "
                         f"w={finger_width(w, count):g}u l={l:g}u ng=1 m=1")
    pins = ports(values, plan, bare)
    info = " ".join(f"{port}:{'I' if port in gates else 'B'}" for port in pins)
    return "\n".join([f"* {name}: written by klayout/strip_cases.py from {Path(table).name}",
                      f".SUBCKT {name} {' '.join(pins)}", f"*.PININFO {info}", *lines, ".ENDS", ""])


def wiring(name, plan, shapes, bare):
    """({layer: boxes}, [(net, pin box)]) that join and pin the gates and diffusions of a strip."""
    rules, _ = tech()
    added, pins = defaultdict(list), []
    poly, metal = shapes["GatPoly"], shapes["Metal1"]
    columns = [net for net, x in plan["columns"] if x is not None]
    groups = [] if bare else list(dict.fromkeys(gate for gate, _, _ in plan["gates"]))
    joined = [net for net in dict.fromkeys(columns) if columns.count(net) > 1]
    if len(groups) > 2 or len(joined) > 2:
        raise LayoutError(f"{name}: the case joins at most two gate names and two nets, one of each above the strip "
                          f"and one below")

    # gate pads right of the strip, clear of its Activ and its last Metal1 column
    poly_half, cont_half = rules["Cnt.a"] / 2 + rules["Cnt.d"], rules["Cnt.a"] / 2
    metal_half = max(cont_half + rules["M1.c1"], snap_up(rules["M1.d"] ** 0.5 / 2))
    x = snap(max(max(box[2] for box in metal) + rules["M1.b"] + metal_half,
                 plan["length"] + rules["Cnt.e"] + cont_half, plan["length"] + rules["Gat.d"] + poly_half))
    top, bottom = max(box[3] for box in poly), min(box[1] for box in poly)
    for group, above in zip(groups, (True, False)):
        fingers = [box for (gate, _, _), box in zip(plan["gates"], poly) if gate == group]
        if above:
            y1 = snap(top + rules["Gat.b"])
            y2 = snap(y1 + 2 * poly_half)
            added["GatPoly"] += [(box[0], box[3] - OVERLAP, box[2], y1 + OVERLAP) for box in fingers]
        else:
            y2 = snap(bottom - rules["Gat.b"])
            y1 = snap(y2 - 2 * poly_half)
            added["GatPoly"] += [(box[0], y2 - OVERLAP, box[2], box[1] + OVERLAP) for box in fingers]
        y = snap((y1 + y2) / 2)
        added["GatPoly"].append((min(box[0] for box in fingers), y1, snap(x + poly_half), y2))
        added["Cont"].append((snap(x - cont_half), snap(y - cont_half), snap(x + cont_half), snap(y + cont_half)))
        pad = (snap(x - metal_half), snap(y - metal_half), snap(x + metal_half), snap(y + metal_half))
        added["Metal1"].append(pad)
        pins.append((group, pad))

    # diffusion nets, on a bar over their columns or on their one column
    bar = rules["M1.a"]
    for net, above in zip(joined, (True, False)):
        own = [box for column, box in zip(columns, metal) if column == net]
        others = [box for column, box in zip(columns, metal) if column != net]
        if above:
            y1 = snap(max(box[3] for box in others) + rules["M1.b"])
            y2 = snap(y1 + bar)
            added["Metal1"] += [(box[0], box[3] - OVERLAP, box[2], y1 + OVERLAP) for box in own]
        else:
            y2 = snap(min(box[1] for box in others) - rules["M1.b"])
            y1 = snap(y2 - bar)
            added["Metal1"] += [(box[0], y2 - OVERLAP, box[2], box[1] + OVERLAP) for box in own]
        box = (min(box[0] for box in own), y1, max(box[2] for box in own), y2)
        added["Metal1"].append(box)
        pins.append((net, box))
    for net in dict.fromkeys(columns):
        if net not in joined:
            pins.append((net, metal[columns.index(net)]))
    return added, pins


def prepare(name, entry):
    """(parameters, bare, plan, wiring) of a case, read in full before any case is drawn."""
    values, bare = parameters(name, entry)
    plan, extensions, options = laneslice_pcells.strip_parameters(values)
    return values, bare, plan, wiring(name, plan, strip_shapes(plan, **extensions, **options), bare)


def build(name, values, bare, plan, wires, folder):
    rules, template = tech()
    added, pins = wires
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    tap = laneslice_pcells.place(layout, "tap", {"width": str(template["tap.sites"])})
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans()))

    # The pmos strip's own NWell overlaps the TAP's, which ties it to VNW, and its pSD keeps pSD.b from the pSD band
    # along the TAP's VDD edge. The nmos strip keeps NW.d from that NWell.
    tap_width = template["tap.sites"] * template["cell.site_width"]
    well_edge = snap(tap_width + template["nwell.overhang"])
    if plan["kind"] == "pmos":
        dx, dy = max(well_edge, snap(tap_width + rules["pSD.b"] + rules["pSD.c"])), template["pmos.activ_bottom"]
    else:
        dx, dy = snap(well_edge + rules["NW.d"]), template["nmos.activ_bottom"]
    strip = laneslice_pcells.place(layout, "mos_strip", values)
    cell.insert(pya.DCellInstArray(strip.cell_index(), pya.DTrans(pya.DVector(dx, dy))))
    boxes_to_cell(cell, layout, dict(added), dx, dy)
    for net, (x1, y1, x2, y2) in pins:
        boxes_to_cell(cell, layout, {"Metal1.pin": [(x1, y1, x2, y2)]}, dx, dy)
        label(cell, layout, "Metal1.label", net, snap((x1 + x2) / 2 + dx), snap((y1 + y2) / 2 + dy))

    cell.flatten(-1, True)
    for other in [each for each in layout.each_cell() if each.cell_index() != cell.cell_index()]:
        other.delete()
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(folder / "gds" / f"{name}.gds"), options)
    (folder / "cells" / f"{name}.cdl").write_text(netlist(name, values, plan, bare))
    drawn = ",".join(f"{total:g}" for total in plan["drawn"])
    print(f"strip case: {name} {plan['kind']} w = {values['w']} drawn {drawn} um -> {folder / 'gds' / (name + '.gds')}")


def main():
    try:
        cases = tomllib.loads(Path(table).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"the strip case table {table} cannot be read ({error})") from None
    chosen = [word for word in cells.split(",") if word] if "cells" in globals() else list(cases)
    if not chosen:
        raise LayoutError(f"the strip case table {table} gives no case")
    missing = [name for name in chosen if name not in cases]
    if missing:
        raise LayoutError(f"case {missing[0]} is not in {table}")
    prepared = {name: prepare(name, cases[name]) for name in chosen}
    for name, entry in prepared.items():
        build(name, *entry, Path(out))


try:
    main()
except LayoutError as error:
    print(f"strip case: {error}", file=sys.stderr)
    sys.exit(1)
