import sys

from spals.data import MeasureError
from spals.pulses import gate_figures, load
from spals.report import parser, run


def measure(path, arguments, report):
    time, waves, vddl, vddh = load(path)
    if waves["out"].max() < 0.9 * vddh:
        raise MeasureError("OUT never rises, so the ring never ran")
    gate_figures(report, time, waves, vddh)


def main(argv=None):
    command = parser("spals.exits", "Output gates while TEST_EN falls at phases through the ring period.", "exits.dat")
    return run("spals.exits", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
