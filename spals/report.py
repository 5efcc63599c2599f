import argparse
import math
import os
import sys
from pathlib import Path

from spals.data import MeasureError


class Report:
    def __init__(self, output=None):
        self.output = output or sys.stdout
        self.failures = []
        self.printed = 0

    def figure(self, name, compute):
        try:
            value = compute()
            if not math.isfinite(value):
                raise MeasureError(f"came out as {value}")
        except MeasureError as error:
            self.failures.append(f"{name}: {error}")
            return None
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}", file=self.output, flush=True)
        self.printed += 1
        return value

    def fail(self, message):
        self.failures.append(message)


def parser(program, description, data_file):
    result = argparse.ArgumentParser(prog=f"python3 -m {program}", description=description)
    result.add_argument("run_folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder the deck ran in (default $SIGNOFF_DIR)")
    result.add_argument("--data", default=data_file, help=f"data file in the run folder (default {data_file})")
    return result


def run(program, arguments, measure):
    if arguments.run_folder is None:
        print(f"{program}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    report = Report()
    aborted = False
    try:
        measure(Path(arguments.run_folder) / arguments.data, arguments, report)
    except MeasureError as error:
        report.fail(str(error))
        aborted = True
    for failure in report.failures:
        print(f"{program}: error: {failure}", file=sys.stderr)
    # A figure that the waveforms cannot give is left out and named above, so its row reads as
    # unmeasured while the others are still judged. A run that could not be measured at all fails.
    return 1 if aborted or not report.printed else 0
