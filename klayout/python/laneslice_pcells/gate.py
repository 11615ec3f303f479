"""The gate assembly: a logic cell drawn from its plan (build/plan/CELL.json).

Each run of the plan becomes an NMOS strip on the bottom of the cell and a PMOS strip on top, both in the plan's
gate order with one gap for each diffusion, so that every gate is one straight poly rectangle from strip to
strip. The router then chooses the poly contacts in the channel, the pin bars on the pin columns and the Metal1
of every net, and each diffusion column gets as many contacts as its wiring leaves room for. Logic cells use
GatPoly and Metal1 only.
"""

import itertools
import math
import re
from collections import defaultdict

from .geometry import LayoutError, contacts_along, end_gaps, frame_shapes, least_gaps, snap, strip_plan, strip_shapes, tech
from .router import Net, Router, Terminal, gap

MOST_ORDERS = 60  # net orders tried before the build stops
FLAT_PIN = 1.0  # the cost, in um of wire, of a pin bar along a track rather than along a pin column
RAILS = {"nmos": "VSS", "pmos": "VDD"}
# The wiring choices that the router adds, in turn, where a cell cannot be wired without them: poly contacts off
# their gate's centre, a poly bridge between the fingers of one input, the gates' nets routed before the others,
# contact columns chosen one by one, and two rows of poly contacts a row pitch apart, closer than the tracks
# allow.
TECHNIQUES = ("offset", "bridge", "inputs_first", "partial", "rows")


def budgets(pitch=None):
    """The rule budgets of the wiring techniques, in um, from the rule values.

    offset_least is how far a poly contact moves off its gate so that a wire can run up the diffusion column
    beside it, offset_most(p) how far it may move toward a neighbouring gate p away, crossing(p) what the offsets of
    two gates p apart add up to where a wire crosses the channel between them, leg the height from a strip's
    rail-side Activ edge to the top of a Metal1 leg that passes over a column whose contacts keep to the rail side,
    bridge the least height of a poly bridge and row the pitch of two rows of poly contacts.
    """
    rules, t = tech()
    l, wire = t["gate.length"], t["wire.width"]
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    column = rules["Cnt.f"] + rules["Cnt.a"] / 2 + l / 2
    found = {
        "offset_least": snap(rules["M1.b"] + wire - column),
        "leg": snap(rules["Cnt.c"] + rules["Cnt.a"] + rules["M1.c1"] + rules["M1.b"] + rules["M1.a"]),
        "bridge": rules["Gat.a"],
        "row": snap(2 * pad + rules["Gat.b"]),
    }
    if pitch is not None:
        found["offset_most"] = snap(pitch - (l / 2 + rules["Gat.b"] + pad))
        found["crossing"] = snap(2 * (rules["M1.b"] + wire) - pitch)
    return found


def _contacted(stage, kind, net):
    """Whether a diffusion net needs contacts: all but an internal net that the strips meet only once."""
    if net in (stage["output"], RAILS[kind]) or net in stage[kind]["joined"]:
        return True
    seen = [name for run in stage[kind]["runs"] for name in run["nets"]]
    return seen.count(net) > 1


def _runs(plan):
    """(stage, nmos run, pmos run) of every run of every stage, left to right."""
    found = []
    for stage in plan["stages"]:
        pairs = list(zip(stage["nmos"]["runs"], stage["pmos"]["runs"]))
        if len(stage["nmos"]["runs"]) != len(stage["pmos"]["runs"]) or any(n["gates"] != p["gates"] for n, p in pairs):
            raise LayoutError(f"{plan['cell']}: the plan's NMOS and PMOS runs of {stage['output']} differ in their gates")
        found += [(stage, n, p) for n, p in pairs]
    return found


def _joined_runs(plan):
    """[(stage, nmos run, pmos run, {kind: contacted diffusions})] of every strip, left to right.

    Runs that the plan's `shared` names meet on one rail column and become one, with the later stage. Each
    diffusion is contacted as the stage of its own run needs it.
    """
    runs = _runs(plan)
    shared = plan.get("shared", [])
    if not isinstance(shared, list) or any(isinstance(at, bool) or not isinstance(at, int) or not 0 <= at < len(runs) - 1 for at in shared):
        raise LayoutError(f"{plan['cell']}: the plan's shared = {shared!r} names no boundary between two of its {len(runs)} runs")
    found = []
    for at, (stage, nrun, prun) in enumerate(runs):
        contacts = {kind: [_contacted(stage, kind, net) for net in run["nets"]] for kind, run in (("nmos", nrun), ("pmos", prun))}
        if at - 1 not in shared:
            found.append((stage, nrun, prun, contacts))
            continue
        _, left_n, left_p, left_contacts = found[-1]
        merged = []
        for left, right, rail in ((left_n, nrun, "VSS"), (left_p, prun, "VDD")):
            if left["nets"][-1] != rail or right["nets"][0] != rail:
                raise LayoutError(f"{plan['cell']}: the plan shares a rail column between runs that do not meet at {rail}")
            merged.append({"gates": left["gates"] + right["gates"], "nets": left["nets"] + right["nets"][1:],
                           "devices": left["devices"] + right["devices"]})
        contacts = {kind: left_contacts[kind] + contacts[kind][1:] for kind in contacts}
        found[-1] = (stage, *merged, contacts)
    return found


def _strips(plan, rules, length, toward):
    """[(nmos strip plan, pmos strip plan, stage)] with one gap for each diffusion in both strips.

    Gates of unequal width share the strip's edge toward the rail, or with toward = "channel" the edge toward the
    channel.
    """
    edges = {"rails": ("bottom", "top"), "channel": ("top", "bottom")}[toward]
    found = []
    for stage, nrun, prun, contacts in _joined_runs(plan):
        gates = nrun["gates"]
        widths = {kind: [device["width"] for device in run["devices"]] for kind, run in (("nmos", nrun), ("pmos", prun))}
        for kind, values in widths.items():
            if off := [w for w in values if abs(w / rules["grid"] - round(w / rules["grid"])) > 1e-6]:
                raise LayoutError(f"{plan['cell']}: a {kind} finger of {stage['output']} is {off[0]:g} um wide, off the "
                                  f"{rules['grid']} um grid; plan the cell again")
        # poly contacts may sit on any gate, so every gap leaves room for a contacted diffusion
        least = [max(a, b, 2 * rules["Cnt.f"] + rules["Cnt.a"])
                 for a, b in zip(least_gaps(contacts["nmos"], widths["nmos"], rules), least_gaps(contacts["pmos"], widths["pmos"], rules))]
        # An outer gate narrower than the contact pad keeps Gat.d + Cnt.c from its end contact and a wider one
        # Cnt.f, so both strips take the larger distance to keep their gates under the same poly.
        ends = [max(a, b) for a, b in zip(end_gaps(widths["nmos"], rules), end_gaps(widths["pmos"], rules))]
        nmos = strip_plan("nmos", gates, nrun["nets"], widths["nmos"], length, contacts["nmos"], least, edges[0], ends=ends)
        pmos = strip_plan("pmos", gates, prun["nets"], widths["pmos"], length, contacts["pmos"], least, edges[1], ends=ends)
        found.append((nmos, pmos, stage))
    return found


def _reach(boxes, x1, x2, pick):
    """The highest top (pick = max) or lowest bottom (pick = min) of the boxes that overlap [x1, x2]."""
    values = [box[3] if pick is max else box[1] for box in boxes if box[0] < x2 and x1 < box[2]]
    return pick(values) if values else None


def _toward(plan):
    toward = plan.get("strips", "rails")
    if toward not in ("rails", "channel"):
        raise LayoutError(f"{plan['cell']}: the plan places its strips toward {toward!r}, neither the rails nor the channel")
    return toward


def _length(strips, rules):
    return sum(nmos["length"] for nmos, _, _ in strips) + rules["Act.b"] * (len(strips) - 1)


def _holding(total, t):
    return max(1, math.ceil((total + 2 * t["activ.side_margin"]) / t["cell.site_width"] - 1e-9))


def least_sites(plan):
    """The fewest sites that hold the plan's strips side by side, which is where a search for a width starts."""
    rules, t = tech()
    return _holding(_length(_strips(plan, rules, t["gate.length"], _toward(plan)), rules), t)


def shortest(counts):
    """The least length in um of strips with these numbers of gates side by side, known before any gate order.

    Every gap is taken at the poly contact's least and every end at its shortest contact column, so the strips
    of a plan (least_sites) are never shorter.
    """
    rules, t = tech()
    gap = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    end = rules["Cnt.c"] + rules["Cnt.a"] + min(rules["Cnt.f"], rules["Gat.d"] + rules["Cnt.c"])
    strips = sum(2 * end + count * t["gate.length"] + (count - 1) * gap for count in counts)
    return strips + rules["Act.b"] * (len(counts) - 1)


def sites_for(counts):
    """The fewest sites that can hold strips with these numbers of gates, an estimate from below."""
    _, t = tech()
    return _holding(shortest(counts), t)


def most_fingers(sites):
    """The most gates, fingers counted singly, of one strip that a cell of `sites` sites can hold."""
    count = 0
    while sites_for([count + 1]) <= sites:
        count += 1
    return count


def _names_a_pin(error):
    """Whether a failure names a pin, whose bars a wider cell gives more places."""
    return re.search(r"\bthe pin of \w", str(error)) is not None


def narrowest(plan, most):
    """(sites, drawn cell) of the narrowest cell of at most `most` sites that the gate assembly can draw.

    The strips are centred, so from one width to the next they move half a site against the pin columns, and a
    cell two sites wider than another is the same cell with one more pin column and more free room on each side.
    The search draws the least width that holds the strips and the next one, and widens a cell by two sites only
    while its failure names a pin. A refusal gives the failure at the least width.
    """
    least = least_sites(plan)
    if least > most:
        raise LayoutError(f"{plan['cell']}: its strips alone need {least} sites, more than the {most} that are searched")
    failures, closed = {}, set()
    for sites in range(least, most + 1):
        if sites % 2 in closed:
            continue
        try:
            return sites, layout_cell(plan, sites)
        except LayoutError as error:
            failures[sites] = error
            if not _names_a_pin(error):
                closed.add(sites % 2)
    prefix = f"{plan['cell']}: "
    first = str(failures[least])
    first = first[len(prefix):] if first.startswith(prefix) else first
    tried = ", ".join(str(sites) for sites in sorted(failures))
    if len(closed) < 2:
        reach = f"and {most} sites are the most that are searched"
    else:
        reach = "and none of the failures names a pin, which a wider cell gives more places"
    raise LayoutError(f"{plan['cell']}: the gate assembly draws no cell at {tried} sites, {reach}; at {least} sites, the "
                      f"least that holds its strips, {first}")


def layout_cell(plan, sites, techniques=None):
    """(width, {layer: boxes}, [(layer, text, x, y)]) of a logic cell drawn from its plan.

    The router first wires the cell as plainly as it can, and adds the techniques (by default every one of
    TECHNIQUES) where that fails.
    """
    techniques = TECHNIQUES if techniques is None else techniques
    rules, t = tech()
    name = plan["cell"]
    if plan.get("fixed"):
        raise LayoutError(f"{name} has a fixed netlist and no gate plan")
    width, frame = frame_shapes(sites)
    shapes = defaultdict(list, {layer: list(boxes) for layer, boxes in frame.items()})
    labels = []
    height, l = t["cell.height"], t["gate.length"]
    half_wire = t["wire.width"] / 2
    toward = _toward(plan)
    strips = _strips(plan, rules, l, toward)

    # strips side by side, one diffusion break (Act.b) apart, centred in the cell
    total = _length(strips, rules)
    margin = t["activ.side_margin"]
    x = snap(max(margin, (width - total) / 2))
    if x + total > width - margin + 1e-9:
        raise LayoutError(f"{name}: its strips take {total:.3f} um and do not fit in {sites} sites; "
                          f"{_holding(total, t)} sites is the least that holds them")
    # Strips stand on the template's outer edges (nmos.activ_bottom, pmos.activ_top), or against the channel
    # tracks where the plan asks for it, which shortens the wires between the strips.
    if toward == "rails":
        places = [(t["nmos.activ_bottom"], snap(t["pmos.activ_top"] - pmos["height"])) for _, pmos, _ in strips]
    else:
        pitch, keep = t["cell.track_pitch"], rules["Cnt.e"] + rules["Cnt.a"] / 2
        top_n = snap(min(t["nmos.activ_top"], t["channel.lowest"] * pitch - keep))
        bottom_p = snap(max(t["pmos.activ_bottom"], t["channel.highest"] * pitch + keep))
        places = [(snap(top_n - nmos["height"]), bottom_p) for nmos, _, _ in strips]
    poly_low = snap(min(y_n for y_n, _ in places) - rules["Gat.c"])
    poly_high = snap(max(y_p + pmos["height"] for (_, y_p), (_, pmos, _) in zip(places, strips)) + rules["Gat.c"])
    columns, gates = [], []
    for run, ((nmos, pmos, stage), (y_n, y_p)) in enumerate(zip(strips, places)):
        if y_n < t["nmos.activ_bottom"] - 1e-9 or y_n + nmos["height"] > t["nmos.activ_top"] + 1e-9 \
                or y_p < t["nwell.bottom"] + rules["NW.c"] - 1e-9 or y_p + pmos["height"] > t["pmos.activ_top"] + 1e-9:
            raise LayoutError(f"{name}: a strip of {stage['output']} is taller than the template's strip")
        for plan_, dy in ((nmos, y_n), (pmos, y_p)):
            drawn = strip_shapes(plan_, implant=False, well=False)
            shapes["Activ"] += [(snap(a + x), snap(b + dy), snap(c + x), snap(d + dy)) for a, b, c, d in drawn["Activ"]]
            kind = plan_["kind"]
            for (net, cx), rows in zip(plan_["columns"], plan_["rows"]):
                if cx is not None:
                    columns.append({"kind": kind, "net": net, "x": snap(cx + x), "low": snap(rows[0] + dy), "high": snap(rows[-1] + dy)})
        for signal, gx, _ in nmos["gates"]:
            gates.append({"signal": signal, "x": snap(gx + x), "run": run})
            shapes["GatPoly"].append((snap(gx + x - l / 2), poly_low, snap(gx + x + l / 2), poly_high))
        x = snap(x + nmos["length"] + rules["Act.b"])

    # poly contact sites: in the channel, Gat.d and Cnt.e clear of the Activ on both sides
    pad, half = rules["Cnt.a"] / 2 + rules["Cnt.d"], rules["Cnt.a"] / 2
    reach = pad + rules["Gat.d"]
    activ = shapes["Activ"]
    clearance = max(pad + rules["Gat.d"], half + rules["Cnt.e"])

    def channel(x1, x2, keep):
        below = _reach([box for box in activ if box[3] <= t["nwell.bottom"]], x1, x2, max)
        above = _reach([box for box in activ if box[1] >= t["nwell.bottom"]], x1, x2, min)
        return snap(below + keep), snap(above - keep)

    least = budgets()["offset_least"]
    for n, gate in enumerate(gates):
        gate["low"], gate["high"] = channel(gate["x"] - reach, gate["x"] + reach, clearance)
        if gate["low"] > gate["high"]:
            raise LayoutError(f"{name}: gate {gate['signal']} at x = {gate['x']} has no room for a poly contact in the channel")
        # offsets toward either side, as far as Gat.b from the neighbouring gate allows and no farther than keeps
        # the pad over its gate
        gate["offsets"] = {0.0: (gate["low"], gate["high"])}
        for sign, other in ((1, gates[n + 1] if n + 1 < len(gates) else None), (-1, gates[n - 1] if n else None)):
            most = min(budgets(abs(other["x"] - gate["x"]))["offset_most"] if other else pad, pad)
            for offset in sorted({least, most}):
                if least - 1e-9 <= offset <= most + 1e-9:
                    low, high = channel(gate["x"] + sign * offset - reach, gate["x"] + sign * offset + reach, clearance)
                    if low <= high:
                        gate["offsets"][snap(sign * offset)] = (low, high)
    # bridges between neighbouring fingers of one input in one strip
    bridges = []
    for first, second in zip(gates, gates[1:]):
        if first["signal"] == second["signal"] and first["run"] == second["run"]:
            span = (snap(first["x"] - l / 2), snap(second["x"] + l / 2))
            low, high = channel(span[0], span[1], rules["Gat.d"] + budgets()["bridge"] / 2)
            if low <= high:
                bridges.append((first, second, span, low, high))

    # the router's grid
    pitch, site = t["cell.track_pitch"], t["cell.site_width"]
    pins_x = [snap(t["cell.column_offset"] + j * site) for j in range(sites)]
    edge = half_wire + rules["M1.b"] / 2
    xs = [value for value in [c["x"] for c in columns] + [g["x"] for g in gates] + pins_x if edge - 1e-9 <= value <= width - edge + 1e-9]
    ys = [0.0, height] + [snap(k * pitch / 2) for k in range(1, 2 * t["cell.tracks"])]
    lanes = [(c["x"], snap(c["low"] - half - rules["M1.c1"]), snap(c["high"] + half + rules["M1.c1"]), c["net"]) for c in columns]

    # Each column first gets its full strap. Where that leaves a net unroutable, the columns start from one
    # contact instead and grow as far as the wiring leaves room.
    rails = {"VSS": 0.0, "VDD": height}
    strap_half = half + rules["M1.c1"]
    unknown = sorted(set(techniques) - set(TECHNIQUES))
    if unknown:
        raise LayoutError(f"{name}: the gate assembly knows no wiring technique {unknown[0]!r}")
    ladder = [(), tuple(techniques)] if techniques else [()]
    failure = None
    for chosen in ladder:
        # Every column starts with its full strap, or every column from one contact. With partial columns, the
        # rails' columns start from one contact while the others keep their straps, or the reverse.
        # the techniques' attempts share the net orders of one attempt, since a cell that none of them wires
        # would otherwise take several times as long to refuse
        modes = (True, False) + (("signals", "rails") if "partial" in chosen else ())
        most = MOST_ORDERS if not chosen else max(1, MOST_ORDERS // len(modes))
        for full in modes:
            try:
                router = _route(plan, columns, gates, bridges, pins_x, xs, ys, lanes, rails, width, full, chosen, most, rules, t)
                break
            except LayoutError as error:
                failure = failure or error
        else:
            continue
        break
    else:
        raise LayoutError(f"{name}: {failure}")

    # diffusion columns: each strap grows along its column as far as the wiring leaves room
    for c in columns:
        reserved = [box for net, layer, box in router.added if net == c["net"] and layer == "strap" and abs((box[0] + box[2]) / 2 - c["x"]) < 1e-6
                    and c["low"] - 2 * strap_half - 1e-6 <= box[1] and box[3] <= c["high"] + 2 * strap_half + 1e-6]
        if not reserved:
            raise LayoutError(f"{name}: net {c['net']} never reached its {c['kind']} column at x = {c['x']}")
        low, high = max(snap(reserved[0][1] + strap_half), c["low"]), min(snap(reserved[0][3] - strap_half), c["high"])
        others_metal = [(box, net) for box, net in router.metal if box != reserved[0]]
        step = rules["grid"]

        def fits(a, b):
            box = (snap(c["x"] - half_wire), snap(a - strap_half), snap(c["x"] + half_wire), snap(b + strap_half))
            for other, owner in others_metal:
                distance = gap(box, other)
                if distance < rules["M1.b"] - 1e-9 and (owner != c["net"] or distance > 1e-9):
                    return False
            return True

        while low - step >= c["low"] - 1e-9 and fits(low - step, high):
            low = snap(low - step)
        while high + step <= c["high"] + 1e-9 and fits(low, high + step):
            high = snap(high + step)
        centres = contacts_along(low - half, high + half, rules)
        box = (snap(c["x"] - half_wire), snap(centres[0] - strap_half), snap(c["x"] + half_wire), snap(centres[-1] + strap_half))
        router.metal.append((box, c["net"]))
        shapes["Cont"] += [(snap(c["x"] - half), snap(y - half), snap(c["x"] + half), snap(y + half)) for y in centres]

    # drawing
    for box, _ in router.metal:
        shapes["Metal1"].append(box)
    for net, layer, box in router.added:
        if layer == "label":
            labels.append(("Metal1.label", net, snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)))
        elif layer not in ("Metal1", "strap"):
            shapes[layer].append(box)
    labels.append(("NWell", "VNW", snap(width / 2), snap(t["nwell.bottom"] + 0.1)))
    labels.append(("Substrate.label", "VSUB", snap(width / 2), snap((t["nmos.activ_top"] + t["nwell.bottom"]) / 2)))
    return width, dict(shapes), labels


def _route(plan, columns, gates, bridges, pins_x, xs, ys, lanes, rails, width, full, chosen, most, rules, t):
    """A Router with every net of the cell wired with the chosen techniques, trying the net orders in turn; raises
    LayoutError if none works."""
    pitch = t["cell.track_pitch"]
    half, pad = rules["Cnt.a"] / 2, rules["Cnt.a"] / 2 + rules["Cnt.d"]
    strap_half = half + rules["M1.c1"]
    rail_half = t["rail.width"] / 2
    half_wire = t["wire.width"] / 2
    l = t["gate.length"]
    edge = half_wire + rules["M1.b"] / 2
    offsets = {gate["x"]: {offset: span for offset, span in gate["offsets"].items() if edge - 1e-9 <= gate["x"] + offset <= width - edge + 1e-9}
               if "offset" in chosen else {0.0: (gate["low"], gate["high"])} for gate in gates}
    xs = sorted(set(xs) | {snap(x + offset) for x, found in offsets.items() for offset in found})
    if "rows" in chosen:
        # two rows of poly contacts a row pitch apart at either end of each gate's range
        row = budgets()["row"]
        for g in gates:
            for low, high in offsets[g["x"]].values():
                ys = sorted(set(ys) | {y for y in (low, snap(low + row), high, snap(high - row)) if low - 1e-9 <= y <= high + 1e-9})
    poly = [((snap(g["x"] - l / 2), 0.0, snap(g["x"] + l / 2), t["cell.height"]), g["signal"]) for g in gates]
    base = Router(xs, ys, rules["M1.b"], half_wire, lanes, poly, rules["Gat.b"], rules["Cnt.b"])
    nets = defaultdict(list)

    # diffusion columns: a full strap now, or one contact where the route reaches the column
    for c in columns:
        on_rail = c["net"] in rails
        if full is True or (full == "signals" and not on_rail) or (full == "rails" and on_rail):
            strap = (snap(c["x"] - half_wire), snap(c["low"] - strap_half), snap(c["x"] + half_wire), snap(c["high"] + strap_half))
            base.metal.append((strap, c["net"]))
            base.added.append((c["net"], "strap", strap))
            nodes = {(c["x"], y): [] for y in base.ys if c["low"] - strap_half - 1e-9 <= y <= c["high"] + strap_half + 1e-9}
        else:
            # A node off the column's contact range, as a narrow strip's single contact often is, reaches its
            # nearest contact with a wire as far as the full strap would reach.
            nodes = {}
            for y in base.ys:
                if c["low"] - strap_half - 1e-9 <= y <= c["high"] + strap_half + 1e-9:
                    contact = min(max(y, c["low"]), c["high"])
                    box = (snap(c["x"] - half_wire), snap(min(y - half_wire, contact - strap_half)), snap(c["x"] + half_wire),
                           snap(max(y + half_wire, contact + strap_half)))
                    nodes[(c["x"], y)] = [("Metal1", box), ("strap", box)]
        if not nodes:
            raise LayoutError(f"the {c['kind']} column of {c['net']} at x = {c['x']} lies off every track")
        nets[c["net"]].append(Terminal(f"the {c['kind']} column of {c['net']} at x = {c['x']}", nodes))

    # gates: a poly contact with its pad anywhere in the gate's channel range, on the gate or off it to one side
    def contacts(gate, bridge=None):
        nodes = {}
        for offset, (low, high) in offsets[gate["x"]].items():
            gx = snap(gate["x"] + offset)
            for y in base.ys:
                if low - 1e-9 <= y <= high + 1e-9 and (bridge is None or bridge[3] - 1e-9 <= y <= bridge[4] + 1e-9):
                    shapes = [("GatPoly", (snap(gx - pad), snap(y - pad), snap(gx + pad), snap(y + pad))),
                              ("Cont", (snap(gx - half), snap(y - half), snap(gx + half), snap(y + half))),
                              ("Metal1", (snap(gx - half_wire), snap(y - strap_half), snap(gx + half_wire), snap(y + strap_half)))]
                    if bridge is not None:
                        tall = budgets()["bridge"] / 2
                        shapes.append(("GatPoly", (bridge[2][0], snap(y - tall), bridge[2][1], snap(y + tall))))
                    nodes[(gx, y)] = shapes
        return nodes

    bridged = {}
    if "bridge" in chosen:
        for bridge in bridges:
            if bridge[0]["x"] not in bridged and bridge[1]["x"] not in bridged:
                bridged[bridge[0]["x"]] = bridged[bridge[1]["x"]] = bridge
    done = set()
    for gate in gates:
        if gate["x"] in done:
            continue
        if gate["x"] in bridged:
            bridge = bridged[gate["x"]]
            nodes = contacts(bridge[0], bridge) | contacts(bridge[1], bridge)
            done |= {bridge[0]["x"], bridge[1]["x"]}
            what = f"gates {gate['signal']} at x = {bridge[0]['x']} and {bridge[1]['x']}, bridged"
        else:
            nodes = contacts(gate)
            what = f"gate {gate['signal']} at x = {gate['x']}"
        if not nodes:
            raise LayoutError(f"{what} has no poly contact site on a track")
        nets[gate["signal"]].append(Terminal(what, nodes))

    # rails, and a pin bar over two via points on a pin column for every pin
    for net, y in rails.items():
        base.metal.append(((0.0, snap(y - rail_half), width, snap(y + rail_half)), net))
        if net in nets:
            nets[net].append(Terminal(f"the {net} rail", {(value, y): [] for value in base.xs}, whole=True))
    via, end, side = rules["V1.a"] / 2, rules["V1.c1"], rules["V1.c"]
    for net in list(nets):
        if net not in plan["pins"]:
            continue
        # upright bars over two tracks on one pin column first, then flat ones over two pin columns on one track
        bars = []
        for px in pins_x:
            for k in range(1, t["cell.tracks"] - 1):
                low, high = snap(k * pitch), snap((k + 1) * pitch)
                bars.append(((snap(px - via - side), snap(low - via - end), snap(px + via + side), snap(high + via + end)),
                             [(px, y) for y in base.ys if low - 1e-9 <= y <= high + 1e-9]))
        for left, right in zip(pins_x, pins_x[1:]):
            for k in range(1, t["cell.tracks"]):
                y = snap(k * pitch)
                bars.append(((snap(left - via - end), snap(y - via - side), snap(right + via + end), snap(y + via + side)),
                             [(x, y) for x in base.xs if left - 1e-9 <= x <= right + 1e-9]))
        nodes, extra = {}, {}
        for bar, points in bars:
            for point in points:
                if point[0] in base.xs and point not in nodes:
                    nodes[point] = [("Metal1", bar), ("Metal1.pin", bar), ("label", bar)]
                    if bar[2] - bar[0] > bar[3] - bar[1]:
                        extra[point] = FLAT_PIN
        nets[net].append(Terminal(f"the pin of {net}", nodes, extra=extra))
    if missing := [pin for pin in plan["pins"] if pin not in nets]:
        raise LayoutError(f"pin {missing[0]} reaches no device of the plan")

    # Nets in turn: the rails, then the nets that drive no gate while every gate keeps the channel tracks of its
    # range, so that they cross the channel away from the gates, then the gates' nets. Keeping a narrow strip's
    # whole range would leave no way past the gates. The first order puts the nets with most terminals first,
    # the second the reverse, and the permutations follow.
    first = [net for net in rails if net in nets]
    driving = {gate["signal"] for gate in gates}
    plain = sorted((net for net in nets if net not in first and net not in driving), key=lambda net: (-len(nets[net]), net))
    inputs = sorted((net for net in nets if net in driving and net not in first), key=lambda net: (-len(nets[net]), net))
    band = (t["channel.lowest"] * pitch, t["channel.highest"] * pitch)
    keep = [((snap(g["x"] - half_wire), snap(max(g["low"], band[0]) - strap_half), snap(g["x"] + half_wire),
              snap(min(g["high"], band[1]) + strap_half)), g["signal"]) for g in gates]
    orders = itertools.chain([(plain, inputs), (plain[::-1], inputs[::-1])],
                             ((list(a), list(b)) for a in itertools.permutations(plain) for b in itertools.permutations(inputs)))
    if "inputs_first" in chosen:
        # in turn with those, the gates' nets first with no channel kept, and the others around their poly contacts
        first_inputs = itertools.chain([(None, inputs + plain), (None, inputs[::-1] + plain)],
                                       ((None, list(b) + list(a)) for b in itertools.permutations(inputs) for a in itertools.permutations(plain)))
        orders = (order for pair in itertools.zip_longest(orders, first_inputs) for order in pair if order is not None)
    failure, tried = None, 0
    for before, after in itertools.islice(orders, most):
        tried += 1
        trial = Router(xs, ys, rules["M1.b"], half_wire, lanes, poly, rules["Gat.b"], rules["Cnt.b"])
        trial.metal, trial.added = list(base.metal) + (keep if before is not None else []), list(base.added)
        try:
            for net in first + (before or []):
                trial.route(Net(net, nets[net]))
            trial.metal = [entry for entry in trial.metal if entry not in keep]
            for net in after:
                trial.route(Net(net, nets[net]))
            return trial
        except LayoutError as error:
            failure = failure or error
    raise LayoutError(f"none of the {tried} net orders tried wires every net, and the first stopped at {failure}")
