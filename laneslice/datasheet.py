"""Datasheets of the logic cells, each beside its kit cell, from runs of the kit comparison bench.

make datasheets runs signoff sim of the bench kit_compare over a sweep of loads, one output folder a corner, and
then this module. It reads the figures of every run as signoff does (post.log, lines NAME = NUMBER), the rows of
each corner's spec/values.csv, the cell areas of a signoff lvs run and the kit's typical Liberty, adds the Elmore
estimate of every arc (laneslice.elmore) beside the bench's delay, and writes doc/datasheets/CELL.rst and CELL.png
and the table of estimates for the design note. A file, run, corner, cell or figure that is missing or unreadable
stops it.

python -m laneslice.datasheet --run tt=FOLDER --run ss=FOLDER --areas REPORT --nominal 23.4f --out FOLDER
                              --elmore-table FILE [--plans FOLDER] [--netlists FOLDER] [CELL...]
"""

import argparse
import csv
import json
import math
import os
import re
import sys
import textwrap
from pathlib import Path

from . import elmore
from . import table as cell_table

BENCH = "kit_compare"
CORNERS = ("tt", "ss")
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
HEADER = ["row", "where", "value", "unit", "netlist"]
RECORD = ("command", "date", "signoff")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
EDGES = ("rise", "fall")
WIDTH = 115
BODY_ORDER = ("VNW must never be below VDD, and VSUB must never be above VSS, at any time, including power-up and "
              "power-down.")
USES = {"VDD": ("inout", "power, Metal1 rail at the top of the cell"),
        "VSS": ("inout", "ground, Metal1 rail at the bottom of the cell"),
        "VNW": ("inout", "n-well, the PMOS bulk (a LEF pin without geometry)"),
        "VSUB": ("inout", "substrate, the NMOS bulk (a LEF pin without geometry)")}


class DatasheetError(RuntimeError):
    pass


# reading

def spice_number(text):
    """A number as a deck and signoff's --at write it (23.4f, 96.6p, 5e-15)."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"{text!r} is no number of a deck")
    return float(match[1]) * SCALE[match[2]]


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {path} cannot be read: {error}") from None


def read_figures(path):
    """{name in lower case: value} of a post script's output: lines NAME = NUMBER, comments and blank lines."""
    found = {}
    for number, line in enumerate(read_text(path, "the figures").split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}, line {number}: {line.strip()[:60]!r} is no figure")
        name, value = match[1].lower(), float(match[2])
        if name in found:
            raise DatasheetError(f"{path}, line {number}: {match[1]} is printed twice")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {match[1]} is {value}")
        found[name] = value
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


def read_point(deck):
    """(corner, conditions, load as written, tin as written) of the deck that signoff ran."""
    lines = read_text(deck, "the deck").split("\n")
    first = re.fullmatch(r"\* run at (\w+), (.+)", lines[0].strip())
    if not first:
        raise DatasheetError(f"{deck} does not begin with the line '* run at CORNER, ...' that signoff writes")
    # the last .param wins, in ngspice as here
    params = {}
    for line in lines:
        if line.lower().startswith(".param "):
            params |= dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[7:].lower()))
    if missing := [name for name in ("cload", "tin") if name not in params]:
        raise DatasheetError(f"{deck} sets no {missing[0]}")
    return first[1], first[2], params["cload"], params["tin"]


def read_values(path, corner):
    """{load as written: {row: value}} of a corner's values.csv, every value from an extracted layout."""
    text = read_text(path, "the table of values")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(HEADER)}")
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds no value, as signoff sim leaves it when a run of the sweep gave none")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(row)} fields, not {len(HEADER)}")
        name, where, value, _, netlist = row
        match = re.fullmatch(rf"{re.escape(corner)} cload=(\S+)", where)
        if not match:
            raise DatasheetError(f"{path}, line {number}: the run {where!r} is not at {corner} with a load")
        if netlist != "layout":
            raise DatasheetError(f"{path}, line {number}: {name} was simulated on the {netlist or 'unnamed'} netlist, not the layout")
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {value!r} is no number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}, line {number}: {name} is {value}")
        found.setdefault(match[1], {})[name] = number_value
    names = {name for rows_at in found.values() for name in rows_at}
    for load, rows_at in found.items():
        if missing := sorted(names - set(rows_at)):
            raise DatasheetError(f"{path}: the run at {corner} cload={load} has no row {missing[0]}")
    return found


def read_record(path):
    """{command, date, signoff} that make datasheets wrote beside the run."""
    record = {}
    for line in read_text(path, "the run's record").split("\n"):
        if line.strip():
            key, colon, value = line.partition(":")
            if not colon or key.strip() not in RECORD or not value.strip():
                raise DatasheetError(f"{path}: {line.strip()[:60]!r} is no line of the record ({', '.join(RECORD)})")
            record[key.strip()] = value.strip()
    if missing := [key for key in RECORD if key not in record]:
        raise DatasheetError(f"{path} gives no {missing[0]}")
    if not re.fullmatch(r"\d{4}-\d\d-\d\d", record["date"]):
        raise DatasheetError(f"{path}: the date {record['date']!r} is not YYYY-MM-DD")
    return record


def read_run(folder, corner):
    """One corner's sweep: {"record", "conditions", "tin", "points": {farads: {"load", "rows", "figures"}}}."""
    folder = Path(folder)
    record = read_record(folder / "run.txt")
    values = read_values(folder / "spec" / "values.csv", corner)
    decks = sorted((folder / "spec" / BENCH).glob("*/run.sp"))
    if not decks:
        raise DatasheetError(f"{folder} holds no run of the bench {BENCH} at {corner}")
    points, conditions, tins = {}, set(), set()
    for deck in decks:
        found, condition, load, tin = read_point(deck)
        if found != corner:
            raise DatasheetError(f"{deck} ran at {found}, not {corner}")
        if load not in values:
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'} has no row of the run at {corner} cload={load}")
        if spice_number(load) in points:
            raise DatasheetError(f"{folder} holds two runs at {corner} cload={load}")
        points[spice_number(load)] = {"load": load, "rows": values[load], "figures": read_figures(deck.parent / "post.log")}
        conditions.add(condition)
        tins.add(tin)
    if extra := sorted(set(values) - {point["load"] for point in points.values()}):
        raise DatasheetError(f"{folder}: values.csv names the run at {corner} cload={extra[0]}, which is not in the folder")
    if len(conditions) > 1 or len(tins) > 1:
        raise DatasheetError(f"{folder}: the runs at {corner} differ in supply, temperature or input ramp")
    return {"record": record, "conditions": conditions.pop(), "tin": tins.pop(), "points": points}


def read_runs(folders):
    """{corner: run} of every corner, with the same loads at each."""
    if missing := [corner for corner in CORNERS if corner not in folders]:
        raise DatasheetError(f"no run at {missing[0]}; the datasheets need {' and '.join(CORNERS)}")
    if extra := [corner for corner in folders if corner not in CORNERS]:
        raise DatasheetError(f"the corner {extra[0]} is not one of {', '.join(CORNERS)}")
    runs = {corner: read_run(folders[corner], corner) for corner in CORNERS}
    loads = {corner: sorted(run["points"]) for corner, run in runs.items()}
    if loads[CORNERS[0]] != loads[CORNERS[1]]:
        raise DatasheetError(f"the loads differ between {CORNERS[0]} and {CORNERS[1]}")
    return runs


def read_areas(report):
    """{cell: area in um2} of the figures CELL.area_um2 of a signoff run whose lvs check passed."""
    try:
        found = json.loads(read_text(report, "signoff's report"))
        status = found["checks"]["lvs"]["status"]
        figures = found["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report} is no signoff report with an lvs check: {error}") from None
    if status != "pass":
        raise DatasheetError(f"{report}: lvs is {status}, so its areas are not of matching layouts")
    return {name.removesuffix(".area_um2"): value for name, value in figures.items() if name.endswith(".area_um2")}


def kit_areas(path, names):
    """{kit cell: area} from the kit's Liberty."""
    from liberty.parser import parse_liberty

    text = read_text(path, "the kit's Liberty")
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise DatasheetError(f"the kit's Liberty {path} cannot be read: {str(error).splitlines()[0]}") from None
    found = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if name in names:
            try:
                found[name] = float(group["area"])
            except (TypeError, ValueError):
                raise DatasheetError(f"the kit's Liberty gives {name} no area") from None
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"the kit's Liberty {path} has no cell {missing[0]}")
    return found


# figures

def figure(figures, cell, name, where):
    if f"{cell}_{name}".lower() not in figures:
        raise DatasheetError(f"{cell}: the run at {where} printed no figure {cell}_{name}")
    return figures[f"{cell}_{name}".lower()]


def cell_figures(figures, cell, inputs, where, ours):
    """The whole-cell figures and {(pin, edge): {delay, peak, charge}} of one cell at one run."""
    whole = {key: figure(figures, cell, name, where)
             for key, name in (("delay", "delay_ps"), ("peak", "peak_ua"), ("q_rise", "q_rise_fc"), ("q_fall", "q_fall_fc"))}
    if ours:
        whole["peak_vdd"] = figure(figures, cell, "peak_vdd_ua", where)
    arcs = {(pin, edge): {key: figure(figures, cell, f"{pin}_{edge}_{name}", where)
                          for key, name in (("delay", "delay_ps"), ("peak", "peak_ua"), ("charge", "q_fc"))}
            for pin in inputs for edge in EDGES}
    for kind, key in (("delay", "delay"), ("peak current", "peak")):
        arc = greatest(arcs, key)
        if arcs[arc][key] != whole[key]:
            raise DatasheetError(f"{cell}: at {where} its greatest arc {kind} ({arcs[arc][key]:g}) is not the cell's ({whole[key]:g})")
    return whole, arcs


def greatest(arcs, key):
    """The arc with the greatest figure; of equal ones, the first."""
    best = None
    for arc, values in arcs.items():
        if best is None or values[key] > arcs[best][key]:
            best = arc
    if best is None:
        raise DatasheetError("no arc to choose from")
    return best


# writing

def paragraph(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False)


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def arc_name(arc, output):
    pin, edge = arc
    return f"{pin} to {output}, {output} {'rising' if edge == 'rise' else 'falling'}"


def ratio(estimate, delay, where):
    """Elmore estimate over the bench's delay."""
    if not delay > 0:
        raise DatasheetError(f"{where}: the bench's delay is {delay:g} ps, so no ratio can be taken")
    return estimate / delay


def elmore_delays(estimates, cell, corner, arcs):
    """{arc: Elmore ps} of one cell at one corner, for exactly the arcs of the bench."""
    found = estimates.get(corner, {}).get(cell)
    if found is None:
        raise DatasheetError(f"{cell}: no Elmore estimate at {corner}")
    if sorted(found["arcs"]) != sorted(arcs):
        missing = sorted(set(arcs) ^ set(found["arcs"]))[0]
        raise DatasheetError(f"{cell}: the Elmore estimate at {corner} and the bench differ in the arc {arc_name(missing, '')}")
    return {arc: found["arcs"][arc].delay_ps for arc in arcs}


def datasheet(cell, entry, kit, runs, areas, nominal, picture, estimates):
    """The text of doc/datasheets/CELL.rst; estimates is {corner: {cell: {"units", "arcs"}}} of laneslice.elmore."""
    pins = entry.get("pins", {})
    inputs = [pin for pin, kind in pins.items() if kind == "input"]
    output = next(pin for pin, kind in pins.items() if kind == "output")
    records = [runs[corner]["record"] for corner in CORNERS]
    dates = " and ".join(dict.fromkeys(record["date"] for record in records))
    versions = " and ".join(dict.fromkeys(record["signoff"] for record in records))
    load = f"{nominal * 1e15:g} fF"

    # head
    lines = [f".. Generated by python -m laneslice.datasheet (make datasheets) on {dates}, with {versions}, from",
             *(f"   {record['command']}" for record in records),
             "   Edit the generator or run make datasheets again, not this file.", "",
             cell, "=" * len(cell), ""]
    lines += paragraph(f"{cell} computes ``{entry['function']}`` in {entry['sites']} sites of ``laneslice_site``. Its kit "
                       f"counterpart is ``{kit}``. Every figure below comes from one bench that runs both cells, each "
                       "extracted from its layout, from the same input sources into equal loads.")

    # pins and supplies
    lines += ["", "Pins", "----", ""]
    lines += rst_table(["Pin", "Direction", "Use"], [(pin, kind, "logic signal") for pin, kind in pins.items()]
                       + [(pin, *USES[pin]) for pin in USES])
    lines += ["", "Supply order", "------------", ""]
    lines += paragraph(f"{BODY_ORDER} Feed VNW from VDD itself, or from a supply that rises no later and falls no "
                       "earlier than VDD, and keep VSUB at VSS. The figures below hold for VNW = VDD and VSUB = VSS only. "
                       "The design note \"Body supply order\" gives the simulation of both orders.")

    # area
    lines += ["", "Area", "----", ""]
    lines += rst_table(["Cell", "Area (um2)"], [(cell, f"{areas[cell]:.4f}"), (kit, f"{areas[kit]:.4f}")])
    lines += [""] + paragraph(f"{cell} takes {areas[cell] / areas[kit]:.2f} times the area of {kit}. Our area is "
                              f"signoff's figure ``{cell}.area_um2``, and the kit's is the ``area`` of its typical Liberty.")

    # arcs at the nominal load
    lines += ["", f"Arcs at {load}", "-" * len(f"Arcs at {load}"), ""]
    lines += paragraph("Delay is taken from the input at 50 % to the output at 50 %. Peak current is the greatest "
                       "current drawn from the supply (VDD and VNW for ours, VDD for the kit's), and charge is the "
                       "charge drawn from it over the run of the arc. Each figure is the worst over the side inputs "
                       "that let the output follow the input. The Elmore column is the estimate of the design note "
                       "\"Elmore delay estimate\" for our cell at the same load, the greatest over the same side "
                       "inputs, and the ratio is that estimate over the bench's delay. It is compared only.")
    summary = []
    for corner in CORNERS:
        run = runs[corner]
        point = run["points"][nominal]
        where = f"{corner} cload={point['load']}"
        whole, arcs = cell_figures(point["figures"], cell, inputs, where, True)
        kit_whole, kit_arcs = cell_figures(point["figures"], kit, inputs, where, False)
        estimated = elmore_delays(estimates, cell, corner, list(arcs))
        rows = [(arc_name(arc, output), f"{arcs[arc]['delay']:.1f}", f"{kit_arcs[arc]['delay']:.1f}",
                 f"{estimated[arc]:.1f}", f"{ratio(estimated[arc], arcs[arc]['delay'], where):.2f}",
                 f"{arcs[arc]['peak']:.1f}", f"{kit_arcs[arc]['peak']:.1f}",
                 f"{arcs[arc]['charge']:.2f}", f"{kit_arcs[arc]['charge']:.2f}") for arc in arcs]
        lines += ["", f".. table:: {corner}, {run['conditions']}", ""]
        lines += ["   " + text for text in rst_table(["Arc", "Delay ps", "kit", "Elmore ps", "ratio", "Peak uA", "kit",
                                                      "Charge fC", "kit"], rows)]
        slow, high = greatest(arcs, "delay"), greatest(arcs, "peak")
        lines += [""] + paragraph(f"At {corner} the slowest arc of {cell} is {arc_name(slow, output)} "
                                  f"({arcs[slow]['delay']:.1f} ps), and the greatest current is drawn on "
                                  f"{arc_name(high, output)} ({arcs[high]['peak']:.1f} uA).")
        summary.append((corner, whole, kit_whole, point["rows"].get(f"{cell}_vs_kit")))

    # whole cell
    lines += ["", "Whole cell", "----------", ""]
    header = [f"Figure at {load}"] + [name for corner, *_ in summary for name in (corner, f"kit {corner}")]
    rows = []
    for label, key, digits in (("worst delay (ps)", "delay", 1), ("peak current (uA)", "peak", 1),
                               ("peak current of VDD alone (uA)", "peak_vdd", 1),
                               ("charge per rising output (fC)", "q_rise", 2), ("charge per falling output (fC)", "q_fall", 2)):
        row = [label]
        for _, whole, kit_whole, _ in summary:
            row += [f"{whole[key]:.{digits}f}", f"{kit_whole[key]:.{digits}f}" if key in kit_whole else "none"]
        rows.append(row)
    lines += rst_table(header, rows)
    if wins := [(corner, won) for corner, _, _, won in summary if won is not None]:
        said = " and ".join(f"{won:g} at {corner}" for corner, won in wins)
        lines += [""] + paragraph(f"The row ``{cell}_vs_kit``, 1 where {cell} draws a lower peak current than {kit} "
                                  f"with a worst delay no larger, is {said} at this load.")

    # against load
    lines += ["", "Against load", "------------", "", f".. image:: {picture}",
              f"   :alt: delay and peak current of {cell} and {kit} against load", ""]
    rows = []
    for value in sorted(runs[CORNERS[0]]["points"]):
        row = [f"{value * 1e15:g}"]
        for corner in CORNERS:
            point = runs[corner]["points"][value]
            ours, _ = cell_figures(point["figures"], cell, inputs, f"{corner} cload={point['load']}", True)
            theirs, _ = cell_figures(point["figures"], kit, inputs, f"{corner} cload={point['load']}", False)
            row += [f"{ours['delay']:.1f}", f"{theirs['delay']:.1f}", f"{ours['peak']:.1f}", f"{theirs['peak']:.1f}"]
        rows.append(row)
    lines += rst_table(["Load fF"] + [f"{name} {corner}" for corner in CORNERS for name in ("delay ps", "kit", "peak uA", "kit")], rows)

    # run
    tin = spice_number(runs[CORNERS[0]]["tin"]) * 1e12
    lines += ["", "How the figures were made", "-------------------------", ""]
    lines += paragraph(f"The bench ``{BENCH}`` drives both cells from straight input ramps of {tin:g} ps (20 to 80 %) "
                       f"and starts every arc from its own DC operating point. make datasheets ran it on {dates} with "
                       f"{versions}:")
    lines += ["", *(f"    {record['command']}" for record in records), ""]
    lines += paragraph("The design note \"Kit comparison bench\" describes the bench and how its figures were checked.")
    units = "; ".join(f"{corner} {estimates[corner][cell]['units'].nmos:.0f} and {estimates[corner][cell]['units'].pmos:.0f}"
                      for corner in CORNERS)
    lines += [""] + paragraph("The Elmore estimates were computed by the same generator from the cell's plan and its "
                              "netlist of signoff extract, with the unit resistances of the bench unit_resistance in "
                              f"ohm um (NMOS and PMOS: {units}).")
    return "\n".join(lines) + "\n"


def elmore_table(names, table, runs, estimates, nominal):
    """The text of the design note's table: every arc's Elmore estimate beside the bench's delay, at every corner."""
    records = [runs[corner]["record"] for corner in CORNERS]
    dates = " and ".join(dict.fromkeys(record["date"] for record in records))
    lines = [f".. Generated by python -m laneslice.datasheet (make datasheets) on {dates}, from",
             *(f"   {record['command']}" for record in records),
             "   Edit the generator or run make datasheets again, not this file.", ""]
    header = ["Cell", "Arc"] + [name for corner in CORNERS for name in (f"Elmore ps {corner}", "ngspice", "ratio")]
    rows, ratios = [], {corner: [] for corner in CORNERS}
    for cell in names:
        pins = table[cell]["pins"]
        inputs = [pin for pin, kind in pins.items() if kind == "input"]
        output = next(pin for pin, kind in pins.items() if kind == "output")
        found = {}
        for corner in CORNERS:
            point = runs[corner]["points"][nominal]
            where = f"{corner} cload={point['load']}"
            _, arcs = cell_figures(point["figures"], cell, inputs, where, True)
            estimated = elmore_delays(estimates, cell, corner, list(arcs))
            found[corner] = {arc: (estimated[arc], arcs[arc]["delay"], ratio(estimated[arc], arcs[arc]["delay"], where))
                             for arc in arcs}
        for arc in found[CORNERS[0]]:
            row = [cell, arc_name(arc, output)]
            for corner in CORNERS:
                estimate, delay, share = found[corner][arc]
                row += [f"{estimate:.1f}", f"{delay:.1f}", f"{share:.2f}"]
                ratios[corner].append(share)
            rows.append(row)
    load = f"{nominal * 1e15:g} fF"
    lines += [f".. table:: Elmore estimates and the bench's delays at {load}", ""]
    lines += ["   " + text for text in rst_table(header, rows)]
    spread = " and ".join(f"{min(ratios[corner]):.2f} to {max(ratios[corner]):.2f} at {corner}" for corner in CORNERS)
    lines += [""] + paragraph(f"Over these {len(rows)} arcs the ratio of estimate to bench runs from {spread}.")
    return "\n".join(lines) + "\n"


def elmore_estimates(names, runs, nominal, plans, netlists):
    """{corner: {cell: {"units", "arcs"}}} of laneslice.elmore at the load of the arc tables."""
    found = {}
    for corner in CORNERS:
        try:
            where = elmore.find_corner(corner)
            units = elmore.unit_resistances(where)
            found[corner] = {cell: {"units": units,
                                    "arcs": elmore.estimates(cell, corner, nominal, Path(plans) / f"{cell}.json",
                                                             Path(netlists) / f"{cell}.spice", units=units)}
                             for cell in names}
        except elmore.ElmoreError as error:
            raise DatasheetError(f"Elmore estimate at {corner}: {error}") from None
    return found


def draw(cell, kit, inputs, runs, path):
    """Delay and peak current against load, ours and the kit's, at every corner, into a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    record = runs[CORNERS[0]]["record"]
    figure_, (left, right) = plt.subplots(1, 2, figsize=(9, 3.8), layout="constrained")
    colours = {"tt": "tab:blue", "ss": "tab:red"}
    for corner in CORNERS:
        values = {name: [] for name in ("delay", "peak", "kit delay", "kit peak")}
        for value in sorted(runs[corner]["points"]):
            point = runs[corner]["points"][value]
            where = f"{corner} cload={point['load']}"
            ours, _ = cell_figures(point["figures"], cell, inputs, where, True)
            theirs, _ = cell_figures(point["figures"], kit, inputs, where, False)
            values["delay"].append(ours["delay"])
            values["peak"].append(ours["peak"])
            values["kit delay"].append(theirs["delay"])
            values["kit peak"].append(theirs["peak"])
        femto = [value * 1e15 for value in sorted(runs[corner]["points"])]
        for axis, key in ((left, "delay"), (right, "peak")):
            axis.plot(femto, values[key], "o-", color=colours[corner], label=f"{cell} {corner}")
            axis.plot(femto, values[f"kit {key}"], "s--", color=colours[corner], label=f"{kit} {corner}")
    loads = [value * 1e15 for value in sorted(runs[CORNERS[0]]["points"])]
    left.set(ylabel="worst delay (ps)")
    right.set(ylabel="peak supply current (uA)")
    for axis in (left, right):
        axis.set(xlabel="load (fF)", xscale="log")
        axis.set_xticks(loads, [f"{value:g}" for value in loads])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.grid(True, alpha=0.3)
    left.legend(fontsize="small")
    conditions = ", ".join(f"{corner} {runs[corner]['conditions']}" for corner in CORNERS)
    figure_.suptitle(f"{cell} and {kit} at {conditions}\nbench {BENCH}, make datasheets on {record['date']} with {record['signoff']}",
                     fontsize="medium")
    commands = "; ".join(runs[corner]["record"]["command"] for corner in CORNERS)
    figure_.savefig(path, dpi=100, metadata={"Software": None, "Title": f"{cell} and {kit} against load",
                                             "Source": f"python -m laneslice.datasheet on {record['date']} from {commands}"})
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.datasheet")
    parser.add_argument("--run", action="append", default=[], metavar="CORNER=FOLDER")
    parser.add_argument("--areas", required=True, help="report.json of a signoff run with lvs")
    parser.add_argument("--nominal", required=True, help="the load of the arc tables, as given to --at cload")
    parser.add_argument("--kit-lib", default=KIT_LIB)
    parser.add_argument("--table", default=cell_table.CELLS)
    parser.add_argument("--out", required=True)
    parser.add_argument("--elmore-table", required=True, help="the design note's table of Elmore estimates, written here")
    parser.add_argument("--plans", default="build/plan", help="the cells' plans, CELL.json")
    parser.add_argument("--netlists", default="build/extracted", help="the cells' netlists of signoff extract, CELL.spice")
    parser.add_argument("cells", nargs="*", help="default: every logic cell of the table with a kit cell")
    args = parser.parse_args(argv)
    try:
        folders = {}
        for text in args.run:
            corner, equals, folder = text.partition("=")
            if not equals or corner in folders:
                raise DatasheetError(f"--run {text!r} is not CORNER=FOLDER of a corner given once")
            folders[corner] = folder
        table = cell_table.read(args.table)
        names = args.cells or [cell for cell, entry in table.items() if not cell_table.fixed(entry) and entry.get("kit_cell")]
        kits = {}
        for cell in names:
            entry = table.get(cell)
            if entry is None or cell_table.fixed(entry) or not entry.get("kit_cell"):
                raise DatasheetError(f"{cell} is no logic cell of the table with a kit cell")
            kits[cell] = entry["kit_cell"]
        runs = read_runs(folders)
        nominal = spice_number(args.nominal)
        if nominal not in runs[CORNERS[0]]["points"]:
            raise DatasheetError(f"no run at the load {args.nominal} of the arc tables")
        areas = read_areas(args.areas)
        if missing := [cell for cell in names if cell not in areas]:
            raise DatasheetError(f"{missing[0]}: {args.areas} gives no {missing[0]}.area_um2")
        areas |= kit_areas(args.kit_lib, list(kits.values()))
        out = Path(args.out)
        estimates = elmore_estimates(names, runs, nominal, args.plans, args.netlists)
        texts = {cell: datasheet(cell, table[cell], kits[cell], runs, areas, nominal, f"{cell}.png", estimates) for cell in names}
        note = elmore_table(names, table, runs, estimates, nominal)
    except (DatasheetError, cell_table.TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        inputs = [pin for pin, kind in table[cell]["pins"].items() if kind == "input"]
        draw(cell, kits[cell], inputs, runs, out / f"{cell}.png")
        (out / f"{cell}.rst").write_text(text)
        print(f"datasheet: {cell} -> {out / cell}.rst and .png")
    Path(args.elmore_table).write_text(note)
    print(f"datasheet: Elmore estimates -> {args.elmore_table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
