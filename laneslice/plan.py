"""The gate planner: from a cell table entry to the plan that the CDL and the layout both follow.

Each stage is sized by stack depth against the cell's reference inverter, folded so that every finger fits its
strip, and given the gate order of the best consistent Euler path. python -m laneslice.plan OUT_FOLDER CELL...
writes OUT_FOLDER/CELL.json.
"""

import json
import re
import sys
from pathlib import Path

import networkx as nx

from . import euler, netlist as fixed_netlist, networks, table as cell_table
from .logic import LogicError

SUPPLIES = ["VDD", "VSS", "VNW", "VSUB"]
REFERENCE = "INV_X1"


class PlanError(ValueError):
    pass


def read_table(path=cell_table.CELLS):
    try:
        return cell_table.read(path)
    except cell_table.TableError as error:
        raise PlanError(str(error)) from None


def _width(entry, key, name):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise PlanError(f"cell {name}: {key} = {value!r} is no positive width")
    return float(value)


def stage_widths(entry, key, name, count, scale):
    """One reference width of key for each of count stages, the last times scale (the drive).

    The entry gives one width for every stage or a list with one width a stage, first stage first.
    """
    value = entry.get(key)
    if not isinstance(value, list):
        width = _width(entry, key, name)
        return [width] * (count - 1) + [width * scale]
    if len(value) != count:
        raise PlanError(f"cell {name}: {key} = {value!r} gives {len(value)} width{'s' * (len(value) != 1)}, and its "
                        f"function is planned in {count} stage{'s' * (count != 1)}, so it needs one number or {count}")
    found = []
    for at, width in enumerate(value):
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise PlanError(f"cell {name}: {key} = {value!r} gives stage {at + 1} {width!r}, which is no positive width")
        found.append(float(width))
    found[-1] *= scale
    return found


def times(count):
    return {1: "once", 2: "twice"}.get(count, f"{count} times")


def drive(name):
    """The n of a cell named ..._Xn, else 1."""
    found = re.search(r"_X(\d+)$", name)
    return int(found[1]) if found else 1


def ports(name, entry):
    pins = entry.get("pins", {})
    for pin, kind in pins.items():
        if kind not in ("input", "output"):
            raise PlanError(f"cell {name}: pin {pin} is {kind!r}, neither input nor output")
    return [pin for pin, kind in pins.items() if kind == "input"] + [pin for pin, kind in pins.items() if kind == "output"] + SUPPLIES


def run_nets(paths, network, graph, output):
    """Runs of one network: its nets, gates and finger devices, each device's drain nearer the output."""
    distance = nx.single_source_shortest_path_length(graph, output)
    runs = []
    for path in paths:
        devices = []
        for at, key in enumerate(path.edges[network]):
            left, right = path.nets[network][at], path.nets[network][at + 1]
            data = graph.edges[left, right, key]
            drain, source = (left, right) if distance[left] <= distance[right] else (right, left)
            devices.append({"gate": data["gate"], "width": data["width"], "left": left, "right": right, "drain": drain,
                            "source": source, "device": "/".join(map(str, data["device"])), "finger": data["finger"]})
        runs.append({"gates": list(path.gates), "nets": list(path.nets[network]), "devices": devices})
    return runs


def joined(runs, output, rail):
    """Internal nets that appear more than once in a network's strips, so must be contacted and joined."""
    seen = [net for run in runs for net in run["nets"]]
    return sorted(net for net in set(seen) if net not in (output, rail) and seen.count(net) > 1)


def plan_stage(stage, wn, wp, limits, active=None, budget=None, share_output=False, order=None):
    sizes = networks.widths(stage.tree, wn, wp)
    folds = networks.fingers(stage.tree, sizes, limits["nmos"], limits["pmos"])
    signals = stage.signals()
    fixed = active if active in signals else None
    if order is not None:
        for signal in signals:
            if (count := order.count(signal)) != folds[signal]:
                raise euler.SearchError(f"the order names {signal} {times(count)}, and {signal} has {folds[signal]} "
                                        f"finger{'s' * (folds[signal] > 1)}, so it must name it {times(folds[signal])}")
        try:
            choice = euler.ordered(stage.tree, sizes, folds, stage.output, order, fixed, budget)
        except euler.SearchError:
            if fixed is None:
                raise
            euler.ordered(stage.tree, sizes, folds, stage.output, order, None, budget)
            raise euler.SearchError(f"active = {fixed!r} and the order conflict, since no arrangement with {fixed} nearest "
                                    f"the output walks the strips in the order {' '.join(order)}") from None
    else:
        rank = {signal: at for at, signal in enumerate(signals)}
        choice = euler.best(stage.tree, sizes, folds, stage.output, rank, fixed, budget, share_output)
    nmos = run_nets(choice.paths, "pdn", choice.pdn, stage.output)
    pmos = run_nets(choice.paths, "pun", choice.pun, stage.output)
    starts, at = [], 0
    for path in choice.paths[:-1]:
        at += len(path.gates)
        starts.append(at)
    occurrences = networks.occurrences(stage.tree)
    return {
        "output": stage.output,
        "tree": str(stage.tree),
        "order": choice.order,
        "breaks": starts,
        "moved": choice.moved,
        "output_columns": choice.columns,
        "arrangement": {"/".join(map(str, path)) or "top": list(order) for path, order in choice.arrangement.items()},
        "fingers": folds,
        "widths": {"/".join(map(str, path)): {"gate": occurrences[path], "nmos": width[0], "pmos": width[1]}
                   for path, width in sizes.items()},
        "nmos": {"runs": nmos, "joined": joined(nmos, stage.output, "VSS")},
        "pmos": {"runs": pmos, "joined": joined(pmos, stage.output, "VDD")},
    }


def _turn(stage, index):
    """Turn run index of a stage end to end in both networks, and its part of the stage's gate order with it."""
    for kind in ("nmos", "pmos"):
        run = stage[kind]["runs"][index]
        devices = [device | {"left": device["right"], "right": device["left"]} for device in reversed(run["devices"])]
        stage[kind]["runs"][index] = {"gates": run["gates"][::-1], "nets": run["nets"][::-1], "devices": devices}
    bounds = [0] + stage["breaks"] + [len(stage["order"])]
    low, high = bounds[index], bounds[index + 1]
    stage["order"] = stage["order"][:low] + stage["order"][low:high][::-1] + stage["order"][high:]


def _rail_ends(stage, index):
    """(first, last): whether run index of a stage starts and ends on the rails in both networks."""
    nmos, pmos = stage["nmos"]["runs"][index]["nets"], stage["pmos"]["runs"][index]["nets"]
    return (nmos[0], pmos[0]) == ("VSS", "VDD"), (nmos[-1], pmos[-1]) == ("VSS", "VDD")


def share_rails(stages):
    """Where the last run of one stage and the first run of the next can meet at the rails, turn them to face each
    other, and return those boundaries as the index of the run on the left, counted over the cell's runs.

    The two runs become one strip in each network, with the VSS column of the NMOS strip and the VDD column of the
    PMOS strip between them. A run is turned end to end only while no boundary on its other side shares already.
    """
    shared, first = [], 0
    for at in range(len(stages) - 1):
        left, right = stages[at], stages[at + 1]
        last = len(left["nmos"]["runs"]) - 1
        starts, ends = _rail_ends(left, last)
        facing, away = _rail_ends(right, 0)
        if (ends or starts and first + last - 1 not in shared) and (facing or away):
            if not ends:
                _turn(left, last)
            if not facing:
                _turn(right, 0)
            shared.append(first + last)
        first += last + 1
    return shared


def given_order(name, entry, inputs, stages):
    """The gate order that the cell table gives, checked against the inputs, or None."""
    order = entry.get("order")
    if order is None:
        return None
    if not isinstance(order, list) or not order or not all(isinstance(signal, str) for signal in order):
        raise PlanError(f"cell {name}: order = {order!r} is no list of input names")
    if strangers := [signal for signal in order if signal not in inputs]:
        raise PlanError(f"cell {name}: the order names {strangers[0]!r}, which is no input")
    if missing := [signal for signal in inputs if signal not in order]:
        raise PlanError(f"cell {name}: the order leaves out the input {missing[0]}")
    if len(stages) != 1:
        raise PlanError(f"cell {name}: an order is taken only by a cell of one stage, and its function is planned in {len(stages)}")
    if entry.get("share_output", False) is True:
        raise PlanError(f"cell {name}: order and share_output are both given, and an explicit order leaves nothing to rank")
    return order


def netlisted(name, entry):
    """The plan of a cell with a committed netlist: the netlist itself and the strips that the gate assembly draws."""
    path = fixed_netlist.path_of(entry)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlanError(f"cell {name}: its netlist {entry['netlist']} cannot be read: {error}") from None
    try:
        subckt, devices = fixed_netlist.read(text, name, ports(name, entry), f"the netlist {entry['netlist']}")
        drawing = fixed_netlist.drawing(devices, name, entry["pins"])
    except fixed_netlist.NetlistError as error:
        raise PlanError(str(error)) from None
    return {"fixed": True, "netlist": entry["netlist"], "constants": entry["constants"], "subckt": subckt, "stages": [],
            "drawing": drawing}


def plan_cell(name, entry, table, limits):
    """The plan of one cell table entry, as a dictionary ready for JSON."""
    base = {"cell": name, "function": entry.get("function", ""), "pins": entry.get("pins", {}), "ports": ports(name, entry)}
    if cell_table.constant(entry):
        return base | netlisted(name, entry)
    if cell_table.fixed(entry):
        return base | {"fixed": True, "stages": []}
    reference = table.get(REFERENCE, {})
    for key in ("wn_ref", "wp_ref"):
        if key not in entry and key not in reference:
            raise PlanError(f"cell {name} gives no {key}, and the table has no {REFERENCE} with one to take")
    try:
        output, inputs, stages = networks.stages(entry.get("function", ""))
    except LogicError as error:
        raise PlanError(f"cell {name}: function {entry.get('function', '')!r}: {error}") from None
    wn = stage_widths(entry if "wn_ref" in entry else reference, "wn_ref", name, len(stages), drive(name))
    wp = stage_widths(entry if "wp_ref" in entry else reference, "wp_ref", name, len(stages), drive(name))
    if supplies := [pin for pin in inputs + [output] if pin.upper() in SUPPLIES]:
        raise PlanError(f"cell {name}: the function names the supply {supplies[0]} as a pin")
    pins = entry.get("pins", {})
    if sorted(inputs) != sorted(pin for pin, kind in pins.items() if kind == "input"):
        raise PlanError(f"cell {name}: the function reads {', '.join(inputs)}, and the input pins are "
                        f"{', '.join(pin for pin, kind in pins.items() if kind == 'input') or 'none'}")
    if pins.get(output) != "output" or list(pins.values()).count("output") != 1:
        raise PlanError(f"cell {name}: the function drives {output}, which must be the one output pin")
    active = entry.get("active")
    if active is not None and active not in inputs:
        raise PlanError(f"cell {name}: the high-activity input {active!r} is no input")
    order = given_order(name, entry, inputs, stages)
    strips = entry.get("strips", "rails")
    if strips not in ("rails", "channel"):
        raise PlanError(f"cell {name}: strips = {strips!r} is neither \"rails\" nor \"channel\"")
    share_output = entry.get("share_output", False)
    if not isinstance(share_output, bool):
        raise PlanError(f"cell {name}: share_output = {share_output!r} is neither true nor false")
    sharing = entry.get("share_rails", True)
    if not isinstance(sharing, bool):
        raise PlanError(f"cell {name}: share_rails = {sharing!r} is neither true nor false")
    budget = euler.Budget()
    try:
        planned = [plan_stage(stage, wn[at], wp[at], limits, active, budget, share_output, order) for at, stage in enumerate(stages)]
    except euler.SearchError as error:
        raise PlanError(f"cell {name}: {error}") from None
    if len(planned) == 1:
        reference = {"wn": round(wn[0], 6), "wp": round(wp[0], 6), "drive": drive(name)}
    else:
        reference = {"wn": [round(width, 6) for width in wn], "wp": [round(width, 6) for width in wp], "drive": drive(name)}
    found = base | {"fixed": False, "reference": reference, "finger_max": limits, "strips": strips, "stages": planned}
    if len(planned) > 1:
        found["shared"] = share_rails(planned) if sharing else []
    return found


def limits_of(template):
    try:
        found = json.loads(Path(template).read_text())
        return {"nmos": float(found["nmos.finger_max"]), "pmos": float(found["pmos.finger_max"])}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlanError(f"template {template} gives no finger limits: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    table_path = cell_table.CELLS
    if argv[:1] == ["--table"] and len(argv) > 1:
        table_path, argv = Path(argv[1]), argv[2:]
    if len(argv) < 3:
        print("usage: python -m laneslice.plan [--table CELLS.toml] TEMPLATE OUT_FOLDER CELL...", file=sys.stderr)
        return 2
    template, folder, names = argv[0], Path(argv[1]), argv[2:]
    try:
        table, limits = read_table(table_path), limits_of(template)
        plans = {}
        for name in names:
            if name not in table:
                raise PlanError(f"cell {name} is not in the cell table")
            plans[name] = plan_cell(name, table[name], table, limits)
    except PlanError as error:
        print(f"plan: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    for name, found in plans.items():
        (folder / f"{name}.json").write_text(json.dumps(found, indent=1) + "\n")
        orders = "; ".join(" ".join(stage["order"]) + f" ({len(stage['breaks'])} breaks)" for stage in found["stages"]) or "fixed netlist"
        print(f"plan: {name}: {orders}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
