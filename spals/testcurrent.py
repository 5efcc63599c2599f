import sys

import numpy as np

from spals import edges
from spals.data import MeasureError, read, supply
from spals.edges import RISING
from spals.report import parser, run

COLUMNS = {
    "out": "v(out)",
    "count2": "v(count2)",
    "vddl": "v(vddl)",
    "vddh": "v(vddh)",
    "vddl_current": "i(vvddl)",
    "vddh_current": "i(vvddh)",
}

# ring alone before the window opens at 80 ns, counting from a few loop_clk edges after it
RING_SPAN = (20e-9, 78e-9)
COUNT_SPAN = (90e-9, 200e-9)
FEWEST_PERIODS = 10


def whole_periods(time, out, vddh, span):
    """First and last rising OUT edge inside span, so the average covers whole ring periods."""
    if time[-1] < span[1] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e9:g} ns, before {span[1] * 1e9:g} ns")
    times, directions = edges.crossings(time, out, vddh / 2)
    rising = times[(directions == RISING) & (times >= span[0]) & (times <= span[1])]
    if len(rising) < FEWEST_PERIODS + 1:
        raise MeasureError(f"OUT rises {len(rising)} times between {span[0] * 1e9:g} and {span[1] * 1e9:g} ns, "
                           f"fewer than the {FEWEST_PERIODS + 1} needed to average over whole ring periods")
    return float(rising[0]), float(rising[-1]), len(rising) - 1


def drawn(time, current, start, stop, name):
    """Mean current that a supply source delivers; ngspice counts it negative."""
    value = -edges.average(time, current, start, stop)
    if value <= 0:
        raise MeasureError(f"{name} takes {-value * 1e3:.4g} mA in place of delivering it")
    return value


def measure(path, arguments, report):
    columns = read(path, list(COLUMNS.values()))
    time = columns["time"]
    vdd = supply(columns[COLUMNS["vddl"]], "VDDL")
    vddh = supply(columns[COLUMNS["vddh"]], "VDDH")
    out = columns[COLUMNS["out"]]

    start, stop, periods = whole_periods(time, out, vddh, COUNT_SPAN)
    report.figure("loop_period_ns", lambda: 1e9 * (stop - start) / periods)

    # COUNT2 toggles every fourth ring period while the counter counts
    toggles, _ = edges.crossings(time, columns[COLUMNS["count2"]], vdd / 2)
    toggles = toggles[(toggles >= start) & (toggles <= stop)]
    if len(toggles) < periods // 4 - 1:
        raise MeasureError(f"COUNT2 toggles {len(toggles)} times over {periods} ring periods, so the logic does "
                           "not count")

    vddl_current = report.figure("vddl_ma", lambda: 1e3 * drawn(time, columns[COLUMNS["vddl_current"]], start, stop,
                                                                  "VDDL"))
    vddh_current = report.figure("vddh_ma", lambda: 1e3 * drawn(time, columns[COLUMNS["vddh_current"]], start, stop,
                                                                  "VDDH"))
    if vddl_current is not None and vddh_current is not None:
        report.figure("power_mw", lambda: vdd * vddl_current + vddh * vddh_current)

    ring_start, ring_stop, _ = whole_periods(time, out, vddh, RING_SPAN)
    report.figure("ring_vddl_ma", lambda: 1e3 * drawn(time, columns[COLUMNS["vddl_current"]], ring_start, ring_stop,
                                                        "VDDL"))


def main(argv=None):
    command = parser("spals.testcurrent", "Supply currents in test mode, ring running and the logic counting, "
                     "averaged over whole ring periods.", "testcurrent.dat")
    return run("spals.testcurrent", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
