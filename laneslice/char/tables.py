"""The characterisation grid, the trials that fill it, and the tables made from their measurements.

Each trial turns one input over once, from the operating point of the input state before the edge, so a grid point
of an arc takes two transients, one for each output edge. An input held at its level leaves the inner nodes of a
stack where leakage has taken them, which is the usual case in a block and the slowest one. Side states are merged
into the slowest (energies into their mean), and a side state keeps its own `when` only where its delay or
transition differs from the slowest by more than the arc tolerance.
"""

import itertools

import numpy as np

from . import measure
from .arcs import when
from .session import Rest, Trial, node

# the kit's TIMING_DELAY_7x7ds1 index: input transition (ns, 20 to 80 %) and output load (pF)
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

# the arc tolerance of sign-off, used to decide where a table bends and where side states differ
TOLERANCE_SHARE, TOLERANCE_SECONDS = 0.05, 2e-12
MOST_ADDED = 3  # per axis
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
SETTLE = 0.01  # share of the swing left at the end of a window
LEAD = 50e-12
# A trial whose output has not crossed its thresholds or settled runs again with its settling time this many times
# as long, in turn, because a weak stack at ss (NOR3's PMOS) takes longer than the usual window at large loads.
STRETCHES = (1, 2, 4)


def tolerance(value):
    return max(TOLERANCE_SHARE * abs(value), TOLERANCE_SECONDS)


def ramp(slew):
    """Length of a straight ramp whose 20 to 80 % time is slew (seconds)."""
    return slew / (UPPER - LOWER)


def window(slew, load, stretch=1):
    """Time after the input edge starts: the ramp and a settling time that grows with the load, stretch times over."""
    return ramp(slew) + stretch * (1.0e-9 + 30e-9 / 1e-12 * load)


def trial(key, arc, side, slew, load, stretch=1, rising=True):
    """A trial of arc in one side state at slew (s) and load (F): the input rises, or with rising false falls, once,
    from the operating point of the level before it."""
    t1 = LEAD + ramp(slew) / 2
    start = tuple(sorted(dict(side, **{arc.pin: 0 if rising else 1}).items()))
    return Trial(key, start, arc.pin, slew, load, t1, LEAD + window(slew, load, stretch), ramp(slew), stretch)


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def plan(arcs, slews, loads, probe=True):
    """Trials of every arc, side state and grid point, and with probe the midpoints along the grid's edges."""
    points = list(itertools.product(slews, loads))
    if probe:
        points += [(slew, load) for slew in midpoints(slews) for load in (loads[0], loads[-1])]
        points += [(slew, load) for slew in (slews[0], slews[-1]) for load in midpoints(loads)]
    return [trial((a, s, slew, load), arc, side, slew, load, rising=rising)
            for a, arc in enumerate(arcs) for s, side in enumerate(arc.sides) for slew, load in dict.fromkeys(points) for rising in (True, False)]


def rests(function):
    return [Rest(("rest", tuple(state.items())), tuple(state.items())) for state in function.states()]


def measure_trial(wave, trial, function, cell, vdd):
    """{"rise": figures} or {"fall": figures} of the output edge in one trial's waveform."""
    time, output = wave["time"], wave[f"v({node(cell.output)})"]
    edge = 1 - function.value(dict(trial.start))
    name = "rise" if edge else "fall"
    start, end = trial.edge[0], trial.end
    figures = {"delay": measure.delay(time, output, trial.t1, edge, (0.0, vdd), start, end, MIDDLE),
               "transition": measure.transition(time, output, edge, (0.0, vdd), start, end, LOWER, UPPER)}
    measure.settled(time, output, edge * vdd, SETTLE * vdd, end, f"the output after its {name}")
    charges = {}
    for port in cell.fixed:
        amperes = -wave[f"i(v{node(port)})"]
        standing = float(np.interp(end, time, amperes))
        charges[port] = measure.charge(time, amperes, start, end, standing)
    figures["energy"] = measure.edge_energy(charges, cell.fixed, vdd, trial.load)
    pin = -wave[f"i(v{node(trial.pin)})"]
    figures["input_charge"] = measure.charge(time, pin, start, end, float(np.interp(end, time, pin)))
    figures["input_edge"] = "rise" if trial.rising else "fall"
    return {name: figures}


def leakage(currents, cell, state, vdd):
    """Power at rest from every source, the supplies, the body ports and the inputs held high (W).

    An input held high feeds the gate leakage of the cell, so that power is counted here as well.
    """
    sources = dict(cell.fixed) | {pin: level * vdd for pin, level in state.items()}
    return sum(volts * -currents[f"i(v{node(port)})"] for port, volts in sources.items() if volts > 0)


def merge_sides(by_side):
    """Side states merged entry by entry: the slowest delay and transition, and the mean internal energy.

    by_side is [{table: 2-D array}]. The energy of an arc is the mean over its side states, because a table
    without `when` stands for every state, and the states' energies can differ by a quarter.
    """
    if not by_side:
        raise measure.MeasureError("no side state was measured")
    names = set(by_side[0])
    if any(set(tables) != names for tables in by_side):
        raise measure.MeasureError("side states hold different tables")
    return {name: (np.mean if name.endswith("power") else np.max)([tables[name] for tables in by_side], axis=0) for name in names}


def differs(tables, slowest):
    """Whether any delay or transition of a side state lies further than the arc tolerance from the slowest."""
    return any(np.any(np.abs(tables[name] - slowest[name]) > np.vectorize(tolerance)(slowest[name]))
               for name in tables if not name.endswith("power"))


def bends(tables_along):
    """Midpoints of an axis where a measured value lies further than the tolerance from the straight line.

    tables_along maps each probed midpoint to [(measured, low neighbour, high neighbour)], and the midpoints are
    returned worst first, at most MOST_ADDED of them.
    """
    worst = {}
    for point, triples in tables_along.items():
        for measured, low, high in triples:
            error = abs(measured - (low + high) / 2) - tolerance(measured)
            if error > 0:
                worst[point] = max(worst.get(point, 0), error)
    chosen = sorted(worst, key=lambda point: -worst[point])[:MOST_ADDED]
    return sorted(chosen)


def table_names(edge):
    return {"delay": f"cell_{edge}", "transition": f"{edge}_transition", "energy": f"{edge}_power"}


def build(arcs, results, slews, loads):
    """Per arc: {"sides": [(when, tables)], "slowest": tables} with 2-D arrays in seconds and joules."""
    found = []
    for a, arc in enumerate(arcs):
        by_side = []
        for s, side in enumerate(arc.sides):
            tables = {}
            for edge in ("rise", "fall"):
                for figure, name in table_names(edge).items():
                    grid = np.empty((len(slews), len(loads)))
                    for i, j in itertools.product(range(len(slews)), range(len(loads))):
                        entry = results.get((a, s, slews[i], loads[j]), {})
                        if edge not in entry:
                            raise measure.MeasureError(f"{arc.name} {when(side) or 'alone'} has no {edge} of the output at {slews[i] * 1e9:.4g} ns, "
                                                       f"{loads[j] * 1e12:.4g} pF")
                        grid[i, j] = entry[edge][figure]
                    tables[name] = grid
            by_side.append(tables)
        slowest = merge_sides(by_side)
        sides = [(when(side), tables) for side, tables in zip(arc.sides, by_side) if len(arc.sides) > 1 and differs(tables, slowest)]
        found.append({"arc": arc, "slowest": slowest, "sides": sides})
    return found


def capacitance(arcs, results, slews, loads, vdd):
    """{pin: (rise, fall)} in farads, the greatest charge over swing of any arc or side state of the pin, at the
    fastest input transition and lightest load."""
    found = {}
    for a, arc in enumerate(arcs):
        for s, side in enumerate(arc.sides):
            entry = results.get((a, s, slews[0], loads[0]))
            if entry is None:
                raise measure.MeasureError(f"{arc.name} {when(side) or 'alone'} has no run at {slews[0] * 1e9:.4g} ns, {loads[0] * 1e12:.4g} pF")
            by_edge = {figures.get("input_edge"): figures.get("input_charge") for figures in entry.values()}
            charges = [by_edge.get(edge) for edge in ("rise", "fall")]
            if not all(isinstance(charge, (int, float)) and np.isfinite(charge) for charge in charges):
                raise measure.MeasureError(f"{arc.name} {when(side) or 'alone'} has no input charge for each input edge ({by_edge})")
            rise, fall = found.get(arc.pin, (0.0, 0.0))
            found[arc.pin] = (max(rise, abs(charges[0]) / vdd), max(fall, abs(charges[1]) / vdd))
    return found
