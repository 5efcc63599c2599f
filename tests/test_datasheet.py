import shutil
from pathlib import Path

import pytest

from spals import datasheet
from spals.data import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASES / "signoff" / "spals.toml"
RUN = CASES / "signoff_run"
CROSSINGS = CASES / "crossings"
TESTCURRENT = CASES / "testcurrent"


@pytest.fixture
def cases(tmp_path):
    """A copy of the made-up runs that a test may change; the configuration stays the original."""
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def arguments(folder=CASES):
    return [str(folder / "signoff_run"), "--crossings", str(folder / "crossings"),
            "--testcurrent", str(folder / "testcurrent"), "--config", str(CONFIG)]


def cells(text, label, over=None):
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |") and (over is None or over in line)]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def full_table(folder=CASES):
    runs = datasheet.Runs(folder / "signoff_run", folder / "crossings")
    return datasheet.table(runs, CONFIG)


def test_complete_runs_exit_zero(capsys):
    assert datasheet.main(arguments()) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert "| ff_cold | 1.946 | 411 | -0.193 | 2.4 |" in captured.out
    assert "| ff_cold | 1.951 | 0.803 | 9.874 | 36.61 | 0.577 |" in captured.out


def test_corners_and_crossings():
    text, missing = full_table()
    assert missing == []
    row = cells(text, "Propagation delay, IN to OUT into 2 pF")
    assert row[1:6] == ["0.770 (ff_cold)", "1.107", "1.750 (ss_hot)", "ns", "5 corners, 3 crossings"]
    assert row[6] == "at most 2; at most 1.2 at tt (stretch)"
    assert row[7] == "extracted core"
    assert cells(text, "Dead time at the output gates", "crossings")[1] == "57.77 (ff_cold)"


def test_power_at_the_crossings():
    text, _ = full_table()
    row = cells(text, "Power at 100 MHz into 2 pF")
    assert row[1:7] == ["3.840 (ss_cold)", "4.796", "5.855 (ff_cold)", "mW", "tt, 3 crossings", "at most 7 at tt"]


def test_samples_name_their_sample():
    text, _ = full_table()
    row = cells(text, "Static current, VDDL and VDDH", "samples")
    assert row[1:6] == ["3.588 (ff_hot sample 3)", "3.741", "3.934 (ff_hot sample 2)", "uA", "3 samples at ff_hot"]
    assert cells(text, "Static current, VDDL and VDDH", "ff_hot only")[1:4] == ["3.612 (ff_hot)", "", "3.612 (ff_hot)"]


def test_printed_figure_leaves_samples_out():
    text, _ = full_table()
    row = cells(text, "Narrowest IN pulse passed in full")
    assert row[1:7] == ["0.280 (ff_hot)", "0.350", "0.520 (ss_hot)", "ns", "5 corners", "none, printed by pulses"]


def test_order_does_not_matter(cases):
    table = cases / "signoff_run" / "spec" / "values.csv"
    lines = table.read_text().splitlines()
    table.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    text, _ = full_table(cases)
    assert cells(text, "Propagation delay, IN to OUT into 2 pF")[1:4] == ["0.770 (ff_cold)", "1.107", "1.750 (ss_hot)"]
    assert cells(text, "Model delay error against transistors")[1:4] == ["0.422 (sf_cold)", "1.778", "2.658 (ff_hot)"]


def test_screening_count():
    runs = datasheet.Runs(RUN, CROSSINGS)
    text, limit = datasheet.screening(datasheet.testmode_points(runs))
    # least ratio 2.601 / 1.034 at ff_hot: 800.08 / (2.5155 x 2.0) + 1 = 160.03
    assert "2.515 (ff_hot) to 2.729 (ss_cold) over 8 runs" in text
    assert limit == 161
    assert "does not reject every part at 2.0 ns" in text
    assert "| 10 MHz -100 ppm | 800.08 | 159.03 | 146.60 |" in text


def test_screening_follows_the_fastest_ratio():
    # ratios 2.0 and 4.0: a part at 2.0 ns reads at most 800.08 / 4.0 + 1 = 201.02 counts
    points = [("tt", 2.8, 280, 0.0, 1.4), ("ss_hot", 4.0, 200, 0.0, 1.0)]
    assert datasheet.screening(points)[1] == datasheet.screening(list(reversed(points)))[1] == 202
    with pytest.raises(MeasureError, match="no runs"):
        datasheet.screening([])


def test_schematic_core(cases):
    netlists = cases / "signoff_run" / "netlists"
    (netlists / "spals_core.spice").unlink()
    (netlists / "spals_core.schematic.spice").write_text(".subckt spals_core A AB\n.ends\n")
    text, _ = full_table(cases)
    assert cells(text, "Propagation delay, IN to OUT into 2 pF")[7] == "schematic"


def test_missing_crossing_is_named(cases, capsys):
    shutil.rmtree(cases / "crossings" / "ff_cold")
    assert datasheet.main(arguments(cases)) == 1
    captured = capsys.readouterr()
    assert "missing: crossing ff_cold" in captured.err
    assert "| Propagation delay, IN to OUT into 2 pF | 0.770" not in captured.out
    assert "2 crossings" in captured.out


def test_missing_row_is_named(cases, capsys):
    table = cases / "signoff_run" / "spec" / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("hold_slack,")))
    assert datasheet.main(arguments(cases)) == 1
    assert "missing: hold_slack: not in" in capsys.readouterr().err


def test_row_missing_at_a_crossing_is_named(cases):
    table = cases / "crossings" / "ss_cold" / "spec" / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("power,")))
    _, missing = full_table(cases)
    assert len(missing) == 1 and missing[0].startswith("power: not in crossing ss_cold")


def test_missing_testcurrent_and_pulses_are_named(cases, capsys):
    shutil.rmtree(cases / "testcurrent" / "ff_cold")
    shutil.rmtree(cases / "signoff_run" / "spec" / "pulses")
    assert datasheet.main(arguments(cases)) == 1
    error = capsys.readouterr().err
    assert "missing: testcurrent ff_cold" in error
    assert "missing: min_pulse_ns: no runs of the pulses bench" in error


def test_row_absent_from_the_configuration_is_named(monkeypatch, capsys):
    monkeypatch.setitem(datasheet.PARAMETERS, "made_up_row", "A row that no configuration has")
    assert datasheet.main(arguments()) == 1
    assert "missing: made_up_row: no such row in" in capsys.readouterr().err


@pytest.mark.parametrize("line, message", [
    ("delay,tt,fast,ns,schematic", "not a number"),
    ("delay,tt,nan,ns,schematic", "not finite"),
    ("new_row,tt,1,ns,schematic", "new_row"),
])
def test_bad_values_fail(cases, capsys, line, message):
    table = cases / "signoff_run" / "spec" / "values.csv"
    table.write_text(table.read_text() + line + "\n")
    assert datasheet.main(arguments(cases)) == 1
    assert message in capsys.readouterr().err


def test_sample_at_a_crossing_fails(cases):
    table = cases / "crossings" / "ss_cold" / "spec" / "values.csv"
    table.write_text(table.read_text() + "duty_mismatch,ss_hot temp=-40.0 sample 1,50.1,%,schematic\n")
    runs = datasheet.Runs(cases / "signoff_run", cases / "crossings")
    assert any("a crossing runs no mismatch samples" in item for item in runs.missing)


def test_empty_and_missing_runs_fail(cases, capsys):
    table = cases / "signoff_run" / "spec" / "values.csv"
    table.write_text("row,where,value,unit,netlist\n")
    assert datasheet.main(arguments(cases)) == 1
    assert "no values" in capsys.readouterr().err
    table.unlink()
    assert datasheet.main(arguments(cases)) == 1
    assert "values.csv: no such file" in capsys.readouterr().err


def test_no_core_netlist_fails(cases):
    (cases / "signoff_run" / "netlists" / "spals_core.spice").unlink()
    with pytest.raises(MeasureError, match="source of the figures is unknown"):
        datasheet.Runs(cases / "signoff_run")


def test_testmode_log_without_count_fails(cases):
    log = cases / "signoff_run" / "spec" / "testmode" / "ss_hot" / "post.log"
    log.write_text("loop_period_ns = 4.566\nstart_ns = 1.7\n")
    with pytest.raises(MeasureError, match="no count, count_error"):
        datasheet.testmode_points(datasheet.Runs(cases / "signoff_run", cases / "crossings"))


def test_garbled_printed_figure_fails(cases):
    (cases / "signoff_run" / "spec" / "pulses" / "tt" / "post.log").write_text("min_pulse_ns = wide\n")
    with pytest.raises(MeasureError, match="is not a number"):
        full_table(cases)


def missing_lines(error):
    return [line for line in error.splitlines() if line.startswith("spals.datasheet: missing: ")]


def test_every_missing_input_is_named(tmp_path, capsys):
    nothing = tmp_path / "nothing"
    assert datasheet.main(arguments(nothing)) == 1
    lines = missing_lines(capsys.readouterr().err)
    assert len(lines) == 1 + len(datasheet.CROSSINGS) + len(datasheet.TESTCURRENT_RUNS), lines
    assert any(f"signoff run {nothing / 'signoff_run'}:" in line and "values.csv: no such file" in line
               for line in lines)
    for name in datasheet.CROSSINGS:
        assert any(f"missing: crossing {name}:" in line for line in lines), name
    for name in datasheet.TESTCURRENT_RUNS:
        assert any(f"missing: testcurrent {name}:" in line and "no run of the testcurrent bench" in line
                   for line in lines), name


@pytest.mark.parametrize("removed, named", [
    ("signoff_run/spec/values.csv", "signoff run"),
    *((f"crossings/{name}", f"crossing {name}:") for name in datasheet.CROSSINGS),
    *((f"testcurrent/{name}", f"testcurrent {name}:") for name in datasheet.TESTCURRENT_RUNS),
])
def test_one_missing_input_is_named(cases, capsys, removed, named):
    path = cases / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    assert datasheet.main(arguments(cases)) == 1
    lines = missing_lines(capsys.readouterr().err)
    assert len(lines) == 1 and named in lines[0], lines
