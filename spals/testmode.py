import sys

import numpy as np

from spals import edges
from spals.data import MeasureError, read, supply
from spals.edges import RISING
from spals.report import parser, run

COUNT_BITS = 10

COLUMNS = {
    "test_en": "v(test_en)",
    "out": "v(out)",
    "done": "v(done)",
    "vddl": "v(vddl)",
    "vddh": "v(vddh)",
    **{f"count{bit}": f"v(count{bit})" for bit in range(COUNT_BITS)},
}

TOLERANCE = 0.05
READ_DELAY = 1e-9  # after DONE rises


def rising_crossings(time, values, level, after, until):
    times, directions = edges.crossings(time, values, level)
    return times[(directions == RISING) & (times > after) & (times <= until)]


def settle(rising):
    if len(rising) < 3:
        raise MeasureError(f"OUT rises {len(rising)} times after TEST_EN, so the loop does not oscillate")
    periods = np.diff(rising)

    # settled edge and loop period depend on each other, so iterate from the median
    period = float(np.median(periods))
    for _ in range(len(periods)):
        outside = np.flatnonzero(np.abs(periods - period) > TOLERANCE * period)
        first = int(outside[-1]) + 1 if outside.size else 0
        if first >= len(periods):
            raise MeasureError(f"the last OUT period is not within {TOLERANCE:.0%} of the loop period")
        settled = float(np.mean(periods[first:]))
        if settled == period:
            return period, first
        period = settled
    raise MeasureError("the loop period does not converge")


def read_count(time, columns, at, threshold):
    count = 0
    for bit in range(COUNT_BITS):
        if edges.value_at(time, columns[COLUMNS[f"count{bit}"]], at) > threshold:
            count |= 1 << bit
    return count


def measure(path, arguments, report):
    columns = read(path, list(COLUMNS.values()))
    time = columns["time"]
    vddl = supply(columns[COLUMNS["vddl"]], "VDDL")
    vddh = supply(columns[COLUMNS["vddh"]], "VDDH")

    enables = rising_crossings(time, columns[COLUMNS["test_en"]], vddl / 2, -np.inf, np.inf)
    if len(enables) != 1:
        raise MeasureError(f"TEST_EN rises {len(enables)} times, not once")
    enable = enables[0]

    # start state: the supplies up and OUT low, IN being low
    edges.start_state(time, {COLUMNS["vddl"]: (columns[COLUMNS["vddl"]], vddl, vddl),
                             COLUMNS["vddh"]: (columns[COLUMNS["vddh"]], vddh, vddh),
                             COLUMNS["out"]: (columns[COLUMNS["out"]], 0.0, vddh)}, enable)

    done = rising_crossings(time, columns[COLUMNS["done"]], vddl / 2, enable, np.inf)
    stop = done[0] if done.size else time[-1]

    # loop period
    rising = rising_crossings(time, columns[COLUMNS["out"]], vddh / 2, enable, stop)
    period = None
    try:
        period, first = settle(rising)
    except MeasureError as error:
        report.fail(str(error))
    else:
        report.figure("loop_period_ns", lambda: 1e9 * period)
        report.figure("start_ns", lambda: 1e9 * (rising[first] - enable))

    # count
    if not done.size:
        report.fail(f"DONE never rises after TEST_EN (data end at {time[-1] * 1e9:.4f} ns)")
        return
    count = report.figure("count", lambda: read_count(time, columns, done[0] + READ_DELAY, vddl / 2))
    if count is not None and period is not None:
        report.figure("count_error", lambda: count - arguments.window_ns * 1e-9 / period)


def main(argv=None):
    command = parser("spals.testmode", "Loop period, start time and count error of the test mode.", "testmode.dat")
    command.add_argument("--window-ns", type=float, default=800.0, help="count window in ns (default 800)")
    return run("spals.testmode", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
