#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype), from the kit's layer table
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# A cell with nothing on Activ or Metal1 is refused, because both counts would be zero for want of
# anything to measure.
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["metal1"]}

# LU.b
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256  # inscribed, so the reach errs short by 1.5 nm at most


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width_um: float  # line wider than this
    run_um: float  # parallel run longer than this
    space_um: float  # needs at least this space


WIDE_RULES = [
    WideRule("M1.e", "metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "metal1", 10.0, 10.0, 0.6),
    *(WideRule(f"M{n}.e", f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *(WideRule(f"M{n}.f", f"metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    WideRule("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]


class RuleInputError(Exception):
    pass


# READING
def read_layout(path, top):
    path = Path(path)
    if not path.is_file():
        raise RuleInputError(f"no layout file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleInputError(f"{path} cannot be read: {error}") from None
    if not layout.has_cell(top):
        raise RuleInputError(f"{path} has no cell {top}")
    cell = layout.cell(top)

    # A cell that is referenced but never defined reads as empty on every layer.
    missing = [layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell()]
    if missing:
        raise RuleInputError(f"{top} places cells that {path} does not define: {', '.join(sorted(missing))}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.B
def nplus_outside_well(layout, cell):
    """N+ Activ in PWell and substrate ties (P+ Activ in PWell), with PWell and nSD derived as in
    section 4.2 of the SG13G2 layout rules."""
    region = lambda layer: flat_region(layout, cell, layer)
    frame = db.Region(cell.bbox().enlarged(1, 1))
    pwell = (frame - (region(NWELL) | region(PWELL_BLOCK))) | region(PWELL)
    nsd = (frame - (region(PSD) | region(NSD_BLOCK))) | region(NSD)
    activ = region(ACTIV)
    return (activ & nsd & pwell).merged(), (activ & region(PSD) & pwell).merged()


def lub_offenders(layout, cell, reach_um=TIE_REACH_UM):
    """N+ areas outside a well with some part farther than reach_um from every substrate tie."""
    nplus, ties = nplus_outside_well(layout, cell)
    if nplus.is_empty():
        return db.Region()
    radius = to_dbu(layout, reach_um)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return nplus.interacting(nplus - covered)


# WIDE LINES
def wide_space_gaps(layout, metal, rule, unchecked=None):
    """Gaps under rule.space_um between a line wider than rule.width_um and any metal facing it
    over more than rule.run_um, merged so that two wide lines facing each other give one gap."""
    width, run, space = (to_dbu(layout, value) for value in (rule.width_um, rule.run_um, rule.space_um))
    if width % 2:
        raise RuleInputError(f"{rule.name}: width {rule.width_um} um is an odd number of database units")

    # Opening by half the width keeps exactly the parts wider than the width.
    source = metal - unchecked if unchecked is not None else metal
    wide = source.sized(-width // 2).sized(width // 2) & source
    faces = wide.edges() & metal.edges()

    neighbours = db.Shapes()
    for polygon in metal.each_merged():
        neighbours.insert(polygon)

    gaps = db.Region()
    for face in faces.each():
        length = face.length()
        if length <= run:
            continue
        ux, uy = face.dx() / length, face.dy() / length
        nx, ny = -uy, ux  # left of the face, away from its own metal
        band = db.Edges(face).extended_out(space)
        for shape in neighbours.each_overlapping(band.bbox()):
            for piece in (db.Region(shape.polygon) & band).each():
                along, across = [], []
                for point in piece.each_point_hull():
                    x, y = point.x - face.p1.x, point.y - face.p1.y
                    along.append(x * ux + y * uy)
                    across.append(x * nx + y * ny)
                start, end, gap = max(0.0, min(along)), min(float(length), max(along)), min(across)
                if gap <= 0 or end - start <= run:
                    continue
                corners = [(start, 0.0), (end, 0.0), (end, gap), (start, gap)]
                gaps.insert(db.Polygon([db.Point(round(face.p1.x + a * ux + c * nx), round(face.p1.y + a * uy + c * ny))
                                        for a, c in corners]))
    return gaps.merged()


def wide_space_counts(layout, cell):
    """Gap count of every rule in WIDE_RULES."""
    unchecked = flat_region(layout, cell, IND)
    counts = {}
    for metal, layer in METALS.items():
        region = flat_region(layout, cell, layer)
        for rule in (rule for rule in WIDE_RULES if rule.metal == metal):
            if region.is_empty():
                counts[rule] = 0
                continue

            # TM2.bR is not checked inside IND, the inductor marker.
            counts[rule] = wide_space_gaps(layout, region, rule, unchecked if metal == "topmetal2" else None).count()
    return counts


def check_netlist(path, top):
    """The netlist that the layout stands for must define the top cell as a subcircuit."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RuleInputError(f"netlist {path} cannot be read: {error.strerror}") from None
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    if top.lower() not in names:
        raise RuleInputError(f"netlist {path} defines no subcircuit {top}")


# FIGURES
def measure(path, top, netlist=None):
    if netlist is not None:
        check_netlist(netlist, top)
    layout, cell = read_layout(path, top)
    for name, layer in REQUIRED.items():
        if flat_region(layout, cell, layer).is_empty():
            raise RuleInputError(f"{top} has no shape on {name} {layer[0]}/{layer[1]}")

    by_rule = wide_space_counts(layout, cell)
    figures = {"lub_violations": lub_offenders(layout, cell).count()}
    for metal in METALS:
        figures[f"wide_space_{metal}"] = sum(count for rule, count in by_rule.items() if rule.metal == metal)
    figures["wide_space_violations"] = sum(by_rule.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing counts on a flattened GDS")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="netlist that must define the top cell")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.top, args.netlist)
    except RuleInputError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
