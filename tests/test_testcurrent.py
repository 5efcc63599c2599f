import numpy as np
import pytest

from spals.testcurrent import main

VDDL, VDDH = 1.2, 3.3
PERIOD = 2.857e-9
STEP = 10e-12


def columns(vddl_ring=0.3e-3, vddl_counting=0.5e-3, vddh_peak=20e-3, counting=True, stop=200e-9):
    """A ring whose OUT is a square wave; VDDH delivers a charge pulse at each rising OUT edge, and VDDL a steady
    current that rises once the window opens. COUNT2 toggles every fourth period while counting."""
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = np.mod(time - 8e-9, PERIOD) / PERIOD
    running = time >= 8e-9
    out = np.where(running & (phase < 0.5), VDDH, 0.0)
    # a triangle of 0.2 ns base at each rising edge: mean peak * 0.1 ns / period
    pulse = np.clip(1 - np.abs(phase * PERIOD - 0.1e-9) / 0.1e-9, 0, None) * running
    vddh_current = -vddh_peak * pulse
    open_window = time >= 82e-9
    vddl_current = -np.where(open_window, vddl_counting, vddl_ring)
    cycles = np.floor((time - 8e-9) / PERIOD)
    count2 = np.where(open_window & counting & (np.mod(cycles, 8) >= 4), VDDL, 0.0)
    return {"time": time, "v(out)": out, "v(count2)": count2, "v(vddl)": np.full_like(time, VDDL),
            "v(vddh)": np.full_like(time, VDDH), "i(vvddl)": vddl_current, "i(vvddh)": vddh_current}


def test_currents_over_whole_periods(measure_file):
    code, figures, error = measure_file(main, "testcurrent.dat", columns())
    assert code == 0, error
    assert figures["loop_period_ns"] == pytest.approx(PERIOD * 1e9, rel=1e-3)
    assert figures["vddl_ma"] == pytest.approx(0.5, rel=1e-3)
    assert figures["ring_vddl_ma"] == pytest.approx(0.3, rel=1e-3)
    assert figures["vddh_ma"] == pytest.approx(20 * 0.1 / PERIOD * 1e-9, rel=1e-2)
    assert figures["power_mw"] == pytest.approx(VDDL * figures["vddl_ma"] + VDDH * figures["vddh_ma"], rel=1e-4)


def test_supplies_not_swapped(measure_file):
    _, first, _ = measure_file(main, "testcurrent.dat", columns(vddl_counting=2e-3, vddh_peak=5e-3))
    assert first["vddl_ma"] == pytest.approx(2.0, rel=1e-3)
    assert first["vddh_ma"] == pytest.approx(5 * 0.1 / PERIOD * 1e-9, rel=1e-2)


def test_idle_counter_fails(measure_file):
    code, _, error = measure_file(main, "testcurrent.dat", columns(counting=False))
    assert code == 1 and "does not count" in error


def test_dead_ring_fails(measure_file):
    data = columns()
    data["v(out)"] = np.zeros_like(data["time"])
    code, _, error = measure_file(main, "testcurrent.dat", data)
    assert code == 1 and "OUT rises 0 times" in error


def test_current_into_a_supply_fails(measure_file):
    data = columns()
    data["i(vvddl)"] = -data["i(vvddl)"]
    code, figures, error = measure_file(main, "testcurrent.dat", data)
    assert "vddl_ma" not in figures and "takes" in error


def test_short_run_fails(measure_file):
    code, _, error = measure_file(main, "testcurrent.dat", columns(stop=150e-9))
    assert code == 1 and "before 200 ns" in error


def test_missing_file_fails(tmp_path, run):
    code, _, error = run(main, tmp_path)
    assert code == 1 and "no such file" in error
