import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_counter_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "spals_testctl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image),
                    str(ROOT / "rtl/spals_testctl.sv"), str(ROOT / "rtl/tb/spals_testctl_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, check=True)
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    assert figures == {"failures": "0", "unknown_outputs": "0"}, result.stdout
