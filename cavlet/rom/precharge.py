"""One PMOS per bit line, which holds the line at VDD while CK is low."""

from cavlet import logic_row
from cavlet.logic_row import Device

BIT_LINES = 8
PINS = tuple(f"BL[{line}]" for line in range(BIT_LINES)) + ("CK", "VDD")


def devices(pmos=(0.3, 0.4)):
    return [Device(f"P{line}", "pmos", *pmos, f"BL[{line}]", "CK", "VDD") for line in range(BIT_LINES)]


def build(layout, pin_metal="Metal2", **sizes):
    return logic_row.build(layout, f"rom_precharge_{pin_metal.lower()}", devices(**sizes), PINS, pin_metal)
