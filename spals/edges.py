import numpy as np
from scipy import integrate

from spals.data import MeasureError

RISING = 1
FALLING = -1


def crossings(time, values, level):
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    times = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    directions = np.where(above[index + 1], RISING, FALLING)
    return times, directions


def first_crossing(time, values, level, start, stop):
    times, directions = crossings(time, values, level)
    inside = np.flatnonzero((times >= start) & (times < stop))
    if not inside.size:
        return None
    return float(times[inside[0]]), int(directions[inside[0]])


class Stimulus:
    """Edges of a square-wave input: the edges judged are skip onwards, each up to the next edge."""

    def __init__(self, time, values, level, skip, name):
        self.times, self.directions = crossings(time, values, level)
        if len(self.times) < skip + 3:
            raise MeasureError(f"{name} has {len(self.times)} edges, and skipping {skip} leaves fewer than 2 to measure")
        self.measured = range(skip, len(self.times) - 1)
        self.period = 2 * (self.times[-1] - self.times[skip]) / (len(self.times) - 1 - skip)


NAMES = {RISING: "rising", FALLING: "falling"}
VERBS = {RISING: "rise", FALLING: "fall"}


def edge(time, values, level, direction, start, stop, name):
    found = first_crossing(time, values, level, start, stop)
    if found is None:
        raise MeasureError(f"{name} does not cross {level:.4g} V between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    at, seen = found
    if seen != direction:
        raise MeasureError(f"{name} {VERBS[seen]}s through {level:.4g} V at {at * 1e9:.4f} ns where it should {VERBS[direction]}")
    return at


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:.4f} ns lies outside the data ({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    return float(np.interp(at, time, values))


def window(time, values, start, stop):
    value_at(time, values, start)
    value_at(time, values, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return times, samples


def integral(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return float(integrate.trapezoid(samples, times))


def average(time, values, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window at {start * 1e9:.4f} ns")
    return integral(time, values, start, stop) / (stop - start)


def lowest(time, values, start, stop):
    return float(window(time, values, start, stop)[1].min())


def highest(time, values, start, stop):
    return float(window(time, values, start, stop)[1].max())


# START STATE
# Each bench starts from power-up, so its first stimulus must find the
# circuit settled in the state that the measurement expects.
START_BAND = 0.05  # share of its supply that a node may lie from its resting level
START_QUIET = 0.5e-9  # judged over this window
START_LEAD = 0.1e-9  # ending this long before the first stimulus crossing


def resting_levels(vddl, vddh, low):
    """Level and supply of each chain node while IN rests low (or high): sel, x and both output gates at the
    opposite rail to IN, xb and OUT with it."""
    return {"vddl": (vddl, vddl), "vddh": (vddh, vddh), "sel": (vddl * low, vddl), "x": (vddh * low, vddh),
            "xb": (vddh * (not low), vddh), "ng": (vddh * low, vddh), "pg": (vddh * low, vddh),
            "out": (vddh * (not low), vddh)}


def start_state(time, nodes, stimulus):
    """Check each node, name: (values, level, supply), within START_BAND of its supply of level over the quiet
    window before the first stimulus crossing at stimulus."""
    stop = stimulus - START_LEAD
    start = stop - START_QUIET
    if start < time[0]:
        raise MeasureError(f"the first stimulus at {stimulus * 1e9:.4f} ns leaves no {START_QUIET * 1e9:.4g} ns "
                           "of start state to judge")
    for name, (values, level, supply) in nodes.items():
        times, samples = window(time, values, start, stop)
        worst = int(np.argmax(np.abs(samples - level)))
        if abs(samples[worst] - level) > START_BAND * supply:
            raise MeasureError(f"{name} is at {samples[worst]:.4g} V at {times[worst] * 1e9:.4f} ns, before the "
                               f"first stimulus at {stimulus * 1e9:.4f} ns, where the start state has {level:.4g} V")
