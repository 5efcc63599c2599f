import sys

from spals.data import MeasureError, read
from spals.edges import RISING, crossings
from spals.pulses import gate_figures, load, settled
from spals.report import parser, run


def measure(path, arguments, report):
    time, waves, vddl, vddh = load(path)
    times, directions = crossings(time, read(path, ["v(test_en)"])["v(test_en)"], vddl / 2)
    if not times.size or directions[0] != RISING:
        raise MeasureError("TEST_EN does not rise from low")
    time, waves = settled(time, waves, vddl, vddh, times[0], True)
    if waves["out"].max() < 0.9 * vddh:
        raise MeasureError("OUT never rises, so the ring never ran")
    gate_figures(report, time, waves, vddh)


def main(argv=None):
    command = parser("spals.exits", "Output gates while TEST_EN falls at phases through the ring period.", "exits.dat")
    return run("spals.exits", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
