import argparse
import csv
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from spals import edges  # noqa: E402
from spals.data import MeasureError, read, supply  # noqa: E402
from spals.datasheet import core_netlist  # noqa: E402
from spals.edges import FALLING, RISING  # noqa: E402

DPI = 90
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d68910"]
CONDITION_LABELS = {"vdd": "VDDL (V)", "vddh": "VDDH (V)", "temp": "temperature (C)"}
CONDITION_TEXT = {"vdd": "VDDL {:g} V", "vddh": "VDDH {:g} V", "temp": "{:g} C"}


# RUN FOLDERS

def bench_folders(run_folder, bench):
    folder = Path(run_folder) / "spec" / bench
    # a deck bench leaves run.sp in each run, a command bench command.log
    found = sorted(path for path in folder.glob("*")
                   if (path / "run.sp").is_file() or (path / "command.log").is_file())
    if not found:
        raise MeasureError(f"{folder}: no runs of the {bench} bench")
    return found


def conditions(folder):
    """Temperature and parameters of one run, from the deck that signoff wrote."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    found = {}
    for line in deck.read_text(errors="replace").splitlines():
        temp = re.fullmatch(r"\.temp\s+(\S+)\s*", line, re.IGNORECASE)
        param = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if temp:
            found["temp"] = float(temp.group(1))
        elif param and param.group(1).lower() in CONDITION_LABELS:
            found[param.group(1).lower()] = float(param.group(2))
    missing = [name for name in CONDITION_LABELS if name not in found]
    if missing:
        raise MeasureError(f"{deck}: no {', '.join(missing)}")
    return found


def printed_figures(folder):
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: {line.strip()!r} is not a number") from None
    return figures


def figure_of(folder, name):
    figures = printed_figures(folder)
    if name not in figures:
        raise MeasureError(f"{folder / 'post.log'}: no figure {name}")
    return figures[name]


def sample_values(run_folder, row):
    table = Path(run_folder) / "spec" / "values.csv"
    if not table.is_file():
        raise MeasureError(f"{table}: no such file")
    values = []
    with open(table, newline="") as source:
        for number, line in enumerate(csv.DictReader(source), start=2):
            if line.get("row") != row or "sample" not in (line.get("where") or ""):
                continue
            try:
                values.append(float(line["value"]))
            except (TypeError, ValueError):
                raise MeasureError(f"{table}:{number}: value {line['value']!r} is not a number") from None
    if len(values) < 2:
        raise MeasureError(f"{table}: {len(values)} samples of row {row}")
    return np.array(values)


def corner_label(name, folder):
    found = conditions(folder)
    return f"{name}: {found['vdd']:g} / {found['vddh']:g} V, {found['temp']:g} C"


def save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"{output}: {output.stat().st_size / 1024:.1f} kB")


# OUT, NG AND PG ON BOTH EDGES

def input_edge(time, values, level, direction, skip):
    times, directions = edges.crossings(time, values, level)
    chosen = [at for k, (at, seen) in enumerate(zip(times, directions)) if k >= skip and seen == direction]
    if not chosen:
        raise MeasureError(f"no {edges.NAMES[direction]} input edge after the first {skip}")
    return chosen[0]


def plot_waveforms(run_folders, output, skip=2):
    folders = [folder for run_folder in run_folders for folder in bench_folders(run_folder, "chain")]
    if len(folders) > len(COLOURS):
        raise MeasureError(f"{len(folders)} chain runs, more than the {len(COLOURS)} that one plot shows")
    figure, axes = plt.subplots(3, 2, sharex=True, sharey="row", figsize=(7.6, 5.6))
    for colour, folder in zip(COLOURS, folders):
        corner = folder.name
        waves = read(folder / "chain.dat", ["v(in)", "ng", "pg", "v(out)", "v(vddl)"])
        time = waves["time"]
        level = supply(waves["v(vddl)"], "VDDL") / 2
        for column, direction in enumerate((RISING, FALLING)):
            start = input_edge(time, waves["v(in)"], level, direction, skip)
            inside = (time > start - 0.3e-9) & (time < start + 3e-9)
            shifted = 1e9 * (time[inside] - start)
            for row, name in enumerate(("v(out)", "ng", "pg")):
                axes[row, column].plot(shifted, waves[name][inside], color=colour, linewidth=1.2,
                                       label=corner_label(corner, folder) if row == column == 0 else None)
    for row, name in enumerate(("OUT", "ng", "pg")):
        axes[row, 0].set_ylabel(f"{name} (V)")
    for column, title in enumerate(("IN rising, OUT rising", "IN falling, OUT falling")):
        axes[0, column].set_title(title, fontsize=10)
        axes[2, column].set_xlabel("time from the IN edge (ns)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[0, 0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    save(figure, output)


# DELAY AGAINST ONE CONDITION

def sweep_points(run_folder):
    folders = bench_folders(run_folder, "chain")
    points = [(conditions(folder), folder) for folder in folders]
    varying = [name for name in CONDITION_LABELS if len({found[name] for found, _ in points}) > 1]
    if len(varying) != 1:
        raise MeasureError(f"{run_folder}: the runs vary in {', '.join(varying) or 'nothing'}; a sweep varies in one condition")
    name = varying[0]
    points.sort(key=lambda point: point[0][name])
    table = {"x": np.array([found[name] for found, _ in points])}
    for figure in ("tplh_ns", "tphl_ns"):
        table[figure] = np.array([figure_of(folder, figure) for _, folder in points])
    held = {other: points[0][0][other] for other in CONDITION_LABELS if other != name}
    return name, table, held


def plot_sweeps(run_folders, output):
    figure, axes = plt.subplots(1, len(run_folders), sharey=True, figsize=(3.6 * len(run_folders) + 0.4, 3.2),
                                squeeze=False)
    for axis, run_folder in zip(axes[0], run_folders):
        name, table, held = sweep_points(run_folder)
        axis.plot(table["x"], table["tplh_ns"], "s-", color=COLOURS[1], label="OUT rising")
        axis.plot(table["x"], table["tphl_ns"], "^-", color=COLOURS[0], label="OUT falling")
        axis.set_xlabel(CONDITION_LABELS[name])
        axis.set_title(", ".join(CONDITION_TEXT[other].format(value) for other, value in held.items()), fontsize=9)
        axis.set_xticks(table["x"])
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[0, 0].set_ylabel("propagation delay (ns)")
    axes[0, 0].legend(fontsize=8)
    figure.tight_layout()
    save(figure, output)


# DUTY OVER THE MISMATCH SAMPLES

def plot_duty(run_folder, output, row="duty_mismatch"):
    values = sample_values(run_folder, row)
    figure, axis = plt.subplots(figsize=(4.8, 3.0))
    axis.hist(values, bins=12, color=COLOURS[0], edgecolor="white")
    axis.set_xlabel("OUT duty cycle at 100 MHz (%)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(values)} samples: mean {values.mean():.3f}%, sigma {values.std(ddof=1):.3f}%, "
                   f"range {values.min():.2f} to {values.max():.2f}%", fontsize=8)
    axis.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    save(figure, output)
    return values


# MODEL AGAINST TRANSISTORS

def edge_delay(waves, skip):
    # the first rising IN edge after start-up, or the only one of a short record
    time, stimulus, out = waves["time"], waves["v(in)"], waves["v(out)"]
    times, directions = edges.crossings(time, stimulus, (stimulus.min() + stimulus.max()) / 2)
    rising = [(k, at) for k, (at, seen) in enumerate(zip(times, directions)) if seen == RISING]
    if not rising:
        raise MeasureError("IN has no rising edge")
    start = next((at for k, at in rising if k >= skip), rising[-1][1])
    swing = out.max() - out.min()
    if swing <= 0:
        raise MeasureError("OUT does not move")
    arrival = edges.first_crossing(time, out, out.min() + swing / 2, start, time[-1])
    if arrival is None or arrival[1] != RISING:
        raise MeasureError(f"OUT does not rise through its midpoint after the IN edge at {start * 1e9:.4f} ns")
    return start, arrival[0] - start


def model_folder(run_folder):
    # a signoff run folder holds the bench's own folder under spec/model
    run_folder = Path(run_folder)
    if (run_folder / "transistor_chain.dat").is_file():
        return run_folder
    folders = bench_folders(run_folder, "model")
    if len(folders) != 1:
        raise MeasureError(f"{run_folder}: {len(folders)} runs of the model bench, so the edge to plot is ambiguous")
    return folders[0]


def plot_model(run_folder, output, skip=2):
    folder = model_folder(run_folder)
    runs = {}
    for name, data in (("transistors", "transistor_chain.dat"), ("model", "model_chain.dat")):
        waves = read(folder / data, ["v(in)", "v(out)"])
        try:
            runs[name] = (waves, *edge_delay(waves, skip))
        except MeasureError as error:
            raise MeasureError(f"{data}: {error}") from None
    reference = runs["transistors"][2]
    error = 100 * (runs["model"][2] - reference) / reference

    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for colour, style, (name, (waves, start, delay)) in zip(COLOURS, ("-", "--"), runs.items()):
        time = waves["time"]
        inside = (time > start - 0.3e-9) & (time < start + 3e-9)
        shifted = 1e9 * (time[inside] - start)
        axis.plot(shifted, waves["v(out)"][inside], style, color=colour, linewidth=1.4,
                  label=f"OUT, {name}: {1e9 * delay:.3f} ns")
        axis.plot(shifted, waves["v(in)"][inside], style, color=colour, linewidth=0.8, alpha=0.6,
                  label="IN" if name == "transistors" else None)
    axis.set_xlabel("time from the IN edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"IN and OUT on one rising edge; model delay error {error:+.1f}%", fontsize=9)
    axis.grid(True, linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    save(figure, output)
    return reference, runs["model"][2], error


# DRAWN CORE

def layer_properties():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    found = sorted(root.glob("*.lyp"))
    if not found:
        raise MeasureError(f"{root}: no layer properties (.lyp)")
    return found[0]


def plot_layout(gds, output, properties=None, width=1000):
    import klayout.db
    import klayout.lay

    gds = Path(gds)
    if not gds.is_file():
        raise MeasureError(f"{gds}: no such file")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{gds}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise MeasureError(f"{gds}: empty top cell {tops[0].name}")

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties or layer_properties()), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    height = max(1, round(width * box.height() / box.width() * 1.05))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, height)
    if not output.is_file():
        raise MeasureError(f"{output} was not written")
    print(f"{output}: {output.stat().st_size / 1024:.1f} kB, {tops[0].name} {box.width():.2f} x {box.height():.2f} um")
    return box.width(), box.height()


# COMMAND

def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m spals.plots", description="Plots of the datasheet.")
    plots = command.add_subparsers(dest="plot", required=True)

    waveforms = plots.add_parser("waveforms", help="OUT, ng and pg of chain runs")
    waveforms.add_argument("run_folders", nargs="+")

    sweep = plots.add_parser("sweep", help="delay of chain runs swept in one condition each")
    sweep.add_argument("run_folders", nargs="+")

    duty = plots.add_parser("duty", help="duty histogram of a mismatch run")
    duty.add_argument("run_folder")
    duty.add_argument("--row", default="duty_mismatch")

    model = plots.add_parser("model", help="model against transistors on one edge")
    model.add_argument("run_folder")

    layout = plots.add_parser("layout", help="picture of a GDS")
    layout.add_argument("gds")
    layout.add_argument("--properties", help="KLayout layer properties (default: the kit's)")

    for parser in (waveforms, sweep, duty, model, layout):
        parser.add_argument("--out", required=True, help="PNG to write")
    arguments = command.parse_args(argv)

    try:
        if arguments.plot in ("waveforms", "sweep", "duty"):
            for run_folder in getattr(arguments, "run_folders", None) or [arguments.run_folder]:
                print(f"{run_folder}: {core_netlist(run_folder)}")
        if arguments.plot == "waveforms":
            plot_waveforms(arguments.run_folders, arguments.out)
        elif arguments.plot == "sweep":
            plot_sweeps(arguments.run_folders, arguments.out)
        elif arguments.plot == "duty":
            plot_duty(arguments.run_folder, arguments.out, arguments.row)
        elif arguments.plot == "model":
            transistors, model_delay, error = plot_model(arguments.run_folder, arguments.out)
            print(f"transistor delay {1e9 * transistors:.4f} ns, model {1e9 * model_delay:.4f} ns, error {error:+.2f}%")
        else:
            plot_layout(arguments.gds, arguments.out, arguments.properties)
    except MeasureError as error:
        print(f"spals.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
