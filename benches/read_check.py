"""read: the outputs that the pattern bench sampled, against the ROM's contents file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cavlet.command_bench import BenchError, post_settings, read_table  # noqa: E402
from cavlet.rom import contents  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = "read.data"
HEADING = ["time", "v(clk)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"]

# Outputs are taken this long before the next rising edge, while the output latches hold
BEFORE_EDGE = 10e-9


def rising_edges(rows, threshold):
    """Times at which the clock column crosses threshold upward, interpolated between rows."""
    edges = []
    for before, after in zip(rows, rows[1:]):
        if before[1] < threshold <= after[1]:
            share = (threshold - before[1]) / (after[1] - before[1])
            edges.append(before[0] + share * (after[0] - before[0]))
    return edges


def sample(rows, time, threshold):
    """The four data bits D3 to D0 in the last row at or before time, as a number."""
    found = None
    for row in rows:
        if row[0] > time:
            break
        found = row
    if found is None:
        raise BenchError(f"the table starts after {time * 1e6:.3f} us")
    return sum((value > threshold) << (3 - place) for place, value in enumerate(found[2:]))


def wrong_bits(rows, values, threshold):
    """The wrong bits of each read, as (address, read value) for every read with one or more."""
    edges = rising_edges(rows, threshold)
    if len(edges) < len(values) + 1:
        raise BenchError(f"the table holds {len(edges)} rising clock edges, but {len(values)} reads need "
                         f"{len(values) + 1}")
    misses = []
    for address, value in enumerate(values):
        read = sample(rows, edges[address + 1] - BEFORE_EDGE, threshold)
        if read != value:
            misses.append((address, read))
    return misses


def count_errors(misses, values):
    return sum(bin(read ^ values[address]).count("1") for address, read in misses)


def main():
    try:
        folder, supply = post_settings(os.environ)
        values = contents.read(ROOT / "cavlet" / "rom" / "contents.txt")
        misses = wrong_bits(read_table(folder / DATA, HEADING, "outputs"), values, supply / 2)
    except (BenchError, contents.ContentsError) as error:
        print(f"read_check.py: {error}", file=sys.stderr)
        return 1
    for address, read in misses:
        print(f"* address {address}: read {read:04b}, holds {values[address]:04b}")
    print(f"errors = {count_errors(misses, values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
