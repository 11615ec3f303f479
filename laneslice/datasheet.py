"""Datasheets of the logic cells, each beside its kit cell, from runs of the kit comparison bench.

make datasheets runs signoff sim of the bench kit_compare over a sweep of loads, one output folder a corner, and
then this module. It reads the figures of every run as signoff does (post.log, lines NAME = NUMBER), the rows of
each corner's spec/values.csv, the cell areas of a signoff lvs run, our Liberty and the kit's at each corner for
input capacitance and leakage, and the site's LEF for the cell's width. It adds the Elmore estimate of every arc
(laneslice.elmore) beside the bench's delay, and writes doc/datasheets/CELL.rst and CELL.png and the table of
estimates for the design note. A file, run, corner, cell, pin or figure that is missing or unreadable stops it.

python -m laneslice.datasheet --run tt=FOLDER --run ss=FOLDER --areas REPORT --nominal 23.4f --out FOLDER
                              --elmore-table FILE [--lib CORNER=FILE] [--kit-lib CORNER=FILE] [--site LEF]
                              [--plans FOLDER] [--netlists FOLDER] [CELL...]
"""

import argparse
import csv
import hashlib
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
KIT_LIBRARIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIBS = {"tt": KIT_LIBRARIES / "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": KIT_LIBRARIES / "sg13g2_stdcell_slow_1p08V_125C.lib"}
OUR_LIBS = {corner: Path("lib") / f"laneslice_{corner}.lib" for corner in CORNERS}
SITE = Path("lef/laneslice_site.lef")
SITE_NAME = "laneslice_site"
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


PARSED = {}


def parse_liberty(path, what):
    """The liberty-parser library of a file, parsed once for each text, since the kit's files take seconds."""
    from liberty.parser import parse_liberty as parse

    text = read_text(path, what)
    key = hashlib.sha256(text.encode()).hexdigest()
    if key not in PARSED:
        try:
            PARSED[key] = parse(text)
        except Exception as error:
            raise DatasheetError(f"{what} {path} cannot be read: {str(error).splitlines()[0]}") from None
    return PARSED[key]


def liberty_cell(library, path, what, name):
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') == name:
            return group
    raise DatasheetError(f"{what} {path} has no cell {name}")


def kit_areas(path, names):
    """{kit cell: area} from the kit's Liberty."""
    library = parse_liberty(path, "the kit's Liberty")
    found = {}
    for name in names:
        try:
            found[name] = float(liberty_cell(library, path, "the kit's Liberty", name)["area"])
        except (TypeError, ValueError, KeyError):
            raise DatasheetError(f"the kit's Liberty gives {name} no area") from None
    return found


def liberty_number(group, key, where):
    try:
        value = float(group[key])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{where} gives no number {key}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is {value}")
    return value


def liberty_units(library, path, what):
    """(femtofarads per capacitance unit, picowatts per leakage unit) of a library."""
    try:
        scale, unit = library["capacitive_load_unit"]
        farads = float(scale) * {"ff": 1.0, "pf": 1e3}[str(unit).strip('"').lower()]
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{what} {path} has no capacitive_load_unit in ff or pf") from None
    text = str(library.get("leakage_power_unit", "")).strip('"')
    match = re.fullmatch(r"(1|10|100)([fpnum]?)W", text)
    if not match:
        raise DatasheetError(f"{what} {path} has no leakage_power_unit of watts ({text or 'none'})")
    return farads, float(match[1]) * SCALE[match[2]] / 1e-12


def corner_point(conditions, where):
    """(volts, degrees C) of the conditions that signoff writes, such as '1.2 V, 25 C'."""
    match = re.fullmatch(rf"({NUMBER}) V, ({NUMBER}) C", conditions.strip())
    if not match:
        raise DatasheetError(f"{where}: the conditions {conditions!r} are not 'VOLTS V, DEGREES C'")
    return float(match[1]), float(match[2])


def liberty_figures(path, what, cells, conditions):
    """{cell: {"capacitance": {pin: fF}, "leakage": pW, "states": [(when, pW)]}} of one Liberty file.

    cells is {cell: [input pins]}. The file must be at the run's supply and temperature, so that a file of the
    other corner is refused.
    """
    library = parse_liberty(path, what)
    where = f"{what} {path}"
    farads, watts = liberty_units(library, path, what)
    volts, degrees = corner_point(conditions, where)
    found_volts, found_degrees = liberty_number(library, "nom_voltage", where), liberty_number(library, "nom_temperature", where)
    if not (math.isclose(found_volts, volts, abs_tol=1e-9) and math.isclose(found_degrees, degrees, abs_tol=1e-9)):
        raise DatasheetError(f"{where} is at {found_volts:g} V, {found_degrees:g} C, not at the run's {conditions}")
    found = {}
    for name, inputs in cells.items():
        cell = liberty_cell(library, path, what, name)
        pins = {str(group.args[0]).strip('"'): group for group in cell.get_groups("pin")}
        capacitance = {}
        for pin in inputs:
            if pin not in pins:
                raise DatasheetError(f"{where}: {name} has no pin {pin}")
            value = liberty_number(pins[pin], "capacitance", f"{where}: {name} pin {pin}") * farads
            if not value > 0:
                raise DatasheetError(f"{where}: {name} pin {pin} has a capacitance of {value:g} fF")
            capacitance[pin] = value
        leakage = liberty_number(cell, "cell_leakage_power", f"{where}: {name}") * watts
        states = []
        for group in cell.get_groups("leakage_power"):
            if group.get("when") is None:
                raise DatasheetError(f"{where}: {name} has a leakage_power with no when")
            states.append((str(group["when"]).strip('"'), liberty_number(group, "value", f"{where}: {name} leakage_power") * watts))
        if not states:
            raise DatasheetError(f"{where}: {name} has no state-dependent leakage_power")
        if not leakage > 0 or any(not value > 0 for _, value in states):
            raise DatasheetError(f"{where}: {name} has a leakage that is not above zero")
        found[name] = {"capacitance": capacitance, "leakage": leakage, "states": states}
    return found


def liberty_name(path, what):
    return str(parse_liberty(path, what).args[0]).strip('"')


def read_site(path):
    """(width, height) in um of the site laneslice_site in a LEF."""
    text = read_text(path, "the site's LEF")
    match = re.search(rf"(?ms)^\s*SITE {SITE_NAME}\b(.*?)^\s*END {SITE_NAME}\b", text)
    size = match and re.search(rf"^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;", match[1], re.M)
    if not size:
        raise DatasheetError(f"{path} gives no SIZE of the site {SITE_NAME}")
    width, height = float(size[1]), float(size[2])
    if not (width > 0 and height > 0):
        raise DatasheetError(f"{path}: the site {SITE_NAME} is {width:g} by {height:g} um")
    return width, height


def sites_of(cell, area, site):
    """(width in um, sites) of a cell from its area and the site, which must hold a whole number of sites."""
    width = area / site[1]
    sites = width / site[0]
    if round(sites) < 1 or abs(sites - round(sites)) > 1e-3:
        raise DatasheetError(f"{cell}: its area of {area:g} um2 is {sites:.4f} sites of {site[0]:g} by {site[1]:g} um, "
                             "not a whole number")
    return width, round(sites)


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


def margin(ours, kit, where):
    """How far our figure lies below the kit's, in percent of the kit's: above zero where ours is lower."""
    if not kit > 0:
        raise DatasheetError(f"{where}: the kit's figure is {kit:g}, so no margin can be taken")
    return (kit - ours) / kit * 100


def percent(share):
    """A margin's size as printed. Below 1 % it keeps two decimals and never rounds up to 1 %."""
    size = abs(share)
    if size < 0.005:
        return "less than 0.01 %"
    if size < 1:
        return f"{min(round(size, 2), 0.99):.2f} %"
    return f"{size:.1f} %"


def verdict(share, what=""):
    """'wins by 22.1 %', 'loses by 47.5 %' or 'ties', with what it is on where given."""
    on = f" on {what}" if what else ""
    if share > 0:
        return f"wins{on} by {percent(share)}"
    if share < 0:
        return f"loses{on} by {percent(share)}"
    return f"ties{on}"


def narrow(share):
    """A win by less than 1 %."""
    return 0 < share < 1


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


def arcs_described(selected, inputs, output):
    """Arcs in words, by output edge: 'every arc with Y rising', 'the arcs from A and B with Y falling'."""
    if len(selected) == 2 * len(inputs):
        return "every arc"
    parts = []
    for edge in EDGES:
        pins = [pin for pin in inputs if (pin, edge) in selected]
        moving = f"{output} {'rising' if edge == 'rise' else 'falling'}"
        if len(pins) == len(inputs) > 1:
            parts.append(f"every arc with {moving}")
        elif pins:
            named = pins[0] if len(pins) == 1 else f"{', '.join(pins[:-1])} and {pins[-1]}"
            parts.append(f"the arc{'s' if len(pins) > 1 else ''} from {named} with {moving}")
    return " and ".join(parts)


def spread(shares):
    low, high = percent(min(shares, key=abs)), percent(max(shares, key=abs))
    return f"by {low}" if low == high else f"by {low.removesuffix(' %')} to {high}"


def summary(cell, kit, inputs, output, found, load):
    """The summary's table and text: every arc's delay, the worst-arc delay and the peak, ours beside the kit's."""
    header = [f"Figure at {load}"] + [name for corner in CORNERS for name in (corner, f"kit {corner}", f"margin {corner}")]
    shares = {corner: {} for corner in CORNERS}
    rows = []
    for label, key, arc in ([("worst-arc delay (ps)", "delay", None), ("peak current (uA)", "peak", None)]
                            + [(f"{arc_name(arc, output)} (ps)", "delay", arc) for arc in found[CORNERS[0]]["arcs"]]):
        row = [label]
        for corner in CORNERS:
            ours = found[corner]["whole" if arc is None else "arcs"]
            theirs = found[corner]["kit whole" if arc is None else "kit arcs"]
            ours, theirs = (ours[key], theirs[key]) if arc is None else (ours[arc][key], theirs[arc][key])
            share = margin(ours, theirs, f"{cell} at {corner}, {label}")
            shares[corner][arc or key] = share
            row += [f"{ours:.1f}", f"{theirs:.1f}", verdict(share)]
        rows.append(row)
    lines = paragraph(f"Each figure of {cell} stands beside that of {kit} from the same bench at {load}. The margin is "
                      f"the difference as a share of the kit cell's figure, and {cell} wins where its figure is lower.")
    lines += [""] + rst_table(header, rows)
    for corner in CORNERS:
        whole, kit_whole, share = found[corner]["whole"], found[corner]["kit whole"], shares[corner]
        text = [f"At {corner}, {cell} {verdict(share['delay'], 'worst-arc delay')} ({whole['delay']:.1f} against "
                f"{kit_whole['delay']:.1f} ps) and {verdict(share['peak'], 'peak current')} ({whole['peak']:.1f} against "
                f"{kit_whole['peak']:.1f} uA)."]
        arcs = {arc: value for arc, value in share.items() if isinstance(arc, tuple)}
        won = [arc for arc, value in arcs.items() if value > 0]
        lost = [arc for arc, value in arcs.items() if value < 0]
        tied = [arc for arc, value in arcs.items() if value == 0]
        parts = []
        if lost:
            parts.append(f"loses on {arcs_described(lost, inputs, output)}, {spread([arcs[arc] for arc in lost])}")
        if won:
            parts.append(f"wins on {arcs_described(won, inputs, output)}, {spread([arcs[arc] for arc in won])}")
        if tied:
            parts.append(f"ties on {arcs_described(tied, inputs, output)}")
        text.append(f"Arc by arc it {', and '.join(parts)}.")
        small = [(label, value) for label, value in (("worst-arc delay", share["delay"]), ("peak current", share["peak"]))
                 if narrow(value)]
        small += [(f"the arc from {arc[0]} with {output} {'rising' if arc[1] == 'rise' else 'falling'}", arcs[arc])
                  for arc in arcs if narrow(arcs[arc])]
        if small:
            listed = [f"{label} ({percent(value)})" for label, value in small]
            joined = listed[0] if len(listed) == 1 else f"{', '.join(listed[:-1])} and {listed[-1]}"
            text.append(f"Its win{'s are' if len(small) > 1 else ' is'} below 1 % on {joined}.")
        lines += [""] + paragraph(" ".join(text))
    return lines


def supply_notes(cell, kit, output, found):
    """Why VDD alone can peak above VDD and VNW together, and why a falling output can draw a negative charge."""
    lines = []
    higher = [corner for corner in CORNERS if found[corner]["whole"]["peak_vdd"] > found[corner]["whole"]["peak"]]
    if higher:
        said = " and ".join(f"{found[corner]['whole']['peak_vdd']:.1f} against {found[corner]['whole']['peak']:.1f} uA "
                            f"at {corner}" for corner in higher)
        text = [f"VDD alone peaks higher than VDD and VNW together ({said})."]
        for corner in higher:
            whole, kit_peak = found[corner]["whole"], found[corner]["kit whole"]["peak"]
            if whole["peak_vdd"] > kit_peak >= whole["peak"]:
                text.append(f"At {corner} VDD alone ({whole['peak_vdd']:.1f} uA) lies above the peak of {kit} "
                            f"({kit_peak:.1f} uA), while VDD and VNW together ({whole['peak']:.1f} uA) lie below it.")
        text.append(f"On a rising output part of the current that VDD sends through the PMOS into {output} discharges the "
                    "junctions of the PMOS drains to the n-well, and so leaves the cell again through VNW, where the "
                    f"bench meters it apart. {kit} ties its n-well to VDD inside, so that this current returns within "
                    "its VDD net, and only the sum of our VDD and VNW is measured as the kit cell's VDD is.")
        lines += [""] + paragraph(" ".join(text))
    negative = {corner: [(name, found[corner][key]["q_fall"]) for name, key in ((cell, "whole"), (kit, "kit whole"))
                         if found[corner][key]["q_fall"] < 0] for corner in CORNERS}
    if said := ", ".join(" and ".join(f"{charge:.2f} fC for {name}" for name, charge in charges) + f" at {corner}"
                         for corner, charges in negative.items() if charges):
        lines += [""] + paragraph(
            f"A falling output can draw a negative charge ({said}). The PMOS then turns off, while the rising input "
            "drives the charge held between the PMOS gate and its source and channel back into VDD. That charge can "
            "exceed what the short-circuit current and the recharging of the drain junctions through the n-well draw.")
    return lines, bool(higher or said)


def datasheet(cell, entry, kit, runs, areas, nominal, picture, estimates, liberty, site):
    """The text of doc/datasheets/CELL.rst.

    estimates is {corner: {cell: {"units", "arcs"}}} of laneslice.elmore, liberty is {corner: {"ours", "kit",
    "names"}} of liberty_figures and the two libraries' names, and site is the (width, height) of read_site.
    """
    pins = entry.get("pins", {})
    inputs = [pin for pin, kind in pins.items() if kind == "input"]
    output = next(pin for pin, kind in pins.items() if kind == "output")
    records = [runs[corner]["record"] for corner in CORNERS]
    dates = " and ".join(dict.fromkeys(record["date"] for record in records))
    versions = " and ".join(dict.fromkeys(record["signoff"] for record in records))
    load = f"{nominal * 1e15:g} fF"
    width, sites = sites_of(cell, areas[cell], site)
    found = {}
    for corner in CORNERS:
        point = runs[corner]["points"][nominal]
        where = f"{corner} cload={point['load']}"
        whole, arcs = cell_figures(point["figures"], cell, inputs, where, True)
        kit_whole, kit_arcs = cell_figures(point["figures"], kit, inputs, where, False)
        found[corner] = {"whole": whole, "arcs": arcs, "kit whole": kit_whole, "kit arcs": kit_arcs, "where": where,
                         "won": point["rows"].get(f"{cell}_vs_kit")}

    # head
    lines = [f".. Generated by python -m laneslice.datasheet (make datasheets) on {dates}, with {versions}, from",
             *(f"   {record['command']}" for record in records),
             "   Edit the generator or run make datasheets again, not this file.", "",
             cell, "=" * len(cell), ""]
    lines += paragraph(f"{cell} computes ``{entry['function']}`` in a cell {width:.2f} um wide, {sites} sites of "
                       f"``{SITE_NAME}``. Its kit counterpart is ``{kit}``. The figures of delay, current and charge come "
                       "from one bench that runs both cells, each extracted from its layout, from the same input "
                       "sources into equal loads. Input capacitance and leakage come from the Liberty files.")

    # summary
    lines += ["", "Summary", "-------", ""]
    lines += summary(cell, kit, inputs, output, found, load)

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

    # capacitance and leakage
    lines += ["", "Input capacitance and leakage", "-----------------------------", ""]
    sides = (("ours", cell), ("kit", kit))
    columns = [name for corner in CORNERS for name in (corner, f"kit {corner}")]
    rows = [[pin] + [f"{liberty[corner][side][name]['capacitance'][pin]:.2f}" for corner in CORNERS for side, name in sides]
            for pin in inputs]
    lines += rst_table(["Input capacitance (fF)"] + columns, rows)
    rows = [["cell_leakage_power"] + [f"{liberty[corner][side][name]['leakage']:.1f}" for corner in CORNERS for side, name in sides]]
    for label, pick in (("least state", min), ("greatest state", max)):
        row = [label]
        for corner in CORNERS:
            for side, name in sides:
                when, value = pick(liberty[corner][side][name]["states"], key=lambda state: state[1])
                row.append(f"{value:.1f} ({when.replace(' ', '')})")
        rows.append(row)
    lines += [""] + rst_table(["Leakage (pW)"] + columns, rows)
    ours_names = " and ".join(f"``{liberty[corner]['names'][0]}``" for corner in CORNERS)
    kit_names = " and ".join(f"``{liberty[corner]['names'][1]}``" for corner in CORNERS)
    lines += [""] + paragraph(
        f"These figures do not come from the bench. Ours are those of our Liberty files {ours_names}, which our "
        "characteriser (make char) wrote from the cell's netlist of signoff extract. There an input's ``capacitance`` "
        "is the charge over swing of its source, and leakage is the power at rest from the supplies, the body ports and "
        f"every input held high. The kit's figures are quoted from its Liberty files {kit_names}, which are at our "
        "corners' supply and temperature, and were not simulated again. The kit's Liberty does not state what its "
        "leakage counts. Each leakage is given in pW, as ``cell_leakage_power`` and as the least and greatest of the "
        "state-dependent ``leakage_power`` values, each with its ``when``.")
    lines += [""] + paragraph(
        "Signoff's arcs check simulates our pin capacitances and three leakage states of each cell again and holds "
        "them within a factor of 1.35. The tests of the datasheet generator hold INV_X1's two leakage states and its "
        "``cell_leakage_power`` at tt within 5 % of an ngspice operating point of each state.")

    # arcs at the nominal load
    lines += ["", f"Arcs at {load}", "-" * len(f"Arcs at {load}"), ""]
    lines += paragraph("Delay is taken from the input at 50 % to the output at 50 %. Peak current is the greatest "
                       "current drawn from the supply (VDD and VNW for ours, VDD for the kit's), and charge is the "
                       "charge drawn from it over the run of the arc. Each figure is the worst over the side inputs "
                       "that let the output follow the input. The Elmore column is the estimate of the design note "
                       "\"Elmore delay estimate\" for our cell at the same load, the greatest over the same side "
                       "inputs, and the ratio is that estimate over the bench's delay. It is compared only.")
    for corner in CORNERS:
        arcs, kit_arcs, where = found[corner]["arcs"], found[corner]["kit arcs"], found[corner]["where"]
        estimated = elmore_delays(estimates, cell, corner, list(arcs))
        rows = [(arc_name(arc, output), f"{arcs[arc]['delay']:.1f}", f"{kit_arcs[arc]['delay']:.1f}",
                 f"{estimated[arc]:.1f}", f"{ratio(estimated[arc], arcs[arc]['delay'], where):.2f}",
                 f"{arcs[arc]['peak']:.1f}", f"{kit_arcs[arc]['peak']:.1f}",
                 f"{arcs[arc]['charge']:.2f}", f"{kit_arcs[arc]['charge']:.2f}") for arc in arcs]
        lines += ["", f".. table:: {corner}, {runs[corner]['conditions']}", ""]
        lines += ["   " + text for text in rst_table(["Arc", "Delay ps", "kit", "Elmore ps", "ratio", "Peak uA", "kit",
                                                      "Charge fC", "kit"], rows)]
        slow, high = greatest(arcs, "delay"), greatest(arcs, "peak")
        lines += [""] + paragraph(f"At {corner} the slowest arc of {cell} is {arc_name(slow, output)} "
                                  f"({arcs[slow]['delay']:.1f} ps), and the greatest current is drawn on "
                                  f"{arc_name(high, output)} ({arcs[high]['peak']:.1f} uA).")

    lines += stage_estimates(cell, output, estimates)

    # whole cell
    lines += ["", "Whole cell", "----------", ""]
    header = [f"Figure at {load}"] + [name for corner in CORNERS for name in (corner, f"kit {corner}")]
    rows = []
    for label, key, digits in (("worst delay (ps)", "delay", 1), ("peak current (uA)", "peak", 1),
                               ("peak current of VDD alone (uA)", "peak_vdd", 1),
                               ("charge per rising output (fC)", "q_rise", 2), ("charge per falling output (fC)", "q_fall", 2)):
        row = [label]
        for corner in CORNERS:
            whole, kit_whole = found[corner]["whole"], found[corner]["kit whole"]
            row += [f"{whole[key]:.{digits}f}", f"{kit_whole[key]:.{digits}f}" if key in kit_whole else "none"]
        rows.append(row)
    lines += rst_table(header, rows)
    notes, explained = supply_notes(cell, kit, output, found)
    lines += notes
    if wins := [(corner, found[corner]["won"]) for corner in CORNERS if found[corner]["won"] is not None]:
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
    if explained:
        lines += [""] + paragraph(
            "The reasons given under Whole cell rest on how the bench splits our current between VDD and VNW. The test "
            "test_supply_split_of_inv_x1 of the datasheet generator runs INV_X1 alone at tt in ngspice, driven and "
            "metered as in the bench, and requires that VNW carries current out of the cell at the peak of VDD on the "
            "rising output, and that on the falling output VDD gives charge back while the input rises and VNW draws "
            "charge.")
    units = "; ".join(f"{corner} {estimates[corner][cell]['units'].nmos:.0f} and {estimates[corner][cell]['units'].pmos:.0f}"
                      for corner in CORNERS)
    lines += [""] + paragraph("The Elmore estimates were computed by the same generator from the cell's plan and its "
                              "netlist of signoff extract, with the unit resistances of the bench unit_resistance in "
                              f"ohm um (NMOS and PMOS: {units}).")
    return "\n".join(lines) + "\n"


def stage_estimates(cell, output, estimates):
    """Lines with the Elmore estimate of every stage of a cell of several stages, and none for a cell of one.

    Each arc's estimate must be the sum of its stages, or the estimate is taken as garbled.
    """
    rows, first = [], None
    for corner in CORNERS:
        for arc, found in estimates[corner][cell]["arcs"].items():
            parts = getattr(found, "stages", ())
            if not parts:
                continue
            total = sum(part.delay_ps for part in parts)
            if not math.isclose(total, found.delay_ps, rel_tol=1e-6, abs_tol=1e-6):
                raise DatasheetError(f"{cell}: the Elmore estimate of {arc_name(arc, output)} at {corner} is {found.delay_ps:g} ps, "
                                     f"and its stages add up to {total:g} ps")
            first = first or (arc, parts)
            for part in parts:
                rows.append((corner, arc_name(arc, output), part.output, "rising" if part.edge == "rise" else "falling",
                             f"{part.load * 1e15:.2f}", f"{part.delay_ps:.1f}"))
    if not rows:
        return []
    lines = ["", "Elmore estimate by stage", "-" * len("Elmore estimate by stage"), ""]
    (pin, edge), parts = first
    moves = ", then ".join(f"{part.output} {'rising' if part.edge == 'rise' else 'falling'}" for part in parts)
    lines += paragraph(f"{cell} is built of stages, and the Elmore estimate of an arc is the sum of the estimates of the "
                       "stages that the input's edge switches. A stage before the last is loaded by the gates that its "
                       "output drives (the channel, Cox W L, and the overlaps at both ends), and the last stage by the "
                       f"load. The edges of the stages alternate, so {arc_name((pin, edge), output)} is made of {moves}.")
    lines += [""] + rst_table(["Corner", "Arc", "Stage output", "Its edge", "Load fF", "Elmore ps"], rows)
    return lines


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


def by_corner(texts, option, what):
    """{corner: value} of options CORNER=VALUE, each corner given once."""
    found = {}
    for text in texts:
        corner, equals, value = text.partition("=")
        if not equals or not value or corner in found:
            raise DatasheetError(f"{option} {text!r} is not CORNER={what} of a corner given once")
        found[corner] = value
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.datasheet")
    parser.add_argument("--run", action="append", default=[], metavar="CORNER=FOLDER")
    parser.add_argument("--areas", required=True, help="report.json of a signoff run with lvs")
    parser.add_argument("--nominal", required=True, help="the load of the arc tables, as given to --at cload")
    parser.add_argument("--lib", action="append", default=[], metavar="CORNER=FILE",
                        help=f"our Liberty of a corner (default: {OUR_LIBS['tt']} and its like)")
    parser.add_argument("--kit-lib", action="append", default=[], metavar="CORNER=FILE",
                        help="the kit's Liberty of a corner (default: its typical and slow files at our corners)")
    parser.add_argument("--site", default=SITE, help=f"the LEF of {SITE_NAME}")
    parser.add_argument("--table", default=cell_table.CELLS)
    parser.add_argument("--out", required=True)
    parser.add_argument("--elmore-table", required=True, help="the design note's table of Elmore estimates, written here")
    parser.add_argument("--plans", default="build/plan", help="the cells' plans, CELL.json")
    parser.add_argument("--netlists", default="build/extracted", help="the cells' netlists of signoff extract, CELL.spice")
    parser.add_argument("cells", nargs="*", help="default: every logic cell of the table with a kit cell")
    args = parser.parse_args(argv)
    try:
        folders = by_corner(args.run, "--run", "FOLDER")
        ours = OUR_LIBS | by_corner(args.lib, "--lib", "FILE")
        theirs = KIT_LIBS | by_corner(args.kit_lib, "--kit-lib", "FILE")
        if extra := sorted(set(ours) - set(CORNERS)) + sorted(set(theirs) - set(CORNERS)):
            raise DatasheetError(f"the Liberty of {extra[0]} is given, which is not one of {', '.join(CORNERS)}")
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
        areas |= kit_areas(theirs["tt"], list(kits.values()))
        site = read_site(args.site)
        inputs = {cell: [pin for pin, kind in table[cell]["pins"].items() if kind == "input"] for cell in names}
        liberty = {}
        for corner in CORNERS:
            conditions = runs[corner]["conditions"]
            liberty[corner] = {
                "ours": liberty_figures(ours[corner], f"our Liberty at {corner}", inputs, conditions),
                "kit": liberty_figures(theirs[corner], f"the kit's Liberty at {corner}",
                                       {kits[cell]: inputs[cell] for cell in names}, conditions),
                "names": (liberty_name(ours[corner], "our Liberty"), liberty_name(theirs[corner], "the kit's Liberty"))}
        out = Path(args.out)
        estimates = elmore_estimates(names, runs, nominal, args.plans, args.netlists)
        texts = {cell: datasheet(cell, table[cell], kits[cell], runs, areas, nominal, f"{cell}.png", estimates, liberty, site)
                 for cell in names}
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
