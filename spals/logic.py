import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from spals import reset
from spals.data import MeasureError, read
from spals.testmode import read_count, rising_crossings, settle

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build/model/spals.osdi"
TESTCTL = ROOT / "build/rtl/spals_testctl.vvp"
LOCAL_IMAGE = "spals_testctl.vvp"
WRAPPER = ROOT / "cells/spals_testctl.sp"

VDDL = 1.2
VDDH = 3.3
WINDOW = 800e-9
REF_START = 50e-9
REF_PERIOD = 100e-9
SETTLE = 50e-9  # after TEST_EN falls or RST_N rises, before the outputs are read
READ_DELAY = 1e-9  # after DONE rises
COUNT_TIME = 1.4e-6  # TEST_EN to DONE is at most 1.33 us
# the ring periods of the corners and crossings span 1.946 ns (ff at -40 C) to 4.566 ns (ss_hot)
PERIODS = [1.5e-9, 1.946e-9, 4.566e-9, 6.0e-9]

COLUMNS = {
    "test_en": "v(test_en)",
    "rst_n": "v(rst_n)",
    "out": "v(out)",
    "done": "v(done)",
    **{f"count{bit}": f"v(count{bit})" for bit in range(10)},
}

DECK = """\
SPALS logic: {name}
.param vdd={vddl}
{wrapper}
vvddl vddl 0 {vddl}
vvddh vddh 0 {vddh}
vsrc  src 0 0
rsrc  src in 50
vref  refsrc 0 pulse(0 {vddl} {ref_start} 100p 100p {ref_high} {ref_period})
rref  refsrc ref_clk 50
ven   ensrc 0 pwl({test_en})
ren   ensrc test_en 50
vrst  rstsrc 0 pwl({rst_n})
rrst  rstsrc rst_n 50
* set on the card, which takes both model and instance parameters
nmodel in test_en out loop_clk vddl vddh 0 spals_model_card
.model spals_model_card spals_model {parameters}
xtestctl ref_clk rst_n test_en loop_clk count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ done vddl 0 spals_testctl
cload out 0 2p
.control
pre_osdi {model}
save {saved}
tran 20p {stop}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.dat {saved}
.endc
.end
"""


@dataclass
class Sequence:
    name: str
    test_en: list  # (time, high) steps, low before the first
    rst_n: list = field(default_factory=lambda: [(5e-9, True)])
    delay_scale: float = 1.0
    threshold: float | None = None  # the model's own default
    stop: float = 0.0


def steps(changes, stop):
    """PWL text of a logic signal from (time, high) steps, with 100 ps edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, high in changes:
        points.append((time, level))
        level = VDDL if high else 0.0
        points.append((time + 100e-12, level))
    points.append((stop, level))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


# ngspice lowercases the d_cosim image's path, so each deck names a copy in its own folder
def counter_wrapper():
    """The counter's d_cosim wrapper, naming the RTL image beside the deck."""
    wrapper = WRAPPER.read_text().replace("$ROOT/build/rtl/spals_testctl.vvp", f"./{LOCAL_IMAGE}")
    if "$ROOT" in wrapper:
        raise MeasureError(f"{WRAPPER}: a path other than the RTL image names $ROOT")
    return wrapper


def copy_counter_image(folder):
    if not TESTCTL.is_file():
        raise MeasureError(f"{TESTCTL}: no such file; run make rtl")
    shutil.copyfile(TESTCTL, Path(folder) / LOCAL_IMAGE)


def deck(sequence, model):
    wrapper = counter_wrapper()
    parameters = f"delay_scale={sequence.delay_scale:.6g}"
    if sequence.threshold is not None:
        parameters += f" dnshift_threshold={sequence.threshold:.6g}"
    return DECK.format(name=sequence.name, wrapper=wrapper, vddl=VDDL, vddh=VDDH, ref_start=REF_START,
                       ref_high=REF_PERIOD / 2 - 100e-12, ref_period=REF_PERIOD,
                       test_en=steps(sequence.test_en, sequence.stop), rst_n=steps(sequence.rst_n, sequence.stop),
                       model=model, saved=" ".join(COLUMNS.values()), stop=f"{sequence.stop:.6g}",
                       parameters=parameters)


def simulate(sequence, folder, model):
    """Run one sequence's deck; return its columns."""
    path = folder / f"{sequence.name}.sp"
    path.write_text(deck(sequence, model))
    data = folder / f"{sequence.name}.dat"
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{sequence.name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {folder / sequence.name}.log")
    if "mismatched XSPICE/co-simulator" in result.stdout + result.stderr:
        raise MeasureError(f"d_cosim found no ports in the RTL image; see {folder / sequence.name}.log")
    columns = read(data, list(COLUMNS.values()))
    if columns["time"][-1] < 0.999 * sequence.stop:
        raise MeasureError(f"the transient stops at {columns['time'][-1] * 1e9:.1f} ns")
    return columns


class Checks:
    def __init__(self, sequence, columns):
        self.sequence = sequence
        self.columns = columns
        self.time = columns["time"]
        self.failed = []
        self.notes = []

    def check(self, name, condition, detail=""):
        if not condition:
            self.failed.append(f"{self.sequence.name}: {name}" + (f" ({detail})" if detail else ""))
        return condition

    def level(self, key, at):
        return float(np.interp(at, self.time, self.columns[COLUMNS[key]])) > VDDL / 2

    def count(self, at):
        return read_count(self.time, self.columns, at, VDDL / 2)

    def done_rises(self, after, until):
        return rising_crossings(self.time, self.columns[COLUMNS["done"]], VDDL / 2, after, until)

    def cleared(self, label, at):
        count, done = self.count(at), self.level("done", at)
        self.check(f"{label}: count and DONE cleared", count == 0 and not done, f"count {count}, DONE {int(done)}")

    def full_count(self, label, start, until):
        """One count from start: DONE rises once, and COUNT is 800 ns over the loop period within one."""
        done = self.done_rises(start, until)
        if not self.check(f"{label}: DONE rises once", len(done) == 1, f"{len(done)} times"):
            return
        rising = rising_crossings(self.time, self.columns[COLUMNS["out"]], VDDH / 2, start, done[0])
        try:
            period, _ = settle(rising)
        except MeasureError as error:
            self.check(f"{label}: loop period", False, str(error))
            return
        count = self.count(done[0] + READ_DELAY)
        expected = WINDOW / period
        self.notes.append(f"{label}: period {period * 1e9:.4f} ns, count {count}, expected {expected:.2f}")
        self.check(f"{label}: count within 1 of {expected:.2f}", abs(count - expected) <= 1.0, f"count {count}")
        return period


def check_typical(checks):
    return checks.full_count("count", 20e-9, checks.sequence.stop)


def check_repeated(checks):
    rises = [time for time, high in checks.sequence.test_en if high]
    falls = [time for time, high in checks.sequence.test_en if not high]
    for index, (rise, fall) in enumerate(zip(rises, falls), start=1):
        checks.full_count(f"count {index}", rise, fall)
        checks.cleared(f"TEST_EN low after count {index}", fall + SETTLE)


def check_aborted(checks):
    (rise, fall), (again, stop) = [(checks.sequence.test_en[i][0], checks.sequence.test_en[i + 1][0]) for i in (0, 2)]
    done = checks.done_rises(rise, fall + SETTLE)
    checks.check("no DONE from the aborted count", len(done) == 0, f"DONE rises {len(done)} times")
    checks.cleared("TEST_EN low inside the window", fall + SETTLE)
    checks.full_count("count after the abort", again, stop)


def check_dead(checks):
    rise = checks.sequence.test_en[0][0]
    ring = rising_crossings(checks.time, checks.columns[COLUMNS["out"]], VDDH / 2, rise, checks.sequence.stop)
    checks.check("the ring is dead", len(ring) < 3, f"OUT rises {len(ring)} times")
    done = checks.done_rises(rise, checks.sequence.stop)
    if checks.check("DONE rises once", len(done) == 1, f"{len(done)} times"):
        count = checks.count(done[0] + READ_DELAY)
        checks.notes.append(f"dead loop: count {count}")
        checks.check("count reads 0", count == 0, f"count {count}")


def check_reset(checks):
    (fall, _), (rise, _) = checks.sequence.rst_n[1:3]
    done = checks.done_rises(checks.sequence.test_en[0][0], rise)
    checks.check("no DONE before RST_N rises", len(done) == 0, f"DONE rises {len(done)} times")
    checks.cleared("RST_N low inside the window", rise - 1e-9)
    checks.full_count("count after RST_N", rise, checks.sequence.stop)


def sequences():
    enable = 20e-9
    low = 200e-9
    typical = Sequence("typical", [(enable, True)], stop=enable + COUNT_TIME)
    repeated_steps = []
    start = enable
    for _ in range(3):
        repeated_steps += [(start, True), (start + COUNT_TIME, False)]
        start += COUNT_TIME + low
    repeated = Sequence("repeated", repeated_steps, stop=start - low + SETTLE + 10e-9)
    abort = enable + 600e-9  # window open from about 350 ns
    aborted = Sequence("aborted", [(enable, True), (abort, False), (abort + low, True),
                                   (abort + low + COUNT_TIME, False)], stop=abort + low + COUNT_TIME + 10e-9)
    # a threshold above VDDH/VDDL: OUT never trips the down-shifter
    dead = Sequence("dead", [(enable, True)], threshold=4.0, stop=enable + COUNT_TIME)
    release = 520e-9
    reset_inside = Sequence("reset", [(enable, True)], rst_n=[(5e-9, True), (420e-9, False), (release, True)],
                            stop=release + COUNT_TIME)
    return [(typical, check_typical), (repeated, check_repeated), (aborted, check_aborted),
            (dead, check_dead), (reset_inside, check_reset)]


def run_sequence(sequence, check, folder, model):
    try:
        columns = simulate(sequence, folder, model)
    except MeasureError as error:
        return None, [f"{sequence.name}: simulation: {error}"], [], True
    checks = Checks(sequence, columns)
    try:
        period = check(checks)
    except MeasureError as error:
        checks.failed.append(f"{sequence.name}: {error}")
        period = None
    return period, checks.failed, [f"{sequence.name}: {note}" for note in checks.notes], False


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m spals.logic",
                                      description="Self-checking bench of the test logic around the model, and its reset test.")
    command.add_argument("run_folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                         help="folder to run in (default $SIGNOFF_DIR)")
    command.add_argument("--model", type=Path, default=MODEL, help=f"compiled model (default {MODEL.relative_to(ROOT)})")
    command.add_argument("-j", "--jobs", type=int, default=3, help="simulations side by side (default 3)")
    arguments = command.parse_args(argv)
    if arguments.run_folder is None:
        print("spals.logic: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(arguments.run_folder).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    failed, broken = [], False

    # reset test
    problems = []
    try:
        unknown = reset.unknown_outputs(reset.RTL, folder, problems)
        print(f"unknown_outputs = {unknown}", flush=True)
    except MeasureError as error:
        failed.append(f"reset test: {error}")
        broken = True
    for problem in problems:
        print(f"spals.logic: reset test: {problem}", file=sys.stderr)

    # sequences
    missing = [path for path in (arguments.model.resolve(), TESTCTL, WRAPPER) if not path.is_file()]
    if missing or not shutil.which("ngspice"):
        failed.append("sequences: " + ("ngspice is not on the PATH" if not missing
                                       else f"{' and '.join(map(str, missing))} missing (make model, make rtl)"))
        broken = True
    else:
        model = arguments.model.resolve()
        copy_counter_image(folder)
        first, *others = sequences()
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            typical = pool.submit(run_sequence, *first, folder, model)
            started = [pool.submit(run_sequence, sequence, check, folder, model) for sequence, check in others]
            typical_period, *result = typical.result()
            outcomes = [result]
            # periods across the corners' range, scaled from the typical ring
            if typical_period is not None:
                for target in PERIODS:
                    sequence = Sequence(f"period_{target * 1e12:.0f}ps", [(20e-9, True)],
                                        delay_scale=target / typical_period, stop=20e-9 + COUNT_TIME)
                    started.append(pool.submit(run_sequence, sequence, check_typical, folder, model))
            else:
                failed.append("periods: no typical period to scale from")
            outcomes += [future.result()[1:] for future in started]
        for sequence_failed, notes, sequence_broken in outcomes:
            failed += sequence_failed
            broken = broken or sequence_broken
            for note in notes:
                print(f"spals.logic: {note}", file=sys.stderr)

    print(f"failures = {len(failed)}", flush=True)
    for failure in failed:
        print(f"spals.logic: failed: {failure}", file=sys.stderr)
    # a simulation that did not run voids the bench, beside counting as a failure
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
