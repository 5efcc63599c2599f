import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from spals.data import MeasureError
from spals.report import Report

# SG13G2 GDS layers as (layer, datatype), from the kit's stream map (libs.tech/klayout/tech/sg13g2.map)
# and the layer definitions of its KLayout DRC deck
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b
TIE_REACH = 20.0
CIRCLE_POINTS = 64

# wide-line tiers as (width above, run above, least space), all in um
METAL1_TIERS = [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]
METALN_TIERS = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_METAL = {
    "metal1": (METAL1, METAL1_TIERS),
    "metal2": (METAL2, METALN_TIERS),
    "metal3": (METAL3, METALN_TIERS),
    "metal4": (METAL4, METALN_TIERS),
    "metal5": (METAL5, METALN_TIERS),
    "topmetal2": (TOPMETAL2, [(5.0, 50.0, 5.0)]),
}


class Flat:
    def __init__(self, path, cell_name=None, subcircuits=None):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasureError(f"{path}: cannot read the layout ({error})") from None

        if subcircuits is not None:
            # the cell to measure is the one whose extracted netlist the benches simulate
            names, netlist = subcircuits
            drawn = [name for name in names
                     if self.layout.cell(name) is not None and (cell_name is None or name == cell_name)]
            if len(drawn) != 1:
                raise MeasureError(f"{netlist}: {len(drawn)} of its subcircuits ({' '.join(names) or 'none'}) "
                                   f"{'is' if cell_name is None else f'match {cell_name} and are'} drawn in {path}; "
                                   "expected one")
            cell_name = drawn[0]
        if cell_name is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = " ".join(cell.name for cell in tops[:5]) + (" ..." if len(tops) > 5 else "")
                raise MeasureError(f"{path}: {len(tops)} top cells ({names or 'none'}); name one with --cell")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise MeasureError(f"{path}: no cell {cell_name}")

        if self.region(ACTIV).is_empty():
            raise MeasureError(f"{path}: cell {self.cell.name} has no Activ ({ACTIV[0]}/{ACTIV[1]}) shapes")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def dbu(self, microns):
        return round(microns / self.layout.dbu)


def circle(radius):
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                int(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def latchup_violations(flat):
    activ = flat.region(ACTIV)
    wells = flat.region(NWELL) + flat.region(PWELL_BLOCK)  # no p-well under PWell block
    n_plus = (activ - flat.region(PSD) - flat.region(NSD_BLOCK) - wells).merged()
    ties = ((activ & flat.region(PSD)) - wells).merged().interacting(flat.region(CONT))

    # Grow the ties by a 64-gon inscribed in the 20 um circle, so the grown area never reaches past 20 um.
    # An N+ area fails when any part of it stays outside.
    reach = ties.minkowski_sum(circle(flat.dbu(TIE_REACH))).merged()
    return n_plus.interacting(n_plus - reach).count()


def wide_metal_violations(flat, layer, tiers):
    metal = flat.region(layer).merged()
    markers = db.Region()
    for width, run, space in tiers:
        half = flat.dbu(width / 2)
        wide = metal.sized(-half).sized(half)
        # Check without shielding: the wide lines lie on the metal, and each one's edges would shield it
        # from its neighbours. A pair seen past a shield merges with the shield's own marker.
        pairs = metal.separation_check(wide, flat.dbu(space), metrics=db.Metrics.Projection,
                                       min_projection=flat.dbu(run) + 1, shielded=False)
        markers += pairs.polygons(1)
    return markers.merged().count()


def subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    names = [line.split()[1] for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    return names, path


def measure(flat, report):
    report.figure("lub_violations", lambda: latchup_violations(flat))
    counts = [report.figure(f"wide_{name}_violations", lambda: wide_metal_violations(flat, layer, tiers))
              for name, (layer, tiers) in WIDE_METAL.items()]
    if None not in counts:
        report.figure("wide_metal_violations", lambda: sum(counts))


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m spals.layout_rules",
                                      description="Count LU.b and wide-metal spacing violations in a GDS cell.")
    command.add_argument("gds", help="GDS file")
    command.add_argument("--cell", help="cell to check (default the only top cell)")
    command.add_argument("--netlist", help="SPICE netlist; check the one subcircuit of it that the GDS draws")
    arguments = command.parse_args(argv)

    report = Report()
    try:
        listed = subcircuits(arguments.netlist) if arguments.netlist else None
        measure(Flat(arguments.gds, arguments.cell, listed), report)
    except MeasureError as error:
        report.fail(str(error))
    for failure in report.failures:
        print(f"spals.layout_rules: error: {failure}", file=sys.stderr)
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
