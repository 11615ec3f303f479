"""The gate assembly's coverage score, written by make coverage into doc/coverage.rst.

Every function of the coverage list is placed through the gate PCell at every reference width of the list, by
KLayout workers (klayout/coverage.py) that each leave a record of the sites or the error. The drawn combinations go
into a signoff configuration of kind cells, and the report of its drc and lvs run is read back with the records
into one table. A combination that was not drawn is never judged, and a missing or garbled record or report stops
the score rather than count as a miss or a pass.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = ["VDD", "VSS", "VNW", "VSUB"]
STATUSES = {"pass", "fail", "error", "open"}
TAP = {"layout": "build/gds/TAP.gds", "schematic": "cells/TAP.cdl", "lef": ["lef/TAP.lef", "lef/laneslice_site.lef"]}


class CoverageError(Exception):
    pass


def read_list(path):
    """[{name, function, width, wn_ref, wp_ref}] of the list, function by function in the list's order of widths."""
    try:
        found = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CoverageError(f"coverage list {path} cannot be read: {error}") from None
    functions, widths = found.get("functions"), found.get("widths")
    if not isinstance(functions, dict) or not functions:
        raise CoverageError(f"coverage list {path} has no [functions] table of names and functions")
    if not isinstance(widths, dict) or not widths:
        raise CoverageError(f"coverage list {path} has no [widths] table of wn_ref and wp_ref")
    if strangers := sorted(set(found) - {"functions", "widths"}):
        raise CoverageError(f"coverage list {path} has a table {strangers[0]}, which is neither functions nor widths")
    for name in list(functions) + list(widths):
        if not re.fullmatch(r"[A-Z][A-Z0-9]*", name):
            raise CoverageError(f"coverage list {path}: {name!r} is no name of capitals and digits")
    for name, function in functions.items():
        if not isinstance(function, str) or "=" not in function:
            raise CoverageError(f"coverage list {path}: {name} = {function!r} is no function such as \"Y = !A\"")
    for width, pair in widths.items():
        if not isinstance(pair, dict) or sorted(pair) != ["wn_ref", "wp_ref"]:
            raise CoverageError(f"coverage list {path}: width {width} must give wn_ref and wp_ref, and nothing else")
        if not all(isinstance(value, str) and value.strip() for value in pair.values()):
            raise CoverageError(f"coverage list {path}: width {width} gives wn_ref and wp_ref as {pair}, not as strings")
    return [{"name": f"{name}_{width}", "function": function, "width": width, **pair}
            for name, function in functions.items() for width, pair in widths.items()]


# records

def read_record(path, combination):
    """A worker's record of one combination, checked against the list."""
    name = combination["name"]
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CoverageError(f"{name} has no record at {path}; its placement did not finish") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CoverageError(f"the record of {name} at {path} cannot be read: {error}") from None
    if not isinstance(record, dict):
        raise CoverageError(f"the record of {name} at {path} is no JSON object")
    for key in ("name", "function", "wn_ref", "wp_ref"):
        if record.get(key) != combination[key]:
            raise CoverageError(f"the record of {name} gives {key} = {record.get(key)!r}, and the list {combination[key]!r}")
    seconds = record.get("seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0:
        raise CoverageError(f"the record of {name} gives seconds = {seconds!r}, which is no time")
    sites, error, ports = record.get("sites"), record.get("error"), record.get("ports")
    if error is None:
        if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
            raise CoverageError(f"the record of {name} gives no error and sites = {sites!r}, which is no width in sites")
        if not isinstance(ports, list) or not all(isinstance(port, str) and port for port in ports) or \
                not set(SUPPLIES) <= set(ports):
            raise CoverageError(f"the record of {name} gives ports = {ports!r}, not a list of pins and the supplies")
        lef = record.get("lef_error")
        if lef is not None and (not isinstance(lef, str) or not lef.strip()):
            raise CoverageError(f"the record of {name} gives lef_error = {lef!r}, neither null nor Magic's refusal")
    elif not isinstance(error, str) or not error.strip() or "\n" in error or sites is not None:
        raise CoverageError(f"the record of {name} gives error = {error!r} and sites = {sites!r}; a record holds "
                            "either the sites or the first line of the error")
    return record


def read_records(folder, combinations):
    return {each["name"]: read_record(Path(folder) / f"{each['name']}.json", each) for each in combinations}


# signoff

def write_lef(name, gds, pins, out, run):
    """Magic's LEF abstract of a drawn combination, as make cases writes a test cell's, or the first line of Magic's
    refusal. A drawn cell whose LEF Magic refuses is still judged, and signoff fails it for the missing LEF."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    entries = [f"{pin}:{kind}:signal" for pin, kind in pins.items()] + ["VDD:inout:power", "VSS:inout:ground"]
    environment = dict(os.environ, CELL=name, GDS=str(Path(gds).resolve()), OUT=str(Path(out).resolve()), CLASS="CORE",
                       PINS=" ".join(entries))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    log = Path(run) / f"{name}.lef.log"
    with log.open("w") as handle:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"),
                                 str(ROOT / "magic" / "lef.tcl")], cwd=run, env=environment, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status == 0 and Path(out).is_file() and Path(out).stat().st_size:
        return None
    refusals = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("lef:")]
    return refusals[0] if refusals else f"Magic stopped with status {status} and wrote no LEF ({log})"


def config_text(records, folder):
    """signoff's configuration of kind cells for the drawn combinations, beside the TAP of the library."""
    drawn = [name for name, record in records.items() if record["error"] is None]
    cells = ", ".join(f'"{name}"' for name in drawn + ["TAP"])
    lines = [f"# The drawn combinations of make coverage, written by laneslice.coverage; judged by drc and lvs only",
             'kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]", f"cells = [{cells}]",
             f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/cells/{{cell}}.cdl"',
             f'lef = ["{folder}/lef/{{cell}}.lef", "lef/laneslice_site.lef"]',
             'tap = "TAP"', 'bias = {VNW = "vdd", VSUB = "0"}', "", "[[cell]]", 'name = "TAP"',
             f'layout = "{TAP["layout"]}"', f'schematic = "{TAP["schematic"]}"',
             f"lef = [{', '.join(repr(path).replace(chr(39), chr(34)) for path in TAP['lef'])}]", 'ports = "VDD VSS VNW VSUB"']
    for name in drawn:
        lines += ["", "[[cell]]", f'name = "{name}"', f'ports = "{" ".join(records[name]["ports"])}"']
    return "\n".join(lines) + "\n"


def _items(report, check, path):
    """{cell: [items]} of one check and its seconds. An item named CELL/PART goes to CELL: a cell that fails drc
    has an item for each rule it breaks (NOR4_NARROW/Cnt.f) and none named after the cell alone."""
    checks = report.get("checks")
    section = checks.get(check) if isinstance(checks, dict) else None
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise CoverageError(f"signoff's report {path} has no {check} section with items; was {check} run?")
    seconds = section.get("seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds):
        raise CoverageError(f"signoff's report {path} gives {check} seconds = {seconds!r}")
    found = {}
    for item in section["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("text"), str) \
                or item.get("status") not in STATUSES:
            raise CoverageError(f"signoff's report {path} has a garbled {check} item: {item!r}")
        found.setdefault(item["name"].split("/")[0], []).append(item)
    return found, float(seconds)


def verdicts(report_path, records):
    """({name: {"drc": (clean, text), "lvs": (clean, text)}} of the drawn combinations, {check: seconds})."""
    try:
        report = json.loads(Path(report_path).read_text())
    except FileNotFoundError:
        raise CoverageError(f"signoff's report {report_path} is missing; signoff did not run to its end") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CoverageError(f"signoff's report {report_path} cannot be read: {error}") from None
    if not isinstance(report, dict):
        raise CoverageError(f"signoff's report {report_path} is no JSON object")
    items = {}
    seconds = {}
    for check in ("drc", "lvs"):
        items[check], seconds[check] = _items(report, check, report_path)
    found = {}
    for name, record in records.items():
        if record["error"] is not None:
            if any(name in items[check] for check in items):
                raise CoverageError(f"signoff's report {report_path} judges {name}, which was not drawn; it is from "
                                    "another run")
            continue
        found[name] = {}
        for check in items:
            if not items[check].get(name):
                raise CoverageError(f"signoff's report {report_path} has no {check} item of {name}")
            found[name][check] = _verdict(items[check][name])
    return found, seconds


def _verdict(items):
    """(clean, the first line of the first failed item's text, after the rule or part that its name gives)."""
    failed = [item for item in items if item["status"] != "pass"]
    if not failed:
        return True, ""
    _, _, part = failed[0]["name"].partition("/")
    text = (failed[0]["text"].strip().splitlines() or [failed[0]["status"]])[0]
    return False, f"{part}: {text}" if part else text


# the document

def _literal(text):
    return f"``{text.replace('``', '` `')}``" if text else ""


def _um(text):
    return text.strip().removesuffix("u")


def _drawn(record):
    return f"{record['sites']}, no LEF: {_literal(record['lef_error'])}" if record.get("lef_error") else str(record["sites"])


def _table(rows):
    """An RST list-table, the first row its header."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _paragraph(text):
    return textwrap.wrap(text, 116, break_on_hyphens=False) + [""]


def totals(combinations, records, judged):
    """{row: {width: count}} of the drawn, drc clean, lvs clean and wholly clean combinations, with "all"."""
    rows = {"drawn": {}, "drc clean": {}, "lvs clean": {}, "drawn, drc and lvs clean": {}}
    for each in combinations:
        name = each["name"]
        verdict = judged.get(name)
        marks = {"drawn": records[name]["error"] is None,
                 "drc clean": bool(verdict and verdict["drc"][0]),
                 "lvs clean": bool(verdict and verdict["lvs"][0])}
        marks["drawn, drc and lvs clean"] = all(marks.values())
        for row, mark in marks.items():
            for column in (each["width"], "all"):
                rows[row][column] = rows[row].get(column, 0) + int(mark)
    return rows


def render(combinations, records, judged, seconds, run):
    """The text of doc/coverage.rst."""
    widths = list(dict.fromkeys(each["width"] for each in combinations))
    counted = totals(combinations, records, judged)
    functions = len({each["function"] for each in combinations})
    reference = {each["width"]: f"{_um(each['wn_ref'])}/{_um(each['wp_ref'])}" for each in combinations}
    workers = f"{run['workers']} {'worker' if run['workers'] == 1 else 'workers'}"
    lines = ["Gate assembly coverage", "======================", ""]
    lines += _paragraph(
        f"The coverage score places {functions} functions at {len(widths)} reference widths through the ``gate`` PCell "
        "with string parameters, as a user would. Magic writes the LEF of every drawn cell as it does for the test "
        "cells of ``make cases``, and signoff's drc and lvs judge the cell between TAP slices, with VNW at VDD and VSUB "
        "at ground, against the CDL of the plan that the PCell drew. A combination that was not drawn is not judged.")
    lines += _paragraph(
        "It is a score and not a gate, so ``make check`` leaves it out. A combination that is not drawn, or is drawn "
        "and fails drc or lvs, is a listed miss of the gate assembly's wiring in the pending list. The list of functions "
        "and widths is ``tests/cases/coverage.toml``, and ``make coverage`` writes this page again.")
    lines += ["Run", "---", ""]
    lines += _paragraph(
        f"The figures below are from ``{run['command']}`` on {run['date']} at commit {run['commit']}, with {workers} on "
        f"cores {run['cores']}.")
    lines += _table([[f"of {len(combinations)} combinations"] + [f"{width} ({reference[width]} um)" for width in widths] + ["all"]]
                    + [[row] + [cells[width] for width in widths] + [cells["all"]] for row, cells in counted.items()])
    placed = sum(record["seconds"] for record in records.values())
    lines += _table([["step", "seconds"],
                     ["placement, the sum over the combinations", f"{placed:.1f}"],
                     [f"placement and LEF, wall clock with {workers}", f"{run['placement_seconds']:.1f}"],
                     ["signoff drc", f"{seconds['drc']:.1f}"], ["signoff lvs", f"{seconds['lvs']:.1f}"],
                     ["the whole run, wall clock", f"{run['total_seconds']:.1f}"]])
    lines += _paragraph(
        "The times are a benchmark of this run on a shared machine and never a pass mark. A combination's time is that "
        "of its placement alone, and the wall clock of the workers also holds KLayout's start and Magic's LEF.")
    lines += ["Combinations", "------------", ""]
    rows = [["combination", "function", "wn_ref/wp_ref (um)", "sites or error", "drc", "lvs", "seconds"]]
    for each in combinations:
        record, verdict = records[each["name"]], judged.get(each["name"])
        drawn = record["error"] is None
        checks = [("clean" if verdict[check][0] else f"fails: {_literal(verdict[check][1])}") if drawn else "not drawn"
                  for check in ("drc", "lvs")]
        rows.append([each["name"], _literal(each["function"]), reference[each["width"]],
                     _drawn(record) if drawn else _literal(record["error"]), *checks, f"{record['seconds']:.2f}"])
    lines += _table(rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def report(list_path, folder, out):
    """Reads the records, the run, its end and signoff's report from folder and writes the document to out."""
    combinations = read_list(list_path)
    folder = Path(folder)
    records = read_records(folder / "records", combinations)
    try:
        run = json.loads((folder / "run.json").read_text())
        for key, kind in (("command", str), ("date", str), ("commit", str), ("workers", int), ("cores", str),
                          ("started", float), ("placement_seconds", float)):
            if not isinstance(run[key], kind if kind is not float else (int, float)) or isinstance(run[key], bool):
                raise TypeError(f"{key} = {run[key]!r}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CoverageError(f"the run's record {folder / 'run.json'} cannot be read: {error}") from None
    try:
        finished = float((folder / "finished").read_text())
        if not math.isfinite(finished) or finished < run["started"] + run["placement_seconds"]:
            raise ValueError(f"{finished} is before the placement ended")
    except (OSError, ValueError) as error:
        raise CoverageError(f"the end of the run {folder / 'finished'} cannot be read: {error}") from None
    judged, seconds = verdicts(folder / "signoff" / "report.json", records)
    run = dict(run, total_seconds=finished - run["started"])
    Path(out).write_text(render(combinations, records, judged, seconds, run))
    return totals(combinations, records, judged)


# placement

def _commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        raise CoverageError(f"git names no commit: {found.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    if changed.returncode != 0:
        raise CoverageError(f"git status failed: {changed.stderr.strip()}")
    return found.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def place(list_path, folder, jobs, command):
    """Runs the KLayout workers, each with its own run folder, then writes the configuration and the run's record."""
    started = time.time()
    combinations = read_list(list_path)
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise CoverageError(f"{folder} is not empty; the records of an earlier run would be mixed into this one")
    workers = []
    for worker in range(jobs):
        run = folder / "run" / str(worker)
        run.mkdir(parents=True)
        log = (run / "klayout.log").open("w")
        workers.append((worker, run, log, subprocess.Popen(
            ["klayout", "-zz", "-rd", f"cases={Path(list_path).resolve()}", "-rd", f"out={folder.resolve()}", "-rd", f"worker={worker}",
             "-r", str(ROOT / "klayout" / "coverage.py")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for worker, run, log, process in workers:
        if process.wait() != 0:
            failed.append(f"worker {worker} stopped with status {process.returncode}; see {run / 'klayout.log'}")
        log.close()
    placement = time.time() - started
    if failed:
        raise CoverageError("; ".join(failed))
    records = read_records(folder / "records", combinations)
    (folder / "coverage.toml").write_text(config_text(records, folder))
    cores = ",".join(str(core) for core in sorted(os.sched_getaffinity(0)))
    (folder / "run.json").write_text(json.dumps({
        "command": command, "date": date.today().isoformat(), "commit": _commit(), "workers": jobs, "cores": cores,
        "started": started, "placement_seconds": round(placement, 3)}, indent=1) + "\n")
    drawn = sum(record["error"] is None for record in records.values())
    print(f"coverage: {drawn} of {len(records)} combinations drawn in {placement:.1f} s with {jobs} "
          f"{'worker' if jobs == 1 else 'workers'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laneslice.coverage")
    steps = parser.add_subparsers(dest="step", required=True)
    placing = steps.add_parser("place", help="place every combination and write signoff's configuration")
    placing.add_argument("list")
    placing.add_argument("folder")
    placing.add_argument("--jobs", type=int, default=2)
    placing.add_argument("--command", default="make coverage")
    writing = steps.add_parser("report", help="write the document from the records and signoff's report")
    writing.add_argument("list")
    writing.add_argument("folder")
    writing.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "place":
            if arguments.jobs < 1:
                raise CoverageError(f"--jobs {arguments.jobs}: at least one worker is needed")
            place(arguments.list, arguments.folder, arguments.jobs, arguments.command)
        else:
            counted = report(arguments.list, arguments.folder, arguments.out)
            print(f"coverage: {', '.join(f'{row} {cells['all']}' for row, cells in counted.items())} -> {arguments.out}")
    except CoverageError as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
