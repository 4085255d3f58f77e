"""Latch-up and wide-line spacing figures of a GDS."""

import argparse
import math
import sys

import klayout.db as db

# Layer numbers (GDS layer, datatype) from the kit's sg13g2.map and drc/rule_decks/layers_def.drc.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b of the kit's rule deck
TIE_REACH_UM = 20.0

# Wide-line spacing rules: (name, layer, width above, parallel run above, least space), all in um,
# as the kit's deck states them (sg13g2_tech_default.json).
SPACING_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    *[(f"M{number}.e", layer, 0.39, 1.0, 0.24)
      for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))],
    *[(f"M{number}.f", layer, 10.0, 10.0, 0.6)
      for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# Circle used to grow the ties; 128 sides read a distance at most 0.03% high.
CIRCLE_SIDES = 128


class LayoutError(Exception):
    pass


def read(path):
    """The single top cell of the GDS at path, with its layout."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def grown(ties, distance):
    """The ties grown by distance (dbu) in every direction."""
    if distance <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(distance)).merged()


def latch_up(layout, cell):
    """LU.b: the farthest point of N+ diffusion in substrate from a substrate tie, and the N+ areas past 20 um."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd - nwell).merged()
    ties = (activ & psd - nwell).merged()
    reach = round(TIE_REACH_UM / layout.dbu)
    if n_plus.is_empty():
        return {"n_areas": 0, "worst_um": 0.0, "beyond": 0}
    if ties.is_empty():
        return {"n_areas": n_plus.count(), "worst_um": math.inf, "beyond": n_plus.count()}
    beyond = n_plus.interacting(n_plus - grown(ties, reach)).count()

    # bisect on the growth that just covers every N+ area
    low, high = 0, max(reach, 1)
    while not (n_plus - grown(ties, high)).is_empty():
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return {"n_areas": n_plus.count(), "worst_um": high * layout.dbu, "beyond": beyond}


def wide_spacing(layout, cell, layer, width, run, space):
    """Violations of one wide-line rule and the least space found beside wide lines."""
    metal = region(layout, cell, layer)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    projection = round((run + 0.001) / layout.dbu)

    def pairs(distance):
        return metal.separation_check(wide, round(distance / layout.dbu), False, db.Region.Euclidian,
                                      None, projection, None)

    violations = pairs(space).count()
    near = [pair.distance() * layout.dbu for pair in pairs(search_range(space)).each()]
    return {"violations": violations, "smallest_um": min(near) if near else None}


def search_range(space):
    """How far beside a wide line the smallest space is looked for."""
    return max(2 * space, space + 1.0)


def measure(path):
    layout, cell = read(path)
    lu = latch_up(layout, cell)
    spacing = {name: wide_spacing(layout, cell, layer, width, run, space)
               for name, layer, width, run, space in SPACING_RULES}
    return cell.name, lu, spacing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        name, lu, spacing = measure(args.gds)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"layout_rules: {args.gds}, cell {name}")
    print(f"LU.b: {lu['n_areas']} N+ areas in substrate")
    print(f"lu_b_worst_um = {lu['worst_um']:.3f}")
    print(f"lu_b_beyond = {lu['beyond']}")
    for rule, (_, _, width, run, space) in zip(spacing, SPACING_RULES):
        figures = spacing[rule]
        smallest = "none" if figures["smallest_um"] is None else f"{figures['smallest_um']:.3f}"
        key = rule.replace(".", "_").lower()
        print(f"{rule}: at least {space} um beside lines wider than {width} um over a run above {run} um,"
              f" smallest space looked for up to {search_range(space):g} um")
        print(f"{key}_violations = {figures['violations']}")
        print(f"{key}_smallest_um = {smallest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
