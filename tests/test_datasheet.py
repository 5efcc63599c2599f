from pathlib import Path

import pytest

from spals import datasheet
from spals.data import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "spals.toml"
EXTRACTED = "* spals_core, extracted by Magic\n.subckt spals_core A AB\n.ends\n"


def run_folder(tmp_path, lines, core=EXTRACTED):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    if core is not None:
        (tmp_path / "netlists").mkdir()
        (tmp_path / "netlists" / "spals_core.spice").write_text(core)
    return tmp_path


def cells(text, label):
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


DELAYS = ["delay,ss_hot,1.75,ns,schematic", "delay,tt,1.107,ns,schematic", "delay,ff_hot,1.034,ns,schematic",
          "delay,sf_cold,1.147,ns,schematic", "delay,fs_hot,1.292,ns,schematic", "delay_stretch,tt,1.107,ns,schematic"]


def test_corners_min_typ_max(tmp_path):
    text, missing = datasheet.table(run_folder(tmp_path, DELAYS), CONFIG)
    row = cells(text, "Propagation delay, IN to OUT into 2 pF")
    assert row[1:6] == ["1.034", "1.107", "1.750", "ns", "5 corners"]
    assert row[6] == "at most 2; at most 1.2 at tt (stretch)"
    assert row[7] == "extracted core"
    assert "model_delay" in missing and "delay" not in missing


def test_order_does_not_matter(tmp_path):
    text, _ = datasheet.table(run_folder(tmp_path, list(reversed(DELAYS))), CONFIG)
    assert cells(text, "Propagation delay, IN to OUT into 2 pF")[1:4] == ["1.034", "1.107", "1.750"]


def test_samples_and_single_corner(tmp_path):
    lines = ["duty_mismatch,tt,50.26,%,schematic", "duty_mismatch,tt sample 1,50.1,%,schematic",
             "duty_mismatch,tt sample 2,50.4,%,schematic", "duty_mismatch,tt sample 3,50.3,%,schematic",
             "static_current,ff_hot,2.29,uA,schematic", "count_error,ss_hot,0.777,counts,schematic",
             "count_error,tt,-0.046,counts,schematic"]
    text, _ = datasheet.table(run_folder(tmp_path, lines), CONFIG)
    duty = [line for line in text.splitlines() if "3 samples at tt" in line]
    assert len(duty) == 1 and "| 50.10 | 50.27 | 50.40 |" in duty[0]
    assert cells(text, "Static current, VDDL and VDDH")[1:6] == ["2.290", "", "2.290", "uA", "ff_hot only"]
    count = cells(text, "Count error")
    assert count[1:4] == ["-0.046", "-0.046", "0.777"]
    assert count[7] == "extracted core, RTL in d_cosim"


def test_schematic_core(tmp_path):
    folder = run_folder(tmp_path, DELAYS, core=None)
    (folder / "netlists").mkdir()
    (folder / "netlists" / "spals_core.schematic.spice").write_text(".subckt spals_core A AB\n.ends\n")
    text, _ = datasheet.table(folder, CONFIG)
    assert cells(text, "Propagation delay, IN to OUT into 2 pF")[7] == "schematic"


@pytest.mark.parametrize("lines, core, message", [
    (DELAYS, None, "source of the figures is unknown"),
    (["delay,tt,fast,ns,schematic"], EXTRACTED, "not a number"),
    (["delay,tt,1.1,ns,schematic", "new_row,tt,1,ns,schematic"], EXTRACTED, "new_row"),
    ([], EXTRACTED, "no values"),
])
def test_bad_runs(tmp_path, lines, core, message):
    with pytest.raises(MeasureError, match=message):
        datasheet.table(run_folder(tmp_path, lines, core), CONFIG)


def test_missing_values_fail(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--config", str(CONFIG)]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err


def add_testmode_run(folder, corner, text):
    (folder / "spec" / "testmode" / corner).mkdir(parents=True)
    (folder / "spec" / "testmode" / corner / "post.log").write_text(text)


def test_testmode_table(tmp_path):
    add_testmode_run(tmp_path, "ss_hot", "loop_period_ns = 4.566\nstart_ns = 1.7\ncount = 176\ncount_error = 0.777\n")
    add_testmode_run(tmp_path, "tt", "loop_period_ns = 2.857\nstart_ns = 1.07\ncount = 280\ncount_error = -0.046\n")
    lines = datasheet.testmode_table(tmp_path).splitlines()
    assert lines[2] == "| tt | 2.857 | 280 | -0.046 | 5.1 |"
    assert lines[3] == "| ss_hot | 4.566 | 176 | 0.777 | 13.0 |"


def test_testmode_table_incomplete(tmp_path):
    with pytest.raises(MeasureError, match="no runs"):
        datasheet.testmode_table(tmp_path)
    add_testmode_run(tmp_path, "tt", "loop_period_ns = 2.857\nstart_ns = 1.07\n")
    with pytest.raises(MeasureError, match="no count, count_error"):
        datasheet.testmode_table(tmp_path)
