"""Dense sweep of IN pulse widths, the runt band by bisection and OUT's dwell at its bounds, one corner a call, through
signoff sim of the pulse_one bench."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from spals.data import MeasureError
from spals.edges import FALLING, RISING
from spals.pulses import load, out_dwell, pulses, reach

CONFIG = "signoff/spals.toml"
SIGNS = {1: "positive", -1: "negative"}
LOW, HIGH = 0.1, 0.9  # a runt passes 10% of OUT's swing but not 90%


def swing(folder, sign):
    """OUT's furthest excursion from its resting rail after the pulse, as a share of VDDH, and OUT's longest
    excursion between 10% and 90% of VDDH in ns; the power-up before the pulse is not judged."""
    time, waves, vddl, vddh = load(Path(folder) / "pulse_one.dat")
    start, _, direction, until = pulses(time, waves["in"], vddl / 2)[0]
    if direction != (RISING if sign > 0 else FALLING):
        raise MeasureError(f"the pulse of {folder} has the wrong sign for sign {sign}")
    after = time >= start
    return reach(time, waves["out"], vddh, start, until, direction), 1e9 * out_dwell(time[after], waves["out"][after], vddh)


def simulate(corner, widths, sign, out, jobs):
    """One signoff sim of pulse_one over widths (ns); returns {width: (swing, dwell)}."""
    listed = ",".join(f"{width:.4f}n" for width in widths)
    command = ["signoff", "sim", CONFIG, "pulse_one", "--corner", corner, "--samples", "0", "-j", str(jobs),
               "--at", f"width={listed}", "--at", f"sign={sign}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    folders = sorted(Path(out, "spec", "pulse_one").glob(f"{corner}*"))
    found = {}
    for width in widths:
        match = [folder for folder in folders if f"width_{width:.4f}n" in folder.name]
        if len(match) != 1:
            raise MeasureError(f"no single run folder for width {width:.4f} ns at {corner} (signoff sim exit "
                               f"{result.returncode}; {result.stdout[-400:]}{result.stderr[-400:]})")
        found[width] = swing(match[0], sign)
    return found


def bisect(corner, sign, below, above, level, out, jobs, resolution, seen):
    """Width (ns) where OUT's swing crosses level, between below (swing under it) and above (over it); each
    width simulated goes into seen."""
    step = 0
    while above - below > resolution:
        middle = round((below + above) / 2, 4)
        seen.update(simulate(corner, [middle], sign, Path(out, f"bisect{step}"), jobs))
        if seen[middle][0] >= level:
            above = middle
        else:
            below = middle
        step += 1
    return below, above


def sweep(corner, widths, out, jobs, resolution):
    lines = []
    for sign, name in SIGNS.items():
        seen = simulate(corner, widths, sign, Path(out, f"sweep_{name}"), jobs)
        swings = {width: value for width, (value, _) in seen.items()}
        lines.append(f"{corner} {name} sweep: " + " ".join(f"{width:g}:{100 * value:.0f}%" for width, value in swings.items()))
        lines.append(f"{corner} {name} sweep, OUT's dwell: " + " ".join(f"{width:g}:{dwell:.3f}" for width, (_, dwell) in seen.items()))
        edges = {}
        for level in (LOW, HIGH):
            ordered = sorted(swings)
            under = [width for width in ordered if swings[width] < level]
            over = [width for width in ordered if swings[width] >= level]
            if not under or not over:
                lines.append(f"{corner} {name}: every swept width is on one side of {100 * level:.0f}%")
                break
            below = max(width for width in under if width < min(over)) if any(width < min(over) for width in under) else None
            if below is None:
                lines.append(f"{corner} {name}: the swing at {100 * level:.0f}% does not rise with width")
                break
            edges[level] = bisect(corner, sign, below, min(over), level, Path(out, f"{name}_{int(100 * level)}"), jobs,
                                  resolution, seen)
        if len(edges) == 2:
            band = edges[HIGH][1] - edges[LOW][0]
            lines.append(f"{corner} {name}: passes 10% from {edges[LOW][1]:.3f} ns, 90% from {edges[HIGH][1]:.3f} ns, "
                         f"runt band {1000 * band:.0f} ps (to {1000 * resolution:.0f} ps)")
        for level, bounds in edges.items():
            lines.append(f"{corner} {name}: OUT's dwell at the {100 * level:.0f}% bounds " +
                         ", ".join(f"{seen[width][1]:.3f} ns at {width:.3f} ns" for width in bounds))
        lines.append(f"{corner} {name}: longest OUT dwell {max(dwell for _, dwell in seen.values()):.3f} ns, at "
                     f"{max(seen, key=lambda width: seen[width][1]):.3f} ns")
    return lines


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m spals.pulse_sweep", description=__doc__)
    command.add_argument("--corner", action="append", required=True, help="corner, repeated")
    command.add_argument("--out", default="build/pulse_sweep", help="run folder (default build/pulse_sweep)")
    command.add_argument("-j", "--jobs", type=int, default=2)
    command.add_argument("--resolution", type=float, default=0.01, help="bisection step in ns (default 0.01)")
    arguments = command.parse_args(argv)
    widths = [round(width, 4) for width in np.concatenate([np.arange(0.1, 0.3, 0.02), np.arange(0.3, 1.0, 0.1),
                                                           np.arange(1.0, 2.01, 0.25)])]
    status = 0
    for corner in arguments.corner:
        try:
            for line in sweep(corner, widths, Path(arguments.out, corner), arguments.jobs, arguments.resolution):
                print(line, flush=True)
        except MeasureError as error:
            print(f"{corner}: error: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
