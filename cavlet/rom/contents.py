"""The ROM's contents file, read as sixteen 4-bit values in address order.

The layout generator and the array's netlist both read the file through here,
so a file that one of them refuses stops the other too. Lines that start with
# are comments, and the first line must be one.
"""

import re
from pathlib import Path

ADDRESSES = 16
BITS = 4

DATA_LINE = re.compile(r"(\S+) (\S+)")

# The contents that the build uses
PATH = Path(__file__).with_name("contents.txt")


class ContentsError(ValueError):
    """A contents file that cannot be read as sixteen 4-bit values."""


def parse(text, source):
    """The values and the line number of each, source naming the file in every message."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or not lines[0].startswith("#"):
        raise ContentsError(f"{source} line 1: the file does not open with a comment naming its generator")

    values, numbers = [], []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        if not line.strip():
            raise ContentsError(f"{source} line {number}: blank lines are not allowed")
        found = DATA_LINE.fullmatch(line)
        if not found or not found[1].isdigit() or not found[1].isascii():
            raise ContentsError(f"{source} line {number}: expected an address in decimal and four binary digits "
                                f"separated by one space, found {line[:40]!r}")
        if len(values) == ADDRESSES:
            raise ContentsError(f"{source} line {number}: more than {ADDRESSES} data lines")
        address, data = int(found[1]), found[2]
        if address != len(values):
            raise ContentsError(f"{source} line {number}: address {address} where address {len(values)} belongs")
        if not re.fullmatch(r"[01]{4}", data):
            raise ContentsError(f"{source} line {number}: data {data[:20]!r} is not four binary digits")
        values.append(int(data, 2))
        numbers.append(number)
    if len(values) != ADDRESSES:
        raise ContentsError(f"{source} line {len(lines)}: the file ends after {len(values)} data lines, "
                            f"expected {ADDRESSES}")
    return values, numbers


def text_of(path):
    """The text of a contents file, which must exist and be readable."""
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise ContentsError(f"{path}: no such file, so the ROM has no contents") from None
    except OSError as error:
        raise ContentsError(f"{path}: not readable ({error.strerror})") from None


def read(path=PATH):
    """The sixteen values of a contents file."""
    return parse(text_of(path), str(path))[0]


def row_of(address):
    return address >> 1


def bit_line(address, bit):
    """The bit line of data bit D[bit] at this address, as the column mux pairs them."""
    return 2 * bit + (address & 1)


def vias(values):
    """The (row, bit line) of every bitcell that stores a 0, which is where a Via1 goes."""
    places = []
    for address, value in enumerate(values):
        for bit in range(BITS):
            if not value >> bit & 1:
                places.append((row_of(address), bit_line(address, bit)))
    return sorted(places)
