import sys
from pathlib import Path

import numpy as np

from spals.data import MeasureError, read
from spals.edges import FALLING, RISING, crossings
from spals.pulses import gate_figures, load, longest, settled, transits, undriven
from spals.report import parser, run

NS = 1e-9

# EXIT SCHEDULE
# TEST_EN falls at an offset from IN's next edge (negative before it); the
# pulse before each exit is long enough for the ring to run and short enough
# that its last sel edge leaves sel opposite to what IN asks at the exit.
OFFSETS = [round(-1.5 + 0.25 * k, 2) for k in range(9)]
DENSE_OFFSETS = [round(-1.5 + 0.05 * k, 2) for k in range(41)]
AFTER = 0.025  # an exit this far after IN's edge or more finds IN at its new level

# ring at tt from the exits bench: sel's first edge after TEST_EN rises, then
# its half periods; sel low to high is the shorter half
FIRST_EDGE = {"high": 0.073, "low": 0.32}
SHORT_HALF, LONG_HALF = 1.28, 1.645
EARLIEST, LATEST = 7.5, 5.5  # TEST_EN rises this long before IN's next edge (ns)
MARGIN = 0.3  # least time between the exit and a sel edge of the ring (ns)


def sel_edges(start_high, count):
    """Times of sel's edges after TEST_EN rises (ns), sel starting high or low."""
    halves = [SHORT_HALF, LONG_HALF] if start_high else [LONG_HALF, SHORT_HALF]
    times = [FIRST_EDGE["high" if start_high else "low"]]
    for k in range(count - 1):
        times.append(times[-1] + halves[k % 2])
    return times


def enable_length(direction, offset):
    """TEST_EN's high time (ns) before an exit at offset from IN's next edge of direction.

    sel stands opposite to IN (sel low while IN is high). While TEST_EN is high IN keeps its level from the edge
    before, the opposite of direction's, so sel starts high before a falling edge and low before a rising one.
    The exit moves sel when the ring has toggled it an even number of times before an exit ahead of the edge,
    and an odd number after it."""
    start_high = direction == FALLING
    odd = offset >= AFTER
    edges = sel_edges(start_high, 12)
    best = None
    for count in range(2, 11):
        if count % 2 != odd:
            continue
        low, high = edges[count - 1] + MARGIN, edges[count] - MARGIN
        middle = (edges[count - 1] + edges[count]) / 2
        low, high = max(low, offset + LATEST), min(high, offset + EARLIEST)
        if low > high:
            continue
        length = min(max(middle, low), high)
        if best is None or abs(length - middle) < best[1]:
            best = (length, abs(length - middle))
    if best is None:
        raise ValueError(f"no TEST_EN length fits an exit {offset} ns from a {'rising' if direction > 0 else 'falling'} edge")
    return round(best[0], 2)


def schedule(offsets, first_edge, period=10.0):
    """(IN edge, its direction, offset, TEST_EN rise, TEST_EN fall) in ns for each offset, rising edges first,
    then falling, one IN period apart. IN rises at first_edge and toggles with period."""
    exits = []
    edge = first_edge
    for direction in (RISING, FALLING):
        for offset in offsets:
            length = enable_length(direction, offset)
            exits.append((round(edge, 3), direction, offset, round(edge + offset - length, 3), round(edge + offset, 3)))
            edge += period
        edge += period / 2
    return exits


def enable_points(exits, edge=0.1):
    """PWL points of TEST_EN for exits, as deck text: 100 ps edges."""
    points = []
    for _, _, _, rise, fall in exits:
        points += [f"{rise - edge / 2:.3f}n 0", f"{rise + edge / 2:.3f}n {{vdd}}", f"{fall - edge / 2:.3f}n {{vdd}}",
                   f"{fall + edge / 2:.3f}n 0"]
    return points


def pwl_lines(points, width=88):
    lines, line = [], "+"
    for point in points:
        if len(line) + len(point) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + point
    return lines + [line]


# MEASUREMENT

def exit_timing(time, test_en, signal, level, before=0.6e-9, after=1.6e-9):
    """Exits as (TEST_EN's fall, IN's reference edge, its direction, offset), the reference edge being IN's
    crossing from before ahead of the exit to after it, 0.1 ns wider than the schedule's span; exits with IN
    steady around them are left out."""
    enable_times, enable_directions = crossings(time, test_en, level)
    in_times, in_directions = crossings(time, signal, level)
    found = []
    for at in enable_times[enable_directions == FALLING]:
        near = np.flatnonzero((in_times >= at - before) & (in_times <= at + after))
        if near.size > 1:
            raise MeasureError(f"IN crosses {near.size} times near the exit at {at / NS:.4f} ns")
        if near.size:
            edge = float(in_times[near[0]])
            found.append((float(at), edge, int(in_directions[near[0]]), at - edge))
    return found


def moves_sel(time, sel, level, exit_at, edge, direction):
    """Whether sel stands, at the exit, at the level opposite to what IN asks then: IN's level before its edge
    for an exit ahead of the edge (or within AFTER of it), its new level after."""
    asked_high = (direction == RISING) == (exit_at - edge >= AFTER * NS)
    sel_high = float(np.interp(exit_at, time, sel)) >= level
    # sel stands opposite to IN, so asking IN high asks sel low
    return sel_high == asked_high


def clipped(intervals, start, stop):
    return [(max(a, start), min(b, stop)) for a, b in intervals if b > start and a < stop]


def exit_rows(time, waves, sel, vddl, vddh, found, rises):
    """One row for each exit: offset, direction, whether it moved sel, and its undriven time, gate transit and
    OUT's dwell up to TEST_EN's next rise."""
    level = vddl / 2
    gaps = undriven(time, waves["ng"], waves["pg"], vddh)
    gates = [transits(time, waves[gate], vddh) for gate in ("ng", "pg")]
    dwell = transits(time, waves["out"], vddh)
    rows = []
    for exit_at, edge, direction, offset in found:
        later = rises[rises > exit_at]
        stop = float(later[0]) if later.size else float(time[-1])
        rows.append({
            "offset_ns": offset / NS,
            "edge": "rising" if direction == RISING else "falling",
            "moves_sel": None if sel is None else moves_sel(time, sel, level, exit_at, edge, direction),
            "undriven_ns": longest(clipped(gaps, exit_at, stop)) / NS,
            "gate_transit_ns": max(longest(clipped(intervals, exit_at, stop)) for intervals in gates) / NS,
            "out_dwell_ns": longest(clipped(dwell, exit_at, stop)) / NS,
        })
    return rows


def table(rows, title):
    lines = [f"# {title}", "", "| IN edge | offset (ns) | moves sel | undriven (ns) | gate transit (ns) | OUT dwell (ns) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        moved = "not saved" if row["moves_sel"] is None else ("yes" if row["moves_sel"] else "no")
        lines.append(f"| {row['edge']} | {row['offset_ns']:+.3f} | {moved} | {row['undriven_ns']:.3f} | "
                     f"{row['gate_transit_ns']:.3f} | {row['out_dwell_ns']:.3f} |")
    return "\n".join(lines) + "\n"


def measure(path, arguments, report):
    time, waves, vddl, vddh = load(path)
    enable = read(path, ["v(test_en)"])["v(test_en)"]
    times, directions = crossings(time, enable, vddl / 2)
    if not times.size or directions[0] != RISING:
        raise MeasureError("TEST_EN does not rise from low")
    found = exit_timing(time, enable, waves["in"], vddl / 2)
    if arguments.toggling and len(found) != arguments.toggling:
        raise MeasureError(f"{len(found)} exits lie near an IN edge, and the deck has {arguments.toggling}")
    sel = read(path, ["v(xdut.sel)"])["v(xdut.sel)"] if arguments.sel else None
    rows = exit_rows(time, waves, sel, vddl, vddh, found, times[directions == RISING]) if found else []
    resting_low = float(np.interp(times[0], time, waves["in"])) < vddl / 2
    time, waves = settled(time, waves, vddl, vddh, times[0], resting_low)
    if waves["out"].max() < 0.9 * vddh:
        raise MeasureError("OUT never rises, so the ring never ran")
    gate_figures(report, time, waves, vddh)
    if arguments.toggling:
        report.figure("toggling_exits", lambda: len(found))
    if sel is not None and found:
        report.figure("exits_moving_sel", lambda: sum(bool(row["moves_sel"]) for row in rows))
    if arguments.table:
        Path(path).with_name(arguments.table).write_text(table(rows, f"{Path(path).name}, run {Path(path).parent.name}"))


def main(argv=None):
    command = parser("spals.exits", "Output gates and OUT while TEST_EN falls, IN low or toggling.", "exits.dat")
    command.add_argument("--toggling", type=int, default=0, help="exits the deck times from IN's edges, checked")
    command.add_argument("--sel", action="store_true", help="the data holds v(xdut.sel): count the exits that move sel")
    command.add_argument("--table", help="write one row for each exit near an IN edge to this file in the run folder")
    return run("spals.exits", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
