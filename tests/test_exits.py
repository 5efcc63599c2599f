from pathlib import Path

import numpy as np
import pytest

from spals import exits
from spals.data import MeasureError
from spals.edges import FALLING, RISING
from spals.pulses import COLUMNS

VDDL, VDDH = 1.2, 3.0
NS = 1e-9
BENCHES = Path(__file__).resolve().parent.parent / "benches"


# SCHEDULE
@pytest.mark.parametrize("direction", [RISING, FALLING])
@pytest.mark.parametrize("offset", exits.DENSE_OFFSETS)
def test_enable_length_moves_sel(direction, offset):
    length = exits.enable_length(direction, offset)
    edges = exits.sel_edges(direction == FALLING, 12)
    toggles = sum(edge < length for edge in edges)
    # an even count before IN's edge leaves sel where it started, at what IN asks then, ...
    assert toggles % 2 == (offset >= exits.AFTER)
    # ... away from the ring's edges, and TEST_EN rises ahead of IN's edge before
    assert min(abs(length - edge) for edge in edges) >= exits.MARGIN - 1e-9
    assert exits.LATEST <= length - offset <= exits.EARLIEST + 1e-9


def test_schedule():
    found = exits.schedule(exits.OFFSETS, 102.05)
    assert len(found) == 18
    assert [exit[1] for exit in found] == [RISING] * 9 + [FALLING] * 9
    for k, (edge, direction, offset, rise, fall) in enumerate(found):
        assert fall == pytest.approx(edge + offset)
        if k:
            # the next TEST_EN pulse rises at least 2 ns after the last exit
            assert rise - found[k - 1][4] >= 2.0
    # falling edges lie half a period off the rising ones
    assert found[9][0] - found[8][0] == pytest.approx(15.0)


@pytest.mark.parametrize("deck, offsets, first", [("exits.sp", exits.OFFSETS, 102.05),
                                                  ("exits_grid.sp", exits.DENSE_OFFSETS, 15.05)])
def test_committed_decks_follow_schedule(deck, offsets, first):
    text = (BENCHES / deck).read_text()
    for line in exits.pwl_lines(exits.enable_points(exits.schedule(offsets, first))):
        assert line in text, f"{deck} lacks {line}"


# MEASUREMENT
def square(time, first, period=10.0):
    """IN at 100 MHz from first (ns), rising there, with 0.1 ns edges."""
    phase = np.mod(time - first + 0.05, period)
    level = np.clip(phase / 0.1, 0, 1) - np.clip((phase - period / 2) / 0.1, 0, 1)
    return VDDL * np.where(time < first - 0.05, 0.0, level)


def enable(time, pulses):
    """TEST_EN high over each (rise, fall) in ns, 0.1 ns edges."""
    level = np.zeros(time.size)
    for rise, fall in pulses:
        level = np.maximum(level, np.interp(time, [rise - 0.05, rise + 0.05, fall - 0.05, fall + 0.05], [0, 1, 1, 0]))
    return VDDL * level


def test_exit_timing():
    time = np.round(np.linspace(0, 60, 60001), 6)
    # exits at 3 ns (IN low, none near), 21.0 ns (1 ns ahead of IN's rise at 22), 27.3 ns (0.3 ns after its fall at 27)
    found = exits.exit_timing(time * NS, enable(time, [(1, 3), (16, 21), (23, 27.3)]), square(time, 12.0), VDDL / 2)
    assert len(found) == 2
    assert [direction for _, _, direction, _ in found] == [RISING, FALLING]
    assert [offset / NS for _, _, _, offset in found] == pytest.approx([-1.0, 0.3], abs=2e-3)


def test_exit_timing_two_edges():
    # IN toggling every 1 ns: two IN edges within the exit's span
    time = np.round(np.linspace(0, 20, 20001), 6)
    with pytest.raises(MeasureError, match="IN crosses 2 times near the exit"):
        exits.exit_timing(time * NS, enable(time, [(5, 10)]), square(time, 2.0, period=2.0), VDDL / 2)


@pytest.mark.parametrize("offset, direction, sel_high, moved", [
    (-1.0, RISING, True, False),  # IN low before its rise asks sel high
    (-1.0, RISING, False, True),
    (0.0, RISING, False, True),  # at the edge IN still asks its old level
    (0.3, RISING, True, True),  # after the rise IN asks sel low
    (-0.5, FALLING, False, False),
    (0.3, FALLING, False, True),
])
def test_moves_sel(offset, direction, sel_high, moved):
    time = np.linspace(0, 10e-9, 101)
    sel = np.full(time.size, VDDL if sel_high else 0.0)
    assert exits.moves_sel(time, sel, VDDL / 2, 5e-9 + offset * NS, 5e-9, direction) == moved


def toggling(undriven_at=None, dwell=0.0):
    """Columns of a short exits deck: TEST_EN first high from 2 to 5 ns with IN low and OUT ringing once, then
    IN at 100 MHz rising at 12 ns; exits 1 ns before IN's rise at 22 ns and 0.25 ns after its fall at 27 ns. OUT
    follows IN 1 ns late with 0.2 ns edges, ng and pg opposite; undriven_at puts 0.3 ns of both gates off there;
    dwell holds OUT at 50% that long after its rise at 23 ns."""
    time = np.round(np.linspace(0, 40, 40001), 6)
    signal = square(time, 12.0)
    ring = np.interp(time, [3.0, 3.2, 4.0, 4.2], [0, 1, 1, 0])
    out = np.clip(np.interp(time - 1.0, time, signal / VDDL) + ring, 0, 1)
    out = np.where(time < 6, ring, out)
    if dwell:
        resumed = np.interp(time, [23.0 + dwell, 23.2 + dwell], [0.5, 1])
        out = np.where(time < 23.0, out, np.where(time < 23.0 + dwell, 0.5, np.where(time < 27.0, resumed, out)))
    ng = 1 - out
    pg = 1 - out
    if undriven_at is not None:
        off = (time >= undriven_at) & (time < undriven_at + 0.3)
        ng, pg = np.where(off, 0.0, ng), np.where(off, 1.0, pg)
    # sel opposite to IN, but high at the first exit and low at the second, as a ring would leave it
    sel = np.where((time > 20.5) & (time < 21.5), VDDL, np.where((time > 27.0) & (time < 27.5), 0.0, VDDL - signal))
    return {"time": time * NS, COLUMNS["in"]: signal, "v(test_en)": enable(time, [(2, 5), (16, 21), (23, 27.25)]),
            "v(xdut.sel)": sel, COLUMNS["ng"]: ng * VDDH, COLUMNS["pg"]: pg * VDDH, COLUMNS["out"]: out * VDDH,
            COLUMNS["vddl"]: np.full(time.size, VDDL), COLUMNS["vddh"]: np.full(time.size, VDDH)}


def test_exits_toggling(measure_file, tmp_path):
    code, figures, errors = measure_file(exits.main, "exits.dat", toggling(undriven_at=28.0, dwell=0.5),
                                         "--toggling", "2", "--sel", "--table", "exits.md")
    assert code == 0, errors
    assert figures["toggling_exits"] == 2
    # sel stands high before the rise at 22 ns, where IN low asks it high: that exit does not move sel; at the
    # second, after IN's fall, IN low asks sel high and sel is low
    assert figures["exits_moving_sel"] == 1
    assert figures["undriven_ns"] == pytest.approx(0.3, abs=2e-3)
    # 10% on the way up at 22.96 ns, 90% at 23.66 ns
    assert figures["out_dwell_ns"] == pytest.approx(0.70, abs=3e-3)
    text = (tmp_path / "exits.md").read_text()
    assert "| rising | -1.000 | no | 0.000 |" in text
    assert "| falling | +0.250 | yes | 0.299 |" in text


def test_exits_too_few_toggling(measure_file):
    code, figures, errors = measure_file(exits.main, "exits.dat", toggling(), "--toggling", "18")
    assert code == 1 and not figures and "2 exits lie near an IN edge, and the deck has 18" in errors


def test_clipped():
    assert exits.clipped([(0, 2), (3, 5), (6, 7)], 1, 4) == [(1, 2), (3, 4)]
