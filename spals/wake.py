import re
import sys
from pathlib import Path

import numpy as np

from spals import edges
from spals.data import MeasureError, read, supply
from spals.report import parser, run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells/spals_testctl_netlist.sp"
LOGIC = "xdut.xtestctl"

COLUMNS = {
    "test_en": "v(test_en)",
    "ref_clk": "v(ref_clk)",
    "vddl": "v(vddl)",
    "logic_en": "v(xdut.logic_en)",
    "rail": "v(xdut.vddl_logic)",
    "loop_clk": "v(xdut.loop_clk)",
}
OUTPUTS = [f"v(c{bit})" for bit in range(10)] + ["v(done)"]

# REGISTERS OF THE RTL
# Just before the REF_CLK edge that opens the window, the RTL holds the enable
# synchroniser at 1 and phase at 1; every other flop is still at its clear.
REGISTERS = re.compile(r"carry|count_high_[0-5]_|count_low_[0-3]_|done|phase_[0-3]_|window"
                       r"|(?:enable|window)_synchroniser_(?:first_stage|synchronised)")
HIGH_AT_OPENING = {"enable_synchroniser_first_stage", "enable_synchroniser_synchronised", "phase_0_"}
OPENING_EDGE = 4  # REF_CLK edges after the clear: enable twice, phase 0 to 1, then the window
FLOP_CELL = re.compile(r"sg13g2_dfrbpq_\d+")
SEQUENTIAL_CELL = re.compile(r"sg13g2_(?:df|dl|sdf|sdl)\w*")
INSTANCE = re.compile(r"x(?P<register>.+?)__DFF\w*")

# LEVELS, AS SHARES OF VDDL
CLEARED = 0.1
SETTLED = 0.99
BEFORE_EDGE = 1e-9


def flops(text):
    """(register, Q net) of every flop of the logic's netlist."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or line.startswith("+"):
            continue
        cell = fields[-1]
        if not SEQUENTIAL_CELL.fullmatch(cell):
            continue
        if not FLOP_CELL.fullmatch(cell):
            raise MeasureError(f"{fields[0]} is a {cell}; only sg13g2_dfrbpq flops can be judged")
        name = INSTANCE.fullmatch(fields[0])
        if not name or not REGISTERS.fullmatch(name.group("register")):
            raise MeasureError(f"{fields[0]} is no register of the RTL")
        found.append((name.group("register"), fields[1]))
    if not found:
        raise MeasureError("no flops in the logic's netlist")
    registers = [register for register, _ in found]
    if len(set(registers)) != len(registers):
        raise MeasureError("two flops hold the same register")
    if "window" not in registers:
        raise MeasureError("no window flop in the logic's netlist")
    return found


def column(net):
    return f"v({LOGIC}.{net})"


def rising(time, values, level, start, name):
    times, directions = edges.crossings(time, values, level)
    later = times[(directions == edges.RISING) & (times > start)]
    if not later.size:
        raise MeasureError(f"{name} never rises through {level:.4g} V after {start * 1e9:.4f} ns")
    return float(later[0])


def measure(path, arguments, report):
    registers = flops(Path(arguments.netlist).read_text())
    columns = read(path, [*COLUMNS.values(), *OUTPUTS, *(column(net) for _, net in registers)])
    time = columns["time"]
    vddl = supply(columns[COLUMNS["vddl"]], "VDDL")
    half = vddl / 2
    level = {register: columns[column(net)] for register, net in registers}

    enable = rising(time, columns[COLUMNS["test_en"]], half, time[0], "TEST_EN")

    # PRESET
    # Under uic the first time point already shows each preset node sharing its
    # charge with the dead rail, so judge the preset when TEST_EN rises: every
    # flop still above the rail, leaning toward 1
    rail = edges.value_at(time, columns[COLUMNS["rail"]], enable)
    for register, values in level.items():
        value = edges.value_at(time, values, enable)
        if value <= rail:
            raise MeasureError(f"{register} is at {value:.4g} V when TEST_EN rises at {enable * 1e9:.4f} ns, not above "
                               f"the rail's {rail:.4g} V, so not preset to 1")

    # start state: VDDL up from its ramp and the logic still off when TEST_EN rises
    supplied = edges.value_at(time, columns[COLUMNS["vddl"]], enable)
    if abs(supplied - vddl) > edges.START_BAND * vddl:
        raise MeasureError(f"VDDL is at {supplied:.4g} V when TEST_EN rises at {enable * 1e9:.4f} ns")
    early = edges.value_at(time, columns[COLUMNS["logic_en"]], enable)
    if early > CLEARED * vddl:
        raise MeasureError(f"LOGIC_EN is at {early:.4g} V when TEST_EN rises at {enable * 1e9:.4f} ns")
    released = rising(time, columns[COLUMNS["logic_en"]], half, enable, "LOGIC_EN")
    opened = rising(time, level["window"], half, released, "the window")
    clock, directions = edges.crossings(time, columns[COLUMNS["ref_clk"]], half)
    clock = clock[(directions == edges.RISING) & (clock > released) & (clock < opened)]
    if clock.size != OPENING_EDGE:
        raise MeasureError(f"the window opens after REF_CLK edge {clock.size} of the enable, "
                           f"where the RTL opens it on edge {OPENING_EDGE}")
    sample = clock[-1] - BEFORE_EDGE

    def not_cleared():
        wrong = []
        for register, values in level.items():
            value = edges.value_at(time, values, sample)
            if register in HIGH_AT_OPENING:
                if value < (1 - CLEARED) * vddl:
                    raise MeasureError(f"{register} at {value:.4g} V when the window opens, where the RTL holds 1")
            elif value > CLEARED * vddl:
                wrong.append(register)
        if wrong:
            print(f"spals.wake: not cleared: {' '.join(wrong)}", file=sys.stderr)
        return len(wrong)

    report.figure("flops_not_cleared", not_cleared)
    report.figure("flops", lambda: len(level))
    report.figure("preset_at_enable_pct",
                  lambda: 100 * min(edges.value_at(time, values, enable) for values in level.values()) / vddl)
    report.figure("enable_delay_ns", lambda: 1e9 * (released - enable))
    report.figure("rail_settle_ns",
                  lambda: 1e9 * (rising(time, columns[COLUMNS["rail"]], SETTLED * vddl, enable, "VDDL_LOGIC") - enable))
    report.figure("rail_at_enable_pct",
                  lambda: 100 * edges.value_at(time, columns[COLUMNS["rail"]], released) / vddl)

    def early_clock():
        times, directions = edges.crossings(time, columns[COLUMNS["loop_clk"]], half)
        return int(np.count_nonzero((directions == edges.RISING) & (times < released)))

    report.figure("loop_clock_early", early_clock)
    # from TEST_EN on: the pins' glitch while VDDL ramps is the power-up's
    report.figure("outputs_peak_pct",
                  lambda: 100 * max(edges.highest(time, columns[name], enable, sample) for name in OUTPUTS) / vddl)


def main(argv=None):
    command = parser("spals.wake", "Flops of the test logic not cleared when its window opens, after its rail wakes.",
                     "wake.dat")
    command.add_argument("--netlist", default=NETLIST, help="the logic as kit cells (default the committed one)")
    return run("spals.wake", command.parse_args(argv), measure)


if __name__ == "__main__":
    sys.exit(main())
