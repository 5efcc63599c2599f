import functools

import numpy as np
import pytest

from spals import exits, pulses
from spals.data import MeasureError
from spals.pulses import COLUMNS

VDDL, VDDH = 1.2, 3.0
NS = 1e-9


def out_rise(at):
    """ng off, then pg on, OUT through 50% at at: 60 ps with both gates off."""
    return {"ng": [(at - 0.2, 1), (at - 0.15, 0)], "pg": [(at - 0.1, 1), (at - 0.05, 0)], "out": [(at - 0.1, 0), (at + 0.1, 1)]}


def out_fall(at):
    return {"pg": [(at - 0.2, 0), (at - 0.15, 1)], "ng": [(at - 0.1, 0), (at - 0.05, 1)], "out": [(at - 0.1, 1), (at + 0.1, 0)]}


def build(late=(1.05, 1.42), blocked_gap=0.4, second_gap=0.3, long_transit=("pg", 0.6), other_transit=0.3,
          pass_widest=True):
    """Columns of pulses.dat; times in ns, levels as fractions of the supplies.

    IN: a positive 0.3 ns pulse at 2 ns (blocked: ng off for blocked_gap), a positive 1.0 ns pulse at 6 ns
    (OUT late[0] wide), a step up at 10.5 ns, a negative 0.3 ns pulse at 15 ns (blocked: pg off for
    second_gap) and a negative 1.5 ns pulse at 18 ns (OUT late[1] wide). Between them one gate holds
    mid-supply for long_transit and the other for other_transit.
    """
    edge = 0.02
    in_points = [(0, 0)]
    for start, stop, high in [(2, 2.3, 1), (6, 7, 1), (10.5, None, 1), (15, 15.3, 0), (18, 19.5, 0)]:
        in_points += [(start - edge / 2, 1 - high), (start + edge / 2, high)]
        if stop is not None:
            in_points += [(stop - edge / 2, high), (stop + edge / 2, 1 - high)]
    in_points.append((23, 1))

    waves = {"ng": [(0, 1)], "pg": [(0, 1)], "out": [(0, 0)]}

    def add(segment):
        for key, points in segment.items():
            waves[key] += points

    add({"ng": [(2.5, 1), (2.6, 0), (2.6 + blocked_gap, 0), (2.7 + blocked_gap, 1)]})
    add(out_rise(7.0))
    add(out_fall(7.0 + late[0]))
    gate, hold = long_transit
    other = "ng" if gate == "pg" else "pg"
    add({gate: [(8.3, 1), (8.4, 0.5), (8.4 + hold, 0.5), (8.5 + hold, 1)]})
    add({other: [(9.5, 1), (9.6, 0.5), (9.6 + other_transit, 0.5), (9.7 + other_transit, 1)]})
    add(out_rise(11.5))
    add({"pg": [(15.5, 0), (15.6, 1), (15.6 + second_gap, 1), (15.7 + second_gap, 0)]})
    if pass_widest:
        add(out_fall(19.0))
        add(out_rise(19.0 + late[1]))
    for points in waves.values():
        points.append((23, points[-1][1]))

    times = np.unique(np.round(np.concatenate([np.linspace(0, 23, 23001), [t for t, _ in in_points]] +
                                              [[t for t, _ in points] for points in waves.values()]), 9))
    columns = {"time": times * NS}
    columns[COLUMNS["in"]] = VDDL * np.interp(times, *zip(*in_points))
    for key in ("ng", "pg", "out"):
        ts, vs = zip(*sorted(waves[key], key=lambda p: p[0]))
        columns[COLUMNS[key]] = VDDH * np.interp(times, ts, vs)
    columns[COLUMNS["vddl"]] = np.full(times.size, VDDL)
    columns[COLUMNS["vddh"]] = np.full(times.size, VDDH)
    return columns


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, pulses.main, "pulses.dat")


def test_nominal(measure):
    code, figures, errors = measure(build())
    assert code == 0, errors
    # ng below 0.3 V from 2.59 to 3.01 ns
    assert figures["undriven_ns"] == pytest.approx(0.42, abs=2e-3)
    # pg between 2.7 and 0.3 V from 8.32 to 9.08 ns
    assert figures["gate_transit_ns"] == pytest.approx(0.76, abs=2e-3)
    assert figures["min_pulse_ns"] == pytest.approx(1.0, abs=2e-3)
    assert figures["pulse_distortion_ps"] == pytest.approx(80, abs=2)
    assert figures["long_swing_pct"] == pytest.approx(100, abs=1e-6)


@pytest.mark.parametrize("late, error", [((1.05, 1.42), 80), ((0.92, 1.47), 80), ((1.0, 1.5), 0)])
def test_distortion_worst_of_both_signs(measure, late, error):
    assert measure(build(late=late))[1]["pulse_distortion_ps"] == pytest.approx(error, abs=2)


@pytest.mark.parametrize("first, second, worst", [(0.4, 0.3, 0.42), (0.2, 0.6, 0.62)])
def test_undriven_worst_in_both_orders(measure, first, second, worst):
    # each blocked pulse holds both gates off for its gap and 20 ps of edges
    figures = measure(build(blocked_gap=first, second_gap=second))[1]
    assert figures["undriven_ns"] == pytest.approx(worst, abs=2e-3)


@pytest.mark.parametrize("gate", ["ng", "pg"])
def test_transit_of_either_gate(measure, gate):
    assert measure(build(long_transit=(gate, 0.8), other_transit=0.2))[1]["gate_transit_ns"] == pytest.approx(0.96, abs=2e-3)


def test_missing_output_pulse(measure):
    code, figures, errors = measure(build(pass_widest=False))
    assert code == 0
    assert "min_pulse_ns" not in figures and "widest pulse" in errors
    # the 1.5 ns pulse never reaches OUT, so its error is its whole width
    assert figures["pulse_distortion_ps"] == pytest.approx(1500, abs=2)
    assert figures["long_swing_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("positive, negative", [(0.6, 1.0), (1.0, 0.7)])
def test_long_swing_worst_of_both_signs(measure, positive, negative):
    # OUT clipped to a share of VDDH for the 1 ns positive pulse, or held above 1 - share for the 1.5 ns negative one
    columns = build()
    time = columns["time"] / NS
    out = columns[COLUMNS["out"]]
    rising = (time > 6) & (time < 9)
    out[rising] = np.minimum(out[rising], positive * VDDH)
    falling = (time > 18) & (time < 23)
    out[falling] = np.maximum(out[falling], (1 - negative) * VDDH)
    figures = measure(columns)[1]
    assert figures["long_swing_pct"] == pytest.approx(100 * min(positive, negative), abs=0.01)


@pytest.mark.parametrize("level", [0.0, 1.0])
def test_out_stuck(measure, level):
    # OUT that never moves swings 0% whichever rail it sits at
    columns = build()
    columns[COLUMNS["out"]] = np.where(columns["time"] < 1.95 * NS, 0.0, level * VDDH)
    code, figures, errors = measure(columns)
    assert code == 0, errors
    assert figures["long_swing_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["pulse_distortion_ps"] == pytest.approx(1500, abs=2)


# START STATE
def test_power_up_not_judged(measure):
    # pg halfway for 1 ns and OUT lifted during the power-up, settled 0.6 ns before the first pulse
    columns = build()
    time = columns["time"] / NS
    columns[COLUMNS["pg"]] = np.where(time < 1.3, 0.5 * VDDH, columns[COLUMNS["pg"]])
    columns[COLUMNS["out"]] = np.where(time < 1.3, 0.2 * VDDH, columns[COLUMNS["out"]])
    code, figures, errors = measure(columns)
    assert code == 0, errors
    assert figures["gate_transit_ns"] == pytest.approx(0.76, abs=2e-3)
    assert figures["undriven_ns"] == pytest.approx(0.42, abs=2e-3)


@pytest.mark.parametrize("key, level, expected", [("ng", 0.5, "ng is at 1.5 V at"), ("out", 0.2, "v(out) is at 0.6 V at"),
                                                  ("vddh", 0.8, "v(vddh) is at 2.4 V at")])
def test_start_unsettled_fails(measure, key, level, expected):
    columns = build()
    columns[COLUMNS[key]] = np.where(columns["time"] < 1.8 * NS, level * VDDH, columns[COLUMNS[key]])
    code, figures, errors = measure(columns)
    assert code == 1 and not figures
    assert expected in errors and "before the first stimulus at 2.0000 ns" in errors


def test_resting_high_from_power_up(measure_file):
    # pulse_one with sign -1: IN, the gates and OUT come up from 0, IN rests high, a 2 ns low pulse at 5 ns
    time = np.linspace(0, 10, 10001)
    ramp = np.clip(time / 0.8, 0, 1)
    low = (time > 5) & (time < 7)
    answer = (time > 5.6) & (time < 7.6)
    columns = {"time": time * NS, COLUMNS["in"]: VDDL * ramp * ~low,
               COLUMNS["ng"]: VDDH * np.where(time < 1, 0.6, answer), COLUMNS["pg"]: VDDH * np.where(time < 1, 0.3, answer),
               COLUMNS["out"]: VDDH * np.where(time < 1, 0.0, ~answer), COLUMNS["vddl"]: VDDL * ramp,
               COLUMNS["vddh"]: VDDH * np.clip(time / 0.3, 0, 1)}
    code, figures, errors = measure_file(pulses.main, "pulse_one.dat", columns, "--data", "pulse_one.dat")
    assert code == 0, errors
    assert figures["long_swing_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["pulse_distortion_ps"] == pytest.approx(0, abs=2)
    # the gates' power-up, 1 ns between 10% and 90%, is not judged
    assert figures["gate_transit_ns"] < 0.01


def test_helpers():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    assert np.allclose(pulses.below(time, values, 0.5), [(0.5, 1.5), (2.5, 4.0)])
    assert np.allclose(pulses.above(time, values, 0.5), [(0.0, 0.5), (1.5, 2.5)])
    assert pulses.overlap([(0, 2), (3, 5)], [(1, 4)]) == [(1, 2), (3, 4)]
    assert pulses.longest([]) == 0.0


def test_no_pulse():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="no pulse"):
        pulses.pulses(time, np.zeros(101), 0.6)


def test_missing_file(run, tmp_path):
    code, figures, errors = run(pulses.main, tmp_path)
    assert code == 1 and not figures and "no such file" in errors


def test_missing_column(measure):
    columns = build()
    del columns[COLUMNS["pg"]]
    code, figures, errors = measure(columns)
    assert code == 1 and not figures and "no column pg" in errors


def exits_build():
    """build() with TEST_EN rising at 2 ns, the exits bench's first stimulus."""
    columns = build()
    columns["v(test_en)"] = np.where(columns["time"] < 2 * NS, 0.0, VDDL)
    return columns


def test_exits(measure_file):
    code, figures, errors = measure_file(exits.main, "exits.dat", exits_build())
    assert code == 0, errors
    # OUT's 0.2 ns edges spend 0.16 ns between 10% and 90%
    assert figures == {"undriven_ns": pytest.approx(0.42, abs=2e-3), "gate_transit_ns": pytest.approx(0.76, abs=2e-3),
                       "out_dwell_ns": pytest.approx(0.16, abs=2e-3)}


def test_exits_unsettled_fails(measure_file):
    columns = exits_build()
    columns[COLUMNS["ng"]] = np.where(columns["time"] < 1.8 * NS, 0.0, columns[COLUMNS["ng"]])
    code, figures, errors = measure_file(exits.main, "exits.dat", columns)
    assert code == 1 and not figures and "ng is at 0 V at" in errors


def test_exits_without_ring(measure_file):
    columns = exits_build()
    columns[COLUMNS["out"]] = np.zeros(columns["time"].size)
    code, figures, errors = measure_file(exits.main, "exits.dat", columns)
    assert code == 1 and "never ran" in errors


# PARTIAL PULSES AND OUT'S DWELL
def lone(out_peaks, settle=None):
    """Columns of three lone positive IN pulses at 2, 8 and 14 ns (0.2, 0.3 and 1 ns wide), whose OUT answers
    0.5 ns later with a trapezoid of 0.2 ns edges up to the given shares of VDDH; ng and pg stand opposite.
    settle moves OUT's return after the first pulse to that time (ns)."""
    time = np.round(np.linspace(0, 20, 20001), 6)
    signal = np.zeros(time.size)
    out = np.zeros(time.size)
    for (start, width), peak in zip([(2, 0.2), (8, 0.3), (14, 1.0)], out_peaks):
        signal[(time >= start) & (time < start + width)] = VDDL
        rise, fall = start + 0.5, start + 0.5 + max(width, 0.4)
        if settle is not None and start == 2:
            fall = settle
        out = np.maximum(out, peak * np.interp(time, [rise, rise + 0.2, fall, fall + 0.2], [0, 1, 1, 0]))
    return {"time": time * NS, COLUMNS["in"]: signal, COLUMNS["ng"]: (1 - out) * VDDH, COLUMNS["pg"]: (1 - out) * VDDH,
            COLUMNS["out"]: out * VDDH, COLUMNS["vddl"]: np.full(time.size, VDDL), COLUMNS["vddh"]: np.full(time.size, VDDH)}


def found_pulses(columns):
    return pulses.pulses(columns["time"], columns[COLUMNS["in"]], VDDL / 2)


@pytest.mark.parametrize("peaks, partial", [((0.0, 0.5, 1.0), 1), ((0.0, 0.05, 1.0), 0), ((0.0, 0.95, 1.0), 0),
                                            ((0.5, 0.3, 1.0), 2), ((0.0, 0.0, 0.89), 1)])
def test_partial_pulses(peaks, partial):
    # dropped below 10%, passed above 90%, partial between
    columns = lone(peaks)
    count = pulses.partial_pulses(columns["time"], columns[COLUMNS["out"]], VDDH, found_pulses(columns))
    assert count == partial


def test_partial_from_level_at_start():
    # OUT already at 40% when the pulse starts: a move to 100% is 60% of VDDH, so partial
    columns = lone((0.0, 0.0, 1.0))
    out = columns[COLUMNS["out"]]
    time = columns["time"] / NS
    out[(time > 13) & (time < 14.5)] = 0.4 * VDDH
    assert pulses.partial_pulses(columns["time"], out, VDDH, found_pulses(columns)[2:]) == 1


def test_out_dwell():
    # OUT to 50% of VDDH: 10% at 8.54 ns on the way up, 10% at 9.06 ns on the way down; a full pulse's edges
    # spend 0.16 ns each
    columns = lone((0.0, 0.5, 1.0))
    dwell = pulses.out_dwell(columns["time"], columns[COLUMNS["out"]], VDDH)
    assert dwell / NS == pytest.approx(0.52, abs=2e-3)
    assert pulses.out_dwell(columns["time"], np.zeros(columns["time"].size), VDDH) == 0.0


def test_figures_of_lone_pulses(measure):
    code, figures, errors = measure(lone((0.0, 0.5, 1.0)))
    assert code == 0, errors
    assert figures["partial_pulses"] == 1
    assert figures["out_dwell_ns"] == pytest.approx(0.52, abs=2e-3)
    assert figures["min_pulse_ns"] == pytest.approx(1.0, abs=2e-3)


def test_unsettled_pulse_fails(measure):
    # OUT from the first pulse returns only at 7.7 ns, inside the quiet window before the second pulse
    code, figures, errors = measure(lone((1.0, 1.0, 1.0), settle=7.7))
    assert code == 1 and not figures
    assert "the 0.3 ns pulse at 7.9995 ns does not start settled: ng is at" in errors


def test_settled_pulses_pass():
    columns = lone((1.0, 1.0, 1.0), settle=6.0)
    time = columns["time"]
    waves = {key: columns[name] for key, name in COLUMNS.items()}
    pulses.settled_pulses(time, waves, VDDH, found_pulses(columns))
