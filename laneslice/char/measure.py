"""Measurements on sampled waveforms: threshold crossings, delay, transition, charge and edge energy.

Every function works on the time points that ngspice wrote and raises MeasureError where the waveform does not
show what is asked for, so a missing crossing never turns into a zero.
"""

import numpy as np


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    """A waveform that has not crossed its threshold, or not reached its level, by the end of its window."""


def _samples(time, *waves):
    time = np.asarray(time, float)
    arrays = [np.asarray(wave, float) for wave in waves]
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two time points")
    if any(array.shape != time.shape for array in arrays):
        raise MeasureError("waveforms and time points differ in length")
    if not np.isfinite(time).all() or any(not np.isfinite(array).all() for array in arrays):
        raise MeasureError("a waveform holds a value that is not a number")
    if (np.diff(time) < 0).any():
        raise MeasureError("time points go backwards")
    return time, arrays


def crossings(time, volts, level, edge, start=-np.inf, end=np.inf):
    """Times in [start, end] at which volts passes level, rising for edge 1 and falling for edge 0."""
    time, (volts,) = _samples(time, volts)
    over = (volts - level) * (1 if edge else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    found = time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])
    return [float(t) for t in found if start <= t <= end]


def last_crossing(time, volts, level, edge, start, end, what):
    found = crossings(time, volts, level, edge, start, end)
    if not found:
        raise NotSettled(f"{what} never {'rises' if edge else 'falls'} through {level:.4g} V between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return found[-1]


def delay(time, volts, t_input, edge, rails, start, end, threshold=0.5):
    """From the input's threshold time to the output's last crossing of its threshold in the window."""
    low, high = rails
    if not high > low:
        raise MeasureError(f"rails {low} and {high} give no swing")
    return last_crossing(time, volts, low + threshold * (high - low), edge, start, end, "the output") - t_input


def transition(time, volts, edge, rails, start, end, lower=0.2, upper=0.8):
    """Time between the last crossings of the lower and upper thresholds, in the order that the edge passes them."""
    low, high = rails
    if not high > low or not 0 < lower < upper < 1:
        raise MeasureError(f"thresholds {lower} and {upper} on rails {low} and {high} give no swing")
    first, second = (lower, upper) if edge else (upper, lower)
    t_first = last_crossing(time, volts, low + first * (high - low), edge, start, end, "the output")
    t_second = last_crossing(time, volts, low + second * (high - low), edge, start, end, "the output")
    if t_second <= t_first:
        raise MeasureError(f"the output passes {second:.0%} before {first:.0%}")
    return t_second - t_first


def settled(time, volts, level, tolerance, end, what):
    """Raises unless the waveform at end lies within tolerance of level; NotSettled where it lies outside."""
    time, (volts,) = _samples(time, volts)
    if end > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{what}: the run ends at {time[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    value = float(np.interp(end, time, volts))
    if abs(value - level) > tolerance:
        raise NotSettled(f"{what} is at {value:.4g} V at {end * 1e9:.4g} ns, not yet within {tolerance:.3g} V of {level:.4g} V")


def charge(time, amperes, start, end, standing=0.0):
    """Charge delivered between start and end, less a standing current, by the trapezoid rule."""
    time, (amperes,) = _samples(time, amperes)
    if not time[0] <= start < end <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start * 1e9:.4g} to {end * 1e9:.4g} ns lies outside the run ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, amperes) - standing
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def edge_energy(charges, volts, vdd, load):
    """Internal energy of one output edge.

    charges and volts map each fixed port to the charge that its source delivered and its level. The energy is the
    mean of what the supplies give and what the grounds take back (at vdd), less the load's half of C V^2, so a
    rise and a fall each carry their own short-circuit and internal charge and their sum is the cycle's energy
    beyond the load's C V^2.
    """
    if set(charges) != set(volts):
        raise MeasureError(f"charges of {sorted(charges)} against levels of {sorted(volts)}")
    supplied = sum(volts[port] * charges[port] for port in charges if volts[port] > 0)
    returned = -sum(vdd * charges[port] for port in charges if volts[port] == 0)
    return (supplied + returned) / 2 - load * vdd ** 2 / 2
