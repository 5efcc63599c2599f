import functools

import numpy as np
import pytest

from spals.idle import main

VDDL, VDDH = 1.32, 3.6
STATE = 150e-9


def build(states):
    """Columns of idle.dat for IN states of STATE each, given as (high, VDDL current, VDDH current)."""
    times, inputs, low_side, high_side = [0.0], [VDDL if states[0][0] else 0.0], [0.0], [0.0]

    def point(time, level, vddl_current, vddh_current):
        times.append(time)
        inputs.append(level)
        low_side.append(vddl_current)
        high_side.append(vddh_current)

    for index, (high, vddl_current, vddh_current) in enumerate(states):
        start = index * STATE
        level = VDDL if high else 0.0
        if index:
            # IN edge of 100 ps, then a switching burst of 1 ns
            point(start + 50e-12, level, vddl_current, vddh_current)
            point(start + 550e-12, level, vddl_current - 40e-6, vddh_current - 200e-6)
            point(start + 1050e-12, level, vddl_current, vddh_current)
        else:
            point(start + 1050e-12, level, vddl_current, vddh_current)

        # 3 fC back into VDDL as the next IN edge starts, before its mid crossing
        stop = start + STATE
        point(stop - 50e-12, level, vddl_current, vddh_current)
        point(stop - 30e-12, level, vddl_current + 150e-6, vddh_current)
        point(stop - 10e-12, level, vddl_current, vddh_current)
        if index + 1 < len(states):
            point(stop - 5e-12, level, vddl_current, vddh_current)
    times = np.array(times)
    high = np.array(inputs) > VDDL / 2
    # the chain's nodes at IN's level
    return {"time": times, "v(in)": np.array(inputs), "v(vddl)": np.full(times.size, VDDL),
            "v(vddh)": np.full(times.size, VDDH), "i(vvddl)": np.array(low_side), "i(vvddh)": np.array(high_side),
            "v(out)": VDDH * high, "v(xdut.sel)": VDDL * ~high, "v(xdut.xcore.x)": VDDH * ~high,
            "v(xdut.xcore.xb)": VDDH * high, "v(xdut.ng)": VDDH * ~high, "v(xdut.pg)": VDDH * ~high}


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, main, "idle.dat")


@pytest.mark.parametrize("states, low, high", [
    ([(False, -0.3e-6, -1.2e-6), (True, -0.5e-6, -2.5e-6)], 1.5, 3.0),
    ([(False, -0.8e-6, -3.2e-6), (True, -0.5e-6, -1.5e-6)], 4.0, 2.0),
    ([(True, -0.5e-6, -2.5e-6), (False, -0.3e-6, -1.2e-6)], 1.5, 3.0),
    ([(True, -0.8e-6, -3.2e-6), (False, -0.5e-6, -1.5e-6)], 2.0, 4.0),
])
def test_states(measure, states, low, high):
    code, figures, errors = measure(build(states))
    assert code == 0, errors
    assert figures["istatic_low_ua"] == pytest.approx(low, abs=1e-4)
    assert figures["istatic_high_ua"] == pytest.approx(high, abs=1e-4)
    assert figures["istatic_ua"] == pytest.approx(max(low, high), abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.0e-6, 2.5e-6), (2.5e-6, 1.0e-6)])
def test_worst_of_repeated_states(measure, first, second):
    states = [(False, 0.0, -first), (True, 0.0, -0.2e-6), (False, 0.0, -second), (True, 0.0, -0.3e-6)]
    figures = measure(build(states))[1]
    assert figures["istatic_low_ua"] == pytest.approx(2.5, abs=1e-4)
    assert figures["istatic_high_ua"] == pytest.approx(0.3, abs=1e-4)
    assert figures["istatic_ua"] == pytest.approx(2.5, abs=1e-4)


def test_supply_currents_do_not_cancel(measure):
    figures = measure(build([(False, 0.5e-6, -1.0e-6), (True, -0.2e-6, 0.4e-6)]))[1]
    assert figures["istatic_low_ua"] == pytest.approx(1.5, abs=1e-4)
    assert figures["istatic_high_ua"] == pytest.approx(0.6, abs=1e-4)


def test_input_never_changes(measure):
    code, figures, errors = measure(build([(False, -0.3e-6, -1.2e-6)]))
    assert code != 0 and not figures
    assert "IN never changes state" in errors


def test_start_settled_before_in_rises(measure):
    columns = build([(False, -0.3e-6, -1.2e-6), (True, -0.5e-6, -2.5e-6)])
    columns["v(out)"] = np.where(columns["time"] < 1.1e-9, 0.5 * VDDH, columns["v(out)"])
    code, figures, errors = measure(columns)
    assert code == 0, errors
    assert figures["istatic_ua"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("column, value, first", [("v(xdut.xcore.x)", 0.5 * VDDH, False),
                                                  ("v(xdut.ng)", 0.3 * VDDH, True)])
def test_start_unsettled_fails(measure, column, value, first):
    states = [(first, -0.3e-6, -1.2e-6), (not first, -0.5e-6, -2.5e-6)]
    columns = build(states)
    time = np.union1d(columns["time"], np.arange(STATE - 1e-9, STATE - 50e-12, 10e-12))
    columns = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    columns[column] = np.where(time < STATE - 0.2e-9, value, columns[column])
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert f"{column} is at {value:.4g} V at" in errors


def test_missing_file(tmp_path, run):
    code, figures, errors = run(main, tmp_path)
    assert code != 0 and not figures


@pytest.mark.parametrize("column", ["i(vvddh)", "v(in)"])
def test_missing_column(measure, column):
    columns = build([(False, -0.3e-6, -1.2e-6), (True, -0.5e-6, -2.5e-6)])
    del columns[column]
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert f"no column {column}" in errors


def test_no_supply(measure):
    columns = build([(False, -0.3e-6, -1.2e-6), (True, -0.5e-6, -2.5e-6)])
    columns["v(vddl)"][:] = 0.0
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
