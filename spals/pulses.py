import sys

import numpy as np

from spals import edges
from spals.data import MeasureError, read, supply
from spals.edges import FALLING, RISING, crossings
from spals.report import parser, run

COLUMNS = {
    "in": "v(in)",
    "ng": "ng",
    "pg": "pg",
    "out": "v(out)",
    "vddl": "v(vddl)",
    "vddh": "v(vddh)",
}

OFF_NG = 0.1  # ng below this share of VDDH: the n-channel output device is off
OFF_PG = 0.9  # pg above it: the p-channel output device is off
FULL = 0.1  # a pulse passes in full when OUT comes within this share of VDDH of the far rail
PARTIAL = (0.1, 0.9)  # a partial pulse moves OUT this far toward the far rail, as a share of VDDH
DISTORTION_FROM = 0.99e-9  # widths judged for distortion: 1 ns and more, less the rounding of the source


# INTERVALS
# sorted, disjoint (start, stop) pairs in seconds, with crossings interpolated

def below(time, values, level):
    """Intervals where values lie below level; one still open at the end stops there."""
    times, directions = crossings(time, values, level)
    intervals = []
    start = time[0] if values[0] < level else None
    for at, direction in zip(times, directions):
        if direction == FALLING:
            start = at
        elif start is not None:
            intervals.append((start, at))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def above(time, values, level):
    return below(time, -values, -level)


def overlap(first, second):
    result = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        stop = min(first[i][1], second[j][1])
        if stop > start:
            result.append((start, stop))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return result


def longest(intervals):
    return max((stop - start for start, stop in intervals), default=0.0)


def undriven(time, ng, pg, vddh):
    """Both output devices off: ng below 10% and pg above 90% of VDDH."""
    return overlap(below(time, ng, OFF_NG * vddh), above(time, pg, OFF_PG * vddh))


def transits(time, gate, vddh):
    """One interval for each excursion of a gate between 10% and 90% of VDDH."""
    return overlap(above(time, gate, 0.1 * vddh), below(time, gate, 0.9 * vddh))


# PULSES

def pulses(time, values, level):
    """IN pulses as (start, stop, direction, until): an interval between two crossings shorter than both its
    neighbours, with the next crossing after it (or the end of the data), up to which its effect is judged."""
    times, directions = crossings(time, values, level)
    bounds = np.concatenate([[time[0]], times, [time[-1]]])
    lengths = np.diff(bounds)
    found = [(float(times[k]), float(times[k + 1]), int(directions[k]), float(bounds[k + 3]))
             for k in range(len(times) - 1) if lengths[k + 1] < lengths[k] and lengths[k + 1] < lengths[k + 2]]
    if not found:
        raise MeasureError(f"IN has {len(times)} crossings of {level:.4g} V and no pulse")
    return found


def reach(time, out, vddh, start, until, direction):
    """OUT's furthest excursion toward the far rail after an IN pulse, as a share of VDDH."""
    inside = (time >= start) & (time <= until)
    if direction == RISING:
        return float(out[inside].max()) / vddh
    return 1 - float(out[inside].min()) / vddh


def passed(time, out, vddh, start, until, direction):
    return reach(time, out, vddh, start, until, direction) >= 1 - FULL


def min_pulse(time, out, vddh, found):
    """Narrowest width from which every pulse of either sign passes in full."""
    passes = {}
    for start, stop, direction, until in found:
        width = round(stop - start, 13)
        passes[width] = passes.get(width, True) and passed(time, out, vddh, start, until, direction)
    widths = sorted(passes)
    if not passes[widths[-1]]:
        raise MeasureError(f"the widest pulse, {widths[-1] * 1e9:.4g} ns, does not pass in full")
    narrowest = widths[-1]
    for width in reversed(widths):
        if not passes[width]:
            break
        narrowest = width
    return narrowest


def excursion(time, out, vddh, start, until, direction):
    """How far OUT moves toward the far rail from its level at the IN pulse's start, as a share of VDDH."""
    before = float(np.interp(start, time, out))
    inside = (time >= start) & (time <= until)
    moved = out[inside].max() - before if direction == RISING else before - out[inside].min()
    return float(moved) / vddh


def partial_pulses(time, out, vddh, found):
    """Pulses neither dropped nor passed in full: OUT moves from its level at the pulse's start toward the far
    rail by 10% to 90% of VDDH (excursion)."""
    low, high = PARTIAL
    return sum(low <= excursion(time, out, vddh, start, until, direction) < high
               for start, _, direction, until in found)


def out_dwell(time, out, vddh):
    """Longest single excursion of OUT between 10% and 90% of VDDH."""
    return longest(transits(time, out, vddh))


def long_swing(time, out, vddh, found):
    judged = [pulse for pulse in found if pulse[1] - pulse[0] >= DISTORTION_FROM]
    if not judged:
        raise MeasureError(f"no pulse of {DISTORTION_FROM * 1e9:.4g} ns or more")
    return min(excursion(time, out, vddh, start, until, direction) for start, _, direction, until in judged)


def out_width(time, out, level, start, until, direction):
    """OUT's width at level after an IN pulse starting at start: 0 when OUT never leaves, up to until when it never returns."""
    times, directions = crossings(time, out, level)
    inside = [(at, seen) for at, seen in zip(times, directions) if start <= at < until]
    leave = next((k for k, (_, seen) in enumerate(inside) if seen == direction), None)
    if leave is None:
        return 0.0
    back = next((at for at, seen in inside[leave + 1:] if seen != direction), until)
    return back - inside[leave][0]


def distortion(time, out, vddh, found):
    judged = [pulse for pulse in found if pulse[1] - pulse[0] >= DISTORTION_FROM]
    if not judged:
        raise MeasureError(f"no pulse of {DISTORTION_FROM * 1e9:.4g} ns or more")
    return max(abs(out_width(time, out, 0.5 * vddh, start, until, direction) - (stop - start))
               for start, stop, direction, until in judged)


# MEASUREMENT

def load(path):
    columns = read(path, list(COLUMNS.values()))
    waves = {key: columns[name] for key, name in COLUMNS.items()}
    return columns["time"], waves, supply(waves["vddl"], "VDDL"), supply(waves["vddh"], "VDDH")


def settled(time, waves, vddl, vddh, stimulus, resting_low):
    """Check the start state before the first stimulus, IN at rest, and return the waveforms from its quiet
    window on: the power-up before it is not judged."""
    # the deck saves no sel or latch nodes
    levels = {key: level for key, level in edges.resting_levels(vddl, vddh, resting_low).items()
              if key in ("vddl", "vddh", "ng", "pg", "out")}
    edges.start_state(time, {COLUMNS[key]: (waves[key], level, scale) for key, (level, scale) in levels.items()},
                      stimulus)
    keep = time >= stimulus - edges.START_LEAD - edges.START_QUIET
    return time[keep], {key: values[keep] for key, values in waves.items()}


def settled_pulses(time, waves, vddh, found):
    """Check that ng, pg and OUT hold still before each pulse after the first, as the first pulse's start state
    requires: a pulse that starts while the answer to the one before is still moving is not a lone pulse. A
    level held at the wrong rail is left to the figures."""
    for start, stop, _, _ in found[1:]:
        levels = {key: float(np.interp(start - edges.START_LEAD, time, waves[key])) for key in ("ng", "pg", "out")}
        try:
            edges.start_state(time, {COLUMNS[key]: (waves[key], level, vddh) for key, level in levels.items()}, start)
        except MeasureError as error:
            raise MeasureError(f"the {1e9 * (stop - start):.3g} ns pulse at {1e9 * start:.4f} ns does not start settled: "
                               f"{error}") from None


def gate_figures(report, time, waves, vddh):
    report.figure("undriven_ns", lambda: 1e9 * longest(undriven(time, waves["ng"], waves["pg"], vddh)))
    report.figure("gate_transit_ns", lambda: 1e9 * max(longest(transits(time, waves[gate], vddh)) for gate in ("ng", "pg")))
    report.figure("out_dwell_ns", lambda: 1e9 * out_dwell(time, waves["out"], vddh))


def measure(path, arguments, report):
    time, waves, vddl, vddh = load(path)
    found = pulses(time, waves["in"], vddl / 2)
    time, waves = settled(time, waves, vddl, vddh, found[0][0], found[0][2] == RISING)
    settled_pulses(time, waves, vddh, found)
    gate_figures(report, time, waves, vddh)
    report.figure("partial_pulses", lambda: partial_pulses(time, waves["out"], vddh, found))
    report.figure("min_pulse_ns", lambda: 1e9 * min_pulse(time, waves["out"], vddh, found))
    report.figure("pulse_distortion_ps", lambda: 1e12 * distortion(time, waves["out"], vddh, found))
    report.figure("long_swing_pct", lambda: 100 * long_swing(time, waves["out"], vddh, found))


def main(argv=None):
    command = parser("spals.pulses", "Output gates and OUT for IN pulses of both signs.", "pulses.dat")
    return run("spals.pulses", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
