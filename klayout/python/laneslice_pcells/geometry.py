"""Geometry of laneslice's primitive PCells, in um, shared by the PCells and the cell assembly.

Everything here is plain Python over the checked template and the rule values in build/, so the same numbers
place a strip in a PCell and tell the assembly where its gates and contacts are.
"""

import json
import math
import os
from pathlib import Path

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
    "Substrate.label": (40, 25), "prBoundary": (189, 4),
}


class LayoutError(Exception):
    pass


def build_folder():
    return Path(os.environ.get("LANESLICE_BUILD") or Path(__file__).resolve().parents[3] / "build")


_loaded = {}


def tech():
    """(rules, template) from build/rules.json and build/template.json, read once."""
    if not _loaded:
        folder = build_folder()
        try:
            _loaded["rules"] = json.loads((folder / "rules.json").read_text())["rules"]
            _loaded["template"] = json.loads((folder / "template.json").read_text())
        except (OSError, KeyError, ValueError) as error:
            raise LayoutError(f"cannot read the checked rules and template in {folder} ({error}); run make template first") from None
    return _loaded["rules"], _loaded["template"]


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def length(text, name):
    """A length given as a kit-style string ('0.74u', '740n', '0.74') in um."""
    scales = {"u": 1.0, "n": 1e-3, "m": 1e3}
    word = str(text).strip().lower()
    try:
        value = float(word[:-1]) * scales[word[-1]] if word and word[-1] in scales else float(word)
    except ValueError:
        raise LayoutError(f"parameter {name} = {text!r} is no length") from None
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"parameter {name} = {text!r} is no positive length")
    if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
        raise LayoutError(f"parameter {name} = {text!r} is off the 0.005 um grid")
    return snap(value)


def names(text, name):
    words = [word.strip() for word in str(text).split(",")]
    if not all(words) or not all(word.replace("_", "").replace("!", "").isalnum() for word in words):
        raise LayoutError(f"parameter {name} = {text!r} is not a comma-separated list of names")
    return words


def contacts_along(low, high, rules):
    """Centres of as many contacts as fit between low and high, spread evenly."""
    size, space = rules["Cnt.a"], rules["Cnt.b"]
    count = int(math.floor((high - low + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    if count == 1:
        return [snap((low + high) / 2)]
    step = (high - low - size) / (count - 1)
    return [snap(low + size / 2 + n * step) for n in range(count)]


def strip_plan(kind, gates, nets, w, l, contacts=None, cont_low=None, cont_high=None):
    """Where a strip's parts lie, with the Activ's lower-left corner at (0, 0).

    gates are the gate names in strip order, nets the diffusion net before, between and after them. A diffusion
    region is contacted where contacts says so; an uncontacted one is a plain gap of Gat.b between two gates.
    """
    rules, _ = tech()
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"parameter type = {kind!r} is neither nmos nor pmos")
    if len(nets) != len(gates) + 1:
        raise LayoutError(f"parameter nets has {len(nets)} names for {len(gates)} gates; it needs {len(gates) + 1}")
    contacts = [True] * len(nets) if contacts is None else contacts
    if len(contacts) != len(nets):
        raise LayoutError(f"parameter contacts has {len(contacts)} entries for {len(nets)} diffusion nets")
    if not (contacts[0] and contacts[-1]):
        raise LayoutError("parameter contacts leaves a strip end uncontacted")
    if l < rules["Gat.a"]:
        raise LayoutError(f"parameter l = {l} is below Gat.a ({rules['Gat.a']})")
    if w < rules["Act.a"]:
        raise LayoutError(f"parameter w = {w} is below Act.a ({rules['Act.a']})")
    cont_low = rules["Cnt.c"] if cont_low is None else cont_low
    cont_high = rules["Cnt.c"] if cont_high is None else cont_high
    if cont_low < rules["Cnt.c"] or cont_high < rules["Cnt.c"]:
        raise LayoutError(f"contacts keep at least Cnt.c ({rules['Cnt.c']}) from the strip's ends")
    rows = contacts_along(cont_low, w - cont_high, rules)
    if any(contacts) and not rows:
        raise LayoutError(f"a {w} um wide strip holds no contact between its keep-outs")

    size, enclosure, to_gate = rules["Cnt.a"], rules["Cnt.c"], rules["Cnt.f"]
    x, columns, gate_x = 0.0, [], []
    for n, net in enumerate(nets):
        if contacts[n]:
            start = enclosure if n == 0 else x + to_gate
            columns.append((net, snap(start + size / 2)))
            x = start + size + (enclosure if n == len(gates) else to_gate)
        else:
            columns.append((net, None))
            x += rules["Gat.b"]
        if n < len(gates):
            gate_x.append(snap(x + l / 2))
            x += l
    end = snap(x)
    if end - gate_x[-1] - l / 2 < rules["Act.c"] - 1e-9 or gate_x[0] - l / 2 < rules["Act.c"] - 1e-9:
        raise LayoutError("the strip's ends extend less than Act.c past its outer gates")
    return {"kind": kind, "w": w, "l": l, "length": end, "gates": list(zip(gates, gate_x)), "columns": columns,
            "rows": rows, "metal": (snap(rows[0] - size / 2 - rules["M1.c1"]), snap(rows[-1] + size / 2 + rules["M1.c1"])) if rows else None}


def strip_shapes(plan, poly_low=None, poly_high=None, implant=True):
    """{layer: [(x1, y1, x2, y2)]} of a strip from its plan."""
    rules, _ = tech()
    poly_low = rules["Gat.c"] if poly_low is None else poly_low
    poly_high = rules["Gat.c"] if poly_high is None else poly_high
    if poly_low < rules["Gat.c"] or poly_high < rules["Gat.c"]:
        raise LayoutError(f"a gate extends less than Gat.c ({rules['Gat.c']}) past the Activ")
    w, l, half = plan["w"], plan["l"], rules["Cnt.a"] / 2
    shapes = {"Activ": [(0, 0, plan["length"], w)], "GatPoly": [], "Cont": [], "Metal1": []}
    for _, x in plan["gates"]:
        shapes["GatPoly"].append((snap(x - l / 2), -poly_low, snap(x + l / 2), snap(w + poly_high)))
    for _, x in plan["columns"]:
        if x is None:
            continue
        shapes["Cont"] += [(snap(x - half), snap(y - half), snap(x + half), snap(y + half)) for y in plan["rows"]]
        shapes["Metal1"].append((snap(x - half), plan["metal"][0], snap(x + half), plan["metal"][1]))
    if plan["kind"] == "pmos" and implant:
        grow, over_gate = rules["pSD.c"], rules["pSD.i"]
        shapes["pSD"] = [(-grow, -over_gate, snap(plan["length"] + grow), snap(w + over_gate))]
    return shapes


def _db():
    try:
        import pya
    except ImportError:
        import klayout.db as pya
    return pya


def boxes_to_cell(cell, layout, shapes, dx=0.0, dy=0.0):
    db = _db()
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy))


def label(cell, layout, layer, text, x, y):
    db = _db()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def rail_pins(cell, layout, width):
    """Pin shapes and labels of the VSS and VDD rails."""
    _, t = tech()
    rail = t["rail.width"] / 2
    for net, y in (("VSS", 0.0), ("VDD", t["cell.height"])):
        boxes_to_cell(cell, layout, {"Metal1.pin": [(0, y - rail, width, y + rail)]})
        label(cell, layout, "Metal1.label", net, width / 2, y)


def frame_shapes(sites, with_psd=True):
    """Rails, NWell, the pSD band and the boundary of a cell that is sites wide."""
    rules, t = tech()
    width, height, rail = snap(sites * t["cell.site_width"]), t["cell.height"], t["rail.width"]
    overhang = t["nwell.overhang"]
    shapes = {
        "Metal1": [(0, -rail / 2, width, rail / 2), (0, height - rail / 2, width, height + rail / 2)],
        "NWell": [(-overhang, t["nwell.bottom"], snap(width + overhang), height)],
        "prBoundary": [(0, 0, width, height)],
    }
    if with_psd:
        shapes["pSD"] = [(0, t["psd.bottom"], width, height)]
    return width, shapes


def tap_shapes(sites):
    """The tap slice: frame, ntap in the NWell, ptap with its pSD, and a Metal3 strap for each on its pin column."""
    rules, t = tech()
    if sites < t["tap.sites"]:
        raise LayoutError(f"parameter width = {sites} sites is below the tap's {t['tap.sites']}")
    width, shapes = frame_shapes(sites, with_psd=False)
    height, margin, half = t["cell.height"], t["tap.side_margin"], rules["Cnt.a"] / 2
    shapes.update({"Activ": [], "Cont": [], "pSD": [], "Via1": [], "Metal2": [], "Via2": [], "Metal3": []})
    straps = {}
    for net, low, high, column in (("VNW", t["tap.ntap_bottom"], t["tap.ntap_top"], t["tap.vnw_column"]),
                                   ("VSUB", t["tap.ptap_bottom"], t["tap.ptap_top"], t["tap.vsub_column"])):
        shapes["Activ"].append((margin, low, snap(width - margin), high))
        if net == "VSUB":
            grow = rules["pSD.c1"]
            shapes["pSD"].append((0, snap(low - grow), width, snap(high + grow)))
        xs = contacts_along(margin + rules["Cnt.c"], width - margin - rules["Cnt.c"], rules)
        ys = contacts_along(low + rules["Cnt.c"], high - rules["Cnt.c"], rules)
        shapes["Cont"] += [(snap(x - half), snap(y - half), snap(x + half), snap(y + half)) for x in xs for y in ys]
        x = snap(t["cell.column_offset"] + column * t["cell.site_width"])
        y = snap((low + high) / 2)
        via, cap = rules["V1.a"] / 2, rules["V1.c1"]
        metal_left = min(xs[0] - half, x - via - rules["V1.c"])
        metal_right = max(xs[-1] + half, x + via + rules["V1.c"])
        shapes["Metal1"].append((snap(metal_left), snap(ys[0] - half - rules["M1.c1"]), snap(metal_right), snap(ys[-1] + half + rules["M1.c1"])))
        shapes["Via1"].append((snap(x - via), snap(y - via), snap(x + via), snap(y + via)))
        shapes["Via2"].append((snap(x - via), snap(y - via), snap(x + via), snap(y + via)))
        pad_half = via + rules["M2.c"]
        pad_tall = math.ceil(max(via + cap, rules["M2.d"] / (4 * pad_half)) / 0.005 - 1e-9) * 0.005
        shapes["Metal2"].append((snap(x - pad_half), snap(y - pad_tall), snap(x + pad_half), snap(y + pad_tall)))
        strap = t["tap.strap_width"] / 2
        shapes["Metal3"].append((snap(x - strap), 0, snap(x + strap), height))
        straps[net] = (x, y)
    return width, shapes, straps
