import re
import shutil
import subprocess

import pytest

from spals import reset
from spals.data import MeasureError


def test_counter_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "spals_testctl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "spals_testctl_tb", "-o", str(image),
                    *map(str, reset.RTL), str(reset.ROOT / "rtl/tb/spals_testctl_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, check=True)
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    assert figures == {"failures": "0", "unknown_outputs": "0"}, result.stdout


def test_reset_test_passes_the_rtl(tmp_path):
    problems = []
    assert reset.unknown_outputs(reset.RTL, tmp_path, problems) == 0
    assert problems == []


def test_reset_test_catches_a_flop_without_clear(tmp_path):
    broken = tmp_path / "spals_testctl.sv"
    text = (reset.ROOT / "rtl/spals_testctl.sv").read_text()
    assert "done   <= 1'b0;" in text
    broken.write_text(text.replace("done   <= 1'b0;", "", 1))
    problems = []
    assert reset.unknown_outputs([reset.RTL[0], broken], tmp_path, problems) > 0
    assert problems


def test_reset_figure_must_be_printed_once():
    assert reset.parse("stopped: count 0 done 0\nunknown_outputs = 2\n") == 2
    for text in ("", "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs = x\n"):
        with pytest.raises(MeasureError):
            reset.parse(text)


def test_reset_test_fails_on_a_missing_source(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        reset.unknown_outputs([tmp_path / "missing.sv"], tmp_path, [])
