import numpy as np
import pytest

from spals import pulse_sweep
from spals.data import MeasureError, write
from spals.pulses import COLUMNS

VDDL, VDDH = 1.2, 3.0


def ramp(widths, sign):
    """Made-up swing: none below 0.3 ns, full from 0.7 ns, linear between; passes 10% at 0.34 ns and 90% at 0.66 ns."""
    return {width: float(np.clip((width - 0.3) / 0.4, 0, 1)) for width in widths}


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
    below, above = pulse_sweep.bisect("tt", 1, 0.3, 0.7, 0.9, "unused", 1, 0.01)
    assert below < 0.66 <= above and above - below <= 0.01


def test_all_one_side(monkeypatch):
    monkeypatch.setattr(pulse_sweep, "simulate", lambda corner, widths, sign, out, jobs: {width: 1.0 for width in widths})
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
    assert pulse_sweep.swing(tmp_path, sign) == pytest.approx(expected)


def test_swing_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pulse_sweep.swing(tmp_path, 1)
