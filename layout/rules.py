"""Our own measurements of SG13G2 rules on drawn GDS: LU.b, wide-metal spaces, current density."""
import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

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


# Current density: SG13G2 Process Specification, Section 2.15 for metals and cuts and
# Section 2.8 for Rppd, each for 11 years at 105 C

CONDUCTORS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30,
              "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}

# cut: layer, conductors below, conductor above, mA per cut
CUTS = {
    "Cont": (6, ("Activ", "GatPoly"), "Metal1", 0.3),
    "Via1": (19, ("Metal1",), "Metal2", 0.4),
    "Via2": (29, ("Metal2",), "Metal3", 0.4),
    "Via3": (49, ("Metal3",), "Metal4", 0.4),
    "Via4": (66, ("Metal4",), "Metal5", 0.4),
    "TopVia1": (125, ("Metal5",), "TopMetal1", 1.4),
    "TopVia2": (133, ("TopMetal1",), "TopMetal2", 10.0),
}

# metal: widths of a narrow line (um) and its current (mA), then mA per um above them
METAL_LIMITS = {
    "Metal1": ((0.16, 0.36), 0.36, 1.0),
    "Metal2": ((0.2, 0.3), 0.6, 2.0),
    "Metal3": ((0.2, 0.3), 0.6, 2.0),
    "Metal4": ((0.2, 0.3), 0.6, 2.0),
    "Metal5": ((0.2, 0.3), 0.6, 2.0),
    "TopMetal1": (None, None, 15.0),
    "TopMetal2": (None, None, 16.0),
}

# Rppd: mA per um of width, lowest sheet resistance (ohm) and largest line width delta (um).
# The sheet is the kit's bcs corner, 234 ohm, less 1 % for tc1 and tc2 at -40 C.
RPPD_DENSITY = 1.2
RPPD_SHEET_LOW = 234.0 * 0.99
RPPD_WIDTH_DELTA = 0.036
SUPPLY_HIGH = 1.32  # V, top of the specification's vdd range

POLYRES, RES_MARK, SALBLOCK, PSD, NSD = 128, 24, 28, 14, 7
REPORT_ORDER = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
                "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "Rppd"]
KINDS = ("main", "reference", "supply")
IDLE_LINE = re.compile(r"idle (\w+): (\S.*)")

# The current model errs high. A transistor cell carries its net's current divided by
# the number of cells on that net which share its other net, and a resistor at most the
# top supply over its lowest resistance. A part (one merged piece of metal, or the cuts
# that join two pieces) carries what lies beyond it, seen from the pin, or from the
# heaviest side on a net without one, capped at the net's current. A part on a loop
# carries the whole of it. A source or drain strip takes the part of its cell's share
# that the fingers beside it conduct (two of five for an inner strip of a five-finger
# cell), and a cell with source and drain on one net (a dummy) none. A width is the
# narrowest anywhere on the piece, for a rectangle its narrow side.


class TraceError(Exception):
    pass


def own_region(cell, layer):
    index = cell.layout().find_layer(layer, 0)
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


class Pieces:
    """Merged conductor shapes, with a coarse grid to find them by place."""

    GRID = 2000  # dbu

    def __init__(self):
        self.layer, self.polygon = [], []
        self.grid = defaultdict(list)

    def tiles(self, box):
        for x in range(box.left // self.GRID, box.right // self.GRID + 1):
            for y in range(box.bottom // self.GRID, box.top // self.GRID + 1):
                yield x, y

    def add(self, layer, polygon):
        self.layer.append(layer)
        self.polygon.append(polygon)
        for tile in self.tiles(polygon.bbox()):
            self.grid[tile].append(len(self.polygon) - 1)

    def at(self, point, layers):
        for index in self.grid.get((point.x // self.GRID, point.y // self.GRID), ()):
            if self.layer[index] in layers and self.polygon[index].inside(point):
                return index
        return None

    def touching(self, region, layer):
        found = set()
        for tile in self.tiles(region.bbox().enlarged(1, 1)):
            for index in self.grid.get(tile, ()):
                if self.layer[index] == layer and index not in found and \
                        not kdb.Region(self.polygon[index]).interacting(region).is_empty():
                    found.add(index)
        return found


class Tracing:
    """Pieces of every conductor, the cuts between them, the transistor cells, the
    resistors and the labels of one flattened top cell."""

    def __init__(self, cell):
        layout = cell.layout()
        self.dbu = layout.dbu
        activ, poly = region(cell, CONDUCTORS["Activ"]), region(cell, CONDUCTORS["GatPoly"])
        marks = (region(cell, POLYRES) + region(cell, RES_MARK)).merged()

        # pieces; a transistor's channel and a resistor's body split their conductor
        self.pieces = Pieces()
        for name, layer in CONDUCTORS.items():
            shapes = {"Activ": activ - poly, "GatPoly": poly - marks}.get(name)
            for polygon in (region(cell, layer) if shapes is None else shapes).merged().each():
                self.pieces.add(name, polygon)

        # cuts, grouped by the two pieces they join
        self.cuts = {}
        for name, (layer, below, above, _) in CUTS.items():
            for polygon in region(cell, layer).merged().each():
                centre = polygon.bbox().center()
                lower, upper = self.pieces.at(centre, below), self.pieces.at(centre, (above,))
                if lower is None or upper is None:
                    continue
                count, box = self.cuts.get((name, lower, upper), (0, kdb.Box()))
                self.cuts[name, lower, upper] = (count + 1, box + polygon.bbox())

        parent = list(range(len(self.pieces.polygon)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for _, lower, upper in self.cuts:
            parent[root(lower)] = root(upper)
        self.net = [root(index) for index in range(len(parent))]

        # transistor cells: every placed cell whose own shapes hold a channel
        self.devices = []
        channels, covered = {}, kdb.Region()
        walk = cell.begin_instances_rec()
        while not walk.at_end():
            child = walk.inst_cell()
            if child.cell_index() not in channels:
                channels[child.cell_index()] = (own_region(child, CONDUCTORS["Activ"])
                                                & own_region(child, CONDUCTORS["GatPoly"])) \
                    - own_region(child, POLYRES) - own_region(child, RES_MARK)
            local = channels[child.cell_index()]
            if not local.is_empty():
                placed = local.transformed(walk.trans() * walk.inst_trans())
                covered += placed
                strips = self.pieces.touching(placed, "Activ")
                fingers = {strip: placed.interacting(kdb.Region(self.pieces.polygon[strip])).count()
                           for strip in strips}
                self.devices.append((placed.bbox(), strips, fingers, placed.count()))
            walk.next()
        self.stray = not (((activ & poly) - marks) - covered).is_empty()
        self.device_nets = [frozenset(self.net[piece] for piece in strips)
                            for _, strips, _, _ in self.devices]

        # resistors: a marked body between poly heads
        implants = [region(cell, layer) for layer in (PSD, SALBLOCK, NSD)]
        self.resistors = []
        for body in marks.each():
            heads = self.pieces.touching(kdb.Region(body), "GatPoly")
            if not heads:
                continue
            inside_psd, inside_salblock = ((kdb.Region(body) - implant).is_empty()
                                           for implant in implants[:2])
            rppd = inside_psd and inside_salblock and (kdb.Region(body) & implants[2]).is_empty()
            box = body.bbox()
            width = min(box.width(), box.height()) * self.dbu
            if len(heads) == 2:
                # current runs from head to head, so the width is the body's other side
                first, second = (self.pieces.polygon[head].bbox().center() for head in heads)
                along_y = abs(second.y - first.y) >= abs(second.x - first.x)
                width = (box.width() if along_y else box.height()) * self.dbu
            length = body.area() * self.dbu ** 2 / width
            self.resistors.append((box, heads, rppd, width, length))

        # labels of the top cell on conductor layers, any datatype
        self.labels, self.loose = defaultdict(set), set()
        names = {layer: name for name, layer in CONDUCTORS.items()}
        for index in layout.layer_indexes():
            conductor = names.get(layout.get_info(index).layer)
            if conductor is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                piece = self.pieces.at(kdb.Point(shape.text.x, shape.text.y), (conductor,))
                if piece is None:
                    self.loose.add(shape.text.string)
                else:
                    self.labels[shape.text.string].add(piece)

    def where(self, box):
        return f"({box.center().x * self.dbu:.2f}, {box.center().y * self.dbu:.2f})"

    def find(self, name, unlabelled):
        """The net of a label, or the one unlabelled net that transistor cells join to
        both nets that unlabelled names for it."""
        if name in self.labels:
            nets = {self.net[piece] for piece in self.labels[name]}
            if len(nets) > 1:
                raise TraceError(f"labels {name} sit on {len(nets)} unconnected nets")
            return nets.pop()
        if name in self.loose:
            raise TraceError(f"label {name} is on no shape of its layer")
        if name not in unlabelled:
            raise TraceError(f"no label {name}")
        named = {self.net[piece] for pieces in self.labels.values() for piece in pieces}
        joined = []
        for other in unlabelled[name]:
            net = self.find(other, {})
            joined.append({candidate for nets in self.device_nets if net in nets
                           for candidate in nets if candidate not in named})
        found = joined[0] & joined[1]
        if len(found) != 1:
            raise TraceError(f"{len(found)} unlabelled nets join {' and '.join(unlabelled[name])} "
                             f"through transistor cells, expected exactly one for {name}")
        return found.pop()


def line_limit(metal, width):
    narrow, current, density = METAL_LIMITS[metal]
    if narrow and width < narrow[0] - 1e-6:
        return None
    if narrow and width <= narrow[1] + 1e-6:
        return current
    return density * width


def narrowest(polygon):
    """The narrowest width of a piece in dbu, and where it is."""
    box = polygon.bbox()
    reach = max(box.width(), box.height()) + 1
    pairs = kdb.Region(polygon).width_check(reach, False, kdb.Metrics.Projection)
    widths = [(pair.distance(), pair.bbox()) for pair in pairs.each()]
    if not widths:
        return min(box.width(), box.height()), box
    return min(widths, key=lambda width: width[0])


def split(nodes, links, node=None, link=None):
    """Connected groups of nodes with one node or one link left out."""
    group, groups = {}, []
    for start in nodes:
        if start == node or start in group:
            continue
        group[start] = len(groups)
        members, stack = [start], [start]
        while stack:
            for other, key in links[stack.pop()]:
                if other != node and key != link and other not in group:
                    group[other] = len(groups)
                    members.append(other)
                    stack.append(other)
        groups.append(members)
    return group, groups


def net_parts(tracing, name, net, current):
    """Every part of one net with the current it carries: (layer, size text, current,
    limit, box, devices served), and a line about the net."""
    items, holders = {}, defaultdict(set)
    on_net = [index for index, nets in enumerate(tracing.device_nets) if net in nets]
    share = defaultdict(int)
    for index in on_net:
        share[tracing.device_nets[index] - {net}] += 1
    for index in on_net:
        others = tracing.device_nets[index] - {net}
        _, strips, fingers, channels = tracing.devices[index]
        cell_current = current / share[others] if others else 0.0
        for piece in strips:
            if tracing.net[piece] == net:
                items["cell", index, piece] = cell_current * fingers[piece] / channels
                holders[piece].add(("cell", index, piece))

    resistors = []
    for index, (box, heads, rppd, width, length) in enumerate(tracing.resistors):
        here = [piece for piece in heads if tracing.net[piece] == net]
        if not here:
            continue
        if not rppd:
            raise TraceError(f"the resistor at {tracing.where(box)} is no rppd, "
                             "so its limit is not known")
        lowest = RPPD_SHEET_LOW * length / (width + RPPD_WIDTH_DELTA)
        items["resistor", index] = min(current, 1000 * SUPPLY_HIGH / lowest)
        resistors.append(("Rppd", f"{width:.2f} um wide", items["resistor", index],
                          RPPD_DENSITY * width, box, 1))
        for piece in here:
            holders[piece].add(("resistor", index))
    devices = len({key[:2] for key in items})
    if not devices:
        raise TraceError(f"no transistor cell or resistor on {name}, so no DC path to trace")

    pins = {piece for piece in tracing.labels.get(name, ()) if tracing.net[piece] == net}
    for piece in pins:
        items["pin", piece] = current
        holders[piece].add(("pin", piece))
    through = sum(weight for key, weight in items.items() if key[0] != "pin")
    cap = current if len(pins) > 1 else min(current, through)

    nodes = [index for index, owner in enumerate(tracing.net) if owner == net]
    links = defaultdict(list)
    for key in tracing.cuts:
        links[key[1]].append((key[2], key))
        links[key[2]].append((key[1], key))
    looped = set()
    for key in tracing.cuts:
        if tracing.net[key[1]] == net:
            group, _ = split(nodes, links, link=key)
            if group[key[1]] == group[key[2]]:
                looped.add(key)

    # The loads are sums over sets, whose order follows the string hash of each run, so
    # they are taken with fsum: a plain sum would differ in its last bits from run to run
    # and pick a different one of equally loaded parts as the worst.
    def carried(served):
        count = len({key[:2] for key in served if key[0] != "pin"})
        return min(cap, math.fsum(items[key] for key in served)), count

    def beyond(groups, own):
        loads = [set().union(*(holders[piece] for piece in members)) for members in groups]
        if len(pins) == 1:
            pin = ("pin", next(iter(pins)))
            anchor = next((index for index, load in enumerate(loads) if pin in load), None)
        else:
            weights = [math.fsum(items[key] for key in load) for load in loads]
            anchor = weights.index(max(weights)) if weights else None
        return carried(own.union(*(load for index, load in enumerate(loads) if index != anchor)))

    parts = list(resistors)
    for node in nodes:
        metal = tracing.pieces.layer[node]
        if metal not in METAL_LIMITS:
            continue
        if any(key in looped for _, key in links[node]):
            load, count = cap, devices
        else:
            load, count = beyond(split(nodes, links, node=node)[1], holders[node])
        if load > 0:
            width, box = narrowest(tracing.pieces.polygon[node])
            width *= tracing.dbu
            limit = line_limit(metal, width)
            parts.append((metal, f"{width:.2f} um wide", load, limit, box, count))
    for key, (cuts, box) in tracing.cuts.items():
        if tracing.net[key[1]] != net:
            continue
        if key in looped:
            load, count = cap, devices
        else:
            load, count = beyond(split(nodes, links, link=key)[1], set())
        if load > 0:
            parts.append((key[0], f"{cuts} cut{'s' if cuts > 1 else ''}", load,
                          cuts * CUTS[key[0]][3], box, count))

    cells = len(on_net)
    about = [f"{cells} transistor cell{'s' * (cells != 1)}"] if cells else []
    if resistors:
        about.append(f"{len(resistors)} resistor{'s' * (len(resistors) != 1)}")
    about.append(f"{len(pins) or 'no'} pin{'s' * (len(pins) != 1)}")
    if cap < current * (1 - 1e-9):
        about.append(f"at most {cap:.3f} mA through them")
    about = ", ".join(about)
    return parts, devices, about


def dc_paths(cell, asked, currents, unlabelled):
    """Print the most loaded part of each layer on each asked net; True when none is over."""
    tracing = Tracing(cell)
    ok = True
    if tracing.stray:
        print("  DC paths: a transistor is drawn outside any cell reference: fail")
        ok = False
    for name, kind in asked:
        current = currents[kind][0]
        try:
            net = tracing.find(name, unlabelled)
            parts, devices, about = net_parts(tracing, name, net, current)
        except TraceError as error:
            print(f"  {name:36} {error}: fail")
            ok = False
            continue
        print(f"  {name}: {kind} current {current:.3f} mA, {about}")
        for layer in REPORT_ORDER:
            rows = [part for part in parts if part[0] == layer]
            if not rows:
                continue
            worst = max(rows, key=lambda part: math.inf if part[3] is None else part[2] / part[3])
            over = sum(1 for part in rows if part[3] is None or part[2] > part[3] * (1 + 1e-9))
            _, size, load, limit, box, count = worst
            where = tracing.where(box)
            text = f"{size} at {where}, {load:.3f} mA for {count} of {devices} devices, "
            text += "no figure below the narrowest line of Section 2.15" if limit is None \
                else f"at most {limit:.3f} mA, {100 * load / limit:.0f} % of it"
            if over > 1:
                text += f", {over} parts over"
            print(f"  {name + ' ' + layer:36} {text}: {'ok' if not over else 'BROKEN'}")
            ok &= not over
    return ok


def read_currents(path, corners):
    """The largest main, reference (supply less main) and supply currents over the corners,
    each with its corner, from the bench's idle lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}")
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = IDLE_LINE.fullmatch(line.strip())
        if not match:
            raise TraceError(f"{path}:{number}: not an idle line: {line[:60]!r}")
        corner, values = match.group(1), {}
        for field in match.group(2).split(", "):
            key, _, value = field.partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise TraceError(f"{path}:{number}: cannot read {field!r}")
        if corner not in corners or corner in figures:
            raise TraceError(f"{path}:{number}: corner {corner} not asked for, or twice")
        for key in ("idd_ma", "main_ma"):
            if not 0 < values.get(key, math.nan) < math.inf:
                raise TraceError(f"{path}:{number}: no positive {key}")
        if values["idd_ma"] <= values["main_ma"]:
            raise TraceError(f"{path}:{number}: idd_ma is not above main_ma")
        figures[corner] = values
    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise TraceError(f"{path}: no line for {', '.join(missing)}")

    def largest(figure):
        return max((figure(values), corner) for corner, values in figures.items())

    return {"main": largest(lambda values: values["main_ma"]),
            "reference": largest(lambda values: values["idd_ma"] - values["main_ma"]),
            "supply": largest(lambda values: values["idd_ma"])}


def measure(path, asked=None, currents=None, unlabelled=None, seen=None):
    """Print the figures of every top cell in a GDS; True when every rule holds. The names
    of the top cells go into seen."""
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
        if seen is not None:
            seen.add(cell.name)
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
        if asked and cell.name in asked:
            ok &= dc_paths(cell, asked[cell.name], currents, unlabelled)
    return ok


def parse_nets(texts, unlabelled_texts):
    asked, unlabelled = defaultdict(list), {}
    for text in texts:
        match = re.fullmatch(r"([\w.-]+):([\w,]+)=(\w+)", text)
        if not match or match.group(3) not in KINDS:
            raise TraceError(f"--nets {text}: expected CELL:NET,NET=KIND, "
                             f"KIND one of {', '.join(KINDS)}")
        asked[match.group(1)] += [(net, match.group(3)) for net in match.group(2).split(",") if net]
    for text in unlabelled_texts:
        match = re.fullmatch(r"(\w+)=(\w+),(\w+)", text)
        if not match:
            raise TraceError(f"--unlabelled {text}: expected NET=NET,NET")
        unlabelled[match.group(1)] = (match.group(2), match.group(3))
    return asked, unlabelled


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="*")
    parser.add_argument("--currents", help="the idle bench's lines, one per corner")
    parser.add_argument("--corners", default="",
                        help="corners the currents must cover, commas between")
    parser.add_argument("--nets", action="append", default=[], metavar="CELL:NET,NET=KIND",
                        help="nets whose DC paths are measured, carrying the largest main, "
                             "reference or supply current")
    parser.add_argument("--unlabelled", action="append", default=[], metavar="NET=NET,NET",
                        help="an unlabelled net, the one that transistor cells join to both")
    args = parser.parse_args(argv)
    if not args.gds:
        print("usage: rules.py GDS ... [--currents FILE --corners LIST --nets CELL:NET=KIND ...]")
        return 2

    try:
        asked, unlabelled = parse_nets(args.nets, args.unlabelled)
        currents = None
        if asked:
            corners = [corner for corner in args.corners.split(",") if corner]
            if not args.currents or not corners:
                raise TraceError("--nets needs --currents and --corners")
            currents = read_currents(args.currents, corners)
            print(f"currents from {args.currents}: " + ", ".join(
                f"{kind} {value:.3f} mA ({corner})" for kind, (value, corner) in currents.items()))
    except TraceError as error:
        print(f"DC paths: {error}: fail")
        return 1

    ok = True
    seen = set()
    for path in args.gds:
        ok &= measure(path, asked, currents, unlabelled, seen)
    for cell in asked:
        if cell not in seen:
            print(f"{cell}: DC paths asked for, and no top cell of that name: fail")
            ok = False
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
