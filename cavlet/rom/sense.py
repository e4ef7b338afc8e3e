"""Four sense inverters with a high trip point, each with a weak keeper gated by its output.

The wide pmos puts the trip point above mid-rail, so a bit line that starts to
fall reads as a 0 early. The long keeper holds a line that no cell pulls at VDD
when the clock stops high, and one bitcell still pulls the line through the
trip point against it.
"""

from cavlet import logic_row
from cavlet.logic_row import Device

OUTPUTS = 4
PINS = tuple(f"S[{bit}]" for bit in range(OUTPUTS)) + tuple(f"SO[{bit}]" for bit in range(OUTPUTS)) + ("VDD",)


def devices(inverter_n=(0.3, 0.45), inverter_p=(2.0, 0.4), keeper=(0.3, 4.0)):
    found = [Device(f"N{bit}", "nmos", *inverter_n, f"SO[{bit}]", f"S[{bit}]", "VSS") for bit in range(OUTPUTS)]
    for bit in range(OUTPUTS):
        found += [Device(f"P{bit}", "pmos", *inverter_p, f"SO[{bit}]", f"S[{bit}]", "VDD"),
                  Device(f"K{bit}", "pmos", *keeper, f"S[{bit}]", f"SO[{bit}]", "VDD")]
    return found


def build(layout, pin_metal="Metal2", **sizes):
    return logic_row.build(layout, f"rom_sense_{pin_metal.lower()}", devices(**sizes), PINS, pin_metal)
