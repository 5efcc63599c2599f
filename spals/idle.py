import sys

from spals import edges
from spals.data import MeasureError, read, supply
from spals.report import parser, run

COLUMNS = {
    "in": "v(in)",
    "vddl": "v(vddl)",
    "vddh": "v(vddh)",
    "vddl_current": "i(vvddl)",
    "vddh_current": "i(vvddh)",
    "out": "v(out)",
    "sel": "v(xdut.sel)",
    "x": "v(xdut.xcore.x)",
    "xb": "v(xdut.xcore.xb)",
    "ng": "v(xdut.ng)",
    "pg": "v(xdut.pg)",
}


def start_state(columns):
    """The state for IN's resting level from power-up until its first edge. IN low: sel high, x high, both
    output gates high, OUT low; IN high: each the other way."""
    time = columns["time"]
    vddl = supply(columns[COLUMNS["vddl"]], "VDDL")
    vddh = supply(columns[COLUMNS["vddh"]], "VDDH")
    transitions, directions = edges.crossings(time, columns[COLUMNS["in"]], vddl / 2)
    if not transitions.size:
        raise MeasureError("IN never changes state")
    low = directions[0] == edges.RISING
    levels = edges.resting_levels(vddl, vddh, low)
    edges.start_state(time, {COLUMNS[key]: (columns[COLUMNS[key]], level, scale)
                             for key, (level, scale) in levels.items()}, transitions[0])


def states(columns):
    time = columns["time"]
    vddl = supply(columns[COLUMNS["vddl"]], "VDDL")
    transitions, _ = edges.crossings(time, columns[COLUMNS["in"]], vddl / 2)
    bounds = [time[0], *transitions, time[-1]]
    found = {False: [], True: []}
    for start, stop in zip(bounds[:-1], bounds[1:]):
        # Average from the middle of each state to 10% short of its end. The next
        # IN edge starts to switch the input stage before its mid crossing.
        first, last = start + 0.5 * (stop - start), stop - 0.1 * (stop - start)
        high = edges.average(time, columns[COLUMNS["in"]], first, last) > vddl / 2
        current = sum(abs(edges.average(time, columns[COLUMNS[key]], first, last))
                      for key in ("vddl_current", "vddh_current"))
        found[high].append(current)
    return found


def worst(found, high):
    if not found[high]:
        raise MeasureError(f"IN is never {'high' if high else 'low'}")
    return 1e6 * max(found[high])


def measure(path, arguments, report):
    columns = read(path, list(COLUMNS.values()))
    start_state(columns)
    found = states(columns)
    low = report.figure("istatic_low_ua", lambda: worst(found, False))
    high = report.figure("istatic_high_ua", lambda: worst(found, True))
    if low is not None and high is not None:
        report.figure("istatic_ua", lambda: max(low, high))


def main(argv=None):
    command = parser("spals.idle", "Static supply current with IN held low and high.", "idle.dat")
    return run("spals.idle", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
