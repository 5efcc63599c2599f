import numpy as np
import pytest

from spals import edges
from spals.data import MeasureError
from spals.edges import FALLING, RISING

# triangle 0 -> 2 V over 2 ns, back to 0 at 4 ns
TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
TRIANGLE = np.array([0.0, 1.0, 2.0, 1.0, 0.0])


def test_crossings():
    times, directions = edges.crossings(TIME, TRIANGLE, 0.5)
    assert times == pytest.approx([0.5e-9, 3.5e-9], abs=1e-15)
    assert list(directions) == [RISING, FALLING]


def test_no_crossing():
    times, directions = edges.crossings(TIME, TRIANGLE, 2.5)
    assert times.size == 0 and directions.size == 0


def test_edge_in_window():
    assert edges.edge(TIME, TRIANGLE, 1.5, FALLING, 2e-9, 4e-9, "v") == pytest.approx(2.5e-9, abs=1e-15)
    assert edges.edge(TIME, TRIANGLE, 1.5, RISING, 0.0, 2e-9, "v") == pytest.approx(1.5e-9, abs=1e-15)


def test_edge_wrong_direction():
    with pytest.raises(MeasureError, match="rises through .* where it should fall"):
        edges.edge(TIME, TRIANGLE, 1.5, FALLING, 0.0, 4e-9, "v")


def test_edge_missing():
    with pytest.raises(MeasureError, match="does not cross"):
        edges.edge(TIME, TRIANGLE, 1.5, RISING, 1.6e-9, 2.4e-9, "v")


def test_integral_and_average():
    assert edges.integral(TIME, TRIANGLE, 0.0, 4e-9) == pytest.approx(4e-9)
    # 0.5 to 1.5 ns: the ramp from 0.5 to 1.5 V
    assert edges.integral(TIME, TRIANGLE, 0.5e-9, 1.5e-9) == pytest.approx(1e-9)
    assert edges.average(TIME, TRIANGLE, 1e-9, 3e-9) == pytest.approx(1.5)
    assert edges.integral(TIME, -TRIANGLE, 0.0, 4e-9) == pytest.approx(-4e-9)


def test_window_extremes_interpolate():
    assert edges.highest(TIME, TRIANGLE, 0.25e-9, 1.75e-9) == pytest.approx(1.75)
    assert edges.lowest(TIME, TRIANGLE, 0.25e-9, 1.75e-9) == pytest.approx(0.25)
    assert edges.lowest(TIME, TRIANGLE, 1.5e-9, 3.25e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 5e-9)])
def test_window_outside_data(start, stop):
    with pytest.raises(MeasureError, match="outside the data"):
        edges.integral(TIME, TRIANGLE, start, stop)


def test_empty_average():
    with pytest.raises(MeasureError, match="empty window"):
        edges.average(TIME, TRIANGLE, 2e-9, 2e-9)


# START STATE
STEADY = np.linspace(0, 3e-9, 301)


def test_start_state_settled():
    node = np.where(STEADY < 1.3e-9, 0.0, 3.3)
    edges.start_state(STEADY, {"x": (node, 3.3, 3.3)}, 2e-9)


@pytest.mark.parametrize("values, message", [
    (np.where(STEADY < 1.5e-9, 0.0, 3.3), "x is at 0 V at 1.4000 ns, before the first stimulus at 2.0000 ns"),
    (3.3 * np.clip(STEADY / 2e-9, 0, 1), "x is at 2.31 V at 1.4000 ns"),
])
def test_start_state_unsettled(values, message):
    with pytest.raises(MeasureError, match=message):
        edges.start_state(STEADY, {"x": (values, 3.3, 3.3)}, 2e-9)


def test_start_state_too_early():
    with pytest.raises(MeasureError, match="leaves no 0.5 ns"):
        edges.start_state(STEADY, {"x": (np.full(STEADY.size, 3.3), 3.3, 3.3)}, 0.5e-9)
