"""Placement of the kit's SG13_dev PCells.

The PCell library registers itself only inside the KLayout application, so
anything that calls place() runs under `klayout -zz -r` with KLAYOUT_PATH set
to the kit's klayout folder. Parameters are given as strings, as the kit's
code parses them.
"""

import pya

LIBRARY = "SG13_dev"


def library():
    found = pya.Library.library_by_name(LIBRARY)
    if found is None:
        raise RuntimeError(f"PCell library {LIBRARY} is not loaded; run under klayout -zz -r "
                           "with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return found


def place(layout, device, parameters):
    """A static cell of the device with these parameters, inside layout, drawn once per layout."""
    name = f"{device}_" + "_".join(f"{key}{value}" for key, value in sorted(parameters.items())).replace(".", "p")
    if layout.has_cell(name):
        return layout.cell(name)
    declaration = library().layout().pcell_declaration(device)
    if declaration is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {device}")
    known = {spec.name for spec in declaration.get_parameters()}
    unknown = set(parameters) - known
    if unknown:
        raise ValueError(f"{device} has no parameter {', '.join(sorted(unknown))}")
    variant = layout.create_cell(device, LIBRARY, {name: str(value) for name, value in parameters.items()})
    if variant is None:
        raise RuntimeError(f"{LIBRARY} could not make {device} from {parameters}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    return static
