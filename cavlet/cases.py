"""Test cases of the primitives, each a small cell that signoff/primitives.toml signs off on its own."""

from dataclasses import dataclass
from pathlib import Path

import pya

from cavlet import primitives
from cavlet.structures import box, layer, pin, tap_ring
from cavlet.technology import KIT, KitError, kit_folder

# Ports of each device's case, in the order of the schematic's subcircuit
PORTS = {
    "rppd": ["PLUS", "MINUS", "VSS"],
    "rhigh": ["PLUS", "MINUS", "VSS"],
    "cmim": ["PLUS", "MINUS", "VSS"],
    "hv_nmos": ["D", "G", "S", "VSS"],
    "hv_pmos": ["D", "G", "S", "VSS"],
}

# Clearance from the device's own layers to the inner edge of the substrate ring, in um
RING_CLEARANCE = 1.0

# Metal2 bars that join the drains above the gate strap and the sources below the Activ
BAR = 0.4
SOURCE_REACH = 1.0


@dataclass(frozen=True)
class Case:
    """One case: sizes in um, w being the total width of a MOS."""

    name: str
    device: str
    width: float
    length: float
    bends: int = 0
    fingers: int = 1

    @property
    def ports(self):
        return PORTS[self.device]


CASES = [
    Case("rppd_w0p5_l10", "rppd", 0.5, 10.0),
    Case("rppd_w2_l30p59", "rppd", 2.0, 30.59),
    Case("rppd_w1_l10_b1", "rppd", 1.0, 10.0, bends=1),
    Case("rhigh_w0p5_l10", "rhigh", 0.5, 10.0),
    Case("rhigh_w1_l10", "rhigh", 1.0, 10.0),
    Case("rhigh_w0p5_l10_b1", "rhigh", 0.5, 10.0, bends=1),
    Case("cmim_w20p36", "cmim", 20.36, 20.36),
    Case("cmim_w5", "cmim", 5.0, 5.0),
    Case("hv_nmos_w1_f1", "hv_nmos", 1.0, 0.45),
    Case("hv_nmos_w8_f4", "hv_nmos", 8.0, 0.45, fingers=4),
    Case("hv_pmos_w1_f1", "hv_pmos", 1.0, 0.40),
    Case("hv_pmos_w12_f4", "hv_pmos", 12.0, 0.40, fingers=4),
]


def of_device(device):
    found = [case for case in CASES if case.device == device]
    if not found:
        raise ValueError(f"no primitive case of device {device!r}")
    return found


def value(case):
    """The R in ohm or C in farad that the kit's PCell form gives for the case."""
    if case.device in ("rppd", "rhigh"):
        return primitives.resistor_ohms(case.device, case.width, case.length, case.bends)
    if case.device == "cmim":
        return primitives.capacitor_farads(case.width, case.length)
    raise ValueError(f"a {case.device} case has no R or C")


def netlist(case):
    """The schematic of the case as a SPICE subcircuit, in the form of the kit's xschem symbols."""
    if case.device in ("rppd", "rhigh"):
        device = (f"XR1 PLUS MINUS VSS {case.device} w={case.width:g}u l={case.length:g}u m=1 "
                  f"b={case.bends}")
    elif case.device == "cmim":
        device = f"XC1 PLUS MINUS cap_cmim w={case.width:g}u l={case.length:g}u m=1"
    elif case.device == "hv_nmos":
        device = f"XM1 D G S VSS sg13_hv_nmos w={case.width:g}u l={case.length:g}u ng={case.fingers} m=1"
    elif case.device == "hv_pmos":
        # the case ties the NWell to the source, so its body is S
        device = f"XM1 D G S S sg13_hv_pmos w={case.width:g}u l={case.length:g}u ng={case.fingers} m=1"
    else:
        raise ValueError(f"unknown device {case.device!r} in case {case.name}")
    return "\n".join([f"* {case.name}: written by scripts/write_cases.py from the case list in cavlet/cases.py",
                      f".subckt {case.name} {' '.join(case.ports)}", device, ".ends", ""])


def write(folder, kit=KIT):
    """Every case's layout and schematic netlist into folder, under `klayout -zz -r`.

    Returns the names of the files written.
    """
    import sg13g2_pycell_lib

    # The PCells are those that KLayout loaded from KLAYOUT_PATH, which must be the named kit's
    source = Path(sg13g2_pycell_lib.__file__).resolve()
    if kit_folder(kit).resolve() not in source.parents:
        raise KitError(f"KLayout loaded its PCells from {source.parent}, which is not in the kit {kit}")
    written = []
    for case in CASES:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        draw(layout, case)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(folder / f"{case.name}.gds"), options)
        (folder / f"{case.name}.spice").write_text(netlist(case))
        written += [f"{case.name}.gds", f"{case.name}.spice"]
    return written


def draw(layout, case):
    """The case as a top cell: the device, its terminal straps and pins, inside a substrate ring."""
    cell = layout.create_cell(case.name)
    if case.device in ("rppd", "rhigh"):
        device = primitives.resistor(layout, case.device, case.width, case.length, case.bends)
        cell.insert(pya.CellInstArray(device.cell.cell_index(), pya.Trans()))
        for name, head in zip(("PLUS", "MINUS"), device.heads):
            pin(cell, "Metal1", name, *head)
    elif case.device == "cmim":
        device = primitives.cmim(layout, case.width, case.length)
        cell.insert(pya.CellInstArray(device.cell.cell_index(), pya.Trans()))

        # the PCell draws the top plate's TopMetal1 wider than the MIM on a small unit but
        # narrower on a large one, so the pin takes its drawn box
        plate = pya.Region(device.cell.begin_shapes_rec(layer(layout, "TopMetal1"))).bbox()
        pin(cell, "TopMetal1", "PLUS", *(value * layout.dbu for value in (plate.left, plate.bottom, plate.right,
                                                                          plate.top)))

        # the bottom plate's pin lies on the Metal5 border outside the TopMetal1
        bottom = device.cell.dbbox().bottom
        pin(cell, "Metal5", "MINUS", 0, bottom, case.width, bottom + 0.4)
    else:
        _draw_mos(cell, case)

    content = cell.dbbox()
    inner = (content.left - RING_CLEARANCE, content.bottom - RING_CLEARANCE,
             content.right + RING_CLEARANCE, content.top + RING_CLEARANCE)
    outer = tap_ring(cell, *inner)
    pin(cell, "Metal1", "VSS", outer[0], outer[1], outer[2], inner[1])
    return cell


def _draw_mos(cell, case):
    kind = case.device[len("hv_"):]
    tap = kind == "pmos"
    mos = primitives.hv_mos(cell.layout(), kind, case.width, case.fingers, case.length,
                            source_reach=None if tap else SOURCE_REACH, tap=tap)
    cell.insert(pya.CellInstArray(mos.cell.cell_index(), pya.Trans()))

    # drains joined above the gate strap
    top = mos.drains[0][3]
    left, right = mos.drains[0][0], mos.drains[-1][2]
    box(cell, "Metal2", left, top - BAR, right, top)
    pin(cell, "Metal2", "D", left, top - BAR, right, top)
    pin(cell, "Metal1", "G", *mos.gate)

    # sources joined below the Activ, by the well tap of the pmos
    if tap:
        pin(cell, "Metal1", "S", *mos.tap)
    else:
        bottom = mos.sources[0][1]
        left, right = mos.sources[0][0], mos.sources[-1][2]
        box(cell, "Metal2", left, bottom, right, bottom + BAR)
        pin(cell, "Metal2", "S", left, bottom, right, bottom + BAR)
