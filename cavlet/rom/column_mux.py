"""The 2:1 column mux: S[j] takes bit line 2j while SEL is low and bit line 2j + 1 while it is high.

Each side is a full transmission gate, so the sense node follows the bit line
from rail to rail.
"""

from cavlet import logic_row
from cavlet.logic_row import Device

OUTPUTS = 4
PINS = tuple(f"BL[{line}]" for line in range(2 * OUTPUTS)) + tuple(f"S[{bit}]" for bit in range(OUTPUTS)) \
    + ("SEL", "SELB", "VDD")


def devices(nmos=(0.3, 0.45), pmos=(0.3, 0.4)):
    found = []
    for bit in range(OUTPUTS):
        low, high = f"BL[{2 * bit}]", f"BL[{2 * bit + 1}]"
        found += [Device(f"N0_{bit}", "nmos", *nmos, low, "SELB", f"S[{bit}]"),
                  Device(f"N1_{bit}", "nmos", *nmos, high, "SEL", f"S[{bit}]")]
    for bit in range(OUTPUTS):
        low, high = f"BL[{2 * bit}]", f"BL[{2 * bit + 1}]"
        found += [Device(f"P0_{bit}", "pmos", *pmos, low, "SEL", f"S[{bit}]"),
                  Device(f"P1_{bit}", "pmos", *pmos, high, "SELB", f"S[{bit}]")]
    return found


def build(layout, pin_metal="Metal2", **sizes):
    return logic_row.build(layout, f"rom_column_mux_{pin_metal.lower()}", devices(**sizes), PINS, pin_metal)
