import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

from spals.data import MeasureError

TYPICAL = "tt"
CORNER_ORDER = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]

# make crossings writes build/crossings/NAME, each a run of the crossing benches at one crossing
CROSSINGS = ("ss_cold", "ff_cold", "ff_hot_low")
CROSSING_BENCHES = ("chain", "testmode", "pulses", "exits", "slow")

# make testcurrent writes build/testcurrent/NAME
TESTCURRENT_RUNS = ("tt", "ff_cold")

# rows of the datasheet, in its order; rows with the same figure and sampling share a line
PARAMETERS = {
    "delay": "Propagation delay, IN to OUT into 2 pF",
    "delay_stretch": None,
    "rise_time": "OUT rise time, 10 to 90%",
    "fall_time": "OUT fall time, 90 to 10%",
    "duty": "Duty cycle at 100 MHz",
    "duty_mismatch": "Duty cycle at 100 MHz",
    "function": "OUT swing at 100 MHz, share of VDDH",
    "function_tt": None,
    "function_mismatch_sf_cold": "OUT swing at 100 MHz, share of VDDH",
    "power": "Power at 100 MHz into 2 pF",
    "static_current": "Static current, VDDL and VDDH",
    "static_current_mismatch": "Static current, VDDL and VDDH",
    "dead_time": "Dead time at the output gates",
    "dead_time_mismatch": "Dead time at the output gates",
    "dead_time_mismatch_sf_cold": "Dead time at the output gates",
    "crowbar": "Crowbar charge per edge, share of 2 pF × VDDH",
    "crowbar_mismatch": "Crowbar charge per edge, share of 2 pF × VDDH",
    "shoot_through": "Shoot-through charge per edge, share of 2 pF × VDDH",
    "shoot_through_mismatch": "Shoot-through charge per edge, share of 2 pF × VDDH",
    "latch_settling": "Rising latch node, 50 to 90% of VDDH",
    "undriven": "Both output devices off after an IN pulse, 0.1 to 2 ns",
    "undriven_mismatch": "Both output devices off after an IN pulse, 0.1 to 2 ns",
    "gate_transit": "Output gate between 10 and 90% of VDDH, one excursion after an IN pulse",
    "gate_transit_mismatch": "Output gate between 10 and 90% of VDDH, one excursion after an IN pulse",
    "pulse_distortion": "Width change of IN pulses from 1 ns",
    "pulse_distortion_mismatch": "Width change of IN pulses from 1 ns",
    "exit_undriven": "Both output devices off after TEST_EN falls",
    "partial_pulses": "IN pulses with OUT stopped between 10 and 90% of its swing",
    "partial_pulses_mismatch": "IN pulses with OUT stopped between 10 and 90% of its swing",
    "out_dwell": "OUT between 10 and 90% of VDDH, one excursion after an IN pulse",
    "out_dwell_mismatch": "OUT between 10 and 90% of VDDH, one excursion after an IN pulse",
    "exit_gate_transit": "Output gate between 10 and 90% of VDDH after TEST_EN falls",
    "exit_out_dwell": "OUT between 10 and 90% of VDDH after TEST_EN falls",
    "one_pulse_swing": "OUT swing for one 2 ns IN pulse, share of VDDH",
    "vth_rise": "IN threshold, rising, share of VDDL",
    "vth_fall": "IN threshold, falling, share of VDDL",
    "hysteresis": "IN hysteresis",
    "hysteresis_one": "IN hysteresis, one slow ramp each way",
    "slow_extra_edges": "Extra OUT edges on slow, noisy and held IN ramps",
    "slow_out_dwell": "OUT between 10 and 90% of VDDH, one excursion on slow IN ramps",
    "powerup_out": "OUT during the VDDH ramp, VDDL at 0, share of VDDH",
    "powerup_gates": "ng and pg after the VDDH ramp, share of VDDH",
    "vddl_loss_out": "OUT after VDDL is lost, share of VDDH",
    "vddl_loss_gates": "ng and pg after VDDL is lost, share of VDDH",
    "loop_start": "Ring start after TEST_EN",
    "count_error": "Count error",
    "wake_clear": "Flops not cleared when the window opens, logic waking from power-down",
    "model_delay": "Model delay error against transistors",
    "duty_200m_model": "Duty cycle at 200 MHz, worst pulse of a PRBS-11 record",
    "model_duty_100m": "Duty cycle at 100 MHz, worst pulse of a PRBS-11 record",
    "model_tpd": "Propagation delay of the model",
    "model_loop_period": "Model ring period against transistors",
    "logic_bench": "Failures of the logic bench",
    "logic_reset": "Outputs unknown after reset",
    "setup_slack": "Setup slack of the routed logic",
    "hold_slack": "Hold slack of the routed logic",
    "route_violations": "Routing violations of the logic",
    "netlist_unknown_outputs": "Outputs unknown after reset, routed netlist",
    "netlist_drift": "Cells differing from the committed netlist",
}

# figures that no row holds, printed beside the rows: bench, figure, label, unit
PRINTED = [("pulses", "min_pulse_ns", "Narrowest IN pulse passed in full", "ns")]

SOURCES = {
    "chain": "{core}",
    "idle": "{core}, logic as the kit's cells from the flow's netlist",
    "powerup": "{core}",
    "pulses": "{core}",
    "pulses_samples": "{core}",
    "exits": "{core}",
    "pulse_one": "{core}",
    "slow": "{core}",
    "slow_one": "{core}",
    "testmode": "{core}, RTL in d_cosim",
    "wake": "logic as the kit's cells from the flow's netlist, power switch as a transistor",
    "model": "model",
    "logic": "RTL in Icarus and in d_cosim around the model",
    "flow": "routed logic",
}


# CONFIGURATION

def load_rows(config):
    config = Path(config)
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        with open(path, "rb") as source:
            table = tomllib.load(source)
        for row in table.get("spec", []):
            rows[row["name"]] = dict(row, project=path == config)
        if "include" in table:
            # each configuration sits in signoff/ of its project, whose root its paths start from
            pending.append(Path(table["include"]) if Path(table["include"]).is_absolute()
                           else path.parent.parent / table["include"])
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        raise MeasureError(f"row {row['name']} has no limit")
    if row.get("corners") and not row.get("samples"):
        text += f" at {', '.join(row['corners'])}"
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("project"):
        text += " (project)"
    return text


# RUNS

def core_netlist(run_folder):
    netlists = Path(run_folder) / "netlists"
    if (netlists / "spals_core.schematic.spice").is_file():
        return "schematic"
    extracted = netlists / "spals_core.spice"
    if extracted.is_file() and "extracted" in extracted.read_text(errors="replace")[:200].lower():
        return "extracted core"
    raise MeasureError(f"{netlists}: no netlist of spals_core, so the source of the figures is unknown")


def load_values(run_folder, crossing=None):
    """Values of each row as (where, value, unit); a crossing's runs are all named by the crossing."""
    table = Path(run_folder) / "spec" / "values.csv"
    if not table.is_file():
        raise MeasureError(f"{table}: no such file")
    values = {}
    with open(table, newline="") as source:
        reader = csv.DictReader(source)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise MeasureError(f"{table}: header {reader.fieldnames}, not row, where, value, unit")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{table}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{table}:{number}: value {line['value']!r} is not finite")
            where = line["where"]
            if crossing is not None:
                if "sample" in where:
                    raise MeasureError(f"{table}:{number}: a crossing runs no mismatch samples, but {where!r} is one")
                where = crossing
            values.setdefault(line["row"], []).append((where, value, line["unit"]))
    if not values:
        raise MeasureError(f"{table}: no values")
    return values


def printed_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{log}: {line.strip()!r} is not a number") from None
    return figures


def point_logs(run_folder, bench):
    """post.log of each run of a deck bench that is no mismatch sample, by its folder's name."""
    logs = [log for log in (Path(run_folder) / "spec" / bench).glob("*/post.log") if "sample" not in log.parent.name]
    order = CORNER_ORDER + sorted(log.parent.name for log in logs)
    return sorted(logs, key=lambda log: order.index(log.parent.name))


def single_log(run_folder, bench):
    """The one post.log of a bench in a run at one condition, such as a crossing."""
    logs = point_logs(run_folder, bench)
    if not logs:
        raise MeasureError(f"{Path(run_folder) / 'spec' / bench}: no run of the {bench} bench")
    if len(logs) != 1:
        raise MeasureError(f"{Path(run_folder) / 'spec' / bench}: {len(logs)} runs of the {bench} bench, not one")
    return logs[0]


def figures_of(log, names):
    figures = printed_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return figures


def load_crossings(crossings_folder, crossings=CROSSINGS):
    """Values of each crossing run, and what each lacks."""
    loaded = {}
    missing = []
    for name in crossings:
        folder = Path(crossings_folder) / name
        try:
            loaded[name] = (folder, load_values(folder, crossing=name))
        except MeasureError as error:
            missing.append(f"crossing {name}: {error}")
    return loaded, missing


class Runs:
    """The sign-off run at the five corners and the crossing runs, with what each lacks."""

    def __init__(self, run_folder, crossings_folder=None, crossings=CROSSINGS):
        self.folder = Path(run_folder)
        self.values = load_values(self.folder)
        self.core = core_netlist(self.folder)
        self.crossings = {}
        self.missing = []
        if crossings_folder is not None:
            self.crossings, self.missing = load_crossings(crossings_folder, crossings)


# ELECTRICAL CHARACTERISTICS

def number(value):
    if value is None:
        return ""
    if value != 0 and abs(value) < 0.01:
        return f"{value:.1e}"
    if abs(value) < 10:
        return f"{value:.3f}"
    return f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"


def extreme(entries, pick):
    where, value, _ = pick(entries, key=lambda entry: entry[1])
    return f"{number(value)} ({where})"


def cover_text(entries, sampled):
    places = list(dict.fromkeys(where.split()[0] if sampled else where for where, _, _ in entries))
    if sampled:
        return f"{len(entries)} samples at {', '.join(sorted(places))}"
    corners = [place for place in places if place in CORNER_ORDER]
    crossings = [place for place in places if place in CROSSINGS]
    others = [place for place in places if place not in CORNER_ORDER and place not in CROSSINGS]
    parts = []
    if len(corners) > 1:
        parts.append(f"{len(corners)} corners")
    elif corners:
        parts.append(f"{corners[0]} only" if not crossings and not others else corners[0])
    if crossings:
        parts.append(f"{len(crossings)} crossing{'s' * (len(crossings) > 1)}")
    parts += others
    return ", ".join(parts)


def summary(entries):
    """Least, typical and greatest value of one row, each with the run that gave it, and what they cover."""
    sampled = [entry for entry in entries if "sample" in entry[0]]
    if sampled:
        entries = sampled
        typical = number(statistics.fmean(value for _, value, _ in entries))
    else:
        at_typical = [value for where, value, _ in entries if where == TYPICAL]
        typical = number(at_typical[0]) if at_typical else ""
    return extreme(entries, min), typical, extreme(entries, max), cover_text(entries, bool(sampled)), bool(sampled)


def table(runs, config):
    """The table of electrical characteristics and the rows, runs or figures that it lacks."""
    rows = load_rows(config)
    lines = ["| Parameter | Min | Typ | Max | Unit | Over | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    missing = list(runs.missing)
    printed = {}
    for name, label in PARAMETERS.items():
        if name not in rows:
            missing.append(f"{name}: no such row in {config}")
            continue
        row = rows[name]
        entries = list(runs.values.get(name, []))
        if not entries:
            missing.append(f"{name}: not in {runs.folder}")
            continue
        bench = row["figure"].split(".")[0]
        if bench in CROSSING_BENCHES and not row.get("samples"):
            for crossing, (folder, values) in runs.crossings.items():
                if name in values:
                    entries += values[name]
                else:
                    missing.append(f"{name}: not in crossing {crossing} ({folder})")
        low, typical, high, cover, sampled = summary(entries)
        key = (row["figure"], cover if sampled else None)
        if key in printed:
            limits = printed[key][6].split("; ")
            if not any(limit_text(row).startswith(f"{limit} at ") for limit in limits):
                printed[key][6] += f"; {limit_text(row)}"
            continue
        if label is None:
            raise MeasureError(f"row {name} has values but no earlier row with its figure and corners")
        if bench not in SOURCES:
            raise MeasureError(f"row {name}: no source known for bench {bench}")
        unit = entries[0][2]
        printed[key] = [label, low, typical, high, unit, cover, limit_text(row), SOURCES[bench].format(core=runs.core)]
    for bench, figure, label, unit in PRINTED:
        logs = point_logs(runs.folder, bench)
        if not logs:
            missing.append(f"{figure}: no runs of the {bench} bench in {runs.folder}")
            continue
        entries = [(log.parent.name, figures_of(log, [figure])[figure], unit) for log in logs]
        low, typical, high, cover, _ = summary(entries)
        printed[(f"{bench}.{figure}", None)] = [label, low, typical, high, unit, cover, f"none, printed by {bench}",
                                                SOURCES[bench].format(core=runs.core)]
    for cells in printed.values():
        lines.append("| " + " | ".join(cells) + " |")
    unknown = sorted(set(runs.values) - set(PARAMETERS))
    if unknown:
        raise MeasureError(f"rows in the run that the datasheet does not place: {', '.join(unknown)}")
    return "\n".join(lines), missing


# TEST MODE

WINDOW_NS = 800.0
REF_PERIOD_NS = 100.0
REF_TOLERANCE = 100e-6
DELAY_LIMIT_NS = 2.0


def testmode_points(runs):
    """(run, loop period, count, count error, propagation delay) at each corner and crossing."""
    names = ("loop_period_ns", "count", "count_error")
    points = []
    logs = point_logs(runs.folder, "testmode")
    if not logs:
        raise MeasureError(f"{runs.folder}: no runs of the testmode bench")
    delays = {where: value for where, value, _ in runs.values.get("delay", [])}
    for log in logs:
        figures = figures_of(log, names)
        if log.parent.name not in delays:
            raise MeasureError(f"{runs.folder}: no delay at {log.parent.name}, beside its testmode run")
        points.append((log.parent.name, *(figures[name] for name in names), delays[log.parent.name]))
    for crossing, (folder, values) in runs.crossings.items():
        figures = figures_of(single_log(folder, "testmode"), names)
        if not values.get("delay"):
            raise MeasureError(f"crossing {crossing}: no delay in {folder}")
        points.append((crossing, *(figures[name] for name in names), values["delay"][0][1]))
    return points


def testmode_table(points):
    """Loop period, count, count error and the loop delay of one count at each run."""
    lines = ["| Run | Loop period (ns) | Count | Count error | One count in loop delay (ps) |",
             "|---|---|---|---|---|"]
    for where, period, count, error, _ in points:
        # count = window / (2 x loop delay), so one count moves the loop delay by delay^2 / (window / 2)
        delay = period / 2
        lines.append(f"| {where} | {period:.3f} | {count:.0f} | {error:.3f} | {1e3 * delay ** 2 / (WINDOW_NS / 2):.1f} |")
    return "\n".join(lines)


def screening(points, limit_ns=DELAY_LIMIT_NS):
    """Count that a part with the delay limit can read at most, from the loop period against the chain's delay.

    Each run gives ratio = loop period / propagation delay. A part at the limit has a loop period of at least
    the least ratio times the limit, and reads at most the longest window over that period plus one count.
    The ratios are the benches' alone (their IN edges, no mismatch), so the count returned is not a screen by itself."""
    if not points:
        raise MeasureError("no runs to relate the loop period to the delay")
    ratios = [(period / delay, where) for where, period, _, _, delay in points]
    least, least_at = min(ratios)
    most, most_at = max(ratios)
    windows = {"-100 ppm": 8 * REF_PERIOD_NS / (1 - REF_TOLERANCE), "nominal": 8 * REF_PERIOD_NS,
               "+100 ppm": 8 * REF_PERIOD_NS / (1 + REF_TOLERANCE)}
    lines = ["| REF_CLK | Window (ns) | Count at 2.0 ns, least ratio | Count at 2.0 ns, greatest ratio |",
             "|---|---|---|---|"]
    for name, window in windows.items():
        lines.append(f"| 10 MHz {name} | {window:.2f} | {window / (least * limit_ns):.2f} | "
                     f"{window / (most * limit_ns):.2f} |")
    highest = max(windows.values()) / (least * limit_ns) + 1
    first_count_above = math.floor(highest) + 1
    text = (f"Loop period against propagation delay: {least:.3f} ({least_at}) to {most:.3f} ({most_at}) "
            f"over {len(points)} runs.\n\n" + "\n".join(lines)
            + f"\n\nAt these ratios a part at {limit_ns:.1f} ns reads at most {highest:.2f} counts with the ±1 count "
              f"error. They come from the benches' IN edges with no mismatch; slower IN edges and mismatch lower the "
              f"ratio, so a screen that passes COUNT of {first_count_above} or more does not reject every part at {limit_ns:.1f} ns. "
              f"No guard band for them is given yet.")
    return text, first_count_above


def testcurrent_table(folder, runs=TESTCURRENT_RUNS):
    """Supply currents in test mode from the testcurrent runs, and what is missing."""
    names = ("loop_period_ns", "vddl_ma", "vddh_ma", "power_mw", "ring_vddl_ma")
    lines = ["| Run | Loop period (ns) | VDDL (mA) | VDDH (mA) | Power (mW) | VDDL before the window (mA) |",
             "|---|---|---|---|---|---|"]
    missing = []
    for name in runs:
        try:
            figures = figures_of(single_log(Path(folder) / name, "testcurrent"), names)
        except MeasureError as error:
            missing.append(f"testcurrent {name}: {error}")
            continue
        lines.append(f"| {name} | {figures['loop_period_ns']:.3f} | {figures['vddl_ma']:.3f} | "
                     f"{figures['vddh_ma']:.3f} | {figures['power_mw']:.2f} | {figures['ring_vddl_ma']:.3f} |")
    return "\n".join(lines), missing


def main(argv=None):
    command = argparse.ArgumentParser(
        prog="python3 -m spals.datasheet",
        description="Tables of the datasheet: electrical characteristics over the corners of a signoff run and the "
                    "crossings, test mode, the count that screens the delay limit, and the test-mode current. "
                    "Exits 1 and names what is missing when a run lacks a row or a figure.")
    command.add_argument("run_folder", help="folder of a signoff run at the five corners (spec/values.csv, netlists/)")
    command.add_argument("--crossings", help="folder of make crossings, one subfolder a crossing")
    command.add_argument("--testcurrent", help="folder of make testcurrent, one subfolder a run")
    command.add_argument("--config", default="signoff/spals.toml")
    arguments = command.parse_args(argv)
    missing = []
    errors = []
    if arguments.crossings is None:
        missing.append("crossings: no folder given")
    # name every missing input before stopping, so one make datasheet-table lists them all
    try:
        runs = Runs(arguments.run_folder, arguments.crossings)
    except MeasureError as error:
        runs = None
        report = Path(arguments.run_folder) / "spec" / "values.csv"
        (errors if report.is_file() else missing).append(f"signoff run {arguments.run_folder}: {error}")
        if arguments.crossings is not None:
            missing += load_crossings(arguments.crossings)[1]
    if runs is not None:
        try:
            text, lacking = table(runs, arguments.config)
            missing += lacking
            print(text)
            points = testmode_points(runs)
            print("\n" + testmode_table(points))
            print("\n" + screening(points)[0])
        except MeasureError as error:
            errors.append(str(error))
    if arguments.testcurrent is None:
        missing.append("testcurrent: no folder given")
    else:
        current, lacking = testcurrent_table(arguments.testcurrent)
        missing += lacking
        if len(lacking) < len(TESTCURRENT_RUNS):
            print("\n" + current)
    for item in errors:
        print(f"spals.datasheet: error: {item}", file=sys.stderr)
    for item in missing:
        print(f"spals.datasheet: missing: {item}", file=sys.stderr)
    return 1 if errors or missing else 0


if __name__ == "__main__":
    sys.exit(main())
