#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from kit_layout import KitLayout, ReadFault

LIMIT_UM = 20.0
TOLERANCE_UM = 0.0005
CHUNK = 1 << 21     # point-edge pairs evaluated at once


def areas(layout):
    activ = layout.region("Activ")
    p_implant = layout.region("pSD")
    nwell = layout.region("NWell")

    # An Activ under the nSD block gets neither implant: the npn13G2's emitter is drawn that way
    # (on the Activ mask layer 1/20 too), inside its own base, so only its collector Activ counts.
    n_plus = (activ - p_implant - layout.region("nSD_block") - nwell).merged()
    p_plus = ((activ & p_implant) - nwell).merged()
    ties = p_plus.interacting(layout.region("Cont") & p_plus)
    return n_plus, ties


def edge_array(region):
    return np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()], dtype=float)


def distances(points, edges):
    """Distance from each point to the nearest of the edges (segments), in dbu."""
    result = np.empty(len(points))
    rows = max(1, CHUNK // max(1, len(edges)))
    ax, ay, bx, by = (column[None, :] for column in edges.T)
    dx, dy = bx - ax, by - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    for start in range(0, len(points), rows):
        px = points[start:start + rows, 0:1]
        py = points[start:start + rows, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        result[start:start + rows] = np.hypot(px - ax - t * dx, py - ay - t * dy).min(axis=1)
    return result


def farthest_in_box(box, edges, tolerance):
    """Branch and bound over one rectangle: the largest distance to the edges, and where.

    A cell whose centre lies at distance d holds no point beyond d plus its half diagonal, so
    cells that can't beat the best centre found are dropped and the rest are split in four.
    """
    half = np.array([box.width() / 2.0, box.height() / 2.0])
    centres = np.array([[box.center().x, box.center().y]], dtype=float)
    best, where = -1.0, centres[0]
    while True:
        found = distances(centres, edges)
        index = int(np.argmax(found))
        if found[index] > best:
            best, where = found[index], centres[index]
        reach = float(np.hypot(*half))
        if reach < tolerance:
            return best, where
        centres = centres[found + reach > best + tolerance]
        if len(centres) == 0:
            return best, where
        half = half / 2.0
        centres = np.concatenate([centres + half * sign for sign in
                                  (np.array([-1, -1]), np.array([-1, 1]), np.array([1, -1]), np.array([1, 1]))])


def farthest(layout, polygon, edges):
    """The largest distance (dbu) from a point of one N+ area to the nearest tie, and where."""
    tolerance = TOLERANCE_UM / layout.dbu
    best, where = -1.0, None
    for piece in polygon.decompose_trapezoids():
        if not piece.is_box():
            x, y = layout.where(piece.bbox())
            raise ReadFault(f"N+ area at ({x:.3f}, {y:.3f}) um is not Manhattan, so it can't be measured")
        box = piece.bbox()
        # Edges farther from the box than its centre's nearest edge plus its half diagonal
        # can be nearest to none of its points.
        centre = np.array([[box.center().x, box.center().y]], dtype=float)
        bound = distances(centre, edges)[0] + np.hypot(box.width(), box.height()) / 2.0
        near = edges[edge_box_distance(edges, box) <= bound + tolerance]
        distance, point = farthest_in_box(box, near, tolerance)
        if distance > best:
            best, where = distance, point
    return best, where


def edge_box_distance(edges, box):
    """A lower bound of each edge's distance to the box: the gap between their bounding boxes."""
    left = np.minimum(edges[:, 0], edges[:, 2])
    right = np.maximum(edges[:, 0], edges[:, 2])
    bottom = np.minimum(edges[:, 1], edges[:, 3])
    top = np.maximum(edges[:, 1], edges[:, 3])
    gap_x = np.maximum(0.0, np.maximum(left - box.right, box.left - right))
    gap_y = np.maximum(0.0, np.maximum(bottom - box.top, box.bottom - top))
    return np.hypot(gap_x, gap_y)


def main(argv):
    parser = argparse.ArgumentParser(
        prog="lu_b.py",
        description=f"LU.b: every part of an N+ area outside a well lies within {LIMIT_UM:g} um of a substrate tie")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout = KitLayout(args.gds, args.cell)
        n_plus, ties = areas(layout)
        if n_plus.is_empty():
            raise ReadFault(f"{layout.name} holds no N+ Activ outside NWell, so LU.b has nothing to check")
        print(f"lu_b_n_plus_areas = {n_plus.count()}")
        print(f"lu_b_substrate_ties = {ties.count()}")
        if ties.is_empty():
            for polygon in n_plus.each():
                x, y = layout.where(polygon.bbox())
                print(f"LU.b violation: N+ area at ({x:.3f}, {y:.3f}) um, and {layout.name} has no substrate tie")
            print(f"lu_b_violations = {n_plus.count()}")
            return 1

        # N+ AREAS ONE BY ONE
        edges = edge_array(ties)
        violations = 0
        worst, worst_at = -1.0, None
        for polygon in n_plus.each():
            distance, point = farthest(layout, polygon, edges)
            if distance > worst:
                worst, worst_at = distance, point
            if layout.to_um(distance) > LIMIT_UM + TOLERANCE_UM:
                violations += 1
                print(f"LU.b violation: N+ at ({layout.to_um(point[0]):.3f}, {layout.to_um(point[1]):.3f}) um "
                      f"lies {layout.to_um(distance):.3f} um from the nearest substrate tie")
    except ReadFault as fault:
        print(f"lu_b: {fault}", file=sys.stderr)
        return 2

    print(f"lu_b_worst_um = {layout.to_um(worst):.3f}")
    print(f"lu_b_worst_x_um = {layout.to_um(worst_at[0]):.3f}")
    print(f"lu_b_worst_y_um = {layout.to_um(worst_at[1]):.3f}")
    print(f"lu_b_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
