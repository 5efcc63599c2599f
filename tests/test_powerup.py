import functools

import numpy as np
import pytest

from spals.powerup import COLUMNS, main

VDDL, VDDH = 1.08, 3.0
US = 1e-6


def build(out_peak=0.15, gates_ramp=(0.97, 0.99), out_high=1.0, out_lost=0.05, gates_lost=(0.95, 0.98),
          vddh_points=None, vddl_points=None):
    """Columns of powerup.dat; gate and OUT levels are fractions of VDDH."""
    vddh = vddh_points or [(0, 0), (0.1, 0), (1.1, VDDH)]
    vddl = vddl_points or [(0, 0), (1.5, 0), (1.6, VDDL), (2.5, VDDL), (2.6, 0)]
    ng_ramp, pg_ramp = gates_ramp
    ng_lost, pg_lost = gates_lost
    waves = {
        "vddh": vddh,
        "vddl": vddl,
        # OUT lifts during the ramp and settles, follows IN high at 2 us and falls after the loss
        "out": [(0, 0), (0.6, out_peak * VDDH), (1.1, 0.01 * VDDH), (2.0, 0.01 * VDDH), (2.01, out_high * VDDH),
                (2.6, out_high * VDDH), (2.8, out_lost * VDDH)],
        "ng": [(0, 0), (0.1, 0), (1.1, ng_ramp * VDDH), (2.0, ng_ramp * VDDH), (2.01, 0), (2.6, 0), (2.8, ng_lost * VDDH)],
        "pg": [(0, 0), (0.1, 0), (1.1, pg_ramp * VDDH), (2.0, pg_ramp * VDDH), (2.01, 0), (2.6, 0), (2.8, pg_lost * VDDH)],
    }
    times = np.unique(np.round(np.concatenate([np.linspace(0, 3.2, 321)] + [[t for t, _ in points] for points in waves.values()]), 9))
    columns = {"time": times * US}
    for key, points in waves.items():
        columns[COLUMNS[key]] = np.interp(times, [t for t, _ in points], [v for _, v in points])
    return columns


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, main, "powerup.dat")


def test_nominal(measure):
    code, figures, errors = measure(build())
    assert code == 0, errors
    assert figures == {
        "ramp_out_pct": pytest.approx(15.0, abs=1e-4),
        "ramp_gates_pct": pytest.approx(97.0, abs=1e-4),
        "loss_out_high_pct": pytest.approx(100.0, abs=1e-4),
        "loss_out_pct": pytest.approx(5.0, abs=1e-4),
        "loss_gates_pct": pytest.approx(95.0, abs=1e-4),
    }


@pytest.mark.parametrize("ramp, lost", [((0.93, 0.96), (0.91, 0.97)), ((0.96, 0.93), (0.97, 0.91))])
def test_lower_gate_in_both_orders(measure, ramp, lost):
    figures = measure(build(gates_ramp=ramp, gates_lost=lost))[1]
    assert figures["ramp_gates_pct"] == pytest.approx(93.0, abs=1e-4)
    assert figures["loss_gates_pct"] == pytest.approx(91.0, abs=1e-4)


def test_out_that_rises_with_vddh(measure):
    figures = measure(build(out_peak=0.6))[1]
    assert figures["ramp_out_pct"] == pytest.approx(60.0, abs=1e-4)


def test_out_that_stays_high_after_loss(measure):
    code, figures, errors = measure(build(out_lost=0.9, gates_lost=(0.0, 0.0)))
    assert code == 0
    assert figures["loss_out_pct"] == pytest.approx(90.0, abs=1e-4)
    assert figures["loss_gates_pct"] == pytest.approx(0.0, abs=1e-4)


# SEQUENCES THAT DO NOT TEST ANYTHING
def test_out_never_driven_high(measure):
    code, figures, errors = measure(build(out_high=0.01))
    assert code != 0
    assert figures["loss_out_high_pct"] == pytest.approx(1.0, abs=1e-4)
    assert "loss_out_pct" not in figures and "loss_gates_pct" not in figures
    assert "OUT is not high when VDDL is removed" in errors


def test_vddl_never_removed(measure):
    code, figures, errors = measure(build(vddl_points=[(0, 0), (1.5, 0), (1.6, VDDL)]))
    assert code != 0
    assert set(figures) == {"ramp_out_pct", "ramp_gates_pct"}
    assert "VDDL is never removed" in errors


def test_vddl_back_at_the_end(measure):
    code, figures, errors = measure(build(vddl_points=[(0, 0), (1.5, 0), (1.6, VDDL), (2.5, VDDL), (2.6, 0),
                                                       (2.9, 0), (3.0, VDDL)]))
    assert code != 0
    assert "loss_out_pct" not in figures and "loss_gates_pct" not in figures
    assert "VDDL is still at" in errors


@pytest.mark.parametrize("vddl_points, message", [
    ([(0, 0), (3.2, 0)], "VDDL never rises"),
    ([(0, VDDL), (2.5, VDDL), (2.6, 0)], "above 10% of its peak at the start"),
])
def test_vddl_sequence_broken(measure, vddl_points, message):
    code, figures, errors = measure(build(vddl_points=vddl_points))
    assert code != 0 and not figures
    assert message in errors


@pytest.mark.parametrize("vddh_points", [
    [(0, VDDH), (3.2, VDDH)],              # present from the start
    [(0, 0), (0.1, 0), (2.1, VDDH)],       # still ramping when VDDL rises
])
def test_vddh_does_not_ramp_alone(measure, vddh_points):
    code, figures, errors = measure(build(vddh_points=vddh_points))
    assert code != 0 and not figures
    assert "does not ramp" in errors


def test_missing_column(measure):
    columns = build()
    del columns[COLUMNS["pg"]]
    code, figures, errors = measure(columns)
    assert code != 0 and not figures


def test_missing_file(tmp_path, run):
    code, figures, errors = run(main, tmp_path)
    assert code != 0 and not figures
