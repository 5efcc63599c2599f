import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from spals.layout_rules import ACTIV, CONT, METAL1, METAL3, NWELL, PSD, TOPMETAL2, main

ROOT = Path(__file__).resolve().parents[1]

# contacted substrate tie at the origin
TIE = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2)], CONT: [(0.4, 0.4, 0.6, 0.6)]}


def draw(path, shapes, cell="spals_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(run, tmp_path, shapes, *options):
    return run(main, draw(tmp_path / "cell.gds", {**TIE, **shapes}), *options)


def pair(left, width, space, length, width_right=None):
    right = left + width + space
    return [(left, 0, left + width, length), (right, 0, right + (width_right or width), length)]


# LU.b
def test_n_plus_near_tie_is_clean(run, tmp_path):
    code, figures, error = check(run, tmp_path, {ACTIV: TIE[ACTIV] + [(10, 0, 12, 2), (14, 14, 15, 15)]})
    assert code == 0, error
    assert figures["lub_violations"] == 0


def test_n_plus_beyond_reach_of_tie(run, tmp_path):
    far = (31, 0, 33, 2)  # 30 um from the tie
    partly = (15, 0, 25, 1)  # 24 um at its far end
    diagonal = (15, 15, 16, 16)  # 21.2 um at its far corner
    code, figures, error = check(run, tmp_path, {ACTIV: TIE[ACTIV] + [far, partly, diagonal]})
    assert code == 0, error
    assert figures["lub_violations"] == 3


def test_tie_needs_contact_and_wells_are_exempt(run, tmp_path):
    shapes = {ACTIV: TIE[ACTIV] + [(10, 0, 12, 2), (60, 0, 62, 2)], NWELL: [(58, -2, 64, 4)]}
    code, figures, error = run(main, draw(tmp_path / "cell.gds", {**shapes, PSD: TIE[PSD]}))
    assert code == 0, error
    assert figures["lub_violations"] == 1


# WIDE METAL
@pytest.mark.parametrize("layer, lines, violations", [
    (METAL1, pair(0, 0.5, 0.22, 5), 0),
    (METAL1, pair(0, 0.5, 0.21, 5), 1),
    (METAL1, pair(0, 0.5, 0.2, 5, width_right=0.2), 1),
    (METAL1, pair(0, 0.3, 0.19, 5), 0),  # no line wider than 0.3 um
    (METAL1, [(0, 0, 0.5, 5), (0.7, 4, 1.2, 10)], 0),  # 1 um run
    (METAL1, pair(0, 12, 0.6, 12), 0),
    (METAL1, pair(0, 12, 0.5, 12), 1),
    (METAL1, pair(0, 12, 0.5, 9.5), 0),  # 9.5 um run
    (METAL1, [(0, 0, 12, 12), (12.2, 0, 12.4, 12), (12.58, 0, 12.78, 12)], 1),  # one more line past a shield
    (METAL3, pair(0, 0.4, 0.24, 5), 0),
    (METAL3, pair(0, 0.4, 0.23, 5), 1),
    (METAL3, pair(0, 0.39, 0.23, 5), 0),  # no line wider than 0.39 um
    (METAL3, pair(0, 11, 0.59, 11), 1),
    (TOPMETAL2, pair(0, 6, 5, 60), 0),
    (TOPMETAL2, pair(0, 6, 4, 60), 1),
    (TOPMETAL2, pair(0, 6, 4, 40), 0),  # 40 um run
    (TOPMETAL2, pair(0, 5, 4, 60), 0),  # no line wider than 5 um
])
def test_wide_metal_spacing(run, tmp_path, layer, lines, violations):
    code, figures, error = check(run, tmp_path, {layer: lines})
    assert code == 0, error
    assert figures["wide_metal_violations"] == violations
    name = {METAL1: "metal1", METAL3: "metal3", TOPMETAL2: "topmetal2"}[layer]
    assert figures[f"wide_{name}_violations"] == violations


def test_counts_add_over_layers(run, tmp_path):
    lines = {METAL1: pair(0, 0.5, 0.2, 5) + pair(10, 0.5, 0.2, 5), METAL3: pair(0, 0.4, 0.2, 5)}
    code, figures, error = check(run, tmp_path, lines)
    assert code == 0, error
    assert figures["wide_metal1_violations"] == 2
    assert figures["wide_metal3_violations"] == 1
    assert figures["wide_metal_violations"] == 3


def test_narrow_line_leaving_wide_pad_is_clean(run, tmp_path):
    code, figures, error = check(run, tmp_path, {METAL1: [(0, 0, 3, 3), (3, 1.4, 8, 1.6), (1.4, 3, 1.6, 8)]})
    assert code == 0, error
    assert figures["wide_metal_violations"] == 0


# UNREADABLE INPUT
def test_missing_file_fails(run, tmp_path):
    code, figures, error = run(main, tmp_path / "absent.gds")
    assert code != 0 and not figures
    assert "no such file" in error


def test_garbled_file_fails(run, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    code, figures, error = run(main, tmp_path / "garbled.gds")
    assert code != 0 and not figures
    assert "cannot read" in error


def test_truncated_file_fails(run, tmp_path):
    whole = draw(tmp_path / "whole.gds", {**TIE, METAL1: pair(0, 0.5, 0.2, 5)}).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    code, figures, error = run(main, tmp_path / "cut.gds")
    assert code != 0 and not figures


def test_missing_cell_fails(run, tmp_path):
    code, figures, error = check(run, tmp_path, {}, "--cell", "other")
    assert code != 0 and not figures
    assert "no cell other" in error


def test_two_top_cells_need_a_name(run, tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "cell.gds", {**TIE, ACTIV: TIE[ACTIV] + [(31, 0, 33, 2)]})))
    layout.create_cell("spare")
    layout.write(str(tmp_path / "two.gds"))
    code, figures, error = run(main, tmp_path / "two.gds")
    assert code != 0 and not figures
    assert "2 top cells" in error
    code, figures, error = run(main, tmp_path / "two.gds", "--cell", "spals_core")
    assert code == 0, error
    assert figures["lub_violations"] == 1


def test_layout_without_activ_fails(run, tmp_path):
    code, figures, error = run(main, draw(tmp_path / "metal.gds", {METAL1: pair(0, 0.5, 0.2, 5)}))
    assert code != 0 and not figures
    assert "no Activ" in error


def test_command_line(tmp_path):
    gds = draw(tmp_path / "cell.gds", {**TIE, ACTIV: TIE[ACTIV] + [(31, 0, 33, 2)], METAL1: pair(0, 0.5, 0.2, 5)})
    result = subprocess.run([sys.executable, "-m", "spals.layout_rules", str(gds)], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert "lub_violations = 1" in result.stdout.splitlines()
    assert "wide_metal_violations = 1" in result.stdout.splitlines()


# CELL FROM THE NETLIST
def write_netlist(path, *names):
    path.write_text("".join(f".subckt {name} A B\nm1 A B 0 0 nmos\n.ends\n" for name in names))
    return path


def test_netlist_names_the_cell(run, tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "cell.gds", {**TIE, ACTIV: TIE[ACTIV] + [(31, 0, 33, 2)]})))
    layout.create_cell("spare")
    layout.write(str(tmp_path / "two.gds"))
    netlist = write_netlist(tmp_path / "cells.spice", "spals_inbuf", "spals_core")
    code, figures, error = run(main, tmp_path / "two.gds", "--netlist", str(netlist))
    assert code == 0, error
    assert figures["lub_violations"] == 1


def test_netlist_with_no_drawn_cell_fails(run, tmp_path):
    netlist = write_netlist(tmp_path / "cells.spice", "spals_inbuf")
    code, figures, error = check(run, tmp_path, {}, "--netlist", str(netlist))
    assert code != 0 and not figures
    assert "0 of its subcircuits" in error


def test_missing_netlist_fails(run, tmp_path):
    code, figures, error = check(run, tmp_path, {}, "--netlist", str(tmp_path / "absent.spice"))
    assert code != 0 and not figures
    assert "no such netlist" in error
