import functools

import numpy as np
import pytest

from spals.core import COLUMNS, OUTPUTS, main

VDDL, VDDH = 1.2, 3.3
NS = 1e-9
PERIOD = 10.0


def build(cycles=4, delay=0.6, stuck=None, stuck_level=0.5, rail=1.0):
    """Columns of core.dat: SEL toggles every half period and every output follows inverted, after delay.

    stuck names an output that stops at stuck_level (a fraction of VDDH) after its second edge;
    rail scales the level that the outputs reach.
    """
    half = PERIOD / 2
    times = np.round(np.arange(0, 2 + cycles * PERIOD + 0.001, 0.01), 6)
    select = np.zeros_like(times)
    expected = np.full_like(times, VDDH)
    for k in range(2 * cycles):
        start = 2 + k * half
        level = VDDL if k % 2 == 0 else 0.0
        select = np.where(times >= start, level, select)
        ramp = np.clip((times - start - delay) / 0.1 + 0.5, 0, 1)
        target = 0.0 if k % 2 == 0 else rail * VDDH
        expected = np.where(times >= start + delay - 0.05, expected * (1 - ramp) + target * ramp, expected)
    columns = {"time": times * NS, "v(sel)": select, "v(vddl)": np.full_like(times, VDDL), "v(vddh)": np.full_like(times, VDDH)}
    for name in OUTPUTS:
        columns[name] = expected.copy()
    if stuck:
        after = times >= 2 + 1.5 * PERIOD
        columns[stuck] = np.where(after, stuck_level * VDDH, columns[stuck])
    return columns


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, main, "core.dat")


def test_columns_name_every_output():
    assert set(OUTPUTS) <= set(COLUMNS)


def test_full_swing(measure):
    code, figures, errors = measure(build())
    assert code == 0, errors
    assert figures["swing_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["delay_ns"] == pytest.approx(0.6, abs=0.01)


def test_start_unsettled_fails(measure):
    columns = build()
    columns["v(xb2)"] = np.where(columns["time"] < 1.8 * NS, 0.5 * VDDH, columns["v(xb2)"])
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert "v(xb2) is at 1.65 V at" in errors


def test_short_swing(measure):
    figures = measure(build(rail=0.8))[1]
    assert figures["swing_pct"] == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("name", OUTPUTS)
def test_output_that_stops_halfway(measure, name):
    code, figures, errors = measure(build(stuck=name, stuck_level=0.5))
    assert figures["swing_pct"] == pytest.approx(50.0, abs=1e-6)
    assert code == 0 and name in errors  # no edge on it, so no delay


def test_output_that_never_switches(measure):
    columns = build()
    columns["v(pg_off)"] = np.full_like(columns["time"], VDDH)
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert figures["swing_pct"] < 1


def test_select_that_stays_still(measure):
    columns = build()
    columns["v(sel)"] = np.zeros_like(columns["time"])
    code, figures, errors = measure(columns)
    assert code == 1 and "SEL has 0 edges" in errors
    assert figures == {}


def test_missing_column(measure):
    columns = build()
    del columns["v(ng_off)"]
    code, figures, errors = measure(columns)
    assert code == 1 and figures == {}
