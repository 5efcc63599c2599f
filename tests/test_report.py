import io
import math
import subprocess
import sys
from pathlib import Path

import pytest

from spals.data import MeasureError
from spals.report import Report, parser, run

ROOT = Path(__file__).resolve().parents[1]


def failing():
    raise MeasureError("no edge")


def test_figures_and_failures():
    output = io.StringIO()
    report = Report(output)
    assert report.figure("delay_ns", lambda: 1.234567891) == pytest.approx(1.234567891)
    assert report.figure("count", lambda: 321) == 321
    assert report.figure("lost_ns", failing) is None
    assert report.figure("nan_ns", lambda: math.nan) is None
    assert report.figure("infinite_ns", lambda: -math.inf) is None
    assert output.getvalue().splitlines() == ["delay_ns = 1.23457", "count = 321"]
    assert [failure.split(":")[0] for failure in report.failures] == ["lost_ns", "nan_ns", "infinite_ns"]


def test_run_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    command = parser("spals.example", "example", "example.dat")

    def good(path, arguments, report):
        report.figure("value", lambda: 1.0)

    def bad(path, arguments, report):
        report.figure("value", lambda: 1.0)
        raise MeasureError(f"{path.name} is short")

    assert run("spals.example", command.parse_args([str(tmp_path)]), good) == 0
    assert run("spals.example", command.parse_args([str(tmp_path)]), bad) == 1
    assert "spals.example: error: example.dat is short" in capsys.readouterr().err
    assert run("spals.example", command.parse_args([]), good) == 2


def test_run_keeps_the_figures_it_could_form(tmp_path, capsys):
    command = parser("spals.example", "example", "example.dat")

    def missing():
        raise MeasureError("no edge")

    def partial(path, arguments, report):
        report.figure("value", lambda: 1.0)
        report.figure("edge", missing)

    def empty(path, arguments, report):
        report.figure("edge", missing)

    assert run("spals.example", command.parse_args([str(tmp_path)]), partial) == 0
    captured = capsys.readouterr()
    assert captured.out == "value = 1\n" and "edge: no edge" in captured.err
    assert run("spals.example", command.parse_args([str(tmp_path)]), empty) == 1


def test_run_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []
    command = parser("spals.example", "example", "example.dat")

    def measure(path, arguments, report):
        seen.append(path)
        report.figure("value", lambda: 1.0)

    assert run("spals.example", command.parse_args([]), measure) == 0
    assert seen == [tmp_path / "example.dat"]


@pytest.mark.parametrize("module", ["chain", "idle", "powerup", "testmode"])
def test_command_fails_without_data(tmp_path, module):
    result = subprocess.run([sys.executable, "-m", f"spals.{module}", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no such file" in result.stderr
