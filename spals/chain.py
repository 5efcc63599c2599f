import sys

import numpy as np

from spals import edges
from spals.data import MeasureError, read, supply
from spals.edges import FALLING, RISING
from spals.report import parser, run

COLUMNS = {
    "in": "v(in)",
    "sel": "sel",
    "a": "a",
    "ab": "ab",
    "x": "x",
    "xb": "xb",
    "ng": "ng",
    "pg": "pg",
    "x1": "x1",
    "xb2": "xb2",
    "ng_off": "ng_off",
    "pg_off": "pg_off",
    "out": "v(out)",
    "vddl": "v(vddl)",
    "vddh": "v(vddh)",
    "vddl_current": "i(vvddl)",
    "vddh_current": "i(vvddh)",
    "n_current": "i_n",  # into the output NMOS drain
    "p_current": "i_p",  # out of the output PMOS drain
}

# OUT direction: (rising input node, falling input node, rising latch node, falling latch node, turn-on gate)
PATHS = {
    RISING: ("a", "ab", "xb", "x", "pg"),
    FALLING: ("ab", "a", "x", "xb", "ng"),
}

# OUT direction: (turn-off copy of the leaving gate, turn-on input of the arriving gate, their direction)
LEADS = {
    RISING: ("ng_off", "xb2", RISING),
    FALLING: ("pg_off", "x1", FALLING),
}


class Chain:
    def __init__(self, columns, skip):
        self.time = columns["time"]
        self.waves = {key: columns[name] for key, name in COLUMNS.items()}
        self.vddl = supply(self.waves["vddl"], "VDDL")
        self.vddh = supply(self.waves["vddh"], "VDDH")

        stimulus = edges.Stimulus(self.time, self.waves["in"], self.vddl / 2, skip, "IN")
        self.input_times = stimulus.times
        self.input_directions = stimulus.directions
        self.skip = skip
        self.measured = stimulus.measured
        self.period = stimulus.period

    def start_state(self):
        levels = edges.resting_levels(self.vddl, self.vddh, low=True)
        if self.input_directions[0] != RISING:
            raise MeasureError("IN does not rest low before its first edge")
        edges.start_state(self.time, {COLUMNS[key]: (self.waves[key], level, scale)
                                      for key, (level, scale) in levels.items()}, self.input_times[0])

    # edge helpers
    def crossing(self, key, level, direction, k):
        start, stop = self.input_times[k], self.input_times[k + 1]
        name = f"{COLUMNS[key]} after the IN edge at {start * 1e9:.4f} ns"
        return edges.edge(self.time, self.waves[key], level, direction, start, stop, name)

    def output_crossing(self, k, fraction=0.5):
        return self.crossing("out", fraction * self.vddh, self.input_directions[k], k)

    def edges_of(self, direction):
        found = [k for k in self.measured if self.input_directions[k] == direction]
        if not found:
            raise MeasureError(f"no measured {edges.NAMES[direction]} edge")
        return found

    def worst_edge(self, figure, pick, direction=None):
        chosen = self.measured if direction is None else self.edges_of(direction)
        return pick(figure(k) for k in chosen)

    # output timing
    def delays(self, direction=None):
        chosen = self.measured if direction is None else self.edges_of(direction)
        return [self.output_crossing(k) - self.input_times[k] for k in chosen]

    def duty(self):
        cycles = []
        for k in self.edges_of(RISING):
            if k + 1 not in self.measured:
                continue
            high = self.output_crossing(k + 1) - self.output_crossing(k)
            cycles.append(100 * high / (self.input_times[k + 2] - self.input_times[k]))
        if not cycles:
            raise MeasureError("no complete measured IN cycle")
        return max(cycles, key=lambda value: abs(value - 50))

    def transition(self, direction):
        first, last = (0.1, 0.9) if direction == RISING else (0.9, 0.1)
        return max(self.output_crossing(k, last) - self.output_crossing(k, first) for k in self.edges_of(direction))

    def swing(self):
        worst = 0.0
        for k in self.measured:
            at = self.input_times[k + 1] - 0.02 * self.period
            rail = edges.value_at(self.time, self.waves["vddh"], at) if self.input_directions[k] == RISING else 0.0
            worst = max(worst, abs(edges.value_at(self.time, self.waves["out"], at) - rail))
        return 100 * (1 - worst / self.vddh)

    def power(self):
        periods = len(self.measured) // 2
        if periods < 1:
            raise MeasureError("measured edges span no whole IN period")
        start = self.input_times[self.skip]
        stop = self.input_times[self.skip + 2 * periods]
        waves = self.waves
        power = -(waves["vddl"] * waves["vddl_current"] + waves["vddh"] * waves["vddh_current"])
        average = edges.average(self.time, power, start, stop)
        if average <= 0:
            raise MeasureError(f"the supplies take in {-average * 1e3:.4g} mW; "
                               f"{COLUMNS['vddl_current']} and {COLUMNS['vddh_current']} must be negative while delivering")
        return average

    # segments
    def segments(self, k):
        direction = self.input_directions[k]
        rising_input, falling_input, rising_latch, falling_latch, gate = PATHS[direction]
        t_in = self.input_times[k]
        t_rising_input = self.crossing(rising_input, self.vddl / 2, RISING, k)
        t_falling_input = self.crossing(falling_input, self.vddl / 2, FALLING, k)
        t_latch = self.crossing(rising_latch, self.vddh / 2, RISING, k)
        self.crossing(falling_latch, self.vddh / 2, FALLING, k)
        t_gate = self.crossing(gate, self.vddh / 2, -direction, k)
        t_out = self.output_crossing(k)
        t_input = max(t_rising_input, t_falling_input)
        return {
            "input": t_input - t_in,
            "shifter": t_latch - t_input,
            "predriver": t_gate - t_latch,
            "output": t_out - t_gate,
            "skew": abs(t_rising_input - t_falling_input),
        }

    def segment(self, name):
        return max(self.segments(k)[name] for k in self.measured)

    # input sag
    def settled_extreme(self, key, direction, k):
        # Search from the first turn after the 98% point. The 98% point itself would
        # put a floor of 2% of VDDL under every sag.
        level = 0.98 * self.vddl if direction == RISING else 0.02 * self.vddl
        settled = self.crossing(key, level, direction, k)
        samples = direction * edges.window(self.time, self.waves[key], settled, self.input_times[k + 1])[1]
        turns = np.flatnonzero(np.diff(samples) < 0)
        first = turns[0] if turns.size else len(samples) - 1
        return direction * float(samples[first:].min())

    def sag(self, k):
        rising_input, falling_input = PATHS[self.input_directions[k]][:2]
        rising_sag = self.vddl - self.settled_extreme(rising_input, RISING, k)
        falling_sag = self.settled_extreme(falling_input, FALLING, k)
        return max(rising_sag, falling_sag)

    # latch
    def settle(self, k):
        # from 50% to the last rise through 90% of VDDH, which the node must hold until the next IN edge
        key = PATHS[self.input_directions[k]][2]
        start, stop = self.input_times[k], self.input_times[k + 1]
        half = self.crossing(key, 0.5 * self.vddh, RISING, k)
        level = 0.9 * self.vddh
        if edges.value_at(self.time, self.waves[key], stop) < level:
            raise MeasureError(f"{COLUMNS[key]} after the IN edge at {start * 1e9:.4f} ns is below 90% of VDDH "
                               f"({level:.4g} V) at the next IN edge")
        times, directions = edges.crossings(self.time, self.waves[key], level)
        rises = times[(directions == RISING) & (times >= half) & (times < stop)]
        if not rises.size:
            raise MeasureError(f"{COLUMNS[key]} after the IN edge at {start * 1e9:.4f} ns does not rise through "
                               f"{level:.4g} V after its 50% point")
        return float(rises[-1]) - half

    # turn-off copies against the turn-on inputs
    def lead(self, k):
        copy, turn_on, direction = LEADS[self.input_directions[k]]
        return self.crossing(turn_on, self.vddh / 2, direction, k) - self.crossing(copy, self.vddh / 2, direction, k)

    # output pair
    def dead_time(self, k):
        low, high = 0.1 * self.vddh, 0.9 * self.vddh
        if self.input_directions[k] == RISING:
            return self.crossing("pg", high, FALLING, k) - self.crossing("ng", low, FALLING, k)
        return self.crossing("ng", low, RISING, k) - self.crossing("pg", high, RISING, k)

    def crowbar(self, k, load):
        start, stop = self.input_times[k], self.input_times[k + 1]
        leaving, arriving = ("n_current", "p_current") if self.input_directions[k] == RISING else ("p_current", "n_current")

        # check that the arriving device carries the load charge, to catch a current saved with the wrong sign or device
        delivered = edges.integral(self.time, self.waves[arriving], start, stop)
        if delivered < 0.5 * load * self.vddh:
            raise MeasureError(f"{COLUMNS[arriving]} carries {delivered * 1e12:.4g} pC after the IN edge at {start * 1e9:.4f} ns, "
                               f"under half of the load's {load * self.vddh * 1e12:.4g} pC")

        charge = edges.integral(self.time, self.waves[leaving], start, stop)
        return 100 * charge / (load * self.vddh)

    def shoot(self, k, load):
        # charge common to both devices: the overlap of their currents, never negative
        common = np.clip(np.minimum(self.waves["n_current"], self.waves["p_current"]), 0, None)
        return 100 * edges.integral(self.time, common, self.input_times[k], self.input_times[k + 1]) / (load * self.vddh)


def measure(path, arguments, report):
    chain = Chain(read(path, list(COLUMNS.values())), arguments.skip)
    chain.start_state()
    report.figure("tpd_ns", lambda: 1e9 * max(chain.delays()))
    report.figure("tplh_ns", lambda: 1e9 * float(np.mean(chain.delays(RISING))))
    report.figure("tphl_ns", lambda: 1e9 * float(np.mean(chain.delays(FALLING))))
    report.figure("duty_pct", chain.duty)
    report.figure("trise_ns", lambda: 1e9 * chain.transition(RISING))
    report.figure("tfall_ns", lambda: 1e9 * chain.transition(FALLING))
    report.figure("swing_pct", chain.swing)
    report.figure("power_mw", lambda: 1e3 * chain.power())
    for name in ("input", "shifter", "predriver", "output"):
        report.figure(f"{name}_ns", lambda name=name: 1e9 * chain.segment(name))
    report.figure("skew_ps", lambda: 1e12 * chain.segment("skew"))
    report.figure("sag_mv", lambda: 1e3 * max(chain.sag(k) for k in chain.measured))
    report.figure("dead_time_ps", lambda: 1e12 * chain.worst_edge(chain.dead_time, min))
    report.figure("dead_rise_ps", lambda: 1e12 * chain.worst_edge(chain.dead_time, min, RISING))
    report.figure("dead_fall_ps", lambda: 1e12 * chain.worst_edge(chain.dead_time, min, FALLING))

    def crowbar(k):
        return chain.crowbar(k, arguments.cload)

    report.figure("crowbar_pct", lambda: chain.worst_edge(crowbar, max))
    report.figure("crowbar_rise_pct", lambda: chain.worst_edge(crowbar, max, RISING))
    report.figure("crowbar_fall_pct", lambda: chain.worst_edge(crowbar, max, FALLING))

    def shoot(k):
        return chain.shoot(k, arguments.cload)

    report.figure("shoot_pct", lambda: chain.worst_edge(shoot, max))
    report.figure("shoot_rise_pct", lambda: chain.worst_edge(shoot, max, RISING))
    report.figure("shoot_fall_pct", lambda: chain.worst_edge(shoot, max, FALLING))
    report.figure("settle_ns", lambda: 1e9 * chain.worst_edge(chain.settle, max))
    report.figure("lead_pg_ps", lambda: 1e12 * chain.worst_edge(chain.lead, min, FALLING))
    report.figure("lead_ng_ps", lambda: 1e12 * chain.worst_edge(chain.lead, min, RISING))


def main(argv=None):
    command = parser("spals.chain", "Delay, edges, swing, power, segment, dead-time, shoot-through and latch figures "
                     "of the chain bench.", "chain.dat")
    command.add_argument("--skip", type=int, default=2, help="IN edges left out at the start (default 2)")
    command.add_argument("--cload", type=float, default=2e-12, help="load capacitance in F (default 2e-12)")
    arguments = command.parse_args(argv)
    if arguments.skip < 0 or arguments.cload <= 0:
        command.error("--skip must be 0 or more and --cload positive")
    return run("spals.chain", arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
