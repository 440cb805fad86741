#!/usr/bin/env python3
import heapq
import math
import sys
from collections import defaultdict

import klayout.db as db

from layout import Layout, counted, layout_path, run

# LU.b of the kit: any portion of N+ Activ in PWell lies at most 20 um from a pSD-PWell tie
LIMIT_UM = 20.0
# The largest distance is found to within this many database units (0.5 nm at a 1 nm unit)
TOLERANCE = 0.5
# Side of the cells of the tie-edge index, in um
INDEX_CELL_UM = 2.0


def segment_distance(px, py, edge):
    """Euclidean distance from a point to a segment (x1, y1, x2, y2)."""
    x1, y1, x2, y2 = edge
    dx = x2 - x1
    dy = y2 - y1
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return math.hypot(px - x1, py - y1)
    t = ((px - x1) * dx + (py - y1) * dy) / length2
    if t < 0:
        t = 0.0
    elif t > 1:
        t = 1.0
    return math.hypot(px - x1 - t * dx, py - y1 - t * dy)


def box_to_edge_bound(box, edge):
    """A lower bound of the distance between any point of box and the edge: the gap between their boxes."""
    x1, y1, x2, y2 = box
    ex1, ey1, ex2, ey2 = edge
    gx = max(0.0, min(ex1, ex2) - x2, x1 - max(ex1, ex2))
    gy = max(0.0, min(ey1, ey2) - y2, y1 - max(ey1, ey2))
    return math.hypot(gx, gy)


class EdgeIndex:
    """The boundary edges of the ties, bucketed on a square grid for the nearest-edge search."""

    def __init__(self, edges, cell):
        self.cell = cell
        self.buckets = defaultdict(list)
        self.edges = edges
        for edge in edges:
            x1, y1, x2, y2 = edge
            for ix in range(self.key(min(x1, x2)), self.key(max(x1, x2)) + 1):
                for iy in range(self.key(min(y1, y2)), self.key(max(y1, y2)) + 1):
                    self.buckets[ix, iy].append(edge)
        keys = list(self.buckets)
        self.low = (min(k[0] for k in keys), min(k[1] for k in keys))
        self.high = (max(k[0] for k in keys), max(k[1] for k in keys))

    def key(self, value):
        return int(math.floor(value / self.cell))

    def near(self, vertices):
        """Tie edges that may be the nearest for some point in the convex hull of vertices.

        Cells are scanned in rings around the box of the vertices. Once the ring k has
        been scanned, every edge not yet seen lies at least k cells from the box.
        """
        xs = [v[0] for v in vertices]
        ys = [v[1] for v in vertices]
        box = (min(xs), min(ys), max(xs), max(ys))
        cx0, cy0 = self.key(box[0]), self.key(box[1])
        cx1, cy1 = self.key(box[2]), self.key(box[3])
        reach = max(cx0 - self.low[0], cy0 - self.low[1], self.high[0] - cx1, self.high[1] - cy1, 0)
        found = set()
        bound = math.inf
        k = 0
        while True:
            for ix in range(cx0 - k, cx1 + k + 1):
                for iy in range(cy0 - k, cy1 + k + 1):
                    if k and cx0 - k < ix < cx1 + k and cy0 - k < iy < cy1 + k:
                        continue
                    for edge in self.buckets.get((ix, iy), ()):
                        if edge not in found:
                            found.add(edge)
                            bound = min(bound, max(segment_distance(x, y, edge) for x, y in vertices))
            if k * self.cell >= bound or k >= reach:
                break
            k += 1
        return [edge for edge in found if box_to_edge_bound(box, edge) <= bound]


class Piece:
    """A convex quadrilateral of an N+ trapezoid with horizontal bottom and top, in (u, v) parameters."""

    __slots__ = ("trapezoid", "u0", "u1", "v0", "v1", "vertices")

    def __init__(self, trapezoid, u0, u1, v0, v1):
        self.trapezoid = trapezoid
        self.u0, self.u1, self.v0, self.v1 = u0, u1, v0, v1
        self.vertices = [self.at(u0, v0), self.at(u1, v0), self.at(u1, v1), self.at(u0, v1)]

    def at(self, u, v):
        y0, y1, xl0, xr0, xl1, xr1 = self.trapezoid
        xl = xl0 + v * (xl1 - xl0)
        xr = xr0 + v * (xr1 - xr0)
        return (xl + u * (xr - xl), y0 + v * (y1 - y0))

    def split(self):
        y0, y1, xl0, xr0, xl1, xr1 = self.trapezoid
        width = max(xr0 - xl0, xr1 - xl1) * (self.u1 - self.u0)
        height = (y1 - y0) * (self.v1 - self.v0)
        if width >= height:
            middle = (self.u0 + self.u1) / 2
            return [Piece(self.trapezoid, self.u0, middle, self.v0, self.v1),
                    Piece(self.trapezoid, middle, self.u1, self.v0, self.v1)]
        middle = (self.v0 + self.v1) / 2
        return [Piece(self.trapezoid, self.u0, self.u1, self.v0, middle),
                Piece(self.trapezoid, self.u0, self.u1, middle, self.v1)]

    def size(self):
        xs = [v[0] for v in self.vertices]
        ys = [v[1] for v in self.vertices]
        return max(max(xs) - min(xs), max(ys) - min(ys))


def bounds(piece, edges):
    """Lower and upper bound of the distance to the nearest edge over a convex piece, and the point of the lower bound.

    The lower bound is the distance at the best vertex or centre. The upper bound is
    min over edges of max over vertices of the distance to that edge: the distance
    to one segment is convex, so over the piece it peaks at a vertex, and the
    distance to the nearest edge is never above it.
    """
    upper = math.inf
    for edge in edges:
        upper = min(upper, max(segment_distance(x, y, edge) for x, y in piece.vertices))
    points = piece.vertices + [piece.at((piece.u0 + piece.u1) / 2, (piece.v0 + piece.v1) / 2)]
    lower = -1.0
    where = None
    for x, y in points:
        value = min(segment_distance(x, y, edge) for edge in edges)
        if value > lower:
            lower, where = value, (x, y)
    return lower, upper, where


def trapezoids(polygon):
    """The polygon as trapezoids (y0, y1, x-left and x-right at y0, at y1)."""
    result = []
    for simple in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        points = list(simple.each_point())
        ys = [p.y for p in points]
        y0, y1 = min(ys), max(ys)
        bottom = [p.x for p in points if p.y == y0]
        top = [p.x for p in points if p.y == y1]
        result.append((float(y0), float(y1), float(min(bottom)), float(max(bottom)),
                       float(min(top)), float(max(top))))
    return result


def farthest(polygon, index):
    """The largest distance from a point of the polygon to the nearest tie edge, with that point.

    Branch and bound over the polygon's trapezoids: a piece is split while its upper
    bound exceeds the best distance found by more than TOLERANCE.
    """
    best = -1.0
    where = None
    heap = []
    count = 0
    for trapezoid in trapezoids(polygon):
        piece = Piece(trapezoid, 0.0, 1.0, 0.0, 1.0)
        edges = index.near(piece.vertices)
        lower, upper, point = bounds(piece, edges)
        if lower > best:
            best, where = lower, point
        heapq.heappush(heap, (-upper, count, piece, edges))
        count += 1
    while heap:
        negative, _, piece, edges = heapq.heappop(heap)
        if -negative <= best + TOLERANCE:
            break
        if piece.size() < TOLERANCE / 4:
            continue
        for child in piece.split():
            lower, upper, point = bounds(child, edges)
            if lower > best:
                best, where = lower, point
            if upper > best + TOLERANCE:
                kept = [e for e in edges if box_to_edge_bound(box_of(child.vertices), e) <= upper]
                heapq.heappush(heap, (-upper, count, child, kept))
                count += 1
    return best, where


def box_of(vertices):
    xs = [v[0] for v in vertices]
    ys = [v[1] for v in vertices]
    return (min(xs), min(ys), max(xs), max(ys))


def broken_ties(layout):
    """Activ islands without a gate that cannot work as a tie, each with its location and what it lacks.

    An island lacks a contact, or has contacts with no Metal1 over any of them, or
    reaches outside NWell with no pSD over it. A tie is a substrate tie where any
    part of it lies outside NWell, an NWell tie otherwise.
    """
    cont = layout.region("Cont")
    psd = layout.region("pSD")
    live_cont = cont.overlapping(layout.region("Metal1"))
    islands = layout.region("Activ").not_overlapping(layout.region("GatPoly"))
    substrate = set(islands.not_inside(layout.region("NWell")).each())
    without_cont = set(islands.not_overlapping(cont).each())
    dead_cont = set(islands.overlapping(cont).not_overlapping(live_cont).each())
    without_psd = set(islands.not_overlapping(psd).each())
    broken = []
    for island in islands.each():
        lacks = []
        if island in substrate and island in without_psd:
            lacks.append("no pSD over it outside NWell")
        if island in without_cont:
            lacks.append("no contact")
        elif island in dead_cont:
            lacks.append("no Metal1 over its contact")
        if lacks:
            box = island.bbox()
            kind = "substrate tie" if island in substrate else "NWell tie"
            broken.append((box.left, box.bottom, f"{kind} at {layout.box(box)}: {', '.join(lacks)}"))
    broken.sort()
    return islands.count(), [text for _, _, text in broken]


def main(argv):
    layout = Layout(layout_path(argv, "latchup"))
    limit = layout.units(LIMIT_UM)
    nplus = layout.nplus_substrate()
    ptap = layout.ptap()
    live_cont = layout.region("Cont").overlapping(layout.region("Metal1"))
    ties = ptap.overlapping(live_cont)
    failures = []

    if nplus.is_empty():
        print("LU.b: no N+ Activ outside NWell in this layout, so no distance to measure")
    else:
        print(f"LU.b: {counted(nplus.count(), 'N+ Activ shape')} outside NWell; "
              f"{counted(ties.count(), 'working substrate tie')} (p+ Activ outside NWell with a contact under Metal1) "
              f"of {counted(ptap.count(), 'p+ Activ shape')} outside NWell")
        if ties.is_empty():
            failures.append("LU.b: no working substrate tie for the N+ Activ outside NWell")
        else:
            edges = [(float(e.p1.x), float(e.p1.y), float(e.p2.x), float(e.p2.y)) for e in ties.edges().each()]
            index = EdgeIndex(edges, layout.units(INDEX_CELL_UM))
            results = []
            for polygon in nplus.each():
                distance, where = farthest(polygon, index)
                results.append((distance, where))
            distance, where = max(results, key=lambda item: item[0])
            over = [item for item in results if item[0] > limit + 1e-6]
            print(f"LU.b: largest distance from N+ Activ to a working substrate tie {layout.show(distance)} um "
                  f"(limit {LIMIT_UM:g} um), at {layout.point(*where)}")
            if over:
                failures.append(f"LU.b: N+ Activ at {layout.point(*where)} lies {layout.show(distance)} um from the "
                                f"nearest working substrate tie, limit {LIMIT_UM:g} um "
                                f"(N+ shapes past the limit: {len(over)} of {len(results)})")

    count, broken = broken_ties(layout)
    if broken:
        print(f"ties: {counted(count, 'Activ island')} without a gate, {len(broken)} broken")
        failures.extend(f"broken {text}" for text in broken)
    else:
        print(f"ties: {counted(count, 'Activ island')} without a gate, none broken")

    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        return 1
    if nplus.is_empty():
        print("PASS LU.b: no N+ Activ outside NWell to check, and no broken tie")
    else:
        print(f"PASS LU.b: every point of N+ Activ outside NWell within {LIMIT_UM:g} um of a working substrate tie, "
              "and no broken tie")
    return 0


if __name__ == "__main__":
    sys.exit(run(main))
