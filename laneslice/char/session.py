"""One ngspice session per corner: the deck that loads each cell in turn and runs its trials, and the readers.

The control block sources each cell's circuit once (so the kit's models are parsed once per cell), alters the
input sources and the load for every trial, writes each transient with wrdata and prints each operating point.
"""

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError


class SessionError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Trial:
    """A transient that starts from the operating point of the inputs held at start: pin turns over once, its ramp
    centred on t1, and the run ends at end."""

    key: tuple
    start: tuple  # (input, level) for every input
    pin: str
    slew: float
    load: float
    t1: float
    end: float
    ramp: float
    stretch: int = 1  # of the settling time; the longest time step stays that of the usual window or shorter

    @property
    def edge(self):
        """(start, end) of the input's ramp."""
        return self.t1 - self.ramp / 2, self.t1 + self.ramp / 2

    @property
    def rising(self):
        """Whether the input rises, that is, starts low."""
        return dict(self.start)[self.pin] == 0


@dataclasses.dataclass(frozen=True)
class Rest:
    """An operating point with the inputs held at start."""

    key: tuple
    start: tuple


@dataclasses.dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    inputs: list
    output: str
    fixed: dict  # port: volts, for every supply and body port


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# Solver settings. The longest time step is a share of the trial's window, capped, and ngspice's error control
# shortens it through the edges. "fine" is the reference that the production settings were compared with.
ACCURACY = {"production": {"reltol": 1e-4, "steps": 200, "longest": 1.0},
            "fine": {"reltol": 1e-5, "steps": 400, "longest": 2e-12}}


def node(port):
    return re.sub(r"\W", "_", port.lower())


def subckt_ports(path, name):
    """Ports of .subckt name in a SPICE file, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise SessionError(f"netlist {path} of {name} does not exist; run signoff extract for it")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not found:
        raise SessionError(f"netlist {path} has no .subckt {name}")
    return [word for word in found[1].split() if "=" not in word]


def models(corner, kit):
    return f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}"


def pwl(points):
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


def levels(trial, pin, vdd):
    """PWL points of one input in a trial."""
    level = dict(trial.start)[pin]
    if not isinstance(trial, Trial) or pin != trial.pin:
        return [(0, level * vdd), (1, level * vdd)]
    before, after = level * vdd, (1 - level) * vdd
    a, b = trial.edge
    return [(0, before), (a, before), (b, after), (1, after)]


def circuit(cell, corner, kit, accuracy="production"):
    """The cell's circuit file: models, the extracted netlist, the sources and the load."""
    lines = [f"* {cell.name} at {corner.name}", models(corner, kit), f'.include "{cell.netlist.resolve()}"', f".temp {corner.temp:g}",
             f".option method=gear reltol={ACCURACY[accuracy]['reltol']:g} chgtol=1e-16 abstol=1e-12 vntol=1e-6 trtol=1 seed=1",
             f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"]
    lines += [f"v{node(port)} {node(port)} 0 {volts:.9g}" for port, volts in cell.fixed.items()]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload {node(cell.output)} 0 1f", ".end"]
    return "\n".join(lines) + "\n"


def probes(cell):
    return [f"v({node(pin)})" for pin in cell.inputs + [cell.output]] + [f"i(v{node(port)})" for port in [*cell.fixed, *cell.inputs]]


def control(cell, trials, folder, vdd, corner, accuracy="production"):
    """Control lines for one cell: source its circuit, run every trial, remove the circuit."""
    lines = [f"source {cell.name}.cir", f"echo laneslice: {corner} {cell.name} loaded, {len(trials)} runs"]
    watched = " ".join(probes(cell))
    for at, trial in enumerate(trials):
        lines += [f"alter @v{node(pin)}[pwl] = [ {pwl(levels(trial, pin, vdd))} ]" for pin in cell.inputs]
        if isinstance(trial, Trial):
            settings = ACCURACY[accuracy]
            longest = min(settings["longest"], (trial.end - trial.edge[0]) / (settings["steps"] * trial.stretch))
            lines += [f"alter cload = {trial.load:.9g}", f"tran {longest / 10:.6g} {trial.end:.12g} 0 {longest:.6g}",
                      f"wrdata {folder}/{at}.txt {watched}"]
        else:
            lines += ["op", f"echo laneslice-rest {cell.name} {at} begin"]
            lines += [*(f"print {probe}" for probe in probes(cell)[len(cell.inputs) + 1:]), f"echo laneslice-rest {cell.name} {at} end"]
        lines += ["destroy all"]
        if at % 25 == 24:
            lines.append(f"echo laneslice: {corner} {cell.name} run {at + 1} of {len(trials)}")
    lines += [f"echo laneslice: {corner} {cell.name} done", "remcirc"]
    return lines


ERRORS = re.compile(r"^\s*((error|fatal)\b|error:)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"is not a valid .* line|undefined parameter|unable to open|cannot open|singular matrix|"
                    r"too (few|many) parameters", re.I | re.M)


def check_log(text, expected):
    """Raises on any error line, and unless every cell of the session finished."""
    bad = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if bad:
        raise SessionError(f"ngspice reported: {bad[0][:200]}")
    for name in expected:
        if f" {name} done" not in text:
            raise SessionError(f"ngspice stopped before it finished {name}")


def run_batch(folder, deck, expected, kit, log):
    """Run ngspice -b on deck in folder, one thread, with the kit's .spiceinit beside it; returns what it printed.

    ngspice's output goes to folder/log, and a nonzero exit, an error line or a marker ' NAME done' of expected
    that never came raises SessionError.
    """
    folder = Path(folder)
    if not shutil.which("ngspice"):
        raise SessionError("ngspice is not on PATH")
    shutil.copy(Path(kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode:
        raise SessionError(f"ngspice exited with {done.returncode}; see {folder / log}")
    try:
        check_log(text, expected)
    except SessionError as error:
        raise SessionError(f"{error}; see {folder / log}") from None
    return text


def read_wave(path, columns, owners=None):
    """{column name: values} of a wrdata file written with wr_singlescale and wr_vecnames.

    owners, {column: cell}, names the cell whose waveform is missing when a column is absent.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    absent = [column for column in columns if column not in header]
    if owners and absent:
        cells = sorted({owners.get(column, "an unknown cell") for column in absent})
        raise MeasureError(f"{path} holds no waveform of {', '.join(cells)} ({' '.join(absent)})")
    if header != ["time", *columns]:
        raise MeasureError(f"{path} holds {' '.join(header[:8])}, not time and {' '.join(columns)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} is cut short or garbled")
    try:
        data = np.array(rows, float).T
    except ValueError:
        raise MeasureError(f"{path} holds a value that is no number") from None
    if not np.isfinite(data).all():
        raise MeasureError(f"{path} holds a value that is not finite")
    return dict(zip(header, data))


PRINTED = re.compile(r"^\s*(i\(v\w+\))\s*=\s*(\S+)\s*$")


def read_rest(text, cell, at):
    """{probe: amperes} of one operating point, from the lines that the session printed between its markers."""
    wanted = probes(cell)[len(cell.inputs) + 1:]
    found = re.search(rf"(?s)laneslice-rest {re.escape(cell.name)} {at} begin\n(.*?)laneslice-rest {re.escape(cell.name)} {at} end", text)
    if not found:
        raise MeasureError(f"the operating point {at} of {cell.name} was not printed")
    values = {}
    for line in filter(str.strip, found[1].split("\n")):
        match = PRINTED.match(line)
        if not match:
            raise MeasureError(f"the operating point {at} of {cell.name} holds the line {line.strip()[:80]!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"ngspice printed {match[1]} = {match[2]}, which is no number") from None
    if sorted(values) != sorted(wanted):
        raise MeasureError(f"the operating point {at} of {cell.name} printed {', '.join(sorted(values))}, not {', '.join(wanted)}")
    return values


def run(folder, corner, cells, trials, kit, progress=print, accuracy="production"):
    """Run one session in folder: cells is a list of Cell, trials {cell name: [Trial or Rest]}. Returns the log."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(Path(kit) / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    lines = ["* laneslice characterisation at " + corner.name, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set noaskquit"]
    for cell in cells:
        (folder / f"{cell.name}.cir").write_text(circuit(cell, corner, kit, accuracy))
        (folder / cell.name).mkdir()
        lines += control(cell, trials[cell.name], cell.name, corner.vdd, corner.name, accuracy)
    lines += ["quit", ".endc", ".end"]
    (folder / "session.sp").write_text("\n".join(lines) + "\n")
    if not shutil.which("ngspice"):
        raise SessionError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # ngspice's notes go to stderr, kept apart so that they never split a printed value
    log = []
    with open(folder / "session.err", "w") as errors, subprocess.Popen(
            ["ngspice", "-b", "session.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=errors, text=True, env=environment) as process:
        for line in process.stdout:
            log.append(line)
            if line.startswith("laneslice:") and "rest" not in line:
                progress(f"char: {line[len('laneslice:'):].strip()}")
    text = "".join(log)
    (folder / "session.log").write_text(text)
    text += (folder / "session.err").read_text(errors="replace")
    if process.returncode:
        raise SessionError(f"ngspice exited with {process.returncode}; see {folder / 'session.log'}")
    check_log(text, [cell.name for cell in cells])
    return text
