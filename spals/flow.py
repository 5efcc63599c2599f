import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

from spals import reset
from spals.data import MeasureError
from spals.report import Report

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "spals_testctl"
FLOW = ROOT / "build/flow"
RESULTS = FLOW / "results/ihp-sg13g2" / DESIGN / "base"
LOGS = FLOW / "logs/ihp-sg13g2" / DESIGN / "base"
REPORTS = FLOW / "reports/ihp-sg13g2" / DESIGN / "base"
COMMITTED = ROOT / "cells/spals_testctl_netlist.sp"
SDC = ROOT / "flow/spals_testctl/constraint.sdc"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBRARIES = {
    "slow": CELLS / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": CELLS / "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CELL_VERILOG = [CELLS / "verilog/sg13g2_stdcell.v", CELLS / "verilog/sg13g2_udp.v"]
LATE = 1.05
EARLY = 0.95

TIMING = """\
read_liberty {library}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -late {late}
set_timing_derate -early {early}
report_checks -path_delay max -group_path_count 5 -digits 4 > {setup}
report_checks -path_delay min -group_path_count 5 -digits 4 > {hold}
"""

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+[\\\w\[\].$]+\s*\(", re.M)
SPICE_INSTANCE = re.compile(r"^x\S*\s.*\s(sg13g2_\w+)\s*$", re.M | re.I)


def worst_slack(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no timing report")
    found = SLACK.findall(path.read_text())
    if not found:
        raise MeasureError(f"{path}: no path with a slack")
    return min(float(value) for value in found)


def route_violations(log, report):
    log, report = Path(log), Path(report)
    if not log.is_file():
        raise MeasureError(f"{log}: no router log")
    if not report.is_file():
        raise MeasureError(f"{report}: no router report")
    counts = ROUTER_VIOLATIONS.findall(log.read_text())
    if not counts:
        raise MeasureError(f"{log}: the router never states its violations")
    # the report lists each violation left; the log gives the last iteration's count
    return max(int(counts[-1]), len(DRC_ENTRY.findall(report.read_text())))


def cell_counts(text, pattern=INSTANCE):
    counts = Counter(pattern.findall(text))
    if not counts:
        raise MeasureError("no kit cells in the netlist")
    return counts


def drift(fresh, committed):
    return sum(abs(fresh[cell] - committed[cell]) for cell in set(fresh) | set(committed))


def run_flow():
    result = subprocess.run(["make", "flow"], cwd=ROOT, capture_output=True, text=True)
    (FLOW / "make_flow.log").parent.mkdir(parents=True, exist_ok=True)
    (FLOW / "make_flow.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"make flow exited with {result.returncode}; see {FLOW / 'make_flow.log'}")


def time_corner(corner, folder):
    if not shutil.which("sta"):
        raise MeasureError("sta is not on the PATH")
    for needed in (LIBRARIES[corner], RESULTS / "6_final.v", RESULTS / "6_final.spef", SDC):
        if not needed.is_file():
            raise MeasureError(f"{needed}: no such file")
    setup, hold = folder / f"setup_{corner}.rpt", folder / f"hold_{corner}.rpt"
    for report in (setup, hold):
        report.unlink(missing_ok=True)
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(library=LIBRARIES[corner], netlist=RESULTS / "6_final.v", design=DESIGN,
                                    spef=RESULTS / "6_final.spef", sdc=SDC, late=LATE, early=EARLY,
                                    setup=setup, hold=hold))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=600)
    (folder / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise MeasureError(f"sta failed at the {corner} corner; see {folder / f'timing_{corner}.log'}")
    return worst_slack(setup), worst_slack(hold)


def measure(folder, report):
    run_flow()

    slacks = {}
    for corner in LIBRARIES:
        try:
            slacks[corner] = time_corner(corner, folder)
        except MeasureError as error:
            report.fail(f"{corner}: {error}")
    if len(slacks) == len(LIBRARIES):
        report.figure("setup_slack_ns", lambda: min(setup for setup, _ in slacks.values()))
        report.figure("hold_slack_ns", lambda: min(hold for _, hold in slacks.values()))
        for corner, (setup, hold) in slacks.items():
            print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", file=sys.stderr)

    report.figure("route_violations", lambda: route_violations(LOGS / "5_2_route.log",
                                                               REPORTS / "5_route_drc.rpt"))

    problems = []
    report.figure("netlist_unknown_outputs",
                  lambda: reset.unknown_outputs([RESULTS / "6_final.v", *CELL_VERILOG], folder, problems))
    for problem in problems:
        print(problem, file=sys.stderr)

    def netlist_drift():
        for path in (RESULTS / "6_final.v", COMMITTED):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        return drift(cell_counts((RESULTS / "6_final.v").read_text()),
                     cell_counts(COMMITTED.read_text(), SPICE_INSTANCE))

    report.figure("netlist_drift", netlist_drift)


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m spals.flow",
                                      description="Stock flow of the test logic, its timing, routing and netlist.")
    command.add_argument("run_folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                         help="folder for the timing scripts and reports (default $SIGNOFF_DIR)")
    arguments = command.parse_args(argv)
    if arguments.run_folder is None:
        print("spals.flow: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(arguments.run_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = Report()
    aborted = False
    try:
        measure(folder, report)
    except MeasureError as error:
        report.fail(str(error))
        aborted = True
    for failure in report.failures:
        print(f"spals.flow: error: {failure}", file=sys.stderr)
    return 1 if aborted or report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
