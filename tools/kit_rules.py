#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py    Latch-up and wide-metal spacing figures of a GDS
# ==============================================================================

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# name, layer, GDS layer, wider than (um), run above (um), least space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",    (8, 0),   0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    (8, 0),   10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    (10, 0),  0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    (10, 0),  10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    (30, 0),  0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    (30, 0),  10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    (50, 0),  0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    (50, 0),  10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    (67, 0),  0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    (67, 0),  10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0,   50.0, 5.00),
]

LATCHUP_LIMIT = 20.0

# A circle of this many points stands in for Euclidean distance. The polygon
# lies inside the circle, so a figure reads high by at most 1 - cos(pi / 256).
CIRCLE_POINTS = 256
RESOLUTION = 0.001

# Spaces are searched out to this multiple of the rule's space
SEARCH = 4


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: cannot read GDS ({error})") from error
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: GDS holds no cell")
    if all(top.bbox().empty() for top in tops):
        raise RuleError(f"{path}: GDS holds no shapes")
    return layout, tops


def region(layout, tops, layer):
    index = layout.find_layer(*layer)
    result = db.Region()
    if index is None:
        return result
    for top in tops:
        result.insert(db.Region(top.begin_shapes_rec(index)))
    return result.merged()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def grown(shapes, distance, dbu):
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return shapes.minkowski_sum(db.Polygon(points))


def latchup_distance(layout, tops):
    """Largest distance in um from N+ outside a well to a substrate tie.

    None when there is no N+ outside a well, infinity when there is no tie.
    """
    activ = region(layout, tops, ACTIV)
    psd = region(layout, tops, PSD)
    nwell = region(layout, tops, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    dbu = layout.dbu
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def wide_space(layout, tops, rule):
    """Least space in um beside a line of the rule's width over its run.

    None when no such pair lies within SEARCH times the rule's space.
    """
    _, _, layer, width, run, space = rule
    dbu = layout.dbu
    metal = region(layout, tops, layer)
    if metal.is_empty():
        return None

    # opening by just over half the width keeps what is wider than it
    half = round(width / dbu / 2) + 1
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return None
    wide_edges = wide.edges()

    search = round(SEARCH * space / dbu)
    least_run = round(run / dbu) + 1
    pairs = metal.space_check(search, False, db.Metrics.Euclidian, None, least_run)
    least = None
    for pair in pairs.each():
        beside = any((db.Edges([edge]) & wide_edges).length() >= least_run
                     for edge in (pair.first, pair.second))
        if beside:
            distance = pair.distance() * dbu
            least = distance if least is None else min(least, distance)
    return least


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(path):
    """Rows of (rule, description, figure, limit, violated) for one GDS."""
    layout, tops = read_layout(path)
    rows = []

    distance = latchup_distance(layout, tops)
    if distance is None:
        rows.append(("LU.b", "N+ to substrate tie, largest", None, LATCHUP_LIMIT, False))
    else:
        rows.append(("LU.b", "N+ to substrate tie, largest", distance, LATCHUP_LIMIT,
                     distance > LATCHUP_LIMIT))

    for rule in WIDE_RULES:
        name, layer, _, width, run, space = rule
        least = wide_space(layout, tops, rule)
        text = f"{layer} beside wider than {width:g} over {run:g}"
        rows.append((name, text, least, space,
                     least is not None and least < space - 1e-9))
    return rows


def print_rows(path, rows):
    print(path)
    print(f"  {'rule':<7} {'figure':<44} {'value um':>10} {'limit um':>9} "
          f"{'margin um':>10}  verdict")
    for name, text, value, limit, violated in rows:
        verdict = "VIOLATION" if violated else "met"
        if value is None:
            shown, margin = "none", "-"
            if name == "LU.b":
                text = "no N+ outside a well"
            else:
                shown = f">{SEARCH * limit:.3f}"
        elif math.isinf(value):
            shown, margin = "no tie", "-"
        else:
            shown = f"{value:.3f}"
            margin = f"{(limit - value if name == 'LU.b' else value - limit):.3f}"
        print(f"  {name:<7} {text:<44} {shown:>10} {limit:>9.3f} {margin:>10}  {verdict}")


def main(argv):
    if not argv:
        print("usage: kit_rules.py FILE.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            rows = measure(path)
        except RuleError as error:
            print(f"ERROR: {error}", file=sys.stderr)
            status = 2
            continue
        print_rows(path, rows)
        if any(row[4] for row in rows):
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
