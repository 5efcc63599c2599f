import sys

import numpy as np

from spals.data import MeasureError, read
from spals.report import parser, run

COLUMNS = {
    "vddl": "v(vddl)",
    "vddh": "v(vddh)",
    "out": "v(out)",
    "ng": "ng",
    "pg": "pg",
}


def percent(value, reference, where):
    if reference <= 0:
        raise MeasureError(f"VDDH is {reference:.4g} V {where}")
    return 100 * float(value) / float(reference)


def measure(path, arguments, report):
    columns = read(path, list(COLUMNS.values()))
    vddl, vddh, out, ng, pg = (columns[COLUMNS[key]] for key in ("vddl", "vddh", "out", "ng", "pg"))

    # phase 1, VDDH ramp with VDDL at 0
    peak = float(vddl.max())
    if peak <= 0.1 * vddh[-1]:
        raise MeasureError(f"VDDL never rises (peak {peak:.4g} V)")
    raised = int(np.flatnonzero(vddl > 0.1 * peak)[0])
    if raised == 0:
        raise MeasureError("VDDL is above 10% of its peak at the start")
    end = raised - 1
    if vddh[0] > 0.1 * vddh[end] or vddh[end] < 0.9 * vddh[-1]:
        raise MeasureError(f"VDDH goes from {vddh[0]:.4g} V to {vddh[end]:.4g} V before VDDL rises, "
                           f"so it does not ramp to its final {vddh[-1]:.4g} V with VDDL at 0")
    report.figure("ramp_out_pct", lambda: percent(out[:raised].max(), vddh[-1], "at the end"))
    report.figure("ramp_gates_pct", lambda: percent(min(ng[end], pg[end]), vddh[end], "at the end of the ramp"))

    # phase 2, VDDL removed with VDDH present
    reached = int(np.flatnonzero(vddl >= 0.9 * peak)[0])
    removed = np.flatnonzero(vddl[reached:] < 0.9 * peak)
    if not removed.size:
        raise MeasureError("VDDL is never removed")
    before = reached + int(removed[0]) - 1
    high = report.figure("loss_out_high_pct", lambda: percent(out[before], vddh[before], "when VDDL is removed"))
    if vddl[-1] > 0.1 * peak:
        raise MeasureError(f"VDDL is still at {vddl[-1]:.4g} V at the end")

    # a low OUT after the loss shows nothing unless OUT was high before it
    if high is None or high < 90:
        raise MeasureError("OUT is not high when VDDL is removed, so the loss figures would show nothing")
    report.figure("loss_out_pct", lambda: percent(out[-1], vddh[-1], "at the end"))
    report.figure("loss_gates_pct", lambda: percent(min(ng[-1], pg[-1]), vddh[-1], "at the end"))


def main(argv=None):
    command = parser("spals.powerup", "OUT and output gates while VDDH ramps without VDDL and after VDDL is lost.", "powerup.dat")
    return run("spals.powerup", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
