"""The ROM's latch: transparent while G is high, holding while G is low.

The address latches take G from the inverted clock and the output latches from
the buffered clock, so one cell serves both rows.
"""

from cavlet import logic_row
from cavlet.logic_row import Device

PINS = ("D", "G", "GB", "Q", "QB", "VDD")


def devices(pass_n=(0.3, 0.45), pass_p=(0.3, 0.4), inverter_n=(0.3, 0.45), inverter_p=(0.6, 0.4)):
    return [
        Device("N1", "nmos", *pass_n, "X", "G", "D"),
        Device("N4", "nmos", *pass_n, "X", "GB", "Q"),
        Device("N2", "nmos", *inverter_n, "QB", "X", "VSS"),
        Device("N3", "nmos", *inverter_n, "Q", "QB", "VSS"),
        Device("P1", "pmos", *pass_p, "X", "GB", "D"),
        Device("P4", "pmos", *pass_p, "X", "G", "Q"),
        Device("P2", "pmos", *inverter_p, "QB", "X", "VDD"),
        Device("P3", "pmos", *inverter_p, "Q", "QB", "VDD"),
    ]


def build(layout, pin_metal="Metal2", **sizes):
    """The latch as a row cell. Sizes are (width, length) pairs in um, by the keywords of devices()."""
    return logic_row.build(layout, f"rom_latch_{pin_metal.lower()}", devices(**sizes), PINS, pin_metal)
