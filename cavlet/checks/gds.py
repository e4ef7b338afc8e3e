"""Reading the GDS files that the checks run on."""

import gzip
import os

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


def find_cell(layout, path, name):
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell named {name}")
    return cell


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
