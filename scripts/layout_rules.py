"""Layout rule measurement on a built GDS."""
import math
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Latch-up, SG13G2 Layout Rules section 7.2 (LU.b)
TIE_REACH_UM = 20.0

# Wide-line spacing: rule, layer, space, width it must exceed, run it must exceed (um),
# SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
WIDE_SPACING = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    *((f"M{n}.e", layer, 0.24, 0.39, 1.0) for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    *((f"M{n}.f", layer, 0.6, 10.0, 10.0) for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]

# Points of the circle that stands for the 20 um reach, drawn inside it so that
# nothing beyond 20 um passes; the inner polygon falls short by 0.03 um at most
CIRCLE_POINTS = 64


class LayoutError(RuntimeError):
    pass


class Layout:
    """The top cell of one GDS, flattened region by region."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"cannot read {path}: {error}") from None

        # Pick the top cell
        tops = [top.name for top in self.layout.top_cells()]
        if cell is None:
            if len(tops) != 1:
                raise LayoutError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}); name one")
            cell = tops[0]
        if not self.layout.has_cell(cell):
            raise LayoutError(f"{path} has no cell {cell}")
        self.top = self.layout.cell(cell)
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def place(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")

    def extent(self):
        return db.Region(self.top.bbox())


def latchup_violations(layout):
    """Parts of N+ Activ in PWell farther than 20 um from a substrate tie, as (rule, box)."""
    pwell = layout.extent().sized(layout.to_dbu(1.0)) - layout.region(PWELL_BLOCK) - layout.region(NWELL)
    activ = layout.region(ACTIV)
    n_active = (activ - layout.region(PSD) - layout.region(NSD_BLOCK)) & pwell
    ties = (activ & layout.region(PSD)) & pwell

    # Grow the ties by the reach with a polygon drawn inside the circle
    radius = layout.to_dbu(TIE_REACH_UM)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    reach = ties.minkowski_sum(db.Polygon(points)).merged() if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()
    return [("LU.b", polygon.bbox()) for polygon in far.each()]


def wide_spacing_violations(layout):
    """Spaces beside wide lines under the wide-line rules, as (rule, box)."""
    found = []
    for rule, layer, space, width, run in WIDE_SPACING:
        metal = layout.region(layer)
        if metal.is_empty():
            continue

        # Keep the parts strictly wider than the rule's width
        half = layout.to_dbu(width / 2)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue

        # Facing edges closer than the space over a run longer than the rule's run
        pairs = metal.separation_check(wide, layout.to_dbu(space), False, db.Metrics.Projection, None,
                                       layout.to_dbu(run) + 1, None)
        found += [(rule, pair.bbox()) for pair in pairs.each()]
    return found


def report(name, violations, layout):
    """Print each violation with its place and return the exit status."""
    for rule, box in violations:
        print(f"{name}: {rule} violation at {layout.place(box)}")
    print(f"{name}: {len(violations)} violation(s) in {layout.top.name}")
    return 1 if violations else 0


def main(name, what, check):
    """Command line of one rule script: 0 clean, 1 violations, 2 could not run."""
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog=name, description=what)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, where the GDS has more than one")
    args = parser.parse_args()
    try:
        layout = Layout(args.gds, args.cell)
        print(f"{name}: {what} in {layout.top.name}", flush=True)
        return report(name, check(layout), layout)
    except LayoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
