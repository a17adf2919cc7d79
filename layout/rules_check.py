#!/usr/bin/env python3
# Latch-up and wide-metal spacing check

import math
import sys

import klayout.db as db

# Layers (GDS layer, datatype), from the PDK's KLayout DRC layer definitions
# (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc). The metal drawing
# layers agree with the PDK's layer map (libs.tech/klayout/tech/sg13g2.map).
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
CONT = (6, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# The PDK draws N+ as Activ outside pSD and nSD block, so nSD drawing (7/0) is
# optional and is not read. TopMetal1 (126/0) has no wide-line rule, only its
# flat 1.64 um space (TM1.b), so it is not read either.

# Substrate tie reach (LU.b), um
TIE_REACH = 20.0

# Draw the reach as a 256-gon inscribed in the 20 um circle. It errs inward by
# at most 1.5 nm, below the 5 nm grid.
REACH_SIDES = 256

# Wide-line spacing rules: name, layer, line wider than, parallel run above, space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class CheckError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: cannot read ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path}: no top cell")
    return layout, tops


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def point_distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    best = math.inf
    for edge in polygon.each_edge():
        dx = edge.p2.x - edge.p1.x
        dy = edge.p2.y - edge.p1.y
        length2 = dx * dx + dy * dy
        t = 0.0
        if length2 > 0:
            t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
            t = min(1.0, max(0.0, t))
        best = min(best, math.hypot(edge.p1.x + t * dx - point.x, edge.p1.y + t * dy - point.y))
    return best


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)

    # Find N+ outside NWell and the contacted P+ ties
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))

    # Cut away what lies within reach of a tie. Every part of the N+ must be in
    # reach, which is stricter than the PDK's deck: it flags only N+ shapes with
    # no part in reach, and it grows the ties by octagons.
    radius = TIE_REACH / dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / REACH_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / REACH_SIDES)))
        for k in range(REACH_SIDES)])
    beyond = (nplus - ties.minkowski_sum(circle).merged()).merged()
    if beyond.is_empty():
        return 0, None

    # Take the corner farthest from any tie as the worst place
    tie_polygons = list(ties.each())
    worst = (-1.0, None)
    for polygon in beyond.each():
        for point in polygon.each_point_hull():
            distance = min((point_distance(point, tie) for tie in tie_polygons), default=math.inf)
            if distance > worst[0]:
                worst = (distance, point)
    distance, point = worst
    place = f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"
    if math.isinf(distance):
        return beyond.count(), f"at {place}, no substrate tie in the cell"
    return beyond.count(), f"at {place}, {distance * dbu:.3f} um from the nearest tie, limit {TIE_REACH:g} um"


def check_spacing(layout, cell, layer, width, run, space):
    dbu = layout.dbu
    metal = region(layout, cell, METAL[layer])

    # Open the metal by half the width to keep the wide lines
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Space from any metal to a wide line over a run above the limit
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1)
    if pairs.is_empty():
        return 0, None

    # Count merged markers and take the closest pair as the worst place
    count = pairs.polygons().merged().count()
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    center = closest.bbox().to_dtype(dbu).center()
    return count, f"{closest.distance() * dbu:.3f} um space at ({center.x:.3f}, {center.y:.3f}) um, limit {space:g} um"


def report(cell_name, rule, count, worst):
    line = f"{cell_name}  {rule:<6}  {count} violation{'' if count == 1 else 's'}"
    if worst:
        line += f", worst {worst}"
    print(line, flush=True)


def main(paths):
    if not paths:
        print("rules_check: no GDS file given", file=sys.stderr)
        return 2

    failed_files = 0
    violations = 0
    for path in paths:
        print(f"== {path}", flush=True)
        try:
            layout, tops = load(path)
        except CheckError as error:
            print(f"rules_check: {error}", file=sys.stderr, flush=True)
            failed_files += 1
            continue

        for cell in tops:
            count, worst = check_latchup(layout, cell)
            report(cell.name, "LU.b", count, worst)
            violations += count
            for rule, layer, width, run, space in SPACING_RULES:
                count, worst = check_spacing(layout, cell, layer, width, run, space)
                report(cell.name, rule, count, worst)
                violations += count

    # Summarize and fail on any violation or unchecked file
    print(f"rules_check: {violations} violation{'' if violations == 1 else 's'} "
          f"in {len(paths) - failed_files} file(s), {failed_files} file(s) not checked", flush=True)
    if failed_files:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
