#!/usr/bin/env python3
# Kit rule measurement on a GDS

import argparse
import bisect
import math
import os
import sys
from collections import defaultdict

import klayout.db as db
import numpy as np

# Front-end layers of the SG13G2 layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# Metal layers of the SG13G2 layer map
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide line classes: name, layers, width above, run above, least space (um)
CLASSES = [
    ("metal1", ["Metal1"], 0.3, 1.0, 0.22),
    ("metaln", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("wide10", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2", ["TopMetal2"], 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
LU_RESOLUTION_UM = 0.002


class Failure(Exception):
    pass


def note(text):
    print(f"kit_rules: {text}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


# Read the GDS and pick the top cell
def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise Failure(f"no GDS at {path}")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if not head:
        raise Failure(f"{path} is empty")
    if head != GDS_HEADER:
        raise Failure(f"{path} does not start with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise Failure(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise Failure(f"{path} has {len(tops)} top cells ({names}); name one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# Measure distances from points to the nearest tie edge
# N+ and tie never overlap, so the distance to the nearest edge is the
# distance to the tie itself.
def tie_distance(points, segments):
    ax, ay, bx, by = segments.T
    dx, dy = bx - ax, by - ay
    square_length = dx * dx + dy * dy
    rows = max(1, 2_000_000 // len(segments))
    result = np.empty(len(points))
    for first in range(0, len(points), rows):
        px = points[first:first + rows, 0:1]
        py = points[first:first + rows, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / square_length, 0, 1)
        ex = ax + t * dx - px
        ey = ay + t * dy - py
        result[first:first + rows] = np.sqrt((ex * ex + ey * ey).min(axis=1))
    return result


# Cut a region into trapezoids with horizontal parallel sides
# A row holds y0, y1 and the left and right x at y0 and at y1.
def trapezoids(region):
    rows = []
    for polygon in region.decompose_trapezoids_to_region().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        low = min(y for _, y in points)
        high = max(y for _, y in points)
        bottom = [x for x, y in points if y == low]
        top = [x for x, y in points if y == high]
        rows.append((low, high, min(bottom), max(bottom), min(top), max(top)))
    return np.array(rows, dtype=float)


def centres_and_radii(cells):
    y0, y1, left0, right0, left1, right1 = cells.T
    cx = (left0 + right0 + left1 + right1) / 4
    cy = (y0 + y1) / 2
    radius = np.zeros(len(cells))
    for x, y in ((left0, y0), (right0, y0), (left1, y1), (right1, y1)):
        radius = np.maximum(radius, np.hypot(x - cx, y - cy))
    return np.column_stack([cx, cy]), radius


def quarter(cells):
    y0, y1, left0, right0, left1, right1 = cells.T
    ym = (y0 + y1) / 2
    leftm = (left0 + left1) / 2
    rightm = (right0 + right1) / 2
    halves = np.concatenate([np.column_stack([y0, ym, left0, right0, leftm, rightm]),
                             np.column_stack([ym, y1, leftm, rightm, left1, right1])])
    y0, y1, left0, right0, left1, right1 = halves.T
    middle0 = (left0 + right0) / 2
    middle1 = (left1 + right1) / 2
    return np.concatenate([np.column_stack([y0, y1, left0, middle0, left1, middle1]),
                           np.column_stack([y0, y1, middle0, right0, middle1, right1])])


# Find the farthest N+ point from any tie by branch and bound
# Distance grows by at most the step taken, so a cell whose centre distance
# plus its radius stays within the resolution of the best centre so far
# holds no farther point. The others are split in four until none is left.
# Each N+ trapezoid is searched with only the tie edges that can be nearest
# to it, which keeps large layouts fast.
def farthest_point(nplus, ties, resolution):
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                         for polygon in ties.each_merged() for edge in polygon.each_edge()], dtype=float)
    low_x = np.minimum(segments[:, 0], segments[:, 2])
    high_x = np.maximum(segments[:, 0], segments[:, 2])
    low_y = np.minimum(segments[:, 1], segments[:, 3])
    high_y = np.maximum(segments[:, 1], segments[:, 3])
    best, where, evaluated = -1.0, None, 0
    for piece in trapezoids(nplus):
        cells = piece[np.newaxis, :]
        centre, radius = centres_and_radii(cells)
        reach = tie_distance(centre, segments)[0] + 2 * radius[0]
        (cx, cy), = centre
        near = (low_x - cx <= reach) & (cx - high_x <= reach) & (low_y - cy <= reach) & (cy - high_y <= reach)
        nearby = segments[near]
        while len(cells):
            centres, radii = centres_and_radii(cells)
            distances = tie_distance(centres, nearby)
            evaluated += len(cells)
            top = int(distances.argmax())
            if distances[top] > best:
                best, where = distances[top], centres[top]
            cells = quarter(cells[distances + radii > best + resolution])
    return best + resolution, where, evaluated


# Form N+ areas and substrate ties as the kit's deck does for LU.b
# P-well is the cell's extent outside NWell and the PWell block, cut along
# DigiSub's outline by a 1 dbu seam. N+ is Activ not covered by pSD or the
# nSD block, and a tie is Activ under pSD, both in P-well. The deck passes an
# N+ area once any part of it lies within reach of a tie, whereas every point
# of it counts here.
def latchup(layout, top):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    digisub = flat_region(layout, top, DIGISUB)
    seam = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - flat_region(layout, top, NWELL) - flat_region(layout, top, PWELL_BLOCK) - seam

    nplus = (activ - psd - flat_region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    figure("nplus_areas", nplus.count())
    figure("substrate_ties", ties.count())
    if nplus.is_empty():
        raise Failure("no N+ area outside an NWell, so LU.b measures nothing")
    if ties.is_empty():
        raise Failure("no substrate tie (P+ Activ outside an NWell)")

    resolution = LU_RESOLUTION_UM / layout.dbu
    distance, where, evaluated = farthest_point(nplus, ties, resolution)
    note(f"farthest N+ point near ({where[0] * layout.dbu:.3f}, {where[1] * layout.dbu:.3f}) um, "
         f"{evaluated} cells measured")
    figure("lu_tie_um", round(distance * layout.dbu, 3))


# Collect boundary edges keyed by primitive direction
# KLayout orients merged hulls clockwise and holes anticlockwise, so metal
# always lies to the right of an edge and its left normal points outward.
# For a direction v = (a, b), cross(v, p) = a y - b x fixes the edge's line
# and dot(v, p) its position along it, both exact integers.
def boundary_edges(region):
    edges = defaultdict(list)
    for polygon in region.each_merged():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            common = math.gcd(dx, dy)
            direction = (dx // common, dy // common)
            a, b = direction
            line = a * edge.p1.y - b * edge.p1.x
            start = a * edge.p1.x + b * edge.p1.y
            stop = a * edge.p2.x + b * edge.p2.y
            edges[direction].append((line, start, stop))
    for direction in edges:
        edges[direction].sort()
    return edges


# Find a wide line and the run beside it
# A wide line is what survives an opening of the merged layer by a square of
# the class width (shrink by half the width, then grow back), so a line
# exactly that wide vanishes. Only the parts of its outline that lie on the
# layer's own outline face a space, and each faces every opposite edge within
# the search window. The run is the overlap of the two edges' projections.
# Metal between the two edges is not looked for, because it cannot fit within
# the least space of any class without breaking the layer's plain space rule.
def wide_pairs(region, half, window):
    wide = region.sized(-half).sized(half)
    layer_edges = boundary_edges(region)
    wide_edges = boundary_edges(wide)
    pairs = []
    for direction, edges in wide_edges.items():
        a, b = direction
        length = math.hypot(a, b)
        own = layer_edges.get(direction, [])
        own_lines = [edge[0] for edge in own]
        opposite = layer_edges.get((-a, -b), [])
        opposite_lines = [edge[0] for edge in opposite]
        reach = math.ceil(window * length)
        for line, start, stop in edges:
            # Keep the parts that lie on the layer outline
            first = bisect.bisect_left(own_lines, line)
            last = bisect.bisect_right(own_lines, line)
            for index in range(first, last):
                _, own_start, own_stop = own[index]
                low, high = max(start, own_start), min(stop, own_stop)
                if high <= low:
                    continue
                wide_id = (direction, index)

                # Pair with opposite edges in front of the outward normal
                # An opposite edge of line c' lies at cross(v, q) = -c'.
                first_facing = bisect.bisect_right(opposite_lines, -line - reach)
                last_facing = bisect.bisect_left(opposite_lines, -line)
                for facing in range(first_facing, last_facing):
                    other_line, other_start, other_stop = opposite[facing]
                    gap = (-other_line - line) / length
                    run = (min(high, -other_start) - max(low, -other_stop)) / length
                    if run > 0:
                        pairs.append((gap, run, wide_id, ((-a, -b), facing)))
    return wide.count(), pairs


def wide_space(layout, top):
    dbu = layout.dbu
    regions = {name: flat_region(layout, top, layer) for name, layer in METALS.items()}
    total_lines = 0
    total_violations = 0
    least = None
    for name, layers, width, run_above, space in CLASSES:
        lines = 0
        places = set()
        smallest = None
        half, run_limit, space_limit = (round(value / dbu) for value in (width / 2, run_above, space))
        for layer in layers:
            count, pairs = wide_pairs(regions[layer], half, 2 * space_limit)
            lines += count
            for gap, run, wide_id, other_id in pairs:
                if run <= run_limit:
                    continue
                smallest = gap if smallest is None else min(smallest, gap)
                if gap < space_limit:
                    places.add((layer, *sorted([wide_id, other_id])))
        note(f"{name}: {lines} wide lines, {len(places)} places under {space} um")
        figure(f"{name}_wide_lines", lines)
        figure(f"{name}_space_violations", len(places))
        if smallest is not None:
            figure(f"{name}_space_min_um", round(smallest * dbu, 4))
            least = smallest if least is None else min(least, smallest)
        total_lines += lines
        total_violations += len(places)

    figure("wide_lines", total_lines)
    figure("wide_space_violations", total_violations)
    if least is not None:
        figure("wide_space_min_um", round(least * dbu, 4))


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spaces of SG13G2 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    arguments = parser.parse_args()
    try:
        note(f"reading {arguments.gds}")
        layout, top = read_layout(arguments.gds, arguments.top)
        note(f"top cell {top.name}, dbu {layout.dbu} um")
        latchup(layout, top)
        wide_space(layout, top)
    except Failure as failure:
        note(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
