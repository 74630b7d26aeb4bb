"""Project checks of two kit layout rules: the substrate tie distance (LU.b) and wide-metal spacing."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# sg13g2.lyp drawing layers
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

DBU = 0.001
LU_B_REACH = 20.0
CIRCLE_POINTS = 128


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space: float
    width: float
    run: float


# sg13g2_tech_default.json values
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(WideRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(WideRule(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)),
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: db.DBox

    def __str__(self):
        box = self.box
        return f"{self.rule} {self.layer} ({box.left:.3f},{box.bottom:.3f};{box.right:.3f},{box.top:.3f})"


def read_regions(path, cell_name=None):
    """Flat regions of the LAYERS in one cell of a GDS or OASIS file, and the database unit."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        raise RulesError(f"{path}: not a readable layout ({reason})") from None

    # top cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RulesError(f"{path}: the layout holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RulesError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
        cell = tops[0]

    # copy the shapes: a region built on a shape iterator reads the layout lazily and comes out
    # empty once the layout is gone
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        regions[name] = db.Region()
        index = layout.find_layer(number, datatype)
        if index is not None:
            regions[name].insert(cell.begin_shapes_rec(index))
    return regions, layout.dbu


def layer(regions, name):
    return regions.get(name, db.Region())


def box_um(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def lu_b_violations(regions, dbu=DBU):
    """N+ Activ areas in the P-well with a part beyond 20 um of a pSD substrate tie."""
    activ = layer(regions, "Activ")
    psd = layer(regions, "pSD")
    not_pwell = layer(regions, "NWell") + layer(regions, "PWell.block")

    # kit layer derivations
    n_active = activ - (psd + layer(regions, "nSD.block"))
    n_fet = n_active - not_pwell
    ties = (activ & psd) - not_pwell

    # flag every part of N+ farther than 20 um from a tie, by true distance (a 128-gon inside the
    # circle, at most 6 nm short), as the rule text says. The kit deck flags only N+ shapes with
    # no part in reach, and its octagon steps reach up to 21.6 um off the axes.
    reach = ties.minkowski_sum(circle(round(LU_B_REACH / dbu))).merged()
    beyond = n_fet - reach

    # one violation per N+ area
    violations = []
    for polygon in n_fet.overlapping(beyond).each():
        part = beyond & db.Region(polygon)
        violations.append(Violation("LU.b", "Activ", box_um(part.bbox(), dbu)))
    return sorted(violations, key=sort_key)


def wide_space_violations(regions, dbu=DBU):
    """Spaces below the wide-line limits of Metal1 to Metal5 and TopMetal2."""
    violations = []
    for rule in WIDE_RULES:
        metal = layer(regions, rule.layer).merged()
        if metal.is_empty():
            continue

        # wide part
        source = metal - layer(regions, "IND") if rule.layer == "TopMetal2" else metal
        half = round(rule.width / dbu / 2)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # keep the kit deck's reading (wide only where an opening by half the limit leaves metal,
        # run strictly longer than the limit, TopMetal2 under IND never wide) but switch shielding
        # off. With it on, the wide part's edges, which lie on the metal's own, hide every gap
        # between two wide lines and every notch in a wide shape.
        pairs = metal.separation_check(
            wide, round(rule.space / dbu), False, db.Metrics.Euclidian, None,
            round(rule.run / dbu) + 1, None, False)

        # one marker per gap
        for polygon in pairs.polygons().merged().each():
            violations.append(Violation(rule.name, rule.layer, box_um(polygon.bbox(), dbu)))
    return sorted(violations, key=sort_key)


def sort_key(violation):
    box = violation.box
    return violation.rule, box.left, box.bottom, box.right, box.top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", type=Path, help="GDS or OASIS file")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        regions, dbu = read_regions(args.layout, args.cell)
    except RulesError as error:
        print(f"rules error: {error}", file=sys.stderr)
        return 1

    latchup = lu_b_violations(regions, dbu)
    spacing = wide_space_violations(regions, dbu)
    # figures, then violations
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    for violation in latchup + spacing:
        print(violation)
    return 0


if __name__ == "__main__":
    sys.exit(main())
