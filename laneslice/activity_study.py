"""ngspice runs of a cell under random input vectors: the rises of its inner nodes and the charge that it draws.

Every input follows its own fixed-seed random sequence, one vector a cycle, and one transient covers the whole
sequence from the DC operating point at a start vector. Rises of an inner node are counted on its waveform with
hysteresis, and the supply charge is integrated over the random cycles. `python -m laneslice.activity_study RUN OUT`
runs the NAND2 comparison and the input-order study of the two NAND4 test cells and writes their tables as
reStructuredText.
"""

import concurrent.futures
import dataclasses
import datetime
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import activity
from .char import measure, session
from .char.__main__ import CharError, corner_named, port_levels
from .char.measure import MeasureError

REPO = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CONFIG = REPO / "signoff" / "laneslice.toml"
PLANS = REPO / "build" / "cases" / "plan"
NETLISTS = REPO / "build" / "extracted"

# the kit comparison's input transition, 96.6 ps from 20 to 80 %, as a straight ramp from rail to rail
RAMP = 96.6e-12 / 0.6
PERIOD = 2e-9

# An NMOS inner node charged from Y stops near VDD - Vth, a charged node left floating sinks when the gate above
# it falls, and a low node is pushed below VSS or lifted for a moment when its gates switch. A rise is counted
# where the node passes HIGH after it was last below LOW (shares of VDD), a band between those levels.
LOW, HIGH = 0.15, 0.25

# the study
STUDY_CELLS = {"ACT_NAND4_OUT": "A nearest Y (active = \"A\")", "ACT_NAND4_RAIL": "A nearest VSS (order D C B A)"}
STUDY_INPUTS = {"A": 0.5, "B": 0.9, "C": 0.9, "D": 0.9}
STUDY_CYCLES = 1000
STUDY_SEED = 15
STUDY_LOADS = (23.4e-15, 2e-15)
SWEEP = (0.1, 0.3, 0.5, 0.7, 0.9)  # B, C and D in the calculated sweep

# the comparison of the model with ngspice on a NAND2
COMPARE_CELL = "ACT_NAND2"
COMPARE_INPUTS = (0.5, 0.2)
COMPARE_CYCLES = 600
COMPARE_SEED = 2026
COMPARE_LOAD = 23.4e-15
MOST_RUNS = 2  # ngspice runs at a time


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    """One cell's transient: its netlist, its fixed ports and the inner nodes that are watched."""

    cell: str
    netlist: Path
    ports: list
    inputs: list
    output: str
    fixed: dict  # port: volts
    nodes: list  # inner nets of the netlist
    load: float


def sequence(probabilities, cycles, seed):
    """[{input: level}] of cycles vectors, each input high with its own probability, independent of the others
    and from cycle to cycle. The inputs draw in the order given."""
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise StudyError(f"{cycles!r} cycles is no positive count")
    probabilities = activity.checked(probabilities, list(probabilities))
    draws = np.random.default_rng(seed).random((cycles, len(probabilities)))
    return [{name: int(draw[at] < probability) for at, (name, probability) in enumerate(probabilities.items())} for draw in draws]


def pwl(levels, vdd, period=PERIOD, ramp=RAMP):
    """PWL points of one input that takes levels[k] from cycle k on, ramping at the start of each cycle."""
    points = [(0.0, levels[0] * vdd)]
    for at in range(1, len(levels)):
        if levels[at] != levels[at - 1]:
            points += [(at * period, levels[at - 1] * vdd), (at * period + ramp, levels[at] * vdd)]
    return points


def bench(cell, netlist, plan_cell, bias, vdd, load):
    """The Bench of a planned cell and its extracted netlist, whose inner nets must keep the plan's names."""
    try:
        ports = session.subckt_ports(netlist, cell)
    except session.SessionError as error:
        raise StudyError(str(error)) from None
    try:
        fixed = port_levels(ports, set(plan_cell.inputs) | {plan_cell.stages[-1].output}, bias, vdd)
    except CharError as error:
        raise StudyError(f"{cell}: {error}") from None
    if missing := [pin for pin in plan_cell.inputs + [plan_cell.stages[-1].output] if pin not in ports]:
        raise StudyError(f"netlist {netlist} of {cell} has no port {missing[0]}")
    words = set(Path(netlist).read_text(errors="replace").split())
    nodes = [node.net for node in plan_cell.nodes]
    if missing := [net for net in nodes if net not in words]:
        raise StudyError(f"netlist {netlist} of {cell} has no net {missing[0]}, an inner node of its plan")
    return Bench(cell, Path(netlist), ports, list(plan_cell.inputs), plan_cell.stages[-1].output, fixed, nodes, load)


def probes(setup):
    return ([f"v({session.node(pin)})" for pin in setup.inputs + [setup.output]] + [f"v(xdut.{net})" for net in setup.nodes]
            + [f"i(v{session.node(port)})" for port in setup.fixed])


def deck(setup, corner, vectors, kit=KIT):
    """The ngspice deck of one run: vectors[0] is the start vector, and vector k is applied from cycle k on."""
    end = len(vectors) * PERIOD
    lines = [f"* {setup.cell}: {len(vectors) - 1} random cycles at {corner.name}, written by laneslice.activity_study",
             session.models(corner, kit), f'.include "{setup.netlist.resolve()}"', f".temp {corner.temp:g}",
             ".option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6 trtol=1 seed=1",
             f"xdut {' '.join(session.node(port) for port in setup.ports)} {setup.cell}"]
    lines += [f"v{session.node(port)} {session.node(port)} 0 {volts:.9g}" for port, volts in setup.fixed.items()]
    for pin in setup.inputs:
        points = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in pwl([vector[pin] for vector in vectors], corner.vdd))
        lines.append(f"v{session.node(pin)} {session.node(pin)} 0 pwl({points})")
    lines += [f"cload {session.node(setup.output)} 0 {setup.load:.9g}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "set noaskquit", f"tran 10p {end:.12g} 0 50p", f"wrdata waves.txt {' '.join(probes(setup))}",
              f"echo laneslice: {setup.cell} done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, setup, corner, vectors, kit=KIT):
    """{probe: values} of one run in its own folder, with ngspice on one thread."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(setup, corner, vectors, kit))
    try:
        session.run_batch(folder, "run.sp", [setup.cell], kit, "run.log")
    except session.SessionError as error:
        raise StudyError(f"{setup.cell}: {error}") from None
    return read_waves(folder / "waves.txt", probes(setup))


def read_waves(path, columns):
    try:
        return session.read_wave(path, columns)
    except MeasureError as error:
        raise StudyError(str(error)) from None


def rises(time, volts, vdd, low=LOW, high=HIGH):
    """Times at which the node passes high x vdd after it was last below low x vdd."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if not 0 < low < high < 1:
        raise StudyError(f"thresholds {low} and {high} of VDD give no band")
    if time.shape != volts.shape or len(time) < 2 or not np.isfinite(volts).all():
        raise StudyError("a node's waveform is too short or holds a value that is no number")
    found, armed = [], volts[0] < low * vdd
    for at in range(1, len(volts)):
        if volts[at] < low * vdd:
            armed = True
        elif armed and volts[at] >= high * vdd:
            found.append(float(time[at]))
            armed = False
    return found


def cycle_rises(time, volts, vdd, cycles, low=LOW, high=HIGH):
    """Cycles, of the random ones, at whose end the node is above high x vdd after it last ended one below low x vdd.

    Unlike rises, this leaves out a node that is lifted for a moment within a cycle, such as one in a stack that
    carries the output's discharge. The start vector's cycle only sets the node's first level.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    ends = (np.arange(cycles + 1) + 1) * PERIOD * (1 - 1e-6)
    if len(time) < 2 or time[-1] < ends[-1]:
        raise StudyError(f"the waveform ends before the end of its cycle {cycles}")
    levels = np.interp(ends, time, volts)
    found, armed = [], levels[0] < low * vdd
    for at in range(1, len(levels)):
        if levels[at] < low * vdd:
            armed = True
        elif armed and levels[at] >= high * vdd:
            found.append(at)
            armed = False
    return found


def settled(waves, setup, vectors, vdd, plan_cell, tolerance=0.1):
    """Raises unless the output sits within tolerance x vdd of its logic level at the end of every cycle."""
    time, volts = waves["time"], waves[f"v({session.node(setup.output)})"]
    ends = (np.arange(len(vectors)) + 1) * PERIOD * (1 - 1e-6)
    if time[-1] < ends[-1]:
        raise StudyError(f"{setup.cell}: the run ends at {time[-1] * 1e9:.4g} ns, before its last cycle")
    levels = np.interp(ends, time, volts)
    for at, (vector, level) in enumerate(zip(vectors, levels)):
        expected = plan_cell.events(vector)[0][setup.output] * vdd
        if abs(level - expected) > tolerance * vdd:
            raise StudyError(f"{setup.cell}: the output is at {level:.3g} V at the end of cycle {at}, not within "
                             f"{tolerance * vdd:.3g} V of {expected:.3g} V, so the period is too short")


def supply_charge(waves, setup, cycles):
    """{port: charge per cycle} that each source at a level above 0 V delivers over the random cycles."""
    found = {}
    for port, volts in setup.fixed.items():
        if volts > 0:
            amperes = -np.asarray(waves[f"i(v{session.node(port)})"])
            try:
                found[port] = measure.charge(waves["time"], amperes, PERIOD, (cycles + 1) * PERIOD) / cycles
            except MeasureError as error:
                raise StudyError(f"{setup.cell}: {error}") from None
    return found


@dataclasses.dataclass
class Result:
    cell: str
    load: float
    cycles: int
    charge: dict  # port: coulombs per cycle
    measured: dict  # inner net: rising crossings in ngspice
    ends: dict  # inner net: rises in ngspice from one cycle's end to the next
    replayed: dict  # inner net: rises of the switch-level replay
    expected: dict  # inner net: 0 to 1 probability per cycle
    rates: dict  # inner net: (r, c)
    probabilities: dict
    vectors: list
    waves: dict


def measure_cell(folder, setup, plan_cell, corner, probabilities, vectors, kit=KIT):
    """Result of one run over vectors, the first of them the start vector."""
    waves = simulate(folder, setup, corner, vectors, kit)
    settled(waves, setup, vectors, corner.vdd, plan_cell)
    cycles = len(vectors) - 1
    measured = {net: len(rises(waves["time"], waves[f"v(xdut.{net})"], corner.vdd)) for net in setup.nodes}
    ends = {net: len(cycle_rises(waves["time"], waves[f"v(xdut.{net})"], corner.vdd, cycles)) for net in setup.nodes}
    replayed = {node.net: count for node, count in plan_cell.replay(vectors).items()}
    expected = {node.net: value for node, value in plan_cell.activity(probabilities).items()}
    rates = {node.net: pair for node, pair in plan_cell.rates(probabilities).items()}
    return Result(setup.cell, setup.load, cycles, supply_charge(waves, setup, cycles), measured, ends, replayed, expected, rates,
                  dict(probabilities), vectors, waves)


def spread(discharge, charge, cycles):
    """Standard deviation of the rises of a node over cycles, from renewal theory.

    A node's cycle is a low spell and a high spell, geometric with means 1/c and 1/r, so over n cycles the rises
    have variance n s^2 / m^3, with m and s^2 the mean and variance of the two spells together.
    """
    if not (0 < discharge <= 1 and 0 < charge <= 1):
        raise StudyError(f"a node with chances {discharge} and {charge} has no renewal cycle")
    mean = 1 / charge + 1 / discharge
    variance = (1 - charge) / charge ** 2 + (1 - discharge) / discharge ** 2
    return math.sqrt(cycles * variance / mean ** 3)


def corner_of(name, config=CONFIG):
    try:
        return corner_named(name, config)
    except CharError as error:
        raise StudyError(str(error)) from None


def study(run, plans=PLANS, netlists=NETLISTS, corner_name="tt", cycles=STUDY_CYCLES, seed=STUDY_SEED, loads=STUDY_LOADS,
          kit=KIT, cells=STUDY_CELLS, inputs=STUDY_INPUTS):
    """([Result] of every study cell at every load, {cell: activity.Cell}), all on one input sequence, at most
    MOST_RUNS at a time."""
    corner, bias = corner_of(corner_name)
    vectors = [{name: 1 for name in inputs}] + sequence(inputs, cycles, seed)
    jobs, plan_cells = [], {}
    for cell in cells:
        plan_cell = plan_cells[cell] = activity.read_plan(Path(plans) / f"{cell}.json")
        for load in loads:
            setup = bench(cell, Path(netlists) / f"{cell}.spice", plan_cell, bias, corner.vdd, load)
            jobs.append((Path(run) / f"{cell}_{load * 1e15:g}f", setup, plan_cell))
    with concurrent.futures.ThreadPoolExecutor(MOST_RUNS) as pool:
        futures = [pool.submit(measure_cell, folder, setup, plan_cell, corner, inputs, vectors, kit)
                   for folder, setup, plan_cell in jobs]
        return [future.result() for future in futures], plan_cells


def compare(run, plans=PLANS, netlists=NETLISTS, corner_name="tt", cycles=COMPARE_CYCLES, seed=COMPARE_SEED, kit=KIT):
    """{input that carries the busier sequence: Result} of the NAND2 test cell, once with each input nearest Y.

    One sequence of two independent inputs, of probabilities COMPARE_INPUTS, drives A and B one way round and
    then the other, so the two runs differ only in the order of the stack.
    """
    corner, bias = corner_of(corner_name)
    plan_cell = activity.read_plan(Path(plans) / f"{COMPARE_CELL}.json")
    top = [device.gate for stage in plan_cell.stages for device in stage.devices
           if device.kind == "nmos" and stage.output in (device.drain, device.source)]
    if sorted(plan_cell.inputs) != ["A", "B"] or top != ["A"]:
        raise StudyError(f"{COMPARE_CELL} is no NAND2 of inputs A and B with A nearest Y")
    setup = bench(COMPARE_CELL, Path(netlists) / f"{COMPARE_CELL}.spice", plan_cell, bias, corner.vdd, COMPARE_LOAD)
    busy, quiet = COMPARE_INPUTS
    roles = sequence({"busy": busy, "quiet": quiet}, cycles, seed)
    with concurrent.futures.ThreadPoolExecutor(MOST_RUNS) as pool:
        futures = {}
        for first, second in (("A", "B"), ("B", "A")):
            vectors = [{"A": 1, "B": 1}] + [{first: vector["busy"], second: vector["quiet"]} for vector in roles]
            futures[first] = pool.submit(measure_cell, Path(run) / f"{COMPARE_CELL}_{first}", setup, plan_cell, corner,
                                         {first: busy, second: quiet}, vectors, kit)
        return {first: future.result() for first, future in futures.items()}


def table(header, rows):
    widths = [max(len(str(row[at])) for row in [header] + rows) for at in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def comparison_tables(comparison):
    """The NAND2 comparison, from the result of compare."""
    busy = COMPARE_INPUTS[0]
    rows = []
    for first, result in comparison.items():
        (net,) = result.expected
        rows.append([f"{first} ({'nearest Y' if first == 'A' else 'nearest VSS'})", f"{result.rates[net][0]:.3f}",
                     f"{result.rates[net][1]:.3f}", f"{result.expected[net]:.4f}", f"{result.expected[net] * result.cycles:.1f}",
                     f"{3 * spread(*result.rates[net], result.cycles):.1f}", result.measured[net], result.replayed[net],
                     f"{sum(result.charge.values()) * 1e15:.3f}"])
    header = [f"input at {busy:g}", "r", "c", "alpha", "alpha x cycles", "3 sd", "crossings", "replay", "supplies (fC/cycle)"]
    return [".. rubric:: NAND2, model against ngspice", ""] + table(header, rows) + [""]


def calculated_tables(plan_cells, cells=STUDY_CELLS, inputs=STUDY_INPUTS, others=SWEEP):
    """The NAND4 activities at the input probabilities of the runs, and summed with A as in the runs and every
    other input at each of others."""
    activities = {cell: {node.net: value for node, value in plan_cells[cell].activity(inputs).items()} for cell in cells}
    nets = sorted({net for found in activities.values() for net in found})
    rows = [[cell, about] + [f"{activities[cell][net]:.3f}" for net in nets] + [f"{sum(activities[cell].values()):.3f}"]
            for cell, about in cells.items()]
    lines = [".. rubric:: NAND4, calculated inner-node activity", ""]
    lines += table(["cell", "stack"] + [f"alpha {net}" for net in nets] + ["sum"], rows) + [""]
    rows = []
    for value in others:
        probabilities = {name: inputs[name] if name == "A" else value for name in inputs}
        rows.append([f"{value:g}"] + [f"{sum(plan_cells[cell].activity(probabilities).values()):.3f}" for cell in cells])
    lines += [".. rubric:: NAND4, summed activity against the probability of the other inputs", ""]
    lines += table([", ".join(name for name in inputs if name != "A")] + [f"sum {cell}" for cell in cells], rows) + [""]
    return lines


def measured_tables(results, vdd):
    nets = sorted({net for result in results for net in result.expected})
    lines = [".. rubric:: NAND4, rises of the inner nodes", ""]
    rows = [[result.cell, f"{result.load * 1e15:g}", net, result.measured[net], result.ends[net], result.replayed[net],
             f"{result.expected[net] * result.cycles:.1f}"] for result in results for net in nets]
    lines += table(["cell", "load (fF)", "node", "crossings", "cycle ends", "replay", "alpha x cycles"], rows) + [""]
    lines += [".. rubric:: NAND4, charge drawn from the supplies", ""]
    rows = []
    for result in results:
        total = sum(result.charge.values())
        rows.append([result.cell, f"{result.load * 1e15:g}"] + [f"{result.charge[port] * 1e15:.4f}" for port in sorted(result.charge)]
                    + [f"{total * 1e15:.3f}", f"{total * vdd * 1e15:.3f}"])
    ports = sorted(results[0].charge)
    return lines + table(["cell", "load (fF)"] + [f"{port} (fC/cycle)" for port in ports] + ["supplies (fC/cycle)", "energy (fJ/cycle)"], rows)


def report(results, plan_cells, command, date, vdd, comparison=None, cells=STUDY_CELLS, inputs=STUDY_INPUTS, others=SWEEP):
    """The tables as reStructuredText, headed by the command and date of the run; comparison is the result of
    compare, if it was run."""
    if not results:
        raise StudyError("the study has no result to report")
    lines = [f".. Written by {command} on {date}. Regenerate it, never edit it.", ""]
    if comparison:
        lines += comparison_tables(comparison)
    lines += [".. the NAND4 study", ""] + calculated_tables(plan_cells, cells, inputs, others) + measured_tables(results, vdd)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print("usage: python -m laneslice.activity_study RUN_FOLDER OUT.rst", file=sys.stderr)
        return 2
    run, out = Path(argv[0]), Path(argv[1])
    command = f"python -m laneslice.activity_study {' '.join(argv)}"
    try:
        comparison = compare(run, PLANS, NETLISTS)
        results, plan_cells = study(run, PLANS, NETLISTS)
        text = report(results, plan_cells, command, datetime.date.today().isoformat(), corner_of("tt")[0].vdd, comparison)
    except (StudyError, activity.ActivityError, session.SessionError) as error:
        print(f"activity: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"activity: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
