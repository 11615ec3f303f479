"""Characterise the library's cells at every corner of the sign-off configuration and write one Liberty file each.

The corners run side by side, one ngspice session each in its own run folder. A first round fills the kit's
7 x 7 grid and probes the midpoints along its edges; where a probe shows a bend, a second round adds that
input transition or load to the grid of the cell at every corner. A cell with constant outputs (TIE) has no arc,
and only its leakage is simulated, at an operating point of its own session.
"""

import argparse
import ast
import concurrent.futures
import dataclasses
import json
import operator
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

from .. import table as cell_table
from . import liberty, session, tables
from .arcs import Function, FunctionError, when
from .measure import MeasureError, NotSettled

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class CharError(RuntimeError):
    pass


def level(text, vdd):
    """Volts of a bias such as "vdd", "0" or "vdd - 0.1"."""

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise CharError(f"bias {text!r} is no number or arithmetic on vdd")

    try:
        return value(ast.parse(str(text), mode="eval").body)
    except SyntaxError:
        raise CharError(f"bias {text!r} is no number or arithmetic on vdd") from None


def read_config(path):
    """(corners, {cell: bias}, the library's bias) from the sign-off configuration and the files that it includes.

    A corner's keys may be spread over the files, as signoff adds them up by name, but every corner must end up
    with a process, vdd and temp.
    """
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        included = config.get("include", [])
        names = [included] if isinstance(included, str) else included
        parts = [(Path(name), tomllib.loads(Path(name).read_text())) for name in names]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"configuration {path} cannot be read: {error}") from None

    # corners by name, over every file
    merged = {}
    for source, part in [(path, config), *parts]:
        entries = part.get("corner", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CharError(f"{source}: corner is no list of [[corner]] tables")
        for at, entry in enumerate(entries, 1):
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise CharError(f"{source}: corner {at} has no name")
            corner = merged.setdefault(name, {})
            for key, value in entry.items():
                if key in corner and corner[key] != value:
                    raise CharError(f"corner {name}: {key} is {corner[key]!r} in one file and {value!r} in {source}")
                corner[key] = value
    if not merged:
        raise CharError(f"{path} and its includes name no corner")
    corners = []
    for name, corner in merged.items():
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise CharError(f"corner {name} has no {key} in {path} or its includes")
        if not isinstance(corner["process"], str) or not corner["process"]:
            raise CharError(f"corner {name}: process = {corner['process']!r} is no process name")
        for key in ("vdd", "temp"):
            value = corner[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CharError(f"corner {name}: {key} = {value!r} is no number")
        corners.append(session.Corner(name, corner["process"], float(corner["vdd"]), float(corner["temp"])))
    bias = {entry["name"]: config.get("library", {}).get("bias", {}) | entry.get("bias", {}) for entry in config.get("cell", [])}
    return corners, bias, config.get("library", {}).get("bias", {})


def corner_named(name, path):
    """(corner, the library's bias) of the corner called name in the sign-off configuration."""
    corners, _, library_bias = read_config(path)
    for corner in corners:
        if corner.name == name:
            return corner, library_bias
    raise CharError(f"{path} has no corner {name}; it has {', '.join(corner.name for corner in corners)}")


def port_levels(ports, pins, bias, vdd):
    fixed = {}
    for port in ports:
        if port in pins:
            continue
        if port in bias:
            fixed[port] = level(bias[port], vdd)
        elif port.upper() == "VDD":
            fixed[port] = vdd
        elif port.upper() == "VSS":
            fixed[port] = 0.0
        else:
            raise CharError(f"port {port} is no pin, no rail and has no bias")
    return fixed


def logic_cells(names, table, netlists, bias, default_bias):
    found = []
    for name in names:
        entry = table.get(name)
        if entry is None:
            raise CharError(f"{name} is not in the cell table")
        if cell_table.fixed(entry):
            continue
        pins = entry.get("pins", {})
        inputs = [pin for pin, kind in pins.items() if kind == "input"]
        outputs = [pin for pin, kind in pins.items() if kind == "output"]
        if len(outputs) != 1:
            raise CharError(f"{name} has {len(outputs)} outputs; the characteriser takes one")
        try:
            function = Function(entry["function"], inputs)
        except FunctionError as error:
            raise CharError(f"{name}: {error}") from None
        if function.output != outputs[0]:
            raise CharError(f"{name}: the function drives {function.output}, and the output pin is {outputs[0]}")
        netlist = Path(netlists) / f"{name}.spice"
        ports = session.subckt_ports(netlist, name)
        if missing := [pin for pin in pins if pin not in ports]:
            raise CharError(f"{name}: the netlist has no port {', '.join(missing)}")
        found.append((session.Cell(name, netlist, ports, inputs, outputs[0], {}), function, bias.get(name, default_bias)))
    return found


def constant_cells(names, table, netlists, bias, default_bias):
    """[(cell, {pin: "0" or "1"}, bias)] of the cells with constant outputs."""
    found = []
    for name in names:
        entry = table.get(name)
        if entry is None:
            raise CharError(f"{name} is not in the cell table")
        if not cell_table.constant(entry):
            continue
        constants = entry["constants"]
        netlist = Path(netlists) / f"{name}.spice"
        ports = session.subckt_ports(netlist, name)
        if missing := [pin for pin in constants if pin not in ports]:
            raise CharError(f"{name}: the netlist has no port {', '.join(missing)}")
        found.append((session.Cell(name, netlist, ports, [], list(constants)[0], {}), constants, bias.get(name, default_bias)))
    return found


def constant_leakage(corner, cells, folder, progress):
    """{cell: watts} of the cells with constant outputs at one corner, each from one operating point with its
    outputs open."""
    if not cells:
        return {}
    held = [dataclasses.replace(cell, fixed=port_levels(cell.ports, list(constants), bias, corner.vdd)) for cell, constants, bias in cells]
    rest = session.Rest(("rest", ()), ())
    log = session.run(folder, corner, held, {cell.name: [rest] for cell in held}, KIT, progress)
    found = {}
    for cell in held:
        try:
            found[cell.name] = tables.leakage(session.read_rest(log, cell, 0), cell, {}, corner.vdd)
        except MeasureError as error:
            raise CharError(f"{cell.name} at {corner.name}, leakage: {error}") from None
    return found


def run_round(corner, cells, plans, folder, progress, accuracy="production"):
    """{cell: {trial key: {"rise": figures, "fall": figures}}} and {cell: [(state, watts)]} of one session; the
    two trials of a key, one for each input edge, give one output edge each.

    Trials whose output has not crossed its thresholds or settled by the end of a window run again in a session of
    their own with a longer settling time (tables.STRETCHES), and fail only where the longest is not enough either.
    """
    cells = [(dataclasses.replace(cell, fixed=port_levels(cell.ports, cell.inputs + [cell.output], bias, corner.vdd)), function)
             for cell, function, bias in cells]
    results, leaks = {cell.name: {} for cell, _ in cells}, {cell.name: [] for cell, _ in cells}
    for stretch, longer in zip(tables.STRETCHES, [*tables.STRETCHES[1:], None]):
        where = Path(folder) if stretch == 1 else Path(folder).with_name(f"{Path(folder).name}_x{stretch}")
        log = session.run(where, corner, [cell for cell, _ in cells if plans.get(cell.name)], plans, KIT, progress, accuracy)
        again = {}
        for cell, function in cells:
            for at, trial in enumerate(plans.get(cell.name, [])):
                what = f"{cell.name} at {corner.name}"
                if isinstance(trial, session.Trial):
                    arc_index, side_index, slew, load = trial.key
                    arc = function.arcs()[arc_index]
                    named = (f"{what}, arc {arc.name} side state {side_index} ({arc.sides[side_index] or 'none'}), "
                             f"{'rising' if trial.rising else 'falling'} input, input transition {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF")
                    try:
                        wave = session.read_wave(where / cell.name / f"{at}.txt", session.probes(cell))
                        measured = tables.measure_trial(wave, trial, function, cell, corner.vdd)
                        entry = results[cell.name].setdefault(trial.key, {})
                        if twice := set(measured) & set(entry):
                            raise MeasureError(f"a second {twice.pop()} of the output at the same grid point")
                        entry |= measured
                    except NotSettled as error:
                        if longer is None:
                            raise CharError(f"{named}: {error}, with {stretch} times the usual settling time") from None
                        again.setdefault(cell.name, []).append(
                            tables.trial(trial.key, arc, arc.sides[side_index], slew, load, longer, rising=trial.rising))
                    except MeasureError as error:
                        raise CharError(f"{named}: {error}") from None
                else:
                    try:
                        currents = session.read_rest(log, cell, at)
                    except MeasureError as error:
                        raise CharError(f"{what}, leakage in state {dict(trial.start)}: {error}") from None
                    leaks[cell.name].append((dict(trial.start), tables.leakage(currents, cell, dict(trial.start), corner.vdd)))
        if not again:
            break
        for name, trials in again.items():
            progress(f"char: {corner.name} {name}: {len(trials)} runs had not settled, and run again with {longer} times the settling time")
        plans = again
    return results, leaks


def probes_along(results, arcs, slews, loads):
    """({midpoint slew: triples}, {midpoint load: triples}) for the bend test."""
    along = ({}, {})
    for a, arc in enumerate(arcs):
        for s, _ in enumerate(arc.sides):
            for edge in ("rise", "fall"):
                for figure in ("delay", "transition"):
                    def at(slew, load):
                        return results[(a, s, slew, load)][edge][figure]
                    for low, high in zip(slews, slews[1:]):
                        for load in (loads[0], loads[-1]):
                            along[0].setdefault((low + high) / 2, []).append((at((low + high) / 2, load), at(low, load), at(high, load)))
                    for low, high in zip(loads, loads[1:]):
                        for slew in (slews[0], slews[-1]):
                            along[1].setdefault((low + high) / 2, []).append((at(slew, (low + high) / 2), at(slew, low), at(slew, high)))
    return along


def cell_area(name, entry, template, gds):
    """um2 of a cell: its table width in sites, or where the table leaves the width to the gate assembly, the
    prBoundary of its drawn layout."""
    if "sites" in entry:
        return entry["sites"] * template["cell.site_width"] * template["cell.height"]
    import klayout.db as db

    path = Path(gds) / f"{name}.gds"
    if not path.is_file():
        raise CharError(f"{name} has no sites in the cell table and no layout at {path} to take its area from")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CharError(f"the layout {path} cannot be read: {error}") from None
    cell = layout.cell(name)
    layer = layout.find_layer(189, 4)
    if cell is None or layer is None or cell.bbox_per_layer(layer).empty():
        raise CharError(f"the layout {path} holds no cell {name} with a prBoundary (189/4)")
    box = cell.dbbox_per_layer(layer)
    return round(box.width() * box.height(), 6)


def in_parallel(corners, work):
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner.name: pool.submit(work, corner) for corner in corners}
        return {name: future.result() for name, future in futures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.char", description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/laneslice.toml")
    parser.add_argument("--table", default=str(cell_table.CELLS))
    parser.add_argument("--template", default="build/template.json")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--run", default="build/char")
    parser.add_argument("--out", default="build/views/lib")
    parser.add_argument("--name", default="laneslice")
    parser.add_argument("--accuracy", choices=sorted(session.ACCURACY), default="production")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    started, clock = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        corners, bias, default_bias = read_config(args.config)
        table = cell_table.read(args.table)
        template = json.loads(Path(args.template).read_text())
        cells = logic_cells(args.cells, table, args.netlists, bias, default_bias)
        constant = constant_cells(args.cells, table, args.netlists, bias, default_bias)
        slews = [value * 1e-9 for value in tables.SLEWS]
        loads = [value * 1e-12 for value in tables.LOADS]
        grids = {cell.name: (slews, loads) for cell, _, _ in cells}

        # first round: the grid and its probes
        plans = {cell.name: tables.plan(function.arcs(), slews, loads) + tables.rests(function) for cell, function, _ in cells}
        first = in_parallel(corners, lambda corner: run_round(corner, cells, plans, Path(args.run) / corner.name / "grid", print, args.accuracy))

        # second round: the bends that any corner shows, at every corner
        added = {}
        for cell, function, _ in cells:
            along = ({}, {})
            for corner in corners:
                for axis, probed in enumerate(probes_along(first[corner.name][0][cell.name], function.arcs(), slews, loads)):
                    for point, triples in probed.items():
                        along[axis].setdefault(point, []).extend(triples)
            new_slews, new_loads = tables.bends(along[0]), tables.bends(along[1])
            grid = (sorted(slews + new_slews), sorted(loads + new_loads))
            grids[cell.name] = grid
            done = set(first[corners[0].name][0][cell.name])
            extra = [trial for trial in tables.plan(function.arcs(), *grid, probe=False) if trial.key not in done]
            if extra:
                added[cell.name] = extra
                print(f"char: {cell.name} bends at input transitions {[round(s * 1e9, 4) for s in sorted(new_slews)]} ns "
                      f"and loads {[round(c * 1e12, 4) for c in sorted(new_loads)]} pF; {len(extra)} more runs")
        second = {}
        if added:
            bent = [entry for entry in cells if entry[0].name in added]
            second = in_parallel(corners, lambda corner: run_round(corner, bent, added, Path(args.run) / corner.name / "bends", print, args.accuracy))

        leaks = in_parallel(corners, lambda corner: constant_leakage(corner, constant, Path(args.run) / corner.name / "constant", print))

        # Liberty
        physical = [(name, cell_area(name, table[name], template, args.gds)) for name in args.cells
                    if cell_table.fixed(table[name]) and not cell_table.constant(table[name])]
        areas = {cell.name: cell_area(cell.name, table[cell.name], template, args.gds) for cell, _, _ in cells}
        for corner in corners:
            models = []
            for cell, function, _ in cells:
                results = dict(first[corner.name][0][cell.name])
                results |= second.get(corner.name, ({}, {}))[0].get(cell.name, {})
                grid = grids[cell.name]
                arcs = tables.build(function.arcs(), results, *grid)
                area = areas[cell.name]
                leakage = [(when(tuple(state.items())), watts) for state, watts in first[corner.name][1][cell.name]]
                models.append({"name": cell.name, "area": area, "function": function.text, "output": cell.output,
                               "inputs": tables.capacitance(function.arcs(), results, *grid, corner.vdd),
                               "slews": grid[0], "loads": grid[1], "arcs": arcs, "leakage": leakage})
            path = Path(args.out) / f"{args.name}_{corner.name}.lib"
            ties = [{"name": cell.name, "area": cell_area(cell.name, table[cell.name], template, args.gds), "constants": constants,
                     "leakage": leaks[corner.name][cell.name]} for cell, constants, _ in constant]
            group = liberty.library(f"{args.name}_{corner.name}", corner, models, physical, ties)
            liberty.write(path, group, corner, "python -m laneslice.char from the netlists of signoff extract")
            print(f"char: wrote {path}")
    except (CharError, cell_table.TableError, session.SessionError, liberty.LibertyError, MeasureError, FunctionError, OSError, KeyError,
            tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - clock.ru_utime - clock.ru_stime
    print(f"char: {len(cells)} logic cells at {len(corners)} corners in {time.time() - started:.1f} s, ngspice CPU time {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
