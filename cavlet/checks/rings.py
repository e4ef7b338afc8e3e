"""Count the closed p+ tap rings around each guarded array in a GDS file."""

import argparse
import gzip
import os
import sys

import klayout.db as db

from cavlet.technology import LAYERS

# First record of every GDS stream, a HEADER of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class CheckError(Exception):
    """The check could not run on its input."""


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")

    # klayout also reads OASIS, CIF and DXF, so we test the header
    # ourselves and accept nothing but GDS, plain or gzipped.
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == GZIP_MAGIC:
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error})") from error
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read GDS ({error})") from error
    return layout


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def encloses(polygon, bodies):
    """True if one hole of the polygon holds all of the bodies."""
    for number in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
        if (bodies - hole).is_empty():
            return True
    return False


def count_rings(layout, path, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell named {name}")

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
