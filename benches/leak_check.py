"""leak: standby supply current with the clock stopped low and high, and the outputs that lose their 1."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cavlet.command_bench import BenchError, post_settings, read_table  # noqa: E402
from cavlet.rom import contents  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATA = "leak.data"
HEADING = ["time", "v(clk)", "i(vdd)", "v(a3)", "v(a2)", "v(a1)", "v(a0)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"]

# The current is averaged over the last two fifths of each stopped phase, one fifth at
# a time. It has settled when the two averages differ by less than a tenth of the
# later one, or by less than FLOOR_NA, which lies far below the 10 nA of the row.
WINDOW = 0.2
RELATIVE = 0.1
FLOOR_NA = 0.05


def rising_edges(rows, threshold):
    """The first row after each rise of the clock column through threshold, by its time."""
    return [after[0] for before, after in zip(rows, rows[1:]) if before[1] < threshold <= after[1]]


def settled_current(rows, start, stop, phase):
    """Supply current in nA at the end of one stopped phase, which must have settled."""
    length = stop - start
    late = [(row[0], -row[2] * 1e9) for row in rows if stop - 2 * WINDOW * length <= row[0] < stop]
    earlier = [current for time, current in late if time < stop - WINDOW * length]
    later = [current for time, current in late if time >= stop - WINDOW * length]
    if len(earlier) < 2 or len(later) < 2:
        raise BenchError(f"the clock stopped {phase} holds too few rows to average over")
    first, last = sum(earlier) / len(earlier), sum(later) / len(later)
    if abs(last - first) > RELATIVE * abs(last) + FLOOR_NA:
        raise BenchError(f"with the clock stopped {phase} the supply current has not settled: "
                         f"{first:.4g} nA, then {last:.4g} nA")
    return last


def hold_errors(row, values, threshold):
    """Outputs that should hold a 1 at the address in row and do not."""
    address = sum((value > threshold) << (3 - place) for place, value in enumerate(row[3:7]))
    expected = values[address]
    if expected == 0:
        raise BenchError(f"address {address} holds 0000, so no output has a 1 to hold")
    read = sum((value > threshold) << (3 - place) for place, value in enumerate(row[7:11]))
    return bin(expected & ~read).count("1")


def figures(rows, values, threshold):
    """Supply current with the clock stopped low and stopped high, and the hold errors at the end.

    The table's grid is far coarser than the first read, so the clock's last rise
    is the only edge that it is sure to show. The clock is low before it.
    """
    rises = rising_edges(rows, threshold)
    if not rises:
        raise BenchError("the clock never rises in the table, so it never stops high")
    if rows[-1][1] < threshold:
        raise BenchError("the clock is not high at the end of the run")
    low = settled_current(rows, rows[0][0], rises[-1], "low")
    high = settled_current(rows, rises[-1], rows[-1][0], "high")
    return low, high, hold_errors(rows[-1], values, threshold)


def main():
    try:
        folder, supply = post_settings(os.environ)
        values = contents.read(ROOT / "cavlet" / "rom" / "contents.txt")
        low, high, errors = figures(read_table(folder / DATA, HEADING, "currents"), values, supply / 2)
    except (BenchError, contents.ContentsError) as error:
        print(f"leak_check.py: {error}", file=sys.stderr)
        return 1
    print("* clock stopped low")
    print(f"idd_na = {low:.6g}")
    print("* clock stopped high after a read of a 1")
    print(f"idd_na = {high:.6g}")
    print(f"hold_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
