#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py   Latch-up distance and wide-line spacing of a layout
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np
import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---------------------------------------------------------------------------
# Kit values (um)
# ---------------------------------------------------------------------------

TIE_DISTANCE = 20.0              # LU.b
SAMPLE_STEP  = 0.1

# rule, layer, line wider than, parallel run above, minimum space
SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]
SEARCH = 3.0                     # spaces are searched up to SEARCH times the rule


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read ({error})") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise RuleError(f"{path}: layer {name} ({number}/{datatype}) is missing")
        region = db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise RuleError(f"{path}: layer {name} ({number}/{datatype}) is empty")
        regions[name] = region.merged()
    return layout, top, regions


# ---------------------------------------------------------------------------
# LU.b, every point of N+ active outside a well
# ---------------------------------------------------------------------------

def sample(polygon, dbu):
    box = polygon.bbox()
    step = max(1, int(round(SAMPLE_STEP / dbu)))
    xs = np.arange(box.left, box.right + 1, step)
    ys = np.arange(box.bottom, box.top + 1, step)
    if xs[-1] != box.right:
        xs = np.append(xs, box.right)
    if ys[-1] != box.top:
        ys = np.append(ys, box.top)
    grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
    if polygon.is_box():
        return grid
    inside = [polygon.inside(db.Point(int(x), int(y))) for x, y in grid]
    return grid[np.array(inside, dtype=bool)]


def segment_distance(points, segments):
    start = segments[:, 0:2]
    delta = segments[:, 2:4] - start
    length = np.maximum(np.sum(delta * delta, axis=1), 1e-12)
    offset = points[:, None, :] - start[None, :, :]
    fraction = np.clip(np.sum(offset * delta[None, :, :], axis=2) / length[None, :], 0.0, 1.0)
    nearest = start[None, :, :] + fraction[:, :, None] * delta[None, :, :]
    return np.sqrt(np.min(np.sum((points[:, None, :] - nearest) ** 2, axis=2), axis=1))


def tie_distance(layout, regions):
    dbu = layout.dbu
    outside = regions["Activ"] - regions["NWell"]
    n_plus = outside - regions["pSD"]
    ties = outside & regions["pSD"]
    if n_plus.is_empty():
        raise RuleError("no N+ active outside a well")
    if ties.is_empty():
        raise RuleError("no substrate tie (P+ active outside a well)")

    segments = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges()],
                        dtype=float)
    worst = (-1.0, None)
    for polygon in n_plus.each():
        points = sample(polygon, dbu).astype(float)
        for start in range(0, len(points), 4000):
            chunk = points[start:start + 4000]
            distance = segment_distance(chunk, segments)
            index = int(np.argmax(distance))
            if distance[index] > worst[0]:
                worst = (float(distance[index]), chunk[index])
    return worst[0] * dbu, worst[1] * dbu


# ---------------------------------------------------------------------------
# Space beside wide lines
# ---------------------------------------------------------------------------

def wide_space(layout, region, wider, run, limit):
    dbu = layout.dbu
    half = int(round(wider / 2 / dbu)) + 1
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return None
    touching = wide.sized(2)
    minimum_run = int(round(run / dbu)) + 1

    def found(distance):
        pairs = region.space_check(int(round(distance / dbu)), False, db.Metrics.Projection, None,
                                   minimum_run)
        return not pairs.polygons().interacting(touching).is_empty()

    low, high = 0.0, SEARCH * limit
    if not found(high):
        return float("inf")
    while high - low > dbu:
        middle = round((low + high) / 2 / dbu) * dbu
        if middle in (low, high):
            break
        if found(middle):
            high = middle
        else:
            low = middle
    return low


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b distance and wide-line spacing of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    options = parser.parse_args(argv)

    try:
        layout, top, regions = load(options.gds, options.top)
        distance, where = tie_distance(layout, regions)
        spaces = [(rule, layer, wider, run, limit, wide_space(layout, regions[layer], wider, run, limit))
                  for rule, layer, wider, run, limit in SPACING]
    except RuleError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 1

    failed = 0
    print(f"{top.name}: figures beside the kit deck's verdict")
    verdict = "pass" if distance <= TIE_DISTANCE else "FAIL"
    failed += verdict == "FAIL"
    print(f"  LU.b    N+ to substrate tie, largest    {distance:8.2f} um  max {TIE_DISTANCE:5.2f}  "
          f"{verdict}  at ({where[0]:.2f}, {where[1]:.2f})")
    for rule, layer, wider, run, limit, space in spaces:
        label = f"{layer} beside > {wider:g} um, run > {run:g} um"
        if space is None:
            print(f"  {rule:<7} {label:<38} no wide line")
            continue
        if space == float("inf"):
            print(f"  {rule:<7} {label:<38} none under {SEARCH * limit:.2f} um  min {limit:5.2f}  pass")
            continue
        verdict = "pass" if space >= limit else "FAIL"
        failed += verdict == "FAIL"
        print(f"  {rule:<7} {label:<38} {space:8.3f} um  min {limit:5.2f}  {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
