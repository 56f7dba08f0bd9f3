#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

from kit_layout import KitLayout, ReadFault

# RULES
# name, layer, least space (um), beside a line wider than (um), over a parallel run above (um)
RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    RULES += [(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
              (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0)]
RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))
REACH_UM = 1.0      # beyond the least space, for the nearest space printed on a pass


def wide_part(metal, width):
    """The parts of the metal wider than width (dbu): an opening by half of it."""
    if width % 2:
        raise ReadFault(f"a width of {width} database units has no half on the grid")
    return metal.sized(-(width // 2)).sized(width // 2)


def spaces(layout, metal, space, width, run):
    """Edge pairs between a wide part and any metal that face each other closer than space plus the reach."""
    wide = wide_part(metal, layout.to_dbu(width))
    if wide.is_empty():
        return db.EdgePairs()
    # Shielding stays off: every edge of the wide part lies on an edge of the metal itself, and
    # with shielding on KLayout lets that coincident edge hide every neighbour.
    reach = layout.to_dbu(space + REACH_UM)
    return metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None,
                                  layout.to_dbu(run) + 1, None, False)


def main(argv):
    parser = argparse.ArgumentParser(
        prog="wide_metal.py",
        description="least space beside wide Metal1 to Metal5 and TopMetal2 lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--require", default="",
                        help="comma-separated layers that must hold shapes, e.g. Metal1,Metal2")
    args = parser.parse_args(argv)

    try:
        layout = KitLayout(args.gds, args.cell)
        layers = {name for _, name, _, _, _ in RULES}
        metals = {name: layout.region(name) for name in sorted(layers)}
        for name in filter(None, args.require.split(",")):
            if name not in metals:
                raise ReadFault(f"--require names {name}, which is no layer of these rules")
            if metals[name].is_empty():
                raise ReadFault(f"{layout.name} holds no {name}, which --require asks for")
        if all(region.is_empty() for region in metals.values()):
            raise ReadFault(f"{layout.name} holds none of {', '.join(sorted(layers))}")
    except ReadFault as fault:
        print(f"wide_metal: {fault}", file=sys.stderr)
        return 2

    # CHECKS
    violations = 0
    worst = None
    for rule, name, space, width, run in RULES:
        metal = metals[name]
        if metal.is_empty():
            print(f"{rule} {name}: no shapes")
            continue
        try:
            pairs = spaces(layout, metal, space, width, run)
        except ReadFault as fault:
            print(f"wide_metal: {fault}", file=sys.stderr)
            return 2
        least = layout.to_dbu(space)
        markers = db.Region()
        nearest = None
        for pair in pairs.each():
            if nearest is None or pair.distance() < nearest.distance():
                nearest = pair
            if pair.distance() < least:
                markers.insert(pair.polygon(0))
        found = markers.merged().count()
        violations += found
        if nearest is None:
            print(f"{rule} {name}: {found} violations, no wide line within {space + REACH_UM:g} um of another")
            continue
        distance = layout.to_um(nearest.distance())
        x, y = layout.where(nearest.bbox())
        print(f"{rule} {name}: {found} violations, nearest {distance:.3f} um (least {space:g} um) "
              f"at ({x:.3f}, {y:.3f})")
        margin = distance - space
        if worst is None or margin < worst[0]:
            worst = (margin, rule, distance, x, y)

    if worst is not None:
        margin, rule, distance, x, y = worst
        print(f"wide_metal_worst_rule = {rule}")
        print(f"wide_metal_worst_space_um = {distance:.3f}")
        print(f"wide_metal_worst_margin_um = {margin:.3f}")
        print(f"wide_metal_worst_x_um = {x:.3f}")
        print(f"wide_metal_worst_y_um = {y:.3f}")
    print(f"wide_metal_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
