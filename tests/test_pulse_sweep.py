import numpy as np
import pytest

from spals import pulse_sweep
from spals.data import MeasureError, write
from spals.pulses import COLUMNS

VDDL, VDDH = 1.2, 3.0


def ramp(widths, sign):
    """Made-up swing: none below 0.3 ns, full from 0.7 ns, linear between; passes 10% at 0.34 ns and 90% at 0.66 ns.
    Made-up dwell: 1 ns at 0.5 ns, falling by 2 ns a ns either side."""
    return {width: (float(np.clip((width - 0.3) / 0.4, 0, 1)), max(0.0, 1 - 2 * abs(width - 0.5))) for width in widths}


@pytest.fixture
def fake(monkeypatch):
    calls = []

    def simulate(corner, widths, sign, out, jobs):
        calls.append(list(widths))
        return ramp(widths, sign)

    monkeypatch.setattr(pulse_sweep, "simulate", simulate)
    return calls


def test_runt_band_by_bisection(fake):
    widths = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 1.0, 2.0]
    lines = pulse_sweep.sweep("tt", widths, "unused", 1, 0.01)
    bands = [line for line in lines if "runt band" in line]
    assert len(bands) == 2
    for line in bands:
        band = float(line.split("runt band ")[1].split(" ps")[0])
        # from the last width under 10% (at most 0.34) to the first over 90% (at least 0.66), within 10 ps each
        assert 320 <= band <= 340


def test_bisect_brackets_level(fake):
    seen = {}
    below, above = pulse_sweep.bisect("tt", 1, 0.3, 0.7, 0.9, "unused", 1, 0.01, seen)
    assert below < 0.66 <= above and above - below <= 0.01
    assert below in seen and above in seen


def test_dwell_at_bounds(fake):
    lines = pulse_sweep.sweep("tt", [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 1.0, 2.0], "unused", 1, 0.01)
    bounds = [line for line in lines if "dwell at the 90% bounds" in line]
    assert len(bounds) == 2
    # the 90% bounds bracket 0.66 ns, where the made-up dwell is 0.68 ns
    for line in bounds:
        dwells = [float(part.split(" ns at ")[0].split()[-1]) for part in line.split(", ")]
        assert all(dwell == pytest.approx(0.68, abs=0.021) for dwell in dwells)
    assert any("longest OUT dwell 1.000 ns, at 0.500 ns" in line for line in lines)


def test_all_one_side(monkeypatch):
    monkeypatch.setattr(pulse_sweep, "simulate", lambda corner, widths, sign, out, jobs: {width: (1.0, 0.0) for width in widths})
    lines = pulse_sweep.sweep("tt", [0.5, 1.0], "unused", 1, 0.01)
    assert any("every swept width is on one side" in line for line in lines)


@pytest.mark.parametrize("sign, low, high, expected", [(1, 0.0, 0.6, 0.6), (-1, 1.0, 0.25, 0.75)])
def test_swing_of_either_sign(tmp_path, sign, low, high, expected):
    # from power-up: IN and OUT at 0 until 0.5 ns, the pulse from 2.9 to 3.9 ns, OUT's answer from 3 to 4 ns
    time = np.linspace(0, 8e-9, 801)
    rest = VDDL * (sign < 0)
    signal = np.where(time < 0.5e-9, 0.0, np.where((time > 2.9e-9) & (time < 3.9e-9), VDDL - rest, rest))
    out = np.where(time < 0.5e-9, 0.0, np.where((time > 3e-9) & (time < 4e-9), high, low)) * VDDH
    columns = {"time": time, COLUMNS["in"]: signal, COLUMNS["ng"]: np.zeros(time.size),
               COLUMNS["pg"]: np.zeros(time.size), COLUMNS["out"]: out,
               COLUMNS["vddl"]: np.full(time.size, VDDL), COLUMNS["vddh"]: np.full(time.size, VDDH)}
    write(tmp_path / "pulse_one.dat", columns)
    swing, dwell = pulse_sweep.swing(tmp_path, sign)
    assert swing == pytest.approx(expected)
    # OUT parks part-way for the 1 ns of its answer; the power-up at 0.5 ns is not judged
    assert dwell == pytest.approx(1.0, abs=0.02)


def test_dwell_of_slow_out(tmp_path):
    # OUT ramps from 0 to VDDH over 2 ns from 3 ns: 1.6 ns between 10% and 90%
    time = np.linspace(0, 8e-9, 8001)
    signal = np.where((time > 2.9e-9) & (time < 3.9e-9), VDDL, 0.0)
    out = VDDH * np.clip((time - 3e-9) / 2e-9, 0, 1)
    columns = {"time": time, COLUMNS["in"]: signal, COLUMNS["ng"]: np.zeros(time.size),
               COLUMNS["pg"]: np.zeros(time.size), COLUMNS["out"]: out,
               COLUMNS["vddl"]: np.full(time.size, VDDL), COLUMNS["vddh"]: np.full(time.size, VDDH)}
    write(tmp_path / "pulse_one.dat", columns)
    assert pulse_sweep.swing(tmp_path, 1)[1] == pytest.approx(1.6, abs=1e-3)


def test_swing_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pulse_sweep.swing(tmp_path, 1)
