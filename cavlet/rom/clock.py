"""The ROM's clock buffer: CKB is the inverted clock and CK the buffered one."""

from cavlet import logic_row
from cavlet.logic_row import Device

PINS = ("CLK", "CKB", "CK", "VDD")


def devices(first_n=(0.6, 0.45), first_p=(1.2, 0.4), second_n=(1.0, 0.45), second_p=(2.0, 0.4)):
    return [
        Device("N1", "nmos", *first_n, "CKB", "CLK", "VSS"),
        Device("N2", "nmos", *second_n, "CK", "CKB", "VSS"),
        Device("P1", "pmos", *first_p, "CKB", "CLK", "VDD"),
        Device("P2", "pmos", *second_p, "CK", "CKB", "VDD"),
    ]


def build(layout, pin_metal="Metal2", **sizes):
    return logic_row.build(layout, f"rom_clock_{pin_metal.lower()}", devices(**sizes), PINS, pin_metal)
