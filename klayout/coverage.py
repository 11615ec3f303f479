# Places combinations of the coverage list through the gate PCell, as a user would, for make coverage.
# Run with klayout -zz -rd cases=tests/cases/coverage.toml -rd out=build/coverage -rd worker=0 -r klayout/coverage.py,
# with the kit's and this repository's klayout folders on KLAYOUT_PATH. -rd names=NAND3_KIT,INV_NARROW places only
# those. Workers share the list by claiming each combination in out/claims, so several can run side by side.

import json
import os
import sys
import time
from pathlib import Path

import pya

import laneslice_pcells
from laneslice import cdl, coverage


class HarnessError(Exception):
    pass


# The PCell plans inside gate_parameters and hands the plan to no caller, so it is kept here on its way out. The
# drawing and the CDL then follow one plan, the one that KLayout's produce drew from.
made = []
_gate_parameters = laneslice_pcells.gate_parameters


def _recording(values):
    found = _gate_parameters(values)
    made.append(found)
    return found


laneslice_pcells.gate_parameters = _recording


def claim(folder, name):
    """True for the one worker that creates the claim of this combination."""
    try:
        os.close(os.open(folder / name, os.O_CREAT | os.O_EXCL | os.O_WRONLY))
    except FileExistsError:
        return False
    return True


def write(path, text):
    """Written under another name first, so that a stopped worker leaves no half file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    partial.write_text(text)
    partial.replace(path)


def flat(layout, name, variant):
    """A layout whose only cell is the placed variant, flattened and named after the combination."""
    top = layout.create_cell(name)
    top.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))
    top.flatten(-1, True)
    for other in [each for each in layout.each_cell() if each.cell_index() != top.cell_index()]:
        other.delete()
    return top


def place(combination, folder, worker, run):
    name = combination["name"]
    parameters = {"function": combination["function"], "wn_ref": combination["wn_ref"], "wp_ref": combination["wp_ref"]}
    record = {"name": name, "function": combination["function"], "wn_ref": combination["wn_ref"],
              "wp_ref": combination["wp_ref"], "worker": worker, "sites": None, "error": None, "ports": None, "lef_error": None}
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    made.clear()

    start = time.perf_counter()
    try:
        variant = laneslice_pcells.place(layout, "gate", parameters)
    except Exception as error:
        record["seconds"] = round(time.perf_counter() - start, 3)
        text = str(error) if isinstance(error, laneslice_pcells.LayoutError) else f"{type(error).__name__}: {error}"
        record["error"] = (text.strip().splitlines() or [type(error).__name__])[0]
        write(folder / "records" / f"{name}.json", json.dumps(record, indent=1) + "\n")
        print(f"coverage: {name} not drawn in {record['seconds']:.1f} s: {record['error']}")
        return
    record["seconds"] = round(time.perf_counter() - start, 3)

    # KLayout leaves an empty cell when produce raises, so an empty variant is no drawing
    if not made:
        raise HarnessError(f"{name}: the gate PCell made no plan that this script saw")
    if variant is None or variant.dbbox().empty():
        raise HarnessError(f"{name}: the gate PCell checked its parameters and then drew nothing")
    plan, sites, _ = made[-1]
    plan = dict(plan, cell=name)

    flat(layout, name, variant)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"), options)
    write(folder / "plan" / f"{name}.json", json.dumps(plan, indent=1) + "\n")
    header = f"* {name}: written by make coverage (klayout/coverage.py, laneslice.cdl) from the gate PCell's plan\n"
    write(folder / "cells" / f"{name}.cdl", header + cdl.netlist(plan))
    record["sites"] = sites
    record["ports"] = list(plan["ports"])
    record["lef_error"] = coverage.write_lef(name, folder / "gds" / f"{name}.gds", plan["pins"], folder / "lef" / f"{name}.lef", run)
    write(folder / "records" / f"{name}.json", json.dumps(record, indent=1) + "\n")
    print(f"coverage: {name} drawn in {sites} sites in {record['seconds']:.1f} s"
          + (f"; no LEF: {record['lef_error']}" if record["lef_error"] else ""))


def main():
    folder = Path(out)
    chosen = coverage.read_list(Path(cases))
    if "names" in globals():
        wanted = [word for word in names.split(",") if word]
        known = {combination["name"] for combination in chosen}
        if strangers := [word for word in wanted if word not in known]:
            raise coverage.CoverageError(f"{strangers[0]} is no combination of the coverage list")
        chosen = [combination for combination in chosen if combination["name"] in wanted]
    worker = int(globals().get("worker", 0))
    run = folder / "run" / str(worker)
    claims = folder / "claims"
    for each in (run, claims):
        each.mkdir(parents=True, exist_ok=True)
    for combination in chosen:
        if claim(claims, combination["name"]):
            place(combination, folder, worker, run)


try:
    main()
except (HarnessError, coverage.CoverageError, cdl.CdlError) as error:
    print(f"coverage: {error}", file=sys.stderr)
    sys.exit(1)
