from pathlib import Path

import numpy as np
import pytest

from spals import plots
from spals.data import MeasureError, write

VDDL, VDDH = 1.2, 3.3
EDGE = 50e-12
PNG = b"\x89PNG\r\n\x1a\n"


def square(time, period, first, high, delay=0.0, invert=False):
    # edges as straight ramps of EDGE, IN high from first for half a period
    phase = np.mod(time - first - delay, period)
    level = np.clip(phase / EDGE, 0, 1) * np.clip((period / 2 - phase) / EDGE + 1, 0, 1)
    level[time < first + delay] = 0
    return high * (1 - level if invert else level)


def record(delay, invert=False, period=10e-9):
    time = np.linspace(0, 40e-9, 16001)
    return {"time": time, "v(in)": square(time, period, 2e-9, VDDL),
            "v(out)": square(time, period, 2e-9, VDDH, delay, invert)}


def is_png(path):
    return Path(path).read_bytes()[:8] == PNG


def deck(folder, temp, vdd, vddh):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param vddh={vddh}\n.end\n")


# MODEL AGAINST TRANSISTORS

def test_model_delays(tmp_path, capsys):
    write(tmp_path / "transistor_chain.dat", record(1.0e-9))
    write(tmp_path / "model_chain.dat", record(1.1e-9))
    transistors, model, error = plots.plot_model(tmp_path, tmp_path / "model.png")
    assert transistors == pytest.approx(1.0e-9, abs=2e-12)
    assert model == pytest.approx(1.1e-9, abs=2e-12)
    assert error == pytest.approx(10.0, abs=0.3)
    assert is_png(tmp_path / "model.png")


def test_model_error_sign(tmp_path):
    write(tmp_path / "transistor_chain.dat", record(1.1e-9))
    write(tmp_path / "model_chain.dat", record(1.0e-9))
    assert plots.plot_model(tmp_path, tmp_path / "model.png")[2] == pytest.approx(-9.09, abs=0.3)


def test_model_single_edge(tmp_path):
    time = np.linspace(0, 10e-9, 4001)
    write(tmp_path / "transistor_chain.dat", {"time": time, "v(in)": square(time, 40e-9, 2e-9, VDDL),
                                              "v(out)": square(time, 40e-9, 2e-9, VDDH, 1.2e-9)})
    write(tmp_path / "model_chain.dat", {"time": time, "v(in)": square(time, 40e-9, 2e-9, VDDL),
                                         "v(out)": square(time, 40e-9, 2e-9, VDDH, 1.26e-9)})
    transistors, model, error = plots.plot_model(tmp_path, tmp_path / "model.png")
    assert transistors == pytest.approx(1.2e-9, abs=5e-12)
    assert error == pytest.approx(5.0, abs=0.5)


def test_model_in_signoff_folder(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    deck(folder, 27, VDDL, VDDH)
    write(folder / "transistor_chain.dat", record(1.0e-9))
    write(folder / "model_chain.dat", record(0.5e-9))
    assert plots.plot_model(tmp_path, tmp_path / "model.png")[2] == pytest.approx(-50.0, abs=0.3)


def test_model_in_command_bench_folder(tmp_path):
    # a command bench leaves command.log, not run.sp
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("delay_error_pct = 1\n")
    write(folder / "transistor_chain.dat", record(1.0e-9))
    write(folder / "model_chain.dat", record(1.0e-9))
    assert plots.plot_model(tmp_path, tmp_path / "model.png")[2] == pytest.approx(0.0, abs=0.3)


def test_model_inverted_output_fails(tmp_path):
    write(tmp_path / "transistor_chain.dat", record(1.0e-9))
    write(tmp_path / "model_chain.dat", record(1.0e-9, invert=True))
    with pytest.raises(MeasureError, match="model_chain.dat"):
        plots.plot_model(tmp_path, tmp_path / "model.png")


def test_model_missing_or_garbled(tmp_path):
    write(tmp_path / "transistor_chain.dat", record(1.0e-9))
    assert plots.main(["model", str(tmp_path), "--out", str(tmp_path / "model.png")]) == 1
    (tmp_path / "model_chain.dat").write_text("time v(in) v(out)\n0 0 0\n1e-9 x 0\n")
    assert plots.main(["model", str(tmp_path), "--out", str(tmp_path / "model.png")]) == 1
    assert not (tmp_path / "model.png").exists()


# CHAIN WAVEFORMS

def chain_run(folder, corner, delay):
    folder = folder / "spec" / "chain" / corner
    deck(folder, 27, VDDL, VDDH)
    columns = record(delay)
    columns["ng"] = square(columns["time"], 10e-9, 2e-9, VDDH, delay - 0.2e-9, invert=True)
    columns["pg"] = square(columns["time"], 10e-9, 2e-9, VDDH, delay - 0.3e-9, invert=True)
    columns["v(vddl)"] = np.full_like(columns["time"], VDDL)
    write(folder / "chain.dat", columns)


def extracted(run_folder):
    (run_folder / "netlists").mkdir(parents=True)
    (run_folder / "netlists" / "spals_core.spice").write_text("* spals_core, extracted by Magic\n")


def test_waveforms(tmp_path):
    chain_run(tmp_path / "chain_tt", "tt", 1.1e-9)
    chain_run(tmp_path / "chain_ss_hot", "ss_hot", 1.75e-9)
    extracted(tmp_path / "chain_tt")
    extracted(tmp_path / "chain_ss_hot")
    output = tmp_path / "edges.png"
    assert plots.main(["waveforms", str(tmp_path / "chain_tt"), str(tmp_path / "chain_ss_hot"), "--out", str(output)]) == 0
    assert is_png(output)


def test_waveforms_missing_run(tmp_path):
    chain_run(tmp_path / "chain_tt", "tt", 1.1e-9)
    extracted(tmp_path / "chain_tt")
    (tmp_path / "chain_ff_hot" / "spec" / "chain").mkdir(parents=True)
    extracted(tmp_path / "chain_ff_hot")
    output = tmp_path / "edges.png"
    assert plots.main(["waveforms", str(tmp_path / "chain_tt"), str(tmp_path / "chain_ff_hot"), "--out", str(output)]) == 1
    (tmp_path / "chain_tt" / "spec" / "chain" / "tt" / "chain.dat").unlink()
    assert plots.main(["waveforms", str(tmp_path / "chain_tt"), "--out", str(output)]) == 1
    assert not output.exists()


# DELAY SWEEP

def sweep_run(tmp_path, points):
    for index, (vddh, temp, rising, falling) in enumerate(points):
        folder = tmp_path / "spec" / "chain" / f"point_{index}"
        deck(folder, temp, VDDL, vddh)
        (folder / "post.log").write_text(f"tpd_ns = {max(rising, falling)}\ntplh_ns = {rising}\ntphl_ns = {falling}\n")


def test_sweep_sorted_by_condition(tmp_path):
    sweep_run(tmp_path, [(3.6, 27, 1.04, 1.07), (3.0, 27, 1.14, 1.16), (3.3, 27, 1.08, 1.11)])
    name, table, held = plots.sweep_points(tmp_path)
    assert name == "vddh"
    assert list(table["x"]) == [3.0, 3.3, 3.6]
    assert list(table["tplh_ns"]) == [1.14, 1.08, 1.04]
    assert list(table["tphl_ns"]) == [1.16, 1.11, 1.07]
    assert held == {"vdd": VDDL, "temp": 27}


def test_sweep_needs_one_condition(tmp_path):
    sweep_run(tmp_path, [(3.0, 27, 1.1, 1.1), (3.6, 125, 1.2, 1.2)])
    with pytest.raises(MeasureError, match="vddh, temp"):
        plots.sweep_points(tmp_path)


def test_sweep_missing_figure(tmp_path):
    sweep_run(tmp_path, [(3.0, 27, 1.1, 1.1), (3.6, 27, 1.0, 1.0)])
    (tmp_path / "spec" / "chain" / "point_1" / "post.log").write_text("tpd_ns = 1.0\n")
    extracted(tmp_path)
    assert plots.main(["sweep", str(tmp_path), "--out", str(tmp_path / "sweep.png")]) == 1


# DUTY HISTOGRAM

def values_file(tmp_path, lines):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def test_duty_samples(tmp_path):
    values_file(tmp_path, ["duty_mismatch,tt,50.0,%,schematic", "duty,tt,50.0,%,schematic"]
                + [f"duty_mismatch,tt sample {k},{50 + 0.1 * k},%,schematic" for k in range(1, 6)])
    values = plots.plot_duty(tmp_path, tmp_path / "duty.png")
    assert sorted(values) == pytest.approx([50.1, 50.2, 50.3, 50.4, 50.5])
    assert is_png(tmp_path / "duty.png")


def test_duty_too_few_or_garbled(tmp_path):
    values_file(tmp_path, ["duty_mismatch,tt sample 1,50.1,%,schematic"])
    with pytest.raises(MeasureError, match="1 samples"):
        plots.sample_values(tmp_path, "duty_mismatch")
    values_file(tmp_path, ["duty_mismatch,tt sample 1,50.1,%,schematic", "duty_mismatch,tt sample 2,none,%,schematic"])
    with pytest.raises(MeasureError, match="not a number"):
        plots.sample_values(tmp_path, "duty_mismatch")


# CONDITIONS

def test_conditions_missing(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n.param vdd=1.2\n")
    with pytest.raises(MeasureError, match="no vddh"):
        plots.conditions(tmp_path)


# DRAWN CORE

METAL1 = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties>
  <frame-color>#39bfff</frame-color>
  <fill-color>#39bfff</fill-color>
  <dither-pattern>I1</dither-pattern>
  <visible>true</visible>
  <name>Metal1.drawing</name>
  <source>8/0</source>
 </properties>
</layer-properties>
"""


def test_layout_picture(tmp_path):
    import klayout.db

    (tmp_path / "metal1.lyp").write_text(METAL1)
    layout = klayout.db.Layout()
    cell = layout.create_cell("corner")
    cell.shapes(layout.layer(8, 0)).insert(klayout.db.DBox(0, 0, 20, 5))
    layout.write(str(tmp_path / "corner.gds"))
    size = plots.plot_layout(tmp_path / "corner.gds", tmp_path / "corner.png", tmp_path / "metal1.lyp", width=200)
    assert size == pytest.approx((20, 5))
    assert is_png(tmp_path / "corner.png")


def test_layout_empty_or_missing(tmp_path):
    import klayout.db

    empty = klayout.db.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(MeasureError, match="empty top cell"):
        plots.plot_layout(tmp_path / "empty.gds", tmp_path / "empty.png")
    with pytest.raises(MeasureError, match="no such file"):
        plots.plot_layout(tmp_path / "missing.gds", tmp_path / "missing.png")
