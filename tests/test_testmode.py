import functools
import re
from pathlib import Path

import numpy as np
import pytest

from spals.testmode import COUNT_BITS, main

VDDL, VDDH = 1.2, 3.3
ENABLE = 100e-9
DONE = ENABLE + 1250e-9
SETTLED = 2.5e-9
EARLY = [3.5e-9, 3.0e-9]  # periods before the loop settles, more than 5% off


def build(count=320, periods=None, first=3e-9, done=DONE, end=DONE + 10e-9, enables=(ENABLE,)):
    """Columns of testmode.dat: OUT rises first at ENABLE + first, then with the given periods."""
    if periods is None:
        periods = EARLY + [SETTLED] * int((end - ENABLE - first - sum(EARLY)) / SETTLED + 2)
    points = {"test_en": [(0.0, 0.0)], "out": [(0.0, 0.0)], "done": [(0.0, 0.0)]}
    points.update({f"count{bit}": [(0.0, 0.0)] for bit in range(COUNT_BITS)})
    for enable in enables:
        points["test_en"] += [(enable - 50e-12, 0.0), (enable + 50e-12, VDDL)]
    rise = ENABLE + first
    for period in periods:
        points["out"] += [(rise - 50e-12, 0.0), (rise + 50e-12, VDDH),
                          (rise + period / 2 - 50e-12, VDDH), (rise + period / 2 + 50e-12, 0.0)]
        rise += period
    if done is not None:
        for bit in range(COUNT_BITS):
            points[f"count{bit}"] += [(done - 20e-9, 0.0), (done - 19.9e-9, VDDL * (count >> bit & 1))]
        points["done"] += [(done - 50e-12, 0.0), (done + 50e-12, VDDL)]

    times = np.unique(np.round([time for wave in points.values() for time, _ in wave if time < end] + [end], 15))
    columns = {"time": times, "v(vddl)": np.full(times.size, VDDL), "v(vddh)": np.full(times.size, VDDH)}
    for key, wave in points.items():
        columns[f"v({key})"] = np.interp(times, *zip(*wave))
    return columns


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, main, "testmode.dat")


@pytest.mark.parametrize("count", [320, 321, 318, 0b1010101010])
def test_loop_and_count(measure, count):
    code, figures, errors = measure(build(count=count))
    assert code == 0, errors
    assert figures == {
        "loop_period_ns": pytest.approx(2.5, abs=1e-6),
        "start_ns": pytest.approx(3.0 + 3.5 + 3.0, abs=1e-6),
        "count": count,
        "count_error": pytest.approx(count - 320, abs=1e-6),
    }


def test_loop_settled_at_once(measure):
    figures = measure(build(periods=[2.0e-9] * 700, first=4e-9))[1]
    assert figures["loop_period_ns"] == pytest.approx(2.0, abs=1e-6)
    assert figures["start_ns"] == pytest.approx(4.0, abs=1e-6)
    assert figures["count_error"] == pytest.approx(320 - 400, abs=1e-6)


def test_window_option(measure):
    figures = measure(build(count=160), "--window-ns", "400")[1]
    assert figures["count_error"] == pytest.approx(0.0, abs=1e-6)


# BROKEN RUNS
def test_done_never_rises(measure):
    code, figures, errors = measure(build(done=None))
    assert code == 0 and errors
    assert "count" not in figures and "count_error" not in figures
    assert "DONE never rises" in errors


def test_data_end_before_count_is_read(measure):
    code, figures, errors = measure(build(end=DONE + 0.5e-9))
    assert code == 0 and errors
    assert "count" not in figures and "count_error" not in figures


def test_loop_does_not_oscillate(measure):
    code, figures, errors = measure(build(periods=[]))
    assert code == 0 and errors
    assert not {"loop_period_ns", "start_ns", "count_error"} & set(figures)
    assert "OUT rises 0 times" in errors


def test_loop_period_changes_at_the_end(measure):
    periods = EARLY + [SETTLED] * 400 + [3.0e-9] * 2
    code, figures, errors = measure(build(periods=periods))
    assert code == 0 and errors
    assert "loop_period_ns" not in figures


def test_enable_twice(measure):
    code, figures, errors = measure(build(enables=(ENABLE, ENABLE + 20e-9)))
    assert code != 0 and not figures
    assert "TEST_EN rises 2 times" in errors


def test_out_high_before_enable(measure):
    columns = build()
    columns["v(out)"] = np.where(columns["time"] < ENABLE, VDDH, columns["v(out)"])
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert "v(out) is at 3.3 V" in errors


def test_missing_count_bit(measure):
    columns = build()
    del columns["v(count9)"]
    code, figures, errors = measure(columns)
    assert code != 0 and not figures


# THE BENCH'S STIMULUS
DECK = Path(__file__).resolve().parents[1] / "benches" / "testmode.sp"


def deck_edges(name):
    """Starts of the rising edges (ns) of a PWL source of the bench."""
    joined = re.sub(r"\n\+", " ", DECK.read_text())
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", joined, re.M | re.I)
    assert found, f"no PWL source {name} in the deck"
    words = found.group(1).split()
    times = [float(word.rstrip("n")) for word in words[0::2]]
    high = [word != "0" for word in words[1::2]]
    return [times[index - 1] for index in range(1, len(times)) if high[index] and not high[index - 1]]


def test_deck_counts_eight_reference_cycles():
    edges = deck_edges("vref")
    assert len(edges) == 13
    # the window is open from the fourth edge to the twelfth, at 10 MHz
    assert np.diff(edges[3:12]) == pytest.approx([100.0] * 8)
    # DONE's edge leaves the count three loop periods at ss_hot, about 14 ns, to settle
    assert edges[12] - edges[11] >= 20.0
    # the logic wakes about 11 ns after TEST_EN at ss_hot, before the first edge
    enable = re.search(r"^ven\s+\S+\s+\S+\s+pulse\(\S+\s+\S+\s+(\S+)n", DECK.read_text(), re.M | re.I)
    assert enable and edges[0] >= float(enable.group(1)) + 20.0
    # the window's place against the ring's phase sets the count to one count
    assert edges[3] - float(enable.group(1)) == pytest.approx(330.0)
