"""The datasheet of the tie cell TIE beside the kit's sg13g2_tiehi and sg13g2_tielo.

make datasheets runs this module after the logic cells' datasheets. It runs benches/tie_resistance.sp on our
extracted netlist at each corner (one ngspice, one thread), takes our area from a signoff lvs run, the kit's areas
from its typical Liberty and the leakage from our Liberty and the kit's at each corner, and writes
doc/datasheets/TIE.rst. A file, corner, cell or figure that is missing or unreadable stops it.

python -m laneslice.tie_datasheet --areas REPORT --run FOLDER --out FOLDER [--config CONFIG] [--netlists FOLDER]
                                  [--lib CORNER=FILE] [--kit-lib CORNER=FILE] [--command TEXT] [CELL]
"""

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import datasheet
from . import table as cell_table
from .char.__main__ import CharError, read_config
from .datasheet import DatasheetError, rst_table

REPO = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BENCH = REPO / "benches" / "tie_resistance.sp"
PORTS = ["L_HI", "L_LO", "VDD", "VSS", "VNW", "VSUB"]  # the order of the bench's instance line
FIGURES = {"L_HI": "l_hi_ohm", "L_LO": "l_lo_ohm"}
RAILS = {"1": "VDD", "0": "VSS"}
TEST_CURRENT = 10e-6
LEAKAGE_FACTOR = 1.35  # as signoff's arcs check allows a cell with arcs
PRINTED = re.compile(rf"^\s*([a-z_]+)\s*=\s*({datasheet.NUMBER})\s*$")


def corner_include(corner, netlist, kit=KIT):
    return "\n".join([f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}",
                      f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""])


def read_figures(text, where):
    """{name: value} of the lines that a bench printed between its markers."""
    found = re.search(r"(?s)laneslice-figures begin\n(.*?)laneslice-figures end", text)
    if not found:
        raise DatasheetError(f"{where} printed no figures")
    values = {}
    for line in filter(str.strip, found[1].split("\n")):
        match = PRINTED.match(line)
        if not match:
            raise DatasheetError(f"{where} printed {line.strip()[:60]!r}, which is no figure")
        values[match[1]] = float(match[2])
    return values


def read_resistances(values, where):
    """{pin: ohm} of a bench's figures."""
    resistances = {}
    for pin, name in FIGURES.items():
        if name not in values:
            raise DatasheetError(f"{where} printed no {name}")
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise DatasheetError(f"{where}: {name} = {values[name]:g}, which is no resistance")
        resistances[pin] = values[name]
    return resistances


def read_leakage(values, where):
    """pW drawn from the supply at rest, of a bench's figures."""
    if "leakage_pw" not in values:
        raise DatasheetError(f"{where} printed no leakage_pw")
    if not (math.isfinite(values["leakage_pw"]) and values["leakage_pw"] > 0):
        raise DatasheetError(f"{where}: leakage_pw = {values['leakage_pw']:g}, which is no leakage")
    return values["leakage_pw"]


def leakage_agrees(liberty_pw, bench_pw, where):
    """Refuses a Liberty leakage further than LEAKAGE_FACTOR from the bench's, either way."""
    if not 1 / LEAKAGE_FACTOR <= liberty_pw / bench_pw <= LEAKAGE_FACTOR:
        raise DatasheetError(f"{where}: the Liberty gives {liberty_pw:.4g} pW and the bench at rest {bench_pw:.4g} pW, "
                             f"more than a factor of {LEAKAGE_FACTOR} apart")


def run_bench(corner, netlist, folder, cell="TIE", kit=KIT, deck=BENCH):
    """{name: value} that a bench printed at one corner, from one ngspice run in folder."""
    from .char.session import SessionError, subckt_ports

    try:
        ports = subckt_ports(netlist, cell)
    except SessionError as error:
        raise DatasheetError(str(error)) from None
    if ports != PORTS:
        raise DatasheetError(f"{netlist}: {cell} has the ports {' '.join(ports)}, and the bench places {' '.join(PORTS)}")
    if not shutil.which("ngspice"):
        raise DatasheetError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(corner_include(corner, netlist, kit))
    shutil.copy(deck, folder / "bench.sp")
    shutil.copy(Path(kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    text = done.stdout + done.stderr
    (folder / "bench.log").write_text(text)
    where = f"the bench at {corner.name} ({folder / 'bench.log'})"
    if done.returncode or re.search(r"(?im)^\s*error\b|simulation interrupted", text):
        raise DatasheetError(f"{where} failed")
    return read_figures(text, where)


def resistances(corner, netlist, folder, cell="TIE", kit=KIT, deck=BENCH):
    """{pin: ohm} of each output to its rail at one corner."""
    return read_resistances(run_bench(corner, netlist, folder, cell, kit, deck), f"the bench at {corner.name}")


def leakage(path, what, names, conditions):
    """{cell: pW} of cell_leakage_power in one Liberty file, which must be at conditions (volts, degrees)."""
    library = datasheet.parse_liberty(path, what)
    where = f"{what} {path}"
    _, watts = datasheet.liberty_units(library, path, what)
    volts, degrees = conditions
    found_volts = datasheet.liberty_number(library, "nom_voltage", where)
    found_degrees = datasheet.liberty_number(library, "nom_temperature", where)
    if not (math.isclose(found_volts, volts, abs_tol=1e-9) and math.isclose(found_degrees, degrees, abs_tol=1e-9)):
        raise DatasheetError(f"{where} is at {found_volts:g} V, {found_degrees:g} C, not at {volts:g} V, {degrees:g} C")
    found = {}
    for name in names:
        value = datasheet.liberty_number(datasheet.liberty_cell(library, path, what, name), "cell_leakage_power", f"{where}: {name}") * watts
        if not value > 0:
            raise DatasheetError(f"{where}: {name} has a leakage of {value:g} pW")
        found[name] = value
    return found


def sheet(cell, entry, kits, area, kit_area, leaks, ohms, rest, conditions, record):
    """The text of the datasheet. leaks is {corner: (ours pW, {kit cell: pW})}, ohms {corner: {pin: ohm}} and rest
    {corner: pW} the resistance bench's supply current at rest."""
    pins = entry["constants"]
    high = [pin for pin, value in pins.items() if value == "1"]
    low = [pin for pin, value in pins.items() if value == "0"]
    lines = [cell, "=" * len(cell), ""]
    lines += datasheet.paragraph(
        f"{cell} holds {', '.join(high)} at VDD and {', '.join(low)} at VSS, for the inputs that a block ties to a constant. "
        f"Each output is driven by a device whose gate a diode-connected device holds (a PMOS whose gate a diode-connected "
        f"NMOS holds low for {', '.join(high)}, an NMOS whose gate a diode-connected PMOS holds high for {', '.join(low)}), "
        f"so no gate is on a supply and no gate oxide sees a spike on the rails. One {cell} takes the place of "
        f"{' and '.join(kits)}. Its netlist is committed as it is drawn ({entry['netlist']}), and it has no timing arc.")
    lines += ["", "Pins", "----", ""]
    rows = [[pin, "output", f'function "{value}", tied to {RAILS[value]}'] for pin, value in pins.items()]
    rows += [[pin, use[0], use[1]] for pin, use in datasheet.USES.items()]
    lines += rst_table(["pin", "direction", "use"], rows)
    lines += ["", datasheet.BODY_ORDER, "", "Area", "----", ""]
    total = sum(kit_area.values())
    rows = [[cell, f"{area:.4f}", f"signoff lvs, {record['date']}"]]
    rows += [[kit, f"{kit_area[kit]:.4f}", "the kit's typical Liberty"] for kit in kits]
    rows += [[" + ".join(kits), f"{total:.4f}", "sum"]]
    lines += rst_table(["cell", "area (um2)", "from"], rows)
    lines += ["", f"{cell} takes {area / total:.2f} times the area of the two kit cells together.", "", "Leakage", "-------", ""]
    rows = []
    for corner, (ours, theirs) in leaks.items():
        rows.append([f"{corner} ({conditions[corner]})", f"{ours:.4g}", f"{rest[corner]:.4g}",
                     " + ".join(f"{theirs[kit]:.4g}" for kit in kits), f"{sum(theirs.values()):.4g}"])
    lines += rst_table(["corner", f"{cell}, Liberty (pW)", f"{cell}, bench (pW)", f"{' + '.join(kits)} (pW)", "kit sum (pW)"], rows)
    lines += [""] + datasheet.paragraph(
        f"Ours is cell_leakage_power of our Liberty at the corner, which the characteriser takes from ngspice on the "
        f"extracted netlist with both outputs open, and beside it the supply current at rest of the resistance bench "
        f"below, a second simulation of the same netlist. signoff's arcs check compares no leakage of a cell without "
        f"arcs, so the generator stops where the two lie more than a factor of {LEAKAGE_FACTOR} apart. The kit's are cell_leakage_power of its Liberty at the "
        f"same supply and temperature. At rest no device of our cell has the supply across its channel.")
    lines += ["", "Output resistance", "-----------------", ""]
    rows = [[f"{corner} ({conditions[corner]})", *(f"{values[pin]:.0f}" for pin in pins)] for corner, values in ohms.items()]
    lines += rst_table(["corner", *(f"{pin} to {RAILS[value]} (ohm)" for pin, value in pins.items())], rows)
    lines += [""] + datasheet.paragraph(
        f"Each figure is the DC resistance of an output to its rail, from ngspice on our extracted netlist (the bench "
        f"benches/tie_resistance.sp, {TEST_CURRENT * 1e6:g} uA drawn out of {', '.join(high)} and into {', '.join(low)}). "
        f"The kit gives no such figure. signoff does not simulate it again.")
    lines += ["", f"Made by {record['command']} on {record['date']}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.tie_datasheet")
    parser.add_argument("--areas", required=True, help="report.json of a signoff run with lvs")
    parser.add_argument("--run", required=True, help="the folder of the bench runs")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="signoff/laneslice.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--table", default=cell_table.CELLS)
    parser.add_argument("--lib", action="append", default=[], metavar="CORNER=FILE")
    parser.add_argument("--kit-lib", action="append", default=[], metavar="CORNER=FILE")
    parser.add_argument("--command", default="make datasheets", help="the command named in the datasheet")
    parser.add_argument("cell", nargs="?", default="TIE")
    args = parser.parse_args(argv)
    try:
        table = cell_table.read(args.table)
        entry = table.get(args.cell)
        if entry is None or not cell_table.constant(entry):
            raise DatasheetError(f"{args.cell} is no cell of the table with a netlist and constant outputs")
        kits = str(entry.get("kit_cell", "")).split()
        if not kits:
            raise DatasheetError(f"{args.cell} names no kit cell")
        ours = datasheet.OUR_LIBS | datasheet.by_corner(args.lib, "--lib", "FILE")
        theirs = datasheet.KIT_LIBS | datasheet.by_corner(args.kit_lib, "--kit-lib", "FILE")
        try:
            corners, _, _ = read_config(args.config)
        except CharError as error:
            raise DatasheetError(str(error)) from None
        corners = [corner for corner in corners if corner.name in datasheet.CORNERS]
        if [corner.name for corner in corners] != list(datasheet.CORNERS):
            raise DatasheetError(f"{args.config} does not give the corners {', '.join(datasheet.CORNERS)}")
        areas = datasheet.read_areas(args.areas)
        if args.cell not in areas:
            raise DatasheetError(f"{args.areas} gives no {args.cell}.area_um2")
        kit_area = datasheet.kit_areas(theirs["tt"], kits)
        conditions, leaks, ohms, rest = {}, {}, {}, {}
        for corner in corners:
            conditions[corner.name] = f"{corner.vdd:g} V, {corner.temp:g} C"
            point = (corner.vdd, corner.temp)
            mine = leakage(ours[corner.name], f"our Liberty at {corner.name}", [args.cell], point)[args.cell]
            leaks[corner.name] = (mine, leakage(theirs[corner.name], f"the kit's Liberty at {corner.name}", kits, point))
            values = run_bench(corner, Path(args.netlists) / f"{args.cell}.spice", Path(args.run) / corner.name, args.cell)
            ohms[corner.name] = read_resistances(values, f"the bench at {corner.name}")
            rest[corner.name] = read_leakage(values, f"the bench at {corner.name}")
            leakage_agrees(mine, rest[corner.name], f"{args.cell} at {corner.name}")
        record = {"command": args.command, "date": datetime.date.today().isoformat()}
        text = sheet(args.cell, entry, kits, areas[args.cell], kit_area, leaks, ohms, rest, conditions, record)
    except (DatasheetError, cell_table.TableError) as error:
        print(f"tie_datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.cell}.rst").write_text(text)
    print(f"tie_datasheet: {args.cell} -> {out / args.cell}.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
