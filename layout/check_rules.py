#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS (sg13g2.map, layers_def.drc)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES (sg13g2_tech_default.json), lengths in um
TIE_REACH = 20.0  # LU.b
CIRCLE_POINTS = 256


class WideRule:
    def __init__(self, name, layer, width, run, space):
        self.name = name
        self.layer = layer
        self.width = width  # line wider than this
        self.run = run  # parallel run longer than this
        self.space = space  # needs at least this much space


WIDE_RULES = [WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES.append(WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append(WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def load_top_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} as a layout: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell named {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no cell")
    if len(tops) > 1:
        names = " ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path} has several top cells ({names}), pick one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None or index < 0:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def circle(radius, points):
    # Inscribed polygon with vertices on the axes, so the reach is exact along x and y and at most
    # radius * (1 - cos(pi / points)) short elsewhere: the check errs on the strict side.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)), round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def place(layout, box):
    return f"x={box.center().x * layout.dbu:.3f} y={box.center().y * layout.dbu:.3f}"


# LU.B

def check_latchup(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)
    contacts = flat_region(layout, cell, CONT)

    # A pWell block marks substrate that is not PWell, as in the kit deck
    outside_well = activ - nwell - pwell_block
    nplus = outside_well - psd - nsd_block
    ties = (outside_well & psd).interacting(contacts)

    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH), CIRCLE_POINTS))
    reach.merge()
    far = nplus - reach

    lines = []
    for polygon in far.each():
        box = polygon.bbox()
        lines.append(
            f"LU.b {place(layout, box)} N+ area {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um "
            f"lies farther than {TIE_REACH:g} um from every substrate tie "
            f"(box {box.left * layout.dbu:.3f},{box.bottom * layout.dbu:.3f};"
            f"{box.right * layout.dbu:.3f},{box.top * layout.dbu:.3f})"
        )
    return lines, nplus.count(), ties.count()


# WIDE-LINE SPACING

def check_wide_rule(layout, metal, rule):
    half_width = to_dbu(layout, rule.width / 2)
    space = to_dbu(layout, rule.space)
    run = to_dbu(layout, rule.run)

    # Opening by half the width keeps only the parts strictly wider than the rule width
    wide = metal.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return []

    # Projection pairs carry only the facing part of each edge, so the part that lies on a wide
    # line is the parallel run. Pieces are merged so a neighbour with a jog inside the space counts whole.
    pairs = metal.space_check(space, False, db.Metrics.Projection)
    runs = (pairs.edges() & wide.edges()).merged()

    lines = []
    reported = set()
    for edge in (edge for edge in runs.each() if edge.length() > run):
        near = [pair for pair in pairs.interacting(db.Edges([edge])).each()]
        # Two wide lines facing each other give one run on each side, reported once
        keys = {str(pair.normalized()) for pair in near}
        if keys and keys <= reported:
            continue
        reported |= keys
        gap = min((pair.distance() for pair in near), default=0)
        lines.append(
            f"{rule.name} {place(layout, edge.bbox())} {rule.layer} space {gap * layout.dbu:.3f} um beside a line "
            f"wider than {rule.width:g} um over a run of {edge.length() * layout.dbu:.3f} um "
            f"(needs {rule.space:g} um where the run is above {rule.run:g} um)"
        )
    return lines


def check_wide_spacing(layout, cell):
    metals = {name: flat_region(layout, cell, layer) for name, layer in METALS.items()}
    present = [name for name, region in metals.items() if not region.is_empty()]
    lines = []
    for rule in WIDE_RULES:
        if rule.layer in present:
            lines += check_wide_rule(layout, metals[rule.layer], rule)
    return lines, present


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, cell = load_top_cell(args.gds, args.cell)
        if flat_region(layout, cell, ACTIV).is_empty():
            raise CheckError(f"cell {cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]} shapes")
        latchup, nplus_count, tie_count = check_latchup(layout, cell)
        spacing, metals = check_wide_spacing(layout, cell)
        if not metals:
            raise CheckError(f"cell {cell.name} has no shapes on any metal layer")
    except CheckError as error:
        print(f"check_rules: error: {error}", file=sys.stderr)
        return 2

    for line in latchup + spacing:
        print(line)

    print(f"cell = {cell.name}")
    print(f"nplus_areas = {nplus_count}")
    print(f"substrate_ties = {tie_count}")
    print(f"metal_layers = {' '.join(metals)}")
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_spacing_violations = {len(spacing)}")
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
