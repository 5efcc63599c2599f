import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from spals import model, model_fit
from spals.data import MeasureError

CASES = Path(__file__).parent / "cases"


def ramp(time, start, rising=True, edge=100e-12):
    level = np.clip((time - start) / edge, 0, 1)
    return level if rising else 1 - level


def two_stage(inner, last, threshold=0.5, rising=True):
    """Drive and output of two first-order stages, integrated apart from the fit's own stepping."""
    time = np.arange(0, 4e-9, 0.5e-12)

    def drive(t):
        return float(np.interp(t, time, ramp(time, 0.5e-9, rising)))

    def slopes(t, state):
        first = (model_fit.step(drive(t) - threshold) - state[0]) / inner
        second = (model_fit.step(state[0] - 0.5) - state[1]) / last
        return [first, second]

    start = 0.0 if rising else 1.0
    solution = solve_ivp(slopes, (time[0], time[-1]), [start, start], t_eval=time, max_step=0.5e-12, rtol=1e-8)
    return time, ramp(time, 0.5e-9, rising), solution.y[1]


def fitted(inner, last, **options):
    time, drive, output = two_stage(inner, last, **options)
    response = model_fit.Response(time, drive, output, threshold=options.get("threshold", 0.5))
    return model_fit.fit_pair(response)


@pytest.mark.parametrize("inner, last", [(300e-12, 40e-12), (80e-12, 60e-12), (700e-12, 130e-12)])
def test_known_stages_come_back(inner, last):
    got = fitted(inner, last)
    assert got[0] == pytest.approx(inner, rel=0.02)
    assert got[1] == pytest.approx(last, rel=0.02)


def test_threshold_off_centre():
    time, drive, output = two_stage(200e-12, 50e-12, threshold=0.4)
    response = model_fit.Response(time, drive, output, threshold=0.4)
    got = model_fit.fit_pair(response)
    assert got == pytest.approx((200e-12, 50e-12), rel=0.02)


def core_stages(inner, last, rising=True):
    """Three equal inner stages and an edge stage, as the model's core."""
    time = np.arange(0, 5e-9, 0.5e-12)

    def slopes(t, state):
        target = model_fit.step(float(np.interp(t, time, ramp(time, 0.5e-9, rising))) - 0.5)
        result = []
        for level, tau in zip(state, (inner, inner, inner, last)):
            result.append((target - level) / tau)
            target = model_fit.step(level - 0.5)
        return result

    start = 0.0 if rising else 1.0
    solution = solve_ivp(slopes, (time[0], time[-1]), [start] * 4, t_eval=time, max_step=0.5e-12, rtol=1e-8)
    return time, ramp(time, 0.5e-9, rising), solution.y[3]


@pytest.mark.parametrize("rising", [True, False])
def test_core_stages_come_back(rising):
    time, drive, output = core_stages(220e-12, 60e-12, rising)
    got = model_fit.fit_pair(model_fit.Response(time, drive, output), model_fit.CORE_INNER_STAGES)
    assert got == pytest.approx((220e-12, 60e-12), rel=0.02)


def test_falling_edge():
    got = fitted(250e-12, 70e-12, rising=False)
    assert got == pytest.approx((250e-12, 70e-12), rel=0.02)


def test_factor_of_two_shows():
    single = fitted(200e-12, 50e-12)
    double = fitted(400e-12, 50e-12)
    assert double[0] / single[0] == pytest.approx(2, rel=0.02)
    assert double[1] == pytest.approx(single[1], rel=0.02)


def test_swapped_edges_show():
    rise = fitted(400e-12, 50e-12, rising=True)
    fall = fitted(150e-12, 100e-12, rising=False)
    assert rise[0] == pytest.approx(400e-12, rel=0.02) and fall[0] == pytest.approx(150e-12, rel=0.02)
    assert rise[1] == pytest.approx(50e-12, rel=0.02) and fall[1] == pytest.approx(100e-12, rel=0.02)


def test_unreachable_response_fails():
    # delay far below a third of the slew, which no chain of first-order stages gives
    time = np.arange(0, 3e-9, 1e-12)
    drive = ramp(time, 0.5e-9)
    output = ramp(time, 0.1e-9, edge=1e-9)
    with pytest.raises(MeasureError, match="misses"):
        model_fit.fit_pair(model_fit.Response(time, drive, output))


def test_output_stage_comes_back():
    time = np.arange(0, 4e-9, 1e-12)
    drive = ramp(time, 0.5e-9)
    response = model_fit.Response(time, drive, np.linspace(0, 1, time.size))
    output = model_fit.output_stage(response, 100e-12, 60.0, 50.0, 2e-12)
    got = model_fit.fit_output(model_fit.Response(time, drive, output), 50.0, 2e-12)
    assert got == pytest.approx((100e-12, 60.0), rel=0.02)


def test_missing_block_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.fit(tmp_path / "blocks.dat", tmp_path / "bbm.dat", tmp_path / "output.dat",
                  CASES / "model_dnshift_dc.dat", 1.2, 3.3, None)


def test_garbled_block_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="non-numeric"):
        model.fit(CASES / "model_blocks_garbled.dat", tmp_path / "bbm.dat", tmp_path / "output.dat",
                  CASES / "model_dnshift_dc.dat", 1.2, 3.3, None)


def test_dnshift_threshold_read():
    assert model.threshold_of(CASES / "model_dnshift_dc.dat", 1.2) == pytest.approx(0.5, abs=0.01)


def test_garbled_threshold_sweep_fails(tmp_path):
    path = tmp_path / "dnshift_dc.dat"
    path.write_text(" v-sweep v(dc_loop)\n 0 0\n 0.1 nan?\n")
    with pytest.raises(MeasureError):
        model.threshold_of(path, 1.2)


def record(shift_high=0.0, lose=False, period=2.5e-9):
    bits = model.prbs11(200)
    time = np.arange(0, 5e-9 + 200 * period, 5e-12)
    level = np.zeros_like(time)
    out = np.zeros_like(time)
    for k, bit in enumerate(bits):
        inside = (time >= 5e-9 + k * period) & (time < 5e-9 + (k + 1) * period)
        level[inside] = bit
    delayed = np.interp(time - 1e-9, time, level)
    # widen every high pulse by moving falling OUT edges later
    later = np.interp(time - 1e-9 - shift_high, time, level)
    out = np.maximum(delayed, later)
    if lose:
        out[(time > 60e-9) & (time < 80e-9)] = out[time > 60e-9][0]
    return time, 1.2 * level, 3.3 * out


def test_prbs11_is_maximal():
    bits = model.prbs11(2047 * 2)
    assert bits[:2047] == bits[2047:]
    assert sum(bits[:2047]) == 1024


def test_duty_of_each_pulse():
    time, signal, out = record(shift_high=0.25e-9)
    values = model.duties(time, signal, out, 1.2, 3.3, 2.5e-9, "record")
    assert np.all(values == pytest.approx(55, abs=0.2))


def test_duty_lost_pulse_fails():
    time, signal, out = record(lose=True)
    with pytest.raises(MeasureError):
        model.duties(time, signal, out, 1.2, 3.3, 2.5e-9, "record")


def ring(path, period, cycles, start=model.RING_START + 0.5e-9):
    """OUT low from power-up, then ringing from start."""
    time = np.arange(0, start + cycles * period, 5e-12)
    out = 3.3 * ((np.sin(2 * np.pi * (time - start) / period) > 0) & (time > start))
    lines = ["time v(out)"] + [f"{t:.6e} {v:.4f}" for t, v in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_period(tmp_path):
    path = ring(tmp_path / "ring.dat", 2.857e-9, 12)
    assert model.ring_period(path, 3.3) == pytest.approx(2.857e-9, rel=1e-3)


def test_ring_not_at_rest_fails(tmp_path):
    path = ring(tmp_path / "ring.dat", 2.857e-9, 12, start=model.RING_START - 1e-9)
    with pytest.raises(MeasureError, match="ring.dat OUT is at 3.3 V at"):
        model.ring_period(path, 3.3)


def test_short_ring_fails(tmp_path):
    path = ring(tmp_path / "ring.dat", 2.857e-9, 4)
    with pytest.raises(MeasureError, match="too few"):
        model.ring_period(path, 3.3)


# PARAMETER CARD

class FakeCorner:
    name = "ss_hot"
    process = "ss"
    vdd = 1.08
    vddh = 3.0
    temp = 125.0


def card_values(text):
    return {name: float(value) for name, value in
            (line[2:].split("=") for line in text.splitlines() if line.startswith("+ "))}


def test_card_in_the_model_units():
    text = model.corner_card({"dnshift_threshold": 0.5091, "core_inner_tau_rise": 238.8e-12,
                              "output_pullup_resistance": 63.16}, FakeCorner())
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by the model bench")
    assert ".model spals_ss_hot spals_model" in lines
    values = card_values(text)
    assert values["dnshift_threshold"] == pytest.approx(0.5091)
    assert values["core_inner_tau_rise"] == pytest.approx(238.8e-12)
    assert values["output_pullup_resistance"] == pytest.approx(63.16)
    assert values["threshold_width"] == pytest.approx(model_fit.THRESHOLD_WIDTH)
    assert "VDDL 1.08 V, VDDH 3 V, 125 C" in lines[1]


def test_card_follows_the_declaration_order():
    text = model.corner_card({"output_pulldown_resistance": 52.0, "loop_inverter_tau_rise": 1e-10}, FakeCorner())
    names = list(card_values(text))
    assert names.index("loop_inverter_tau_rise") < names.index("output_pulldown_resistance")


def test_declared_parameters_of_the_model():
    names = model.declared_parameters()
    assert names[:3] == ["delay_scale", "dnshift_threshold", "threshold_width"]
    assert "output_pulldown_resistance" in names and "state_capacitance" not in names


def test_card_refuses_an_undeclared_name(tmp_path):
    with pytest.raises(MeasureError, match="dnshift_threshold_pct"):
        model.corner_card({"dnshift_threshold_pct": 50.9}, FakeCorner())
    with pytest.raises(MeasureError, match="no such file"):
        model.corner_card({}, FakeCorner(), tmp_path / "missing.va")
    empty = tmp_path / "empty.va"
    empty.write_text("module nothing;\nendmodule\n")
    with pytest.raises(MeasureError, match="no parameter declarations"):
        model.declared_parameters(empty)
