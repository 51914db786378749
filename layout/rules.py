"""Our own measurement of SG13G2 rules LU.b and the wide-metal spaces on drawn GDS."""
import sys

import klayout.db as kdb
import numpy as np

LU_B = 20.0
LU_STEP = 0.1

# name, layer, line wider than, parallel run above, space (um)
WIDE_SPACE = [
    ("M1.e", 8, 0.3, 1.0, 0.22),
    ("M1.f", 8, 10.0, 10.0, 0.6),
    ("M2.e", 10, 0.39, 1.0, 0.24),
    ("M2.f", 10, 10.0, 10.0, 0.6),
    ("M3.e", 30, 0.39, 1.0, 0.24),
    ("M3.f", 30, 10.0, 10.0, 0.6),
    ("M4.e", 50, 0.39, 1.0, 0.24),
    ("M4.f", 50, 10.0, 10.0, 0.6),
    ("M5.e", 67, 0.39, 1.0, 0.24),
    ("M5.f", 67, 10.0, 10.0, 0.6),
    ("TM2.bR", 134, 5.0, 50.0, 5.0),
]
METALS = (8, 10, 30, 50, 67, 126, 134)


def region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(layer, 0)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def inside(points, polygon):
    """Even-odd test of many points against one polygon with holes."""
    result = np.zeros(len(points), bool)
    x, y = points[:, 0], points[:, 1]
    for edge in polygon.each_edge():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        if y1 == y2:
            continue
        crosses = (y >= min(y1, y2)) & (y < max(y1, y2))
        x_at = x1 + (y - y1) * (x2 - x1) / (y2 - y1)
        result ^= crosses & (x < x_at)
    return result


def samples(polygon, step):
    """Vertices, edge points and interior grid points of a polygon, in dbu."""
    points = [np.array([[p.x, p.y] for p in polygon.each_point_hull()], float)]
    for edge in polygon.each_edge():
        count = max(1, int(edge.length() / step))
        t = np.arange(count)[:, None] / count
        points.append(np.array([edge.p1.x, edge.p1.y]) * (1 - t) + np.array([edge.p2.x, edge.p2.y]) * t)
    box = polygon.bbox()
    grid = np.stack(np.meshgrid(np.arange(box.left, box.right, step),
                                np.arange(box.bottom, box.top, step)), -1).reshape(-1, 2)
    points.append(grid[inside(grid, polygon)])
    return np.concatenate(points)


def distance_to_edges(points, edges):
    start, end = edges[:, :2], edges[:, 2:]
    span = end - start
    length2 = np.maximum((span ** 2).sum(1), 1e-12)
    nearest = np.empty(len(points))
    for first in range(0, len(points), 2000):
        chunk = points[first:first + 2000, None, :]
        t = np.clip(((chunk - start) * span).sum(2) / length2, 0, 1)
        foot = start + t[..., None] * span
        nearest[first:first + 2000] = np.sqrt(((chunk - foot) ** 2).sum(2)).min(1)
    return nearest


def latchup(cell, dbu):
    """LU.b: the farthest point of any N+ area from its nearest substrate tie.

    N+ area: Activ (1/0) under nSD (7/0) or not under pSD (14/0), outside NWell (31/0).
    Substrate tie: Activ under pSD outside NWell that holds a Cont (6/0) under Metal1 (8/0),
    which is what a ptap1 draws. The area is sampled every 0.1 um, so the figure may be
    low by less than 0.1 um.
    """
    activ, nsd, psd, nwell = (region(cell, layer) for layer in (1, 7, 14, 31))
    contacted = region(cell, 6) & region(cell, 8)
    nplus = ((activ & nsd) + (activ - psd)).merged() - nwell
    ties = ((activ & psd) - nwell).interacting(contacted)
    if nplus.is_empty():
        return True, "no N+ area outside NWell"
    if ties.is_empty():
        return False, f"N+ area {nplus.area() * dbu ** 2:.1f} um2 and no substrate tie"

    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges()], float)
    farthest = 0.0
    for polygon in nplus.each():
        points = samples(polygon, LU_STEP / dbu)
        reach = distance_to_edges(points, edges)
        for tie in ties.each():
            reach[inside(points, tie)] = 0.0
        farthest = max(farthest, reach.max() * dbu)
    ok = farthest <= LU_B
    return ok, f"N+ area {nplus.area() * dbu ** 2:.1f} um2, farthest point {farthest:.2f} um " \
               f"from a tie, at most {LU_B:g} um"


def wide_space(cell, dbu, layer, width, run, space):
    """Smallest space between a line wider than width and any metal of its layer, over a
    parallel run above run. Only gaps up to twice the rule plus 1 um are looked at.

    Shielding is off because the wide lines are also part of the metal, and their
    shared edges would otherwise hide every pair. It does not change the smallest gap.
    The kit's deck runs this check with shielding on, so it passes a 0.2 um gap between
    wide Metal1 lines, and this measurement is the only one of these rules we have.
    """
    metal = region(cell, layer).merged()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return True, "no wide line"
    window = round((2 * space + 1) / dbu)
    pairs = metal.separation_check(wide, window, False, kdb.Metrics.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    gaps = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
    if not gaps:
        return True, f"no neighbour within {window * dbu:g} um"
    smallest = min(gaps)
    return smallest >= space - 1e-6, f"smallest space {smallest:.3f} um, at least {space:g} um"


def measure(path):
    """Print the figures of every top cell in a GDS; True when every rule holds."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        print(f"{path}: cannot read: {error}")
        return False
    tops = list(layout.top_cells())
    if not tops:
        print(f"{path}: no cell")
        return False

    ok = True
    for cell in tops:
        print(f"{cell.name} ({path})")
        if all(region(cell, layer).is_empty() for layer in METALS):
            print("  no metal, nothing to measure: fail")
            ok = False
            continue

        results = [("LU.b", *latchup(cell, layout.dbu))]
        for name, layer, width, run, space in WIDE_SPACE:
            passed, text = wide_space(cell, layout.dbu, layer, width, run, space)
            results.append((f"{name} (wider than {width:g}, run above {run:g})", passed, text))
        for name, passed, text in results:
            print(f"  {name:36} {text}: {'ok' if passed else 'BROKEN'}")
            ok &= passed
    return ok


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...")
        return 2
    ok = True
    for path in paths:
        ok &= measure(path)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
