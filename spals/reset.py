import re
import shutil
import subprocess
from pathlib import Path

from spals.data import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl/spals_synchroniser.sv", ROOT / "rtl/spals_testctl.sv"]
BENCH = ROOT / "rtl/tb/spals_testctl_reset_tb.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def parse(text):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the reset test printed unknown_outputs {len(found)} times, not once")
    return int(found[0])


def unknown_outputs(sources, folder, problems):
    """Run the reset test on sources in Icarus; FAIL lines go to problems."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not on the PATH")
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such file")
    image = Path(folder) / "reset_test.vvp"
    # the kit's cell Verilog draws "sorry" notes on its specify blocks, which Icarus ignores
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "spals_testctl_reset_tb", "-o", str(image),
                               str(BENCH), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (Path(folder) / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}")
    problems.extend(line for line in result.stdout.splitlines() if line.startswith("FAIL"))
    return parse(result.stdout)
