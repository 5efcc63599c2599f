from pathlib import Path

import numpy as np
import pytest

from spals.data import MeasureError, read, supply, write

CASE = Path(__file__).parent / "cases" / "ngspice_wrdata.dat"


def header_and_rows(path, header, rows):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


GOOD_ROWS = [" 0.0e+00  1.0e+00", " 1.0e-09  2.0e+00", " 2.0e-09  3.0e+00"]


# NGSPICE FORMAT
def test_reads_ngspice_file():
    columns = read(CASE, ["v(in)", "v(out)", "i(vvddl)", "i(vvddh)", "v(xdut.x1.n)", "i_n"])
    assert len(columns["time"]) == 65
    assert columns["time"][-1] == pytest.approx(600e-12)
    assert columns["v(in)"][-1] == pytest.approx(1.2)
    assert columns["v(out)"][-1] == pytest.approx(0.35402167)
    assert columns["i(vvddl)"][0] == pytest.approx(-6e-4)
    assert columns["i(vvddh)"][0] == pytest.approx(-3.3e-3)
    assert columns["v(xdut.x1.n)"][-1] == pytest.approx(0.8)


def test_branch_name_and_case_match():
    columns = read(CASE, ["vvddl#branch", "V(out)"])
    assert columns["vvddl#branch"][0] == pytest.approx(-6e-4)
    assert columns["V(out)"][-1] == pytest.approx(0.35402167)


def test_round_trip_with_long_names(tmp_path):
    names = {"time": [0.0, 1e-9, 2e-9], "v(xdut.xcore.xb)": [0.0, 1.5, 3.3], "v(xdut.xcore.x1)": [3.3, 1.0, -0.25]}
    write(tmp_path / "long.dat", names)
    columns = read(tmp_path / "long.dat", ["v(xdut.xcore.xb)", "v(xdut.xcore.x1)"])
    assert list(columns["v(xdut.xcore.xb)"]) == [0.0, 1.5, 3.3]
    assert list(columns["v(xdut.xcore.x1)"]) == [3.3, 1.0, -0.25]
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]


# BROKEN FILES
def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "none.dat", [])


def test_empty_file(tmp_path):
    (tmp_path / "empty.dat").write_text("\n\n")
    with pytest.raises(MeasureError, match="empty"):
        read(tmp_path / "empty.dat", [])


def test_missing_column():
    with pytest.raises(MeasureError, match="no column v\\(ng\\)"):
        read(CASE, ["v(in)", "v(ng)"])


def test_ambiguous_column(tmp_path):
    path = header_and_rows(tmp_path / "twice.dat", " time v(out) V(OUT)", [" 0 1 2", " 1e-9 1 2"])
    with pytest.raises(MeasureError, match="2 columns match"):
        read(path, ["v(out)"])


@pytest.mark.parametrize("header, rows, message", [
    (" v(in) time", GOOD_ROWS, "not time"),
    (" 0.0e+00  1.0e+00", GOOD_ROWS, "not time"),
    (" time v(in) time v(out)", [" 0 1 0 2", " 1e-9 1 1e-9 2"], "wr_singlescale"),
    (" time v(in)", GOOD_ROWS[:1], "too short"),
    (" time v(in)", [*GOOD_ROWS[:2], " 2.0e-09"], "1 fields"),
    (" time v(in)", [*GOOD_ROWS[:2], " 2.0e-09  1.0e+00  5.0e+00"], "3 fields"),
    (" time v(in)", [*GOOD_ROWS[:2], " 2.0e-09  1.0e+0x"], "non-numeric value '1.0e\\+0x'"),
    (" time v(in)", [*GOOD_ROWS[:2], " 2.0e-09  nan"], "v\\(in\\) is nan"),
    (" time v(in)", [*GOOD_ROWS[:2], " 2.0e-09  -inf"], "v\\(in\\) is -inf"),
    (" time v(in)", [GOOD_ROWS[0], GOOD_ROWS[2], GOOD_ROWS[1]], "does not increase"),
])
def test_garbled_file(tmp_path, header, rows, message):
    path = header_and_rows(tmp_path / "garbled.dat", header, rows)
    with pytest.raises(MeasureError, match=message):
        read(path, ["v(in)"])


def test_repeated_time_keeps_later_sample(tmp_path):
    path = header_and_rows(tmp_path / "repeated.dat", " time v(in)",
                           [" 0.0e+00  0.0e+00", " 1.0e-09  0.0e+00", " 1.0e-09  1.0e+00", " 2.0e-09  1.0e+00"])
    columns = read(path, ["v(in)"])
    assert list(columns["time"]) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(in)"]) == [0.0, 1.0, 1.0]


def test_decreasing_time_names_its_line(tmp_path):
    path = header_and_rows(tmp_path / "decreasing.dat", " time v(in)",
                           [" 0.0e+00  0.0e+00", " 1.0e-09  0.0e+00", " 1.0e-09  1.0e+00", " 0.5e-09  1.0e+00"])
    with pytest.raises(MeasureError, match=":5: time 5.0+e-10 does not increase"):
        read(path, ["v(in)"])


def test_garbled_line_number(tmp_path):
    path = header_and_rows(tmp_path / "garbled.dat", " time v(in)", [*GOOD_ROWS, " 3.0e-09  x"])
    with pytest.raises(MeasureError, match=":5: non-numeric"):
        read(path, ["v(in)"])


# SUPPLY LEVEL
def test_supply_is_median():
    assert supply(np.array([0.0, 3.3, 3.3, 3.3, 3.6]), "VDDH") == pytest.approx(3.3)


@pytest.mark.parametrize("level", [0.0, -1.2])
def test_supply_absent(level):
    with pytest.raises(MeasureError, match="VDDL sits at"):
        supply(np.full(5, level), "VDDL")
