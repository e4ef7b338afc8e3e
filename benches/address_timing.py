"""address_timing: setup and hold of trim_rom's address to the rising clock edge, found by moving the change until a read fails.

Each read starts from one word and changes to the other, and each search runs
once with either word as the one read. Addresses 3 and 12 differ in all four
bits, so both the decoder and the column mux see the change, and their data
differ in three bits.
"""

import concurrent.futures
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cavlet.command_bench import BenchError, check_ports, run_ngspice, settings  # noqa: E402
from cavlet.rom import contents  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("A[3]", "A[2]", "A[1]", "A[0]", "CLK", "Q[3]", "Q[2]", "Q[1]", "Q[0]", "VDD", "VSS")
WORDS = (3, 12)

# One read: the clock rises at EDGE_AT and falls 500 ns later, and the outputs are
# taken 450 ns after that, while the output latches hold.
EDGE_AT = 0.5e-6
SAMPLE_AT = 1.45e-6
STOP = 1.5e-6
RISE = 1e-9

# The search brackets the change from LOW to HIGH after the edge and halves the
# bracket STEPS times, which leaves 10 ps.
LOW = -5e-9
HIGH = 5e-9
STEPS = 10

VALUE = re.compile(r"(?m)^(q[0-3])\s*=\s*(\S+)")


def source(name, before, after, at, supply):
    """A pwl source that moves from one logic level to the other at the given time."""
    first, second = supply * before, supply * after
    return (f"v{name} {name} 0 pwl(0 {first:g} {at:.6e} {first:g} {at + RISE:.6e} {second:g})")


def deck(header, netlist, first, second, change_at, supply):
    """A read of the word that the address holds at the edge, with the change at change_at."""
    lines = ["* address_timing: one read with the address changed near the rising edge",
             f'.include "{header}"', f'.include "{netlist}"',
             "xdut a3 a2 a1 a0 clk q3 q2 q1 q0 vdd 0 trim_rom",
             f"vdd vdd 0 {supply:g}",
             f"vclk clk 0 pwl(0 0 {EDGE_AT:.6e} 0 {EDGE_AT + RISE:.6e} {supply:g} {EDGE_AT + 0.5e-6:.6e} {supply:g} "
             f"{EDGE_AT + 0.5e-6 + RISE:.6e} 0)"]
    for bit in range(4):
        lines.append(source(f"a{bit}", first >> bit & 1, second >> bit & 1, change_at, supply))
    lines += [".option method = gear", f".tran 1n {STOP:.6e}", ".control", "run"]
    lines += [f"meas tran q{bit} find v(q{bit}) at={SAMPLE_AT:.6e}" for bit in range(4)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_word(folder, name, header, netlist, init, first, second, change_at, supply):
    """The word read when the address changes from first to second at change_at."""
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, first, second, change_at, supply))
    run_ngspice(path, init, [])
    found = dict(VALUE.findall(path.with_suffix(".log").read_text(errors="replace")))
    try:
        levels = [float(found[f"q{bit}"]) for bit in range(4)]
    except (KeyError, ValueError):
        raise BenchError(f"{path.with_suffix('.log')}: the outputs were not printed") from None
    return sum((level > supply / 2) << bit for bit, level in enumerate(levels))


def search(folder, kind, word, other, header, netlist, init, supply, values):
    """The boundary in seconds: for hold, how long after the edge word must stay, and for setup,
    how long before the edge it must arrive.

    Each search runs in a folder of its own, as ngspice reads the .spiceinit that
    run_ngspice writes beside the deck.
    """
    folder = folder / f"{kind}_{word}"
    folder.mkdir(exist_ok=True)

    def passes(offset):
        if kind == "hold":
            read = read_word(folder, f"{kind}_{word}_{offset * 1e12:+.0f}ps", header, netlist, init,
                             word, other, EDGE_AT + offset, supply)
        else:
            read = read_word(folder, f"{kind}_{word}_{offset * 1e12:+.0f}ps", header, netlist, init,
                             other, word, EDGE_AT - offset, supply)
        return read == values[word]

    low, high = LOW, HIGH
    if passes(low):
        raise BenchError(f"{kind} of address {word}: the read passes even {low * 1e9:g} ns from the edge, "
                         "so the search range does not hold the boundary")
    if not passes(high):
        raise BenchError(f"{kind} of address {word}: the read fails even {high * 1e9:g} ns from the edge")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def main():
    try:
        folder, header, netlist, supply, _, init = settings(os.environ)
        check_ports(netlist, "trim_rom", PORTS)
        values = contents.read(ROOT / "cavlet" / "rom" / "contents.txt")
        if values[WORDS[0]] == values[WORDS[1]]:
            raise BenchError(f"addresses {WORDS[0]} and {WORDS[1]} hold the same word, so no read can fail")
        jobs = [(kind, word, other) for kind in ("setup", "hold") for word, other in (WORDS, WORDS[::-1])]
        with concurrent.futures.ThreadPoolExecutor(len(os.sched_getaffinity(0))) as pool:
            found = list(pool.map(lambda job: search(folder, *job, header, netlist, init, supply, values), jobs))
    except (BenchError, contents.ContentsError) as error:
        print(f"address_timing.py: {error}", file=sys.stderr)
        return 1
    for (kind, word, other), boundary in zip(jobs, found):
        print(f"* {kind} of address {word} against {other}: {boundary * 1e9:.3f} ns")
    setup = max(boundary for (kind, _, _), boundary in zip(jobs, found) if kind == "setup")
    hold = max(boundary for (kind, _, _), boundary in zip(jobs, found) if kind == "hold")
    print(f"setup_ns = {setup * 1e9:.3f}")
    print(f"hold_ns = {hold * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
