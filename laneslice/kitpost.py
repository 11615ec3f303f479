"""Figures of the kit comparison bench, from the waveforms that benches/kit_compare.sp leaves in its run folder.

The runs are matched against the arcs that the cell table's functions give, so a cell, a kit cell or an arc that
the bench did not run stops the script, as does an output that never reaches its new rail. Each figure is the worst
over side states, and each cell's figure the worst over its arcs. Every benched cell gets its CELL_win, and wins
counts those of the cells that the table marks central.

python -m laneslice.kitpost [--table FILE] [FOLDER]    FOLDER defaults to $SIGNOFF_DIR, the run's folder
"""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import table as cell_table
from .char import measure, session
from .char.measure import MeasureError
from .kitbench import MARK, KitBenchError, logic_cells, node, runs

# an output must be within this share of the swing of its rail at the start and at the end of its run
SETTLE = 0.01
ARCS = "kit_compare_arcs.txt"
LINE = re.compile(rf"^{re.escape(MARK)} run (\d+) (\S+) (\S+) (\S+ (?:rise|fall) side .+?)\s*$")
END = re.compile(rf"(?m)^{re.escape(MARK)} runs end at (\S+) s\s*$")
# share of the end time that ngspice's echo may round away
ROUNDED = 1e-3


class KitPostError(RuntimeError):
    pass


@dataclasses.dataclass
class Edge:
    delay: float
    peak: float
    charge: float
    peak_vdd: float = None


def manifest(text):
    """{(cell, kit cell, arc description): run number} of the runs that the log names."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[(match[2], match[3], match[4])] = int(match[1])
    return found


def edge_of(time, volts, current, t_input, rising, vdd, what):
    """Delay, peak current and charge drawn of one output edge."""
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    tolerance = SETTLE * vdd
    if abs(volts[0] - before) > tolerance:
        raise MeasureError(f"{what} starts at {volts[0]:.4g} V, not within {tolerance:.3g} V of {before:.4g} V")
    delay = measure.last_crossing(time, volts, vdd / 2, int(rising), time[0], time[-1], what) - t_input
    measure.settled(time, volts, after, tolerance, time[-1], what)
    return Edge(delay, float(np.max(current)), measure.charge(time, current, time[0], time[-1]))


def measure_run(folder, run, vdd, end):
    """{cell: Edge} of one run, for our cell and its kit cell; the waveforms must reach end (s)."""
    cell, kit = run.cell.lower(), run.kit.lower()
    pin, ours, theirs = f"v({node(cell, run.pin)})", f"v({node(cell, run.output)})", f"v({node(kit, run.output)})"
    vdd_ours, vnw_ours, vdd_theirs = f"i(vdd_{cell})", f"i(vnw_{cell})", f"i(vdd_{kit})"
    owners = {pin: run.cell, ours: run.cell, theirs: run.kit, vdd_ours: run.cell, vnw_ours: run.cell, vdd_theirs: run.kit}
    wave = session.read_wave(Path(folder) / f"kc{run.number}.txt", list(owners), owners)
    time = wave["time"]
    if time[-1] < end * (1 - ROUNDED):
        raise MeasureError(f"kc{run.number}.txt ends at {time[-1] * 1e9:.4g} ns, before the runs' end at {end * 1e9:.4g} ns")
    inputs = measure.crossings(time, wave[pin], vdd / 2, 1 - run.level)
    if len(inputs) != 1:
        raise MeasureError(f"the input {run.pin} crosses {vdd / 2:.4g} V {len(inputs)} times, not once")
    rising = run.output_edge == "rise"
    found = {run.cell: edge_of(time, wave[ours], wave[vdd_ours] + wave[vnw_ours], inputs[0], rising, vdd, f"the output of {run.cell}"),
             run.kit: edge_of(time, wave[theirs], wave[vdd_theirs], inputs[0], rising, vdd, f"the output of {run.kit}")}
    found[run.cell].peak_vdd = float(np.max(wave[vdd_ours]))
    return found


def printed(value):
    return float(f"{value:.6g}")


def worst(entries, key):
    """The entry of greatest key; the first one on a tie."""
    best = None
    for entry in entries:
        if best is None or key(entry) > key(best):
            best = entry
    return best


def cell_figures(name, items, ours):
    """({figure: value in ps, uA or fC}, notes) of one cell from its [(run, Edge)]."""
    slowest = worst(items, lambda item: item[1].delay)
    highest = worst(items, lambda item: item[1].peak)
    found = {f"{name}_delay_ps": slowest[1].delay * 1e12, f"{name}_peak_ua": highest[1].peak * 1e6}
    if ours:
        found[f"{name}_peak_vdd_ua"] = max(edge.peak_vdd for _, edge in items) * 1e6
    for output_edge in ("rise", "fall"):
        found[f"{name}_q_{output_edge}_fc"] = max(edge.charge for run, edge in items if run.output_edge == output_edge) * 1e15
    arcs = {}
    for run, edge in items:
        arcs.setdefault(f"{name}_{run.pin}_{run.output_edge}", []).append(edge)
    for arc, edges in arcs.items():
        found[f"{arc}_delay_ps"] = max(edge.delay for edge in edges) * 1e12
        found[f"{arc}_peak_ua"] = max(edge.peak for edge in edges) * 1e6
        found[f"{arc}_q_fc"] = max(edge.charge for edge in edges) * 1e15
    notes = [f"{name} worst delay {slowest[1].delay * 1e12:.6g} ps at {slowest[0].describe()}",
             f"{name} peak current {highest[1].peak * 1e6:.6g} uA at {highest[0].describe()}"]
    return found, notes


def central_cells(table, cells):
    """Names of the table's central cells, each of which the bench must compare with its kit cell."""
    benched = {cell for cell, _, _ in cells}
    marked = [name for name, entry in table.items() if cell_table.central(entry)]
    if not marked:
        raise KitPostError("the cell table marks no cell central = true, so wins would count nothing")
    for name in marked:
        if name not in benched:
            raise KitPostError(f"{name} is marked central, and the bench compares it with no kit cell")
    return set(marked)


def figures(results, cells, central):
    """(lines of 'name = number', lines naming the worst arcs) from {(cell, run): Edge}; wins counts the central
    cells alone."""
    lines, notes, wins = [], [], 0
    for cell, kit, _ in cells:
        found = {}
        for name in (cell, kit):
            values, named = cell_figures(name, [(run, edge) for (owner, run), edge in results.items() if owner == name], name == cell)
            found |= values
            lines += [f"{figure} = {value:.6g}" for figure, value in values.items()]
            notes += named

        # The win is judged on the printed figures, because a cell drawn like its kit cell would otherwise win or
        # lose on rounding noise.
        win = int(printed(found[f"{cell}_peak_ua"]) < printed(found[f"{kit}_peak_ua"])
                  and printed(found[f"{cell}_delay_ps"]) <= printed(found[f"{kit}_delay_ps"]))
        if cell in central:
            wins += win
        lines.append(f"{cell}_win = {win}")
    lines.append(f"wins = {wins}")
    return lines, notes


def collect(folder, cells, vdd):
    """{(cell, run): Edge} for every run that the cell table's arcs call for."""
    folder = Path(folder)
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise KitPostError(f"the bench's log {folder / 'run.log'} cannot be read: {error.strerror}") from None
    named = manifest(log)
    ends = END.findall(log)
    try:
        end = float(ends[0])
    except (IndexError, ValueError):
        raise KitPostError("the bench's log does not say when its runs end") from None
    plan = runs(cells)
    ran = {kit for _, kit, _ in named} | {cell for cell, _, _ in named}
    for cell, kit, _ in cells:
        for name in (cell, kit):
            if name not in ran:
                raise KitPostError(f"the bench ran no arc of {name}")
    results = {}
    for run in plan:
        where = f"{run.cell} and {run.kit}, arc {run.describe()}"
        number = named.get((run.cell, run.kit, run.describe()))
        if number is None:
            raise KitPostError(f"the bench did not run {where}")
        try:
            edges = measure_run(folder, dataclasses.replace(run, number=number), vdd, end)
        except MeasureError as error:
            raise KitPostError(f"{where}: {error}") from None
        results |= {(name, run): edge for name, edge in edges.items()}
    if f"{MARK} done {len(named)} runs" not in log:
        raise KitPostError("the bench stopped before its last run")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.kitpost", description=__doc__.split("\n")[0])
    parser.add_argument("--table", default=str(cell_table.CELLS))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise KitPostError("no run folder given, and SIGNOFF_DIR is not set")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise KitPostError(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r}, not the corner's supply in volts") from None
        table = cell_table.read(args.table)
        cells = [(cell, kit, function) for cell, kit, function, _ in logic_cells(table)]
        central = central_cells(table, cells)
        lines, notes = figures(collect(args.folder, cells, vdd), cells, central)
        (Path(args.folder) / ARCS).write_text("\n".join(notes) + "\n")
    except (KitPostError, KitBenchError, cell_table.TableError, OSError) as error:
        print(f"kitpost: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("\n".join(f"# {note}" for note in notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
