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
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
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


def snap_up(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-6) * grid, 6)


def length(text, name):
    """A length given as a kit-style string ('0.74u', '740n', '0.74') in um."""
    scales = {"u": 1.0, "n": 1e-3, "m": 1e3}
    word = str(text).strip().lower()
    try:
        value = float(word[:-1]) * scales[word[-1]] if word and word[-1] in scales else float(word)
    except ValueError:
        raise LayoutError(f"parameter {name} = {text!r} is no length in um (such as 0.74, 0.74u or 740n)") from None
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"parameter {name} = {text!r} is no positive length in um")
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


def pad_height(rules):
    """The least Activ height around a diffusion contact."""
    return snap(rules["Cnt.a"] + 2 * rules["Cnt.c"])


def to_contact(gate_width, height, rules):
    """Distance from a gate to a contact of a diffusion that is height tall.

    Where the gate is narrower than the diffusion, the Activ beside the gate must keep Gat.d from it and cover the
    contact by Cnt.c, so the contact sits Gat.d + Cnt.c from the gate rather than Cnt.f.
    """
    return rules["Cnt.f"] if gate_width >= height - 1e-9 else snap(rules["Gat.d"] + rules["Cnt.c"])


def least_gaps(contacts, widths, rules):
    """The least gate-to-gate distance of each inner diffusion of a strip.

    A contacted diffusion is at least as tall as its wider gate and as the contact pad (Cnt.a with Cnt.c on both
    sides), and keeps its contact Cnt.f from a gate of its own height, Gat.d + Cnt.c from a narrower one. An
    uncontacted one needs Gat.b. Where its two gates differ in width, its wide part ends Gat.d before the narrow
    gate, and the gap is kept as wide as a contacted step.
    """
    found = []
    for n in range(1, len(widths)):
        wa, wb = widths[n - 1], widths[n]
        if contacts[n]:
            height = max(wa, wb, pad_height(rules))
            need = to_contact(wa, height, rules) + rules["Cnt.a"] + to_contact(wb, height, rules)
        else:
            need = rules["Gat.b"]
            if abs(wa - wb) > 1e-9:
                need = max(need, rules["Cnt.f"] + rules["Cnt.a"] + rules["Cnt.c"] + rules["Gat.d"])
        found.append(snap(need))
    return found


def end_gaps(widths, rules):
    """(first, last): the least distance from each outer gate to the contact column at its strip end.

    An end diffusion is always contacted, so it is as tall as the contact pad, and a gate narrower than the pad
    keeps Gat.d + Cnt.c from its contact.
    """
    pad = pad_height(rules)
    return tuple(to_contact(w, max(w, pad), rules) for w in (widths[0], widths[-1]))


def metal_span(low, high, rules):
    """(y1, y2) of the Metal1 over a contact column from its lowest to its highest contact, long enough for M1.d."""
    size = rules["Cnt.a"]
    y1, y2 = snap(low - size / 2 - rules["M1.c1"]), snap(high + size / 2 + rules["M1.c1"])
    need = snap_up(rules["M1.d"] / (size + 2 * rules["M1.c"]))
    if y2 - y1 < need - 1e-9:
        grow = snap_up((need - (y2 - y1)) / 2)
        y1, y2 = snap(y1 - grow), snap(y2 + grow)
    return y1, y2


def strip_plan(kind, gates, nets, widths, l, contacts=None, gaps=None, align="bottom", cont_low=None, cont_high=None, ends=None):
    """Where a strip's parts lie, with the lower-left corner of its bounding box at (0, 0).

    gates are the gate names in strip order, nets the diffusion net before, between and after them, widths one
    width for each gate. A contacted diffusion gets a column of contacts; an uncontacted one is a plain gap. gaps
    may widen the inner diffusions (gate edge to gate edge), and ends the distance from each outer gate to its end
    contact column, so that two strips can share their gates. With align = "top" the gates share their top edge,
    else their bottom edge, and the Activ steps between gates of unequal width. A contacted diffusion beside
    gates narrower than the contact pad widens to the pad, as the kit's devices do below 0.3 um.
    """
    rules, _ = tech()
    if kind not in ("nmos", "pmos"):
        raise LayoutError(f"parameter type = {kind!r} is neither nmos nor pmos")
    if align not in ("bottom", "top"):
        raise LayoutError(f"parameter align = {align!r} is neither bottom nor top")
    if not gates:
        raise LayoutError("parameter gates names no gate")
    if len(nets) != len(gates) + 1:
        raise LayoutError(f"parameter nets has {len(nets)} names for {len(gates)} gates; it needs {len(gates) + 1}")
    widths = [widths] * len(gates) if isinstance(widths, (int, float)) else list(widths)
    if len(widths) != len(gates):
        raise LayoutError(f"parameter w has {len(widths)} widths for {len(gates)} gates")
    contacts = [True] * len(nets) if contacts is None else list(contacts)
    if len(contacts) != len(nets):
        raise LayoutError(f"parameter contacts has {len(contacts)} entries for {len(nets)} diffusion nets")
    if not (contacts[0] and contacts[-1]):
        raise LayoutError("parameter contacts leaves a strip end uncontacted")
    if l < rules["Gat.a"] - 1e-9:
        raise LayoutError(f"parameter l = {l:g} um is below Gat.a ({rules['Gat.a']} um)")
    for w in widths:
        if w < rules["Act.a"] - 1e-9:
            raise LayoutError(f"parameter w = {w:g} um is below Act.a ({rules['Act.a']} um)")
    cont_low = rules["Cnt.c"] if cont_low is None else cont_low
    cont_high = rules["Cnt.c"] if cont_high is None else cont_high
    for name, value in (("cont_low", cont_low), ("cont_high", cont_high)):
        if value < rules["Cnt.c"] - 1e-9:
            raise LayoutError(f"parameter {name} = {value:g} um is below Cnt.c ({rules['Cnt.c']} um), the least that contacts "
                              "keep from the Activ edge")
    least = least_gaps(contacts, widths, rules)
    gaps = least if gaps is None else [snap(gap) for gap in gaps]
    if len(gaps) != len(least):
        raise LayoutError(f"parameter gaps has {len(gaps)} entries for {len(least)} inner diffusions")
    for n, (gap, need) in enumerate(zip(gaps, least), 1):
        if gap < need - 1e-9:
            raise LayoutError(f"the diffusion of net {nets[n]} is {gap} um between its gates, below the least {need} um")

    # height of each diffusion, and where its gates are narrower
    pad = pad_height(rules)
    heights = []
    for n, contacted in enumerate(contacts):
        beside = widths[max(n - 1, 0):n + 1]
        heights.append(max(beside + [pad] if contacted else beside))
    size, enclosure, height = rules["Cnt.a"], rules["Cnt.c"], max(widths + heights)
    first, last = end_gaps(widths, rules)
    if ends is not None:
        if len(ends) != 2:
            raise LayoutError(f"ends has {len(ends)} entries for the two ends of a strip")
        for side, value, need in zip(("first", "last"), ends, (first, last)):
            if value < need - 1e-9:
                raise LayoutError(f"the {side} gate is {value} um from its end contact column, below the least {need} um")
        first, last = snap(ends[0]), snap(ends[1])
    left = [snap(enclosure + size + first)]
    for gap in gaps:
        left.append(snap(left[-1] + l + gap))
    end = snap(left[-1] + l + last + size + enclosure)
    if left[0] < rules["Act.c"] - 1e-9 or end - left[-1] - l < rules["Act.c"] - 1e-9:
        raise LayoutError("the strip's ends extend less than Act.c past its outer gates")

    # Activ in bottom-aligned coordinates, then flipped for top alignment
    step = rules["Gat.d"]
    boxes = [(0, 0, left[0], widths[0]), (snap(left[-1] + l), 0, end, widths[-1])]
    if heights[0] > widths[0] + 1e-9:
        boxes.append((0, 0, snap(left[0] - step), heights[0]))
    if heights[-1] > widths[-1] + 1e-9:
        boxes.append((snap(left[-1] + l + step), 0, end, heights[-1]))
    boxes += [(x, 0, snap(x + l), w) for x, w in zip(left, widths)]
    columns = [(nets[0], snap(enclosure + size / 2), heights[0])]
    for n in range(1, len(gates)):
        a, b, wa, wb, h = snap(left[n - 1] + l), left[n], widths[n - 1], widths[n], heights[n]
        boxes.append((a, 0, b, min(wa, wb)))
        flush_a, flush_b = wa >= h - 1e-9, wb >= h - 1e-9
        if h > min(wa, wb) + 1e-9:
            boxes.append((a if flush_a else snap(a + step), 0, b if flush_b else snap(b - step), h))
        if flush_a and not flush_b:
            x = snap(a + rules["Cnt.f"] + size / 2)
        elif flush_b and not flush_a:
            x = snap(b - rules["Cnt.f"] - size / 2)
        else:
            x = snap((a + b) / 2)
        columns.append((nets[n], x if contacts[n] else None, h))
    columns.append((nets[-1], snap(end - enclosure - size / 2), heights[-1]))

    def flip(y1, y2):
        return (y1, y2) if align == "bottom" else (snap(height - y2), snap(height - y1))

    activ = []
    for x1, y1, x2, y2 in boxes:
        low, high = flip(y1, y2)
        activ.append((x1, low, x2, high))
    rows, metal = [], []
    for net, x, h in columns:
        low, high = flip(0, h)
        found = contacts_along(low + cont_low, high - cont_high, rules) if x is not None else []
        if x is not None and not found:
            raise LayoutError(f"the diffusion of net {net} ({h} um) holds no contact between its keep-outs")
        rows.append(found)
        metal.append(metal_span(found[0], found[-1], rules) if found else None)
    return {"kind": kind, "l": l, "length": end, "height": height, "align": align,
            "gates": [(name, snap(x + l / 2), w) for name, x, w in zip(gates, left, widths)],
            "columns": [(net, x) for net, x, _ in columns], "rows": rows, "metal": metal, "activ": activ}


def gate_span(plan, index, poly_low, poly_high):
    """(y1, y2) of gate index, extended past its own Activ."""
    _, _, w = plan["gates"][index]
    if plan["align"] == "bottom":
        return -poly_low, snap(w + poly_high)
    return snap(plan["height"] - w - poly_low), snap(plan["height"] + poly_high)


def strip_shapes(plan, poly_low=None, poly_high=None, implant=True, well=True):
    """{layer: [(x1, y1, x2, y2)]} of a strip from its plan.

    A gate too short for Gat.e grows evenly at the ends whose extension was not given. A pmos strip gets its pSD
    with implant and its NWell with well.
    """
    rules, _ = tech()
    given = (poly_low is not None, poly_high is not None)
    poly_low = rules["Gat.c"] if poly_low is None else poly_low
    poly_high = rules["Gat.c"] if poly_high is None else poly_high
    for name, value in (("poly_low", poly_low), ("poly_high", poly_high)):
        if value < rules["Gat.c"] - 1e-9:
            raise LayoutError(f"parameter {name} = {value:g} um is below Gat.c ({rules['Gat.c']} um), the least that a gate "
                              "extends past the Activ")
    l, half = plan["l"], rules["Cnt.a"] / 2
    shapes = {"Activ": list(plan["activ"]), "GatPoly": [], "Cont": [], "Metal1": []}
    for n, (name, x, _) in enumerate(plan["gates"]):
        low, high = gate_span(plan, n, poly_low, poly_high)
        short = snap_up(rules["Gat.e"] / l) - (high - low)
        if short > 1e-9:
            if all(given):
                raise LayoutError(f"parameters poly_low and poly_high leave gate {name} {l * (high - low):.4f} um2 of GatPoly, "
                                  f"below Gat.e ({rules['Gat.e']} um2)")
            grow = snap_up(short / 2) if not any(given) else snap_up(short)
            low = snap(low - grow) if not given[0] else low
            high = snap(high + grow) if not given[1] else high
        shapes["GatPoly"].append((snap(x - l / 2), low, snap(x + l / 2), high))
    for (_, x), rows, metal in zip(plan["columns"], plan["rows"], plan["metal"]):
        if x is None:
            continue
        shapes["Cont"] += [(snap(x - half), snap(y - half), snap(x + half), snap(y + half)) for y in rows]
        shapes["Metal1"].append((snap(x - half), metal[0], snap(x + half), metal[1]))
    if plan["kind"] == "pmos" and implant:
        grow, over_gate = rules["pSD.c"], rules["pSD.i"]
        shapes["pSD"] = [(-grow, -over_gate, snap(plan["length"] + grow), snap(plan["height"] + over_gate))]
    if plan["kind"] == "pmos" and well:
        grow = rules["NW.c"]
        shapes["NWell"] = [(-grow, -grow, snap(plan["length"] + grow), snap(plan["height"] + grow))]
    return shapes


def unfold(gates, nets, widths, fingers):
    """Gates, nets and widths with each device split into equal fingers, source and drain alternating."""
    if len(fingers) != len(gates):
        raise LayoutError(f"parameter fingers has {len(fingers)} counts for {len(gates)} gates")
    out_gates, out_nets, out_widths = [], [nets[0]], []
    for n, (gate, count, w) in enumerate(zip(gates, fingers, widths)):
        ends = (nets[n], nets[n + 1])
        if out_nets[-1] != ends[0]:
            raise LayoutError(f"parameter fingers: an even count on {gates[n - 1]} leaves gate {gate} on net {out_nets[-1]}, "
                              f"not {ends[0]}")
        for finger in range(count):
            out_gates.append(gate)
            out_widths.append(finger_width(w, count))
            out_nets.append(ends[(finger + 1) % 2])
    return out_gates, out_nets, out_widths


def finger_width(w, count, grid=0.005):
    """The finger width on the grid whose count fingers come nearest to w in all."""
    return round(round(w / (count * grid)) * grid, 6)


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
    """The tap slice: frame, ntap in the NWell, ptap with its pSD, and a Metal3 and Metal4 strap for each.

    The straps stop half of M3.b short of the row edges, so that the straps of slices in neighbouring rows never
    meet; the block joins the slices of a tap column with a Metal4 stripe.
    """
    rules, t = tech()
    if sites < t["tap.sites"]:
        raise LayoutError(f"parameter width = {sites} sites is below the tap's {t['tap.sites']}")
    width, shapes = frame_shapes(sites, with_psd=False)
    height, margin, half = t["cell.height"], t["tap.side_margin"], rules["Cnt.a"] / 2
    shapes.update({"Activ": [], "Cont": [], "pSD": [(0, t["tap.psd_bottom"], width, height)], "Via1": [], "Metal2": [],
                   "Via2": [], "Metal3": [], "Via3": [], "Metal4": []})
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
        strap, end = t["tap.strap_width"] / 2, t["tap.strap_end"]
        shapes["Metal3"].append((snap(x - strap), end, snap(x + strap), snap(height - end)))
        shapes["Metal4"].append((snap(x - strap), end, snap(x + strap), snap(height - end)))
        up = snap(y + t["cell.track_pitch"])
        shapes["Via3"].append((snap(x - via), snap(up - via), snap(x + via), snap(up + via)))
        straps[net] = (x, y)
    return width, shapes, straps
