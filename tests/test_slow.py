import functools

import numpy as np
import pytest

from spals import slow
from spals.slow import COLUMNS, FULL_PLAN, ONE_PLAN

VDDL, VDDH = 1.2, 3.0
NS = 1e-9
RISE, FALL = 0.55, 0.45  # the synthetic input stage's thresholds, as shares of VDDL
DELAY = 1.0  # ns from sel to OUT at 50%
EDGE = 0.3  # ns, OUT's full edge


def build(plan=ONE_PLAN, extra_out_edge=None, noise=False, rise=RISE, fall=FALL):
    """Columns of the slow data file: IN as the plan's source, sel from a Schmitt trigger with thresholds rise
    and fall, OUT following IN DELAY after sel with EDGE-long edges. extra_out_edge (ns) puts a 0.5 ns OUT
    glitch toward the opposite rail there."""
    ramps = slow.timeline(plan)
    points = slow.points(ramps)
    stop = ramps[-1].until / NS
    times = np.unique(np.round(np.concatenate([np.arange(0, stop, 0.01), [stop]]), 6))
    source = np.interp(times, [t / NS for t, _, _ in points], [VDDL * level + (noise * extra) for _, level, extra in points])

    # sel: inverted, with hysteresis
    sel = np.empty_like(times)
    state = VDDL
    for k, value in enumerate(source):
        if state > VDDL / 2 and value > rise * VDDL:
            state = 0.0
        elif state < VDDL / 2 and value < fall * VDDL:
            state = VDDL
        sel[k] = state
    sel = np.interp(times - 0.02, times, sel)  # 20 ps edges

    target = VDDH * (1 - sel / VDDL)
    out = np.interp(times - DELAY, times, target)
    steps = int(round(EDGE / 0.01))
    out = np.convolve(np.pad(out, (steps, 0), mode="edge"), np.ones(steps) / steps, mode="valid")[:times.size]
    if extra_out_edge is not None:
        glitch = (times > extra_out_edge) & (times < extra_out_edge + 0.5)
        out[glitch] = VDDH - out[glitch]

    columns = {"time": times * NS, COLUMNS["in"]: source, COLUMNS["sel"]: sel, COLUMNS["out"]: out,
               COLUMNS["vddl"]: np.full(times.size, VDDL), COLUMNS["vddh"]: np.full(times.size, VDDH)}
    return columns


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, slow.main, "slow.dat")


def test_clean_ramp(measure):
    code, figures, errors = measure(build(), "--one")
    assert code == 0, errors
    assert figures["extra_edges"] == 0
    # sel switches 20 ps after IN crosses, on a ramp of 1.2 V in 125 ns
    assert figures["vth_rise_pct"] == pytest.approx(100 * RISE, abs=0.1)
    assert figures["vth_fall_pct"] == pytest.approx(100 * FALL, abs=0.1)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * (RISE - FALL) * VDDL, abs=1)
    # OUT's 10 to 90% in its 0.3 ns edge
    assert figures["out_dwell_ns"] == pytest.approx(0.8 * EDGE, abs=0.02)


def test_full_plan_with_noise(measure):
    code, figures, errors = measure(build(FULL_PLAN, noise=True))
    assert code == 0, errors
    assert figures["extra_edges"] == 0
    assert figures["hysteresis_mv"] == pytest.approx(120, abs=1)


def test_extra_out_edge(measure):
    # a glitch on the high OUT after the rising ramp: two more crossings
    code, figures, errors = measure(build(extra_out_edge=133), "--one")
    assert code == 0, errors
    assert figures["extra_edges"] == 2
    assert figures["hysteresis_mv"] == pytest.approx(120, abs=1)


def test_no_hysteresis_with_noise(measure):
    # thresholds together at the held level: the noise there crosses them back and forth
    code, figures, errors = measure(build(FULL_PLAN, noise=True, rise=slow.HELD_LEVEL, fall=slow.HELD_LEVEL))
    assert code == 0, errors
    assert figures["extra_edges"] > 0
    assert figures["hysteresis_mv"] == pytest.approx(0, abs=1)


def test_unsettled_start(measure):
    # OUT still half way up 0.3 ns before the first ramp
    columns = build()
    time = columns["time"] / NS
    columns[COLUMNS["out"]] = np.where(time < 4.7, 0.5 * VDDH, columns[COLUMNS["out"]])
    code, figures, errors = measure(columns, "--one")
    assert code == 1
    assert not figures and "before the first stimulus" in errors


def test_out_never_follows(measure):
    columns = build()
    columns[COLUMNS["out"]] = np.zeros_like(columns["time"])
    code, figures, errors = measure(columns, "--one")
    assert code == 0
    assert "extra_edges" not in figures and "no edge" in errors
    assert figures["hysteresis_mv"] == pytest.approx(120, abs=1)


def test_missing_column(measure):
    columns = build()
    del columns[COLUMNS["sel"]]
    code, figures, errors = measure(columns, "--one")
    assert code == 1
    assert not figures and "no column sel" in errors


def test_short_data(measure):
    columns = build()
    keep = columns["time"] < 200 * NS
    code, figures, errors = measure({name: values[keep] for name, values in columns.items()}, "--one")
    assert code == 1
    assert "before the last ramp's settling" in errors


def test_stimulus_is_current(tmp_path):
    # the committed include is what the generator writes
    path = tmp_path / "slow_stimulus.inc"
    slow.main(["--stimulus", str(path)])
    committed = (slow.ROOT / slow.STIMULUS).read_text()
    assert path.read_text() == committed
