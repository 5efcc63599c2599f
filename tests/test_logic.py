import numpy as np
import pytest

from spals import logic

PERIOD = 3e-9
DONE = 1.25e-6


def columns(count, period=PERIOD, done=DONE, stop=1.4e-6):
    index = np.arange(int(round(stop / period * 20)))
    time = index * period / 20
    high = (time > 20e-9) & (index % 20 < 10)
    found = {
        "time": time,
        "v(test_en)": np.where(time > 20e-9, logic.VDDL, 0.0),
        "v(rst_n)": np.full_like(time, logic.VDDL),
        "v(out)": np.where(high, logic.VDDH, 0.0),
        "v(done)": np.where(time > done, logic.VDDL, 0.0),
    }
    for bit in range(10):
        found[f"v(count{bit})"] = np.where((time > done) & bool(count >> bit & 1), logic.VDDL, 0.0)
    return found


def checked(count, **options):
    sequence = logic.Sequence("typical", [(20e-9, True)], stop=1.4e-6)
    checks = logic.Checks(sequence, columns(count, **options))
    period = logic.check_typical(checks)
    return period, checks.failed


def test_count_within_one_passes():
    period, failed = checked(266)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert failed == []


def test_count_two_off_fails_and_is_named():
    _, failed = checked(264)
    assert len(failed) == 1
    assert failed[0] == "typical: count: count within 1 of 266.67 (count 264)"


def test_missing_done_fails():
    _, failed = checked(266, done=2e-6)
    assert failed == ["typical: count: DONE rises once (0 times)"]


def test_dead_loop_needs_zero_and_done():
    sequence = logic.Sequence("dead", [(20e-9, True)], threshold=4.0, stop=1.4e-6)
    dead = columns(0)
    dead["v(out)"] = np.full_like(dead["time"], logic.VDDH)
    checks = logic.Checks(sequence, dead)
    logic.check_dead(checks)
    assert checks.failed == []
    checks = logic.Checks(sequence, columns(0))
    logic.check_dead(checks)
    assert len(checks.failed) == 1
    assert checks.failed[0].startswith("dead: the ring is dead (OUT rises")


def test_steps_write_edges_of_100_ps():
    assert logic.steps([(20e-9, True), (1e-6, False)], 2e-6) == \
        "0 0 2e-08 0 2.01e-08 1.2 1e-06 1.2 1.0001e-06 0 2e-06 0"


def test_deck_sets_the_model_card():
    sequence = logic.Sequence("dead", [(20e-9, True)], threshold=4.0, delay_scale=0.5, stop=1.4e-6)
    text = logic.deck(sequence, "/models/spals.osdi")
    assert ".model spals_model_card spals_model delay_scale=0.5 dnshift_threshold=4" in text
    assert "pre_osdi /models/spals.osdi" in text
    assert "$ROOT" not in text
    assert ".model spals_model_card spals_model delay_scale=1\n" in logic.deck(
        logic.Sequence("typical", [(20e-9, True)], stop=1.4e-6), "/models/spals.osdi")
