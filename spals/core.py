import sys

from spals import edges
from spals.data import MeasureError, read, supply
from spals.edges import RISING
from spals.report import parser, run

# every core output sits low while SEL is high: x1 and ng_off are one inversion
# from x, xb2 and pg_off two from xb, and SEL high pulls xb low
OUTPUTS = ("v(x1)", "v(xb2)", "v(ng_off)", "v(pg_off)")
COLUMNS = ("v(sel)",) + OUTPUTS + ("v(vddl)", "v(vddh)")


class Core:
    def __init__(self, columns, skip):
        self.time = columns["time"]
        self.columns = columns
        self.vddl = supply(columns["v(vddl)"], "VDDL")
        self.vddh = supply(columns["v(vddh)"], "VDDH")
        stimulus = edges.Stimulus(self.time, columns["v(sel)"], self.vddl / 2, skip, "SEL")
        self.select_times = stimulus.times
        self.select_directions = stimulus.directions
        self.measured = stimulus.measured
        self.period = stimulus.period

    def start_state(self):
        # SEL rests low until its first edge, so every output sits high
        if self.select_directions[0] != RISING:
            raise MeasureError("SEL does not rest low before its first edge")
        nodes = {name: (self.columns[name], self.vddh, self.vddh) for name in OUTPUTS}
        nodes["v(vddl)"] = (self.columns["v(vddl)"], self.vddl, self.vddl)
        nodes["v(vddh)"] = (self.columns["v(vddh)"], self.vddh, self.vddh)
        edges.start_state(self.time, nodes, self.select_times[0])

    def deviation(self, k):
        # end of each half-cycle, just before the next SEL edge
        at = self.select_times[k + 1] - 0.02 * self.period
        rail = 0.0 if self.select_directions[k] == RISING else self.vddh
        return max(abs(edges.value_at(self.time, self.columns[name], at) - rail) for name in OUTPUTS)

    def swing(self):
        return 100 * (1 - max(self.deviation(k) for k in self.measured) / self.vddh)

    def delay(self, k):
        start, stop = self.select_times[k], self.select_times[k + 1]
        direction = -self.select_directions[k]
        return max(edges.edge(self.time, self.columns[name], self.vddh / 2, direction, start, stop,
                              f"{name} after the SEL edge at {start * 1e9:.4f} ns") - start
                   for name in OUTPUTS)


def measure(path, arguments, report):
    core = Core(read(path, list(COLUMNS)), arguments.skip)
    core.start_state()
    report.figure("swing_pct", core.swing)
    report.figure("delay_ns", lambda: 1e9 * max(core.delay(k) for k in core.measured))


def main(argv=None):
    command = parser("spals.core", "Swing and delay of the core's outputs, fed from inbuf.", "core.dat")
    command.add_argument("--skip", type=int, default=2, help="SEL edges left out at the start (default 2)")
    arguments = command.parse_args(argv)
    if arguments.skip < 0:
        command.error("--skip must be 0 or more")
    return run("spals.core", arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
