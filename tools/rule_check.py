#!/usr/bin/env python3
# ---------------------------------------------------------------
# rule_check.py  substrate-tie distance and wide-line space
# ---------------------------------------------------------------
import argparse
import math
import sys

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0

# rule, layers, line wider than, run above, least space (um)
WIDE_RULES = [
    ("metal1_wide", ["Metal1"], 0.30, 1.0, 0.22),
    ("metal2to5_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal1to5_10um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("topmetal2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# a space up to this many times the rule's is still reported as the least
SEARCH_FACTOR = 3.0

CIRCLE_POINTS = 64
DISTANCE_STEP_UM = 0.01


class RuleError(Exception):
    pass


# ---------------------------------------------------------------
# layout
# ---------------------------------------------------------------
def load(path, cell=None):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read GDS: {error}") from error
    if cell:
        if not layout.has_cell(cell):
            raise RuleError(f"{path}: no cell {cell}")
        top = layout.cell(cell)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def flat(layout, top, pair):
    import klayout.db as db

    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------
# LU.b: N+ outside a well against substrate ties
# ---------------------------------------------------------------
def circle(radius, dbu):
    import klayout.db as db

    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(targets, ties, radius, dbu):
    # The circle's corners sit on the true radius and its edges fall inside it
    # by at most 0.12 %, so a cover found here is a cover at the true radius.
    grown = ties.minkowski_sum(circle(radius, dbu)).merged()
    return (targets - grown).is_empty()


def tie_distance(layout, top):
    """Largest distance (um) from any N+ area outside a well to a substrate tie."""
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    cont = flat(layout, top, CONT)
    nplus = (activ - psd) - nwell
    if nplus.is_empty():
        return None, 0
    ties = ((activ & psd) - nwell).interacting(cont)
    if ties.is_empty():
        return math.inf, nplus.count()

    # bisection on the radius
    low, high = 0.0, 1.0
    while not covered(nplus, ties, high, dbu):
        low, high = high, 2 * high
        if high > 1e4:
            return math.inf, nplus.count()
    while high - low > DISTANCE_STEP_UM:
        middle = (low + high) / 2
        if covered(nplus, ties, middle, dbu):
            high = middle
        else:
            low = middle
    return high, nplus.count()


# ---------------------------------------------------------------
# space beside a wide line over a parallel run
# ---------------------------------------------------------------
def wide_part(metal, width_um, dbu):
    """Parts of the metal wider than width_um in every direction (an opening)."""
    half = round(width_um / 2 / dbu) + 1
    return metal.sized(-half).sized(half) & metal


def least_wide_space(metals, dbu, layers, width_um, run_um, space_um):
    """Least space (um) beside a line wider than width_um over a run above run_um."""
    import klayout.db as db

    least = None
    search = round(space_um * SEARCH_FACTOR / dbu)
    run = round(run_um / dbu)
    for name in layers:
        metal = metals[name]
        if metal.is_empty():
            continue
        wide = wide_part(metal, width_um, dbu)
        if wide.is_empty():
            continue
        wide_edges = wide.edges() & metal.edges()
        pairs = metal.space_check(search, False, db.Metrics.Euclidian, None, run)
        for pair in pairs.each():
            for first, second in ((pair.first, pair.second), (pair.second, pair.first)):
                on_wide = db.Edges([first]) & wide_edges
                if on_wide.is_empty():
                    continue
                if projection(on_wide, second) <= run:
                    continue
                distance = pair.distance() * dbu
                least = distance if least is None else min(least, distance)
    return least


def projection(edges, other):
    """Longest overlap of the projections of edges onto the line of other."""
    direction = other.d()
    length = math.hypot(direction.x, direction.y)
    if length == 0:
        return 0
    ux, uy = direction.x / length, direction.y / length
    start = other.p1.x * ux + other.p1.y * uy
    end = other.p2.x * ux + other.p2.y * uy
    low, high = min(start, end), max(start, end)
    best = 0
    for edge in edges.each():
        a = edge.p1.x * ux + edge.p1.y * uy
        b = edge.p2.x * ux + edge.p2.y * uy
        best = max(best, min(high, max(a, b)) - max(low, min(a, b)))
    return best


# ---------------------------------------------------------------
# report
# ---------------------------------------------------------------
def check(path, cell=None):
    layout, top = load(path, cell)
    lines, failures = [], []

    distance, count = tie_distance(layout, top)
    if distance is None:
        lines.append("tie_distance_um = 0  # no N+ area outside a well")
    else:
        lines.append(f"tie_distance_um = {distance:.2f}  # LU.b, {count} N+ areas, limit {TIE_DISTANCE_UM:g}")
        if distance > TIE_DISTANCE_UM:
            failures.append(f"LU.b: an N+ area lies {distance:.2f} um from the nearest substrate tie")

    # each metal is flattened once, since several rules share it
    metals = {name: flat(layout, top, pair) for name, pair in METALS.items()}
    for rule, layers, width, run, space in WIDE_RULES:
        least = least_wide_space(metals, layout.dbu, layers, width, run, space)
        label = f"wider than {width:g} um over a run above {run:g} um, limit {space:g}"
        if least is None:
            lines.append(f"{rule}_space_um = none  # no such pair within {space * SEARCH_FACTOR:g} um, {label}")
            continue
        lines.append(f"{rule}_space_um = {least:.3f}  # {label}")
        if least < space - 1e-9:
            failures.append(f"{rule}: {least:.3f} um beside a line {label}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line space, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file has several")
    args = parser.parse_args(argv)
    try:
        lines, failures = check(args.gds, args.cell)
    except (RuleError, OSError) as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for failure in failures:
        print(f"rule_check: violation: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
