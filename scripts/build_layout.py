"""Entry for `klayout -zz -r`: builds one cell into a GDS file.

KLayout drops PYTHONPATH, so the repository root goes onto sys.path here.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pya  # noqa: E402

from cavlet import cmim_array, driver_pair, rppd_array, wien_bridge, wien_core  # noqa: E402
from cavlet.rom import trim_rom  # noqa: E402

BUILDERS = {"rppd_array": rppd_array.build, "cmim_array": cmim_array.build, "wien_core": wien_core.build,
            "driver_pair": driver_pair.build, "wien_bridge": wien_bridge.build, "trim_rom": trim_rom.build}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = BUILDERS[cell](layout)  # noqa: F821 (cell comes from -rd)
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)  # noqa: F821
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(output, options)  # noqa: F821
print(f"wrote {output}")  # noqa: F821
