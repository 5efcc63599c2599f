import functools

import numpy as np
import pytest

from spals.chain import main
from spals.data import write

VDDL, VDDH = 1.2, 3.3
LOAD = 2e-12
HALF = 5e-9
FIRST = 2e-9
EDGES = 8
MEASURED = range(2, EDGES - 1)  # the default skip of 2, and the last edge has no window
VDDL_CURRENT, VDDH_CURRENT = -0.5e-3, -1e-3

# Per OUT edge: delays from IN to the later of a and ab (input), to the rising
# latch node (shifter), to the turn-on gate (predriver) and to OUT (output), all
# at mid-supply; OUT 10-90% time; dead time; crowbar and shoot-through charge in
# % of LOAD x VDDH; dips of the rising and the falling input node; VDDH charge of
# the edge; rising latch node from 50% to 90% (settle), its later dip below 90%
# and return (recover, None for no dip) and its final level (top); lead of the
# turn-off copy over the turn-on input at mid-supply.
RISE = dict(rise_input=0.12e-9, fall_input=0.10e-9, shifter=0.20e-9, predriver=0.30e-9, output=0.25e-9,
            transition=0.40e-9, dead=80e-12, crowbar=2.0, shoot=0.0, rise_sag=8e-3, fall_sag=5e-3, supply=8e-12,
            droop=0.0, settle=80e-12, recover=None, top=VDDH, lead=150e-12)
FALL = dict(rise_input=0.10e-9, fall_input=0.11e-9, shifter=0.22e-9, predriver=0.28e-9, output=0.20e-9,
            transition=0.35e-9, dead=100e-12, crowbar=3.0, shoot=0.0, rise_sag=6e-3, fall_sag=7e-3, supply=2e-12,
            droop=0.0, settle=80e-12, recover=None, top=VDDH, lead=90e-12)

# unmeasured edges are poor in every figure, so that measuring one shows
UNMEASURED = dict(rise_input=0.5e-9, output=1.2e-9, transition=1.2e-9, dead=-300e-12, crowbar=20.0, shoot=20.0,
                  rise_sag=60e-3, supply=50e-12, settle=0.9e-9, lead=-200e-12)


class Wave:
    def __init__(self, level):
        self.times, self.levels = [0.0], [level]

    def to(self, time, level):
        assert time > self.times[-1]
        self.times.append(time)
        self.levels.append(level)

    def ramp(self, time, level, target, full_swing, swing):
        # straight edge through level at time, as steep as a full swing in full_swing
        slope = swing / full_swing
        self.to(time - abs(level - self.levels[-1]) / slope, self.levels[-1])
        self.to(time + abs(target - level) / slope, target)

    def pulse(self, start, width, charge):
        base = self.levels[-1]
        self.to(start, base)
        self.to(start + width / 2, base + 2 * charge / width)
        self.to(start + width, base)

    def sample(self, times):
        return np.interp(times, [*self.times, times[-1] + 1], [*self.levels, self.levels[-1]])


def input_time(k):
    return FIRST + k * HALF


def build(changes=None, invert=False):
    """Columns of chain.dat for EDGES IN edges, the first rising, with changes[k] applied to edge k."""
    changes = changes or {}
    waves = {name: Wave(0.0) for name in ("v(in)", "a", "xb", "i_n", "i_p", "x1", "xb2", "ng_off", "pg_off")}
    waves.update({"ab": Wave(VDDL), "x": Wave(VDDH), "ng": Wave(VDDH), "pg": Wave(VDDH),
                  "sel": Wave(VDDL), "v(out)": Wave(0.0),
                  "i(vvddl)": Wave(VDDL_CURRENT), "i(vvddh)": Wave(VDDH_CURRENT)})

    for k in range(EDGES):
        rising = k % 2 == 0
        edge = dict(RISE if rising else FALL)
        if k not in MEASURED:
            edge.update(UNMEASURED)
        edge.update(changes.get(k, {}))
        t_in = input_time(k)
        high, low = (VDDL, 0.0) if rising else (0.0, VDDL)
        waves["v(in)"].ramp(t_in, VDDL / 2, high, 100e-12, VDDL)
        waves["sel"].ramp(t_in + 40e-12, VDDL / 2, low, 100e-12, VDDL)

        # a and ab, each with a dip after its edge
        rising_input, falling_input = ("a", "ab") if rising else ("ab", "a")
        wave = waves[rising_input]
        wave.ramp(t_in + edge["rise_input"], VDDL / 2, VDDL - 2e-3, 60e-12, VDDL)
        wave.to(wave.times[-1] + 100e-12, VDDL - 2e-3)
        wave.to(wave.times[-1] + 50e-12, VDDL - edge["rise_sag"])
        wave.to(wave.times[-1] + 100e-12, VDDL)
        wave = waves[falling_input]
        wave.ramp(t_in + edge["fall_input"], VDDL / 2, 2e-3, 60e-12, VDDL)
        wave.to(wave.times[-1] + 100e-12, 2e-3)
        wave.to(wave.times[-1] + 50e-12, edge["fall_sag"])
        wave.to(wave.times[-1] + 100e-12, 0.0)
        t_input = t_in + max(edge["rise_input"], edge["fall_input"])

        # latch
        t_latch = t_input + edge["shifter"]
        rising_latch, falling_latch = ("xb", "x") if rising else ("x", "xb")
        waves[falling_latch].ramp(t_latch - 30e-12, VDDH / 2, 0.0, 200e-12, VDDH)
        wave = waves[rising_latch]
        wave.ramp(t_latch, VDDH / 2, VDDH / 2, 200e-12, VDDH)
        top = min(edge["top"], 0.9 * VDDH)
        wave.to(t_latch + edge["settle"] * (top - VDDH / 2) / (0.4 * VDDH), top)
        if edge["top"] > top:
            wave.to(wave.times[-1] + 20e-12, VDDH)
        if edge["recover"] is not None:
            wave.to(wave.times[-1] + 100e-12, 0.8 * VDDH)
            wave.to(t_latch + edge["recover"], 0.9 * VDDH)
            wave.to(wave.times[-1] + 20e-12, VDDH)

        # latch copies: the turn-off copy of the leaving gate leads the turn-on input of the arriving gate
        level = VDDH if rising else 0.0
        copy, turn_on, others = ("ng_off", "xb2", ("x1", "pg_off")) if rising else ("pg_off", "x1", ("xb2", "ng_off"))
        waves[copy].ramp(t_latch + 50e-12, VDDH / 2, level, 150e-12, VDDH)
        waves[turn_on].ramp(t_latch + 50e-12 + edge["lead"], VDDH / 2, level, 150e-12, VDDH)
        for shift, name in zip((40e-12, 60e-12), others):
            waves[name].ramp(t_latch + shift, VDDH / 2, level, 150e-12, VDDH)

        # output gates: the leaving gate reaches its off level dead before the arriving one leaves its own
        t_gate = t_latch + edge["predriver"]
        if rising:
            t_pg = t_gate - 0.4 * 200e-12
            waves["ng"].ramp(t_pg - edge["dead"], 0.1 * VDDH, 0.0, 200e-12, VDDH)
            waves["pg"].ramp(t_gate, VDDH / 2, 0.0, 200e-12, VDDH)
        else:
            t_ng = t_gate - 0.4 * 200e-12
            waves["pg"].ramp(t_ng - edge["dead"], 0.9 * VDDH, VDDH, 200e-12, VDDH)
            waves["ng"].ramp(t_gate, VDDH / 2, VDDH, 200e-12, VDDH)

        # OUT, drooping back by droop of VDDH 4 ns after the edge
        out = waves["v(out)"]
        target = VDDH if rising != invert else 0.0
        out.ramp(t_gate + edge["output"], VDDH / 2, target, edge["transition"] / 0.8, VDDH)
        out_start, out_stop = out.times[-2], out.times[-1]
        out.to(t_in + 4e-9, target + (VDDH / 2 - target) * 2 * edge["droop"])

        # output pair and supply currents; the crowbar pulse ends before the arriving device
        # conducts, and the shoot-through pulse flows in both devices after the edge
        crowbar = edge["crowbar"] / 100 * LOAD * VDDH
        arriving, leaving = ("i_p", "i_n") if rising else ("i_n", "i_p")
        waves[leaving].pulse(t_gate - 250e-12, 200e-12, crowbar)
        waves[arriving].pulse(out_start, out_stop - out_start, LOAD * VDDH + crowbar)
        if edge["shoot"]:
            shoot = edge["shoot"] / 100 * LOAD * VDDH
            for name in ("i_n", "i_p"):
                waves[name].pulse(t_in + 3.5e-9, 200e-12, shoot)
        waves["i(vvddh)"].pulse(t_in + 0.3e-9, 0.5e-9, -edge["supply"])

    end = input_time(EDGES)
    times = np.unique(np.round(np.concatenate([wave.times for wave in waves.values()] + [[end]]), 15))
    times = times[times <= end]
    columns = {"time": times}
    for name in ("v(in)", "sel", "a", "ab", "x", "xb", "ng", "pg", "x1", "xb2", "ng_off", "pg_off", "v(out)"):
        columns[name] = waves[name].sample(times)
    columns["v(vddl)"] = np.full(times.size, VDDL)
    columns["v(vddh)"] = np.full(times.size, VDDH)
    for name in ("i(vvddl)", "i(vvddh)", "i_n", "i_p"):
        columns[name] = waves[name].sample(times)
    return columns


@pytest.fixture
def measure(measure_file):
    return functools.partial(measure_file, main, "chain.dat")


def delays(changes):
    found = {}
    for k in MEASURED:
        edge = {**(RISE if k % 2 == 0 else FALL), **changes.get(k, {})}
        found[k] = max(edge["rise_input"], edge["fall_input"]) + edge["shifter"] + edge["predriver"] + edge["output"]
    return found


# NOMINAL
def test_nominal(measure):
    code, figures, errors = measure(build())
    assert code == 0, errors
    supply = VDDH * 2 * (RISE["supply"] + FALL["supply"]) / (4 * HALF)
    expected = {
        "tpd_ns": 0.87, "tplh_ns": 0.87, "tphl_ns": 0.81,
        "duty_pct": 100 * (HALF + 0.81e-9 - 0.87e-9) / (2 * HALF),
        "trise_ns": 0.40, "tfall_ns": 0.35, "swing_pct": 100.0,
        "power_mw": 1e3 * (-VDDL * VDDL_CURRENT - VDDH * VDDH_CURRENT + supply),
        "input_ns": 0.12, "shifter_ns": 0.22, "predriver_ns": 0.30, "output_ns": 0.25, "skew_ps": 20.0,
        "sag_mv": 8.0, "dead_time_ps": 80.0, "dead_rise_ps": 80.0, "dead_fall_ps": 100.0,
        "crowbar_pct": 3.0, "crowbar_rise_pct": 2.0, "crowbar_fall_pct": 3.0,
        "shoot_pct": 0.0, "shoot_rise_pct": 0.0, "shoot_fall_pct": 0.0,
        "settle_ns": 0.08, "lead_pg_ps": 90.0, "lead_ng_ps": 150.0,
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-4), name


def test_skip_and_load_options(measure):
    code, figures, errors = measure(build({2: dict(output=0.95e-9)}), "--skip", "4", "--cload", "3e-12")
    assert code == 0, errors
    assert figures["tpd_ns"] == pytest.approx(0.87, abs=1e-4)
    assert figures["crowbar_pct"] == pytest.approx(2.0, abs=1e-4)


def test_sag_under_two_percent(measure):
    # the settling threshold is 2% of VDDL (24 mV), which must not floor the sag
    changes = {k: dict(rise_sag=3e-3, fall_sag=4e-3) for k in MEASURED}
    code, figures, errors = measure(build(changes))
    assert figures["sag_mv"] == pytest.approx(4.0, abs=1e-3)


# WORST OF SEVERAL EDGES, IN BOTH ORDERS
@pytest.mark.parametrize("worst, other", [(2, 3), (3, 2), (4, 6), (6, 4), (3, 5), (5, 3)])
def test_delay_worst(measure, worst, other):
    changes = {worst: dict(output=0.65e-9), other: dict(output=0.55e-9)}
    figures = measure(build(changes))[1]
    expected = delays(changes)
    assert figures["tpd_ns"] == pytest.approx(1e9 * max(expected.values()), abs=1e-4)
    assert figures["tplh_ns"] == pytest.approx(1e9 * np.mean([expected[k] for k in (2, 4, 6)]), abs=1e-4)
    assert figures["tphl_ns"] == pytest.approx(1e9 * np.mean([expected[k] for k in (3, 5)]), abs=1e-4)


@pytest.mark.parametrize("late, expected", [
    ({3: 0.5e-9, 4: 0.2e-9}, [54.4, 47.4]),  # cycle 2 long, cycle 4 short, long is worse
    ({3: 0.2e-9, 4: 0.5e-9}, [51.4, 44.4]),  # short is worse
    ({5: 0.5e-9, 2: 0.2e-9}, [47.4, 54.4]),
    ({5: 0.2e-9, 2: 0.5e-9}, [44.4, 51.4]),
])
def test_duty_worst(measure, late, expected):
    changes = {k: dict(output=(RISE if k % 2 == 0 else FALL)["output"] + extra) for k, extra in late.items()}
    figures = measure(build(changes))[1]
    assert figures["duty_pct"] == pytest.approx(max(expected, key=lambda duty: abs(duty - 50)), abs=1e-3)


@pytest.mark.parametrize("worst, other", [(2, 4), (4, 2), (6, 2)])
def test_rise_time_worst(measure, worst, other):
    figures = measure(build({worst: dict(transition=0.7e-9), other: dict(transition=0.5e-9), 3: dict(transition=0.9e-9)}))[1]
    assert figures["trise_ns"] == pytest.approx(0.7, abs=1e-4)
    assert figures["tfall_ns"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("worst, other", [(3, 5), (5, 3)])
def test_fall_time_worst(measure, worst, other):
    figures = measure(build({worst: dict(transition=0.6e-9), other: dict(transition=0.45e-9)}))[1]
    assert figures["tfall_ns"] == pytest.approx(0.6, abs=1e-4)
    assert figures["trise_ns"] == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("name, key, worst, other", [
    ("input_ns", "rise_input", 3, 4), ("input_ns", "rise_input", 4, 3),
    ("shifter_ns", "shifter", 2, 5), ("shifter_ns", "shifter", 5, 2),
    ("predriver_ns", "predriver", 3, 6), ("predriver_ns", "predriver", 6, 3),
    ("output_ns", "output", 4, 5), ("output_ns", "output", 5, 4),
])
def test_segment_worst(measure, name, key, worst, other):
    changes = {worst: {key: 0.45e-9}, other: {key: 0.40e-9}}
    figures = measure(build(changes))[1]
    assert figures[name] == pytest.approx(0.45, abs=1e-4)
    assert figures["tpd_ns"] == pytest.approx(1e9 * max(delays(changes).values()), abs=1e-4)


@pytest.mark.parametrize("changes, expected", [
    ({2: dict(fall_input=0.17e-9), 5: dict(rise_input=0.15e-9)}, 50.0),   # a late on a rising edge
    ({2: dict(fall_input=0.15e-9), 5: dict(rise_input=0.17e-9)}, 60.0),   # ab late on a falling edge
    ({3: dict(fall_input=0.03e-9), 4: dict(rise_input=0.05e-9)}, 70.0),   # a early on a falling edge
    ({3: dict(fall_input=0.05e-9), 4: dict(rise_input=0.02e-9)}, 80.0),   # a early on a rising edge
])
def test_skew_worst(measure, changes, expected):
    figures = measure(build(changes))[1]
    assert figures["skew_ps"] == pytest.approx(expected, abs=1e-2)


@pytest.mark.parametrize("changes, expected", [
    ({4: dict(rise_sag=15e-3), 5: dict(fall_sag=12e-3)}, 15.0),
    ({4: dict(rise_sag=12e-3), 5: dict(fall_sag=15e-3)}, 15.0),
    ({3: dict(rise_sag=18e-3), 6: dict(fall_sag=11e-3)}, 18.0),
    ({3: dict(rise_sag=11e-3), 6: dict(fall_sag=18e-3)}, 18.0),
])
def test_sag_worst(measure, changes, expected):
    figures = measure(build(changes))[1]
    assert figures["sag_mv"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("worst, other", [(2, 5), (5, 2), (4, 6), (6, 4), (3, 5), (5, 3)])
def test_dead_time_worst(measure, worst, other):
    figures = measure(build({worst: dict(dead=-40e-12), other: dict(dead=30e-12)}))[1]
    assert figures["dead_time_ps"] == pytest.approx(-40.0, abs=1e-2)
    rise = [-40.0 if k == worst else 30.0 if k == other else 80.0 for k in (2, 4, 6)]
    fall = [-40.0 if k == worst else 30.0 if k == other else 100.0 for k in (3, 5)]
    assert figures["dead_rise_ps"] == pytest.approx(min(rise), abs=1e-2)
    assert figures["dead_fall_ps"] == pytest.approx(min(fall), abs=1e-2)


@pytest.mark.parametrize("worst, other", [(2, 5), (5, 2), (4, 6), (6, 4), (3, 5), (5, 3)])
def test_crowbar_worst(measure, worst, other):
    figures = measure(build({worst: dict(crowbar=7.0), other: dict(crowbar=5.0)}))[1]
    assert figures["crowbar_pct"] == pytest.approx(7.0, abs=1e-3)
    rise = [7.0 if k == worst else 5.0 if k == other else 2.0 for k in (2, 4, 6)]
    fall = [7.0 if k == worst else 5.0 if k == other else 3.0 for k in (3, 5)]
    assert figures["crowbar_rise_pct"] == pytest.approx(max(rise), abs=1e-3)
    assert figures["crowbar_fall_pct"] == pytest.approx(max(fall), abs=1e-3)


@pytest.mark.parametrize("worst, other", [(2, 5), (5, 2), (4, 6), (6, 4), (3, 5), (5, 3)])
def test_shoot_through_worst(measure, worst, other):
    figures = measure(build({worst: dict(shoot=0.7), other: dict(shoot=0.4)}))[1]
    assert figures["shoot_pct"] == pytest.approx(0.7, abs=1e-4)
    rise = [0.7 if k == worst else 0.4 if k == other else 0.0 for k in (2, 4, 6)]
    fall = [0.7 if k == worst else 0.4 if k == other else 0.0 for k in (3, 5)]
    assert figures["shoot_rise_pct"] == pytest.approx(max(rise), abs=1e-4)
    assert figures["shoot_fall_pct"] == pytest.approx(max(fall), abs=1e-4)


def test_shoot_through_is_the_common_part(measure):
    # a larger pulse in one device adds crowbar charge, not shoot-through
    columns = build({4: dict(shoot=0.5)})
    extra = np.interp(columns["time"], [input_time(4) + 3.5e-9, input_time(4) + 3.6e-9, input_time(4) + 3.7e-9],
                      [0.0, 2 * 0.5 / 100 * LOAD * VDDH / 200e-12, 0.0], left=0.0, right=0.0)
    columns["i_n"] = columns["i_n"] + extra
    code, figures, errors = measure(columns)
    assert code == 0, errors
    assert figures["shoot_pct"] == pytest.approx(0.5, abs=1e-3)
    assert figures["crowbar_rise_pct"] == pytest.approx(2.0 + 0.5 + 0.5, abs=1e-3)


def test_shoot_through_ignores_reverse_current(measure):
    # the leaving device sinking a Miller kick backwards while the other conducts is no overlap
    columns = build({4: dict(shoot=0.5)})
    pulse = (columns["time"] > input_time(4) + 3e-9) & (columns["time"] < input_time(4) + 4e-9)
    columns["i_n"][pulse] = -columns["i_n"][pulse]
    figures = measure(columns)[1]
    assert figures["shoot_rise_pct"] == pytest.approx(0.0, abs=1e-6)


def test_shoot_through_uses_the_load_option(measure):
    figures = measure(build({3: dict(shoot=0.6)}), "--cload", "3e-12")[1]
    assert figures["shoot_pct"] == pytest.approx(0.4, abs=1e-4)


# LATCH SETTLING
@pytest.mark.parametrize("worst, other", [(2, 5), (5, 2), (4, 6), (6, 4), (3, 5), (5, 3)])
def test_settle_worst(measure, worst, other):
    figures = measure(build({worst: dict(settle=0.6e-9), other: dict(settle=0.3e-9)}))[1]
    assert figures["settle_ns"] == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("k", [3, 4])
def test_settle_counts_the_last_rise_through_90_percent(measure, k):
    # the node passes 90%, stalls back to 80% and creeps over 90% again 0.9 ns after its 50% point
    figures = measure(build({k: dict(recover=0.9e-9)}))[1]
    assert figures["settle_ns"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("k, node", [(3, "x"), (4, "xb")])
def test_settle_below_90_percent_fails(measure, k, node):
    code, figures, errors = measure(build({k: dict(top=0.85 * VDDH)}))
    assert code == 0 and errors
    assert "settle_ns" not in figures
    assert f"{node} after the IN edge at {input_time(k) * 1e9:.4f} ns is below 90% of VDDH" in errors
    assert "tpd_ns" in figures


def test_settle_falling_back_below_90_percent_fails(measure):
    columns = build()
    later = (columns["time"] > input_time(4) + 3e-9) & (columns["time"] < input_time(5) + 0.1e-9)
    columns["xb"][later] = 0.8 * VDDH
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert "settle_ns" not in figures
    assert "below 90% of VDDH" in errors


# TURN-OFF COPIES
@pytest.mark.parametrize("worst, other", [(2, 4), (4, 6), (6, 2)])
def test_lead_ng_worst(measure, worst, other):
    figures = measure(build({worst: dict(lead=-20e-12), other: dict(lead=60e-12), 3: dict(lead=-50e-12)}))[1]
    assert figures["lead_ng_ps"] == pytest.approx(-20.0, abs=1e-2)
    assert figures["lead_pg_ps"] == pytest.approx(-50.0, abs=1e-2)


@pytest.mark.parametrize("worst, other", [(3, 5), (5, 3)])
def test_lead_pg_worst(measure, worst, other):
    figures = measure(build({worst: dict(lead=30e-12), other: dict(lead=70e-12)}))[1]
    assert figures["lead_pg_ps"] == pytest.approx(30.0, abs=1e-2)
    assert figures["lead_ng_ps"] == pytest.approx(150.0, abs=1e-2)


def test_missing_copy_edge_fails(measure):
    columns = build()
    late = (columns["time"] > input_time(5)) & (columns["time"] < input_time(6))
    columns["pg_off"][late] = VDDH
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert "lead_pg_ps" not in figures and "lead_ng_ps" in figures
    assert "pg_off after the IN edge at 27.0000 ns does not cross" in errors


@pytest.mark.parametrize("changes, expected", [
    ({4: dict(droop=0.07), 5: dict(droop=0.04)}, 93.0),   # OUT high sags most
    ({4: dict(droop=0.04), 5: dict(droop=0.07)}, 93.0),   # OUT low lifts most
    ({6: dict(droop=0.03)}, 97.0),
])
def test_swing_worst(measure, changes, expected):
    figures = measure(build(changes))[1]
    assert figures["swing_pct"] == pytest.approx(expected, abs=1e-3)


def test_power_counts_whole_measured_periods(measure):
    # the edges before the window and at its end carry 50 pC each, which must not count
    changes = {2: dict(supply=10e-12), 3: dict(supply=4e-12)}
    figures = measure(build(changes))[1]
    supply = VDDH * (10e-12 + 4e-12 + RISE["supply"] + FALL["supply"]) / (4 * HALF)
    assert figures["power_mw"] == pytest.approx(1e3 * (-VDDL * VDDL_CURRENT - VDDH * VDDH_CURRENT + supply), rel=1e-5)


# OUTPUT THAT DOES NOT FOLLOW IN
def test_inverted_output_fails(measure):
    code, figures, errors = measure(build(invert=True))
    assert code == 0 and errors
    assert figures["swing_pct"] == pytest.approx(0.0, abs=1e-3)
    assert "tpd_ns" not in figures and "duty_pct" not in figures


def test_stuck_output_fails(measure):
    columns = build()
    columns["v(out)"] = np.where(columns["time"] < FIRST, 0.0, VDDH / 2 + 0.1)
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert figures["swing_pct"] == pytest.approx(100 * (1 - (VDDH / 2 + 0.1) / VDDH), abs=1e-3)
    assert not {"tpd_ns", "tplh_ns", "tphl_ns", "trise_ns", "tfall_ns", "output_ns"} & set(figures)


def test_missing_output_edge_fails(measure):
    columns = build()
    late = (columns["time"] > input_time(5)) & (columns["time"] < input_time(6))
    columns["v(out)"][late] = VDDH
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert "v(out) after the IN edge at 27.0000 ns does not cross" in errors
    assert "tpd_ns" not in figures and "tphl_ns" not in figures


# START STATE
def held(column, value, until):
    """build() on a 10 ps grid before the first IN edge, with column at value until the time until."""
    columns = build()
    time = np.union1d(columns["time"], np.arange(0, FIRST, 10e-12))
    columns = {name: np.interp(time, columns["time"], values) for name, values in columns.items()}
    columns[column] = np.where(time < until, value, columns[column])
    return columns


def test_start_settled(measure):
    # a latch node that settles 0.65 ns before the first IN edge is in time
    columns = held("x", 0.5 * VDDH, FIRST - 0.65e-9)
    code, figures, errors = measure(columns)
    assert code == 0, errors
    assert figures["tpd_ns"] == pytest.approx(0.87, abs=1e-4)


@pytest.mark.parametrize("column, value, expected", [
    ("x", 0.8 * VDDH, "x is at 2.64 V at"),
    ("v(out)", 0.2 * VDDH, "v(out) is at 0.66 V at"),
    ("sel", 0.0, "sel is at 0 V at"),
    ("v(vddl)", 0.5 * VDDL, "v(vddl) is at 0.6 V at"),
])
def test_start_unsettled_fails(measure, column, value, expected):
    columns = held(column, value, FIRST - 0.2e-9)
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert expected in errors and "before the first stimulus at 2.0000 ns" in errors


def test_start_too_early_fails(measure):
    columns = build()
    keep = columns["time"] > FIRST - 0.4e-9
    code, figures, errors = measure({name: values[keep] for name, values in columns.items()})
    assert code != 0 and not figures
    assert "leaves no 0.5 ns of start state" in errors


# BROKEN INPUT
def test_missing_file(tmp_path, run):
    code, figures, errors = run(main, tmp_path)
    assert code != 0 and not figures
    assert "no such file" in errors


@pytest.mark.parametrize("column", ["i_p", "pg", "v(vddh)", "i(vvddl)", "x1", "pg_off"])
def test_missing_column(measure, column):
    columns = build()
    del columns[column]
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert f"no column {column}" in errors


def test_garbled_field(tmp_path, run):
    write(tmp_path / "chain.dat", build())
    lines = (tmp_path / "chain.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (tmp_path / "chain.dat").write_text("\n".join(lines) + "\n")
    code, figures, errors = run(main, tmp_path)
    assert code != 0 and not figures
    assert "non-numeric" in errors


def test_too_few_edges(measure):
    columns = build()
    keep = columns["time"] < input_time(4) - 1e-9
    code, figures, errors = measure({name: values[keep] for name, values in columns.items()})
    assert code != 0 and not figures
    assert "IN has 4 edges" in errors


def test_no_supply(measure):
    columns = build()
    columns["v(vddh)"] = np.zeros(columns["time"].size)
    code, figures, errors = measure(columns)
    assert code != 0 and not figures
    assert "VDDH sits at 0" in errors


def test_supply_currents_with_wrong_sign_fail(measure):
    columns = build()
    columns["i(vvddl)"] = -columns["i(vvddl)"]
    columns["i(vvddh)"] = -columns["i(vvddh)"]
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert "power_mw" not in figures


@pytest.mark.parametrize("change", ["negate i_n", "negate i_p", "swap"])
def test_device_currents_wrong_fail(measure, change):
    columns = build()
    if change == "swap":
        columns["i_n"], columns["i_p"] = columns["i_p"], columns["i_n"]
    else:
        name = change.split()[1]
        columns[name] = -columns[name]
    code, figures, errors = measure(columns)
    assert code == 0 and errors
    assert "crowbar_pct" not in figures
    assert "under half of the load" in errors
