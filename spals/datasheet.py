import argparse
import csv
import statistics
import sys
import tomllib
from pathlib import Path

from spals.data import MeasureError

TYPICAL = "tt"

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
    "dead_time": "Dead time at the output gates",
    "dead_time_mismatch": "Dead time at the output gates",
    "dead_time_mismatch_sf_cold": "Dead time at the output gates",
    "crowbar": "Crowbar charge per edge, share of 2 pF × VDDH",
    "crowbar_mismatch": "Crowbar charge per edge, share of 2 pF × VDDH",
    "shoot_through": "Shoot-through charge per edge, share of 2 pF × VDDH",
    "shoot_through_mismatch": "Shoot-through charge per edge, share of 2 pF × VDDH",
    "latch_settling": "Rising latch node, 50 to 90% of VDDH",
    "powerup_out": "OUT during the VDDH ramp, VDDL at 0, share of VDDH",
    "powerup_gates": "ng and pg after the VDDH ramp, share of VDDH",
    "vddl_loss_out": "OUT after VDDL is lost, share of VDDH",
    "vddl_loss_gates": "ng and pg after VDDL is lost, share of VDDH",
    "loop_start": "Ring start after TEST_EN",
    "count_error": "Count error",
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

SOURCES = {
    "chain": "{core}",
    "idle": "{core}, logic as the kit's cells from the flow's netlist",
    "powerup": "{core}",
    "testmode": "{core}, RTL in d_cosim",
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
            pending.append(Path(table["include"]) if Path(table["include"]).is_absolute()
                           else config.parent.parent / table["include"])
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


# RUN

def core_netlist(run_folder):
    netlists = Path(run_folder) / "netlists"
    if (netlists / "spals_core.schematic.spice").is_file():
        return "schematic"
    extracted = netlists / "spals_core.spice"
    if extracted.is_file() and "extracted" in extracted.read_text(errors="replace")[:200].lower():
        return "extracted core"
    raise MeasureError(f"{netlists}: no netlist of spals_core, so the source of the figures is unknown")


def load_values(run_folder):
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
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise MeasureError(f"{table}: no values")
    return values


def summary(entries):
    """Least, typical and greatest value of one row, with the corners or samples that they cover."""
    sampled = [entry for entry in entries if "sample" in entry[0]]
    if sampled:
        entries = sampled
    numbers = [value for _, value, _ in entries]
    corners = sorted({where.split()[0] for where, _, _ in entries})
    if sampled:
        typical = statistics.fmean(numbers)
        cover = f"{len(sampled)} samples at {', '.join(corners)}"
    else:
        at_typical = [value for where, value, _ in entries if where == TYPICAL]
        typical = at_typical[0] if at_typical else None
        cover = f"{len(corners)} corners" if len(corners) > 1 else f"{corners[0]} only"
    return min(numbers), typical, max(numbers), cover, bool(sampled)


def number(value):
    if value is None:
        return ""
    if value != 0 and abs(value) < 0.01:
        return f"{value:.1e}"
    if abs(value) < 10:
        return f"{value:.3f}"
    return f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"


def table(run_folder, config):
    rows = load_rows(config)
    values = load_values(run_folder)
    core = core_netlist(run_folder)

    lines = ["| Parameter | Min | Typ | Max | Unit | Over | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    printed = {}
    for name, label in PARAMETERS.items():
        if name not in rows:
            raise MeasureError(f"{config}: no row {name}")
        row = rows[name]
        if name not in values:
            missing.append(name)
            continue
        low, typical, high, cover, sampled = summary(values[name])
        key = (row["figure"], cover if sampled else None)
        if key in printed:
            limits = printed[key][6].split("; ")
            if not any(limit_text(row).startswith(f"{limit} at ") for limit in limits):
                printed[key][6] += f"; {limit_text(row)}"
            continue
        if label is None:
            raise MeasureError(f"row {name} has values but no earlier row with its figure and corners")
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise MeasureError(f"row {name}: no source known for bench {bench}")
        unit = values[name][0][2]
        printed[key] = [label, number(low), number(typical), number(high), unit, cover, limit_text(row),
                        SOURCES[bench].format(core=core)]
    for cells in printed.values():
        lines.append("| " + " | ".join(cells) + " |")
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise MeasureError(f"rows in the run that the datasheet does not place: {', '.join(unknown)}")
    return "\n".join(lines), missing


# TEST MODE

CORNER_ORDER = ["tt", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
WINDOW_NS = 800.0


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


def testmode_table(run_folder):
    """Loop period, count, count error and the loop delay of one count at each corner of the testmode bench."""
    folders = sorted((Path(run_folder) / "spec" / "testmode").glob("*/post.log"),
                     key=lambda log: (CORNER_ORDER + [log.parent.name]).index(log.parent.name))
    if not folders:
        raise MeasureError(f"{run_folder}: no runs of the testmode bench")
    lines = ["| Corner | Loop period (ns) | Count | Count error | One count in loop delay (ps) |",
             "|---|---|---|---|---|"]
    for log in folders:
        figures = printed_figures(log)
        missing = [name for name in ("loop_period_ns", "count", "count_error") if name not in figures]
        if missing:
            raise MeasureError(f"{log}: no {', '.join(missing)}")
        # count = window / (2 x loop delay), so one count moves the loop delay by delay^2 / (window / 2)
        delay = figures["loop_period_ns"] / 2
        lines.append(f"| {log.parent.name} | {figures['loop_period_ns']:.3f} | {figures['count']:.0f} | "
                     f"{figures['count_error']:.3f} | {1e3 * delay ** 2 / (WINDOW_NS / 2):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m spals.datasheet",
                                      description="Min, typ and max table of the datasheet from a signoff run's spec/values.csv.")
    command.add_argument("run_folder", help="folder of a signoff run or sim (holds spec/values.csv and netlists/)")
    command.add_argument("--config", default="signoff/spals.toml")
    command.add_argument("--testmode", action="store_true", help="also the test-mode table from the testmode runs")
    arguments = command.parse_args(argv)
    try:
        text, missing = table(arguments.run_folder, arguments.config)
    except MeasureError as error:
        print(f"spals.datasheet: error: {error}", file=sys.stderr)
        return 1
    print(text)
    if missing:
        print(f"\nRows not in this run: {', '.join(missing)}")
    if arguments.testmode:
        try:
            print("\n" + testmode_table(arguments.run_folder))
        except MeasureError as error:
            print(f"spals.datasheet: error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
