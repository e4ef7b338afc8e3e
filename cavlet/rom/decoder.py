"""The 3-to-8 row decoder. Word line w rises only while CK is high and A[3:1] equal w.

Each word line has a NAND4 of CK and the three address bits in the polarity
that w asks for, and an inverter that drives the line.
"""

from cavlet import logic_row
from cavlet.logic_row import Device

WORD_LINES = 8
PINS = ("A[1]", "A[2]", "A[3]", "AB[1]", "AB[2]", "AB[3]", "CK", "VDD") \
    + tuple(f"WL[{line}]" for line in range(WORD_LINES))


def inputs(line):
    """The three address nets that are high when A[3:1] equals line, A[1] first."""
    return [f"A[{bit}]" if line >> (bit - 1) & 1 else f"AB[{bit}]" for bit in (1, 2, 3)]


def devices(stack_n=(0.6, 0.45), nand_p=(0.3, 0.4), driver_n=(0.3, 0.45), driver_p=(0.6, 0.4)):
    found = []
    for line in range(WORD_LINES):
        gates = ["CK"] + inputs(line)
        nodes = ["VSS", f"N1_{line}", f"N2_{line}", f"N3_{line}", f"NB_{line}"]
        found += [Device(f"N{index + 1}_{line}", "nmos", *stack_n, nodes[index + 1], gate, nodes[index])
                  for index, gate in enumerate(gates)]
        found.append(Device(f"N5_{line}", "nmos", *driver_n, f"WL[{line}]", f"NB_{line}", "VSS"))
        found += [Device(f"P{index + 1}_{line}", "pmos", *nand_p, f"NB_{line}", gate, "VDD")
                  for index, gate in enumerate(gates)]
        found.append(Device(f"P5_{line}", "pmos", *driver_p, f"WL[{line}]", f"NB_{line}", "VDD"))
    return found


def build(layout, pin_metal="Metal2", **sizes):
    return logic_row.build(layout, f"rom_decoder_{pin_metal.lower()}", devices(**sizes), PINS, pin_metal)
