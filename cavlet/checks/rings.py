"""Count the closed p+ tap rings around each guarded array in a GDS file."""

import argparse
import sys

import klayout.db as db

from cavlet.checks.gds import CheckError, find_cell, read_layout, shapes


def encloses(polygon, bodies):
    """True if one hole of the polygon holds all of the bodies."""
    for number in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
        if (bodies - hole).is_empty():
            return True
    return False


def count_rings(layout, path, name):
    cell = find_cell(layout, path, name)

    bodies = shapes(layout, cell, "PolyRes").merged()
    if bodies.is_empty():
        raise CheckError(f"{path}: cell {name} has no PolyRes shapes to guard")

    # Layers of the ring
    active = shapes(layout, cell, "Activ")
    select = shapes(layout, cell, "pSD")
    well = shapes(layout, cell, "NWell")
    contacts = shapes(layout, cell, "Cont")
    metal = shapes(layout, cell, "Metal1")
    taps = ((active & select) - well).merged()

    # Test each tap ring
    count = 0
    for tap in taps.each():
        if not encloses(tap, bodies):
            continue
        ring = db.Region(tap)
        if contacts.overlapping(ring).is_empty():
            continue

        # We take only the Metal1 that lies on the tap ring, so straps that
        # join the ring from inside the array cannot split its hole.
        strap = (metal & ring).merged()
        if any(encloses(polygon, bodies) for polygon in strap.each()):
            count += 1
    return count


def describe(name, count):
    if count == 0:
        return f"{name}: no closed guard ring"
    if count == 1:
        return f"{name}: 1 closed guard ring"
    return f"{name}: {count} closed guard rings"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cavlet.checks.rings",
        description="Count the closed p+ tap rings around guarded arrays.",
    )
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("cells", nargs="+", metavar="cell", help="guarded array cell")
    arguments = parser.parse_args(argv)

    try:
        layout = read_layout(arguments.gds)
        counts = {name: count_rings(layout, arguments.gds, name) for name in arguments.cells}
    except CheckError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2

    for name, count in counts.items():
        print(describe(name, count))
    return 0 if all(counts.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
