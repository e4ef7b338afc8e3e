"""SG13G2 layers, the rule values that the generators draw to, and the kit's PCell settings."""

import functools
import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

# The settings file that the kit's PCell forms compute their sizes and values from
PCELL_SETTINGS = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# The kit's layer table for KLayout, which names every layer that its PCells draw
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.label": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.label": (10, 25),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.label": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.label": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.label": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.label": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.label": (134, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "HeatRes": (52, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# Database unit in um
DBU = 0.001

# Rule values in um, each from "SG13G2 Layout Rules" under the rule's name
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Cnt.a": 0.16,    # Cont width
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.g2": 0.09,   # pSD overlap of Cont on pSD-Activ
    "pSD.b": 0.31,    # pSD space
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 endcap enclosure of Cont
    "M1.e": 0.22,     # Metal1 space, one line wider than 0.3
    "V1.a": 0.19,     # Via1 width
    "V1.b": 0.22,     # Via1 space
    "V1.c1": 0.05,    # Metal1 endcap enclosure of Via1
    "Mn.a": 0.20,     # Metal2 to Metal5 width
    "Mn.b": 0.21,     # Metal2 to Metal5 space
    "Mn.c1": 0.05,    # Metal2 to Metal5 endcap enclosure of the via below
    "Mn.e": 0.24,     # Metal2 to Metal5 space, one line wider than 0.39
    "Vn.a": 0.19,     # Via2 to Via4 width
    "Vn.b": 0.22,     # Via2 to Via4 space
    "Vn.c1": 0.05,    # endcap enclosure of Via2 to Via4 by the metal below
    "Mn.f": 0.60,     # Metal2 to Metal5 space, one line wider than 10 over a run of 10
    "TV1.a": 0.42,    # TopVia1 width
    "TV1.b": 0.42,    # TopVia1 space
    "TV1.c": 0.10,    # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,    # TopMetal1 width
    "TM1.b": 1.64,    # TopMetal1 space
    "TV2.a": 0.90,    # TopVia2 width
    "TV2.b": 1.06,    # TopVia2 space
    "TV2.c": 0.50,    # TopMetal1 enclosure of TopVia2
    "TV2.d": 0.50,    # TopMetal2 enclosure of TopVia2
    "TM2.a": 2.00,    # TopMetal2 width
    "TM2.b": 2.00,    # TopMetal2 space
    "MIM.b": 0.60,    # MIM space
    "MIM.c": 0.60,    # Metal5 enclosure of MIM
    "MIM.e": 0.60,    # TopMetal1 space to MIM
    "EXTB.c": 0.31,   # EXTBlock space to pSD
    "Sal.d": 0.20,    # SalBlock space to unrelated Activ
    "Rppd.b": 0.18,   # pSD enclosure of rppd GatPoly
    "Rppd.d": 0.18,   # EXTBlock enclosure of rppd GatPoly
}

def um(value):
    """A length in um as database units."""
    return int(round(value / DBU))


class KitError(Exception):
    """The process kit or its settings cannot be found or read."""


def kit_folder(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise KitError(f"there is no process kit {kit} under PDK_ROOT ({root}); cavlet draws for {KIT}")
    return folder


def kit_layer_names(kit=KIT):
    """Every layer that the kit's KLayout layer table names, as {(layer, datatype): name}."""
    path = kit_folder(kit) / LAYER_TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read the kit's layer table ({error.strerror})") from None
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    if not pairs:
        raise KitError(f"{path}: no layer found in the kit's layer table")
    return {(int(layer), int(datatype)): name for name, layer, datatype in pairs}


@functools.cache
def pcell_settings(kit=KIT):
    """The technology parameters of the kit's PCell library, as its forms read them."""
    path = kit_folder(kit) / PCELL_SETTINGS
    if not path.is_file():
        raise KitError(f"{path}: no such file, so the PCell settings of {kit} cannot be read")
    try:
        return json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError) as error:
        raise KitError(f"{path}: cannot read the PCell settings ({error})") from None


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def setting(name, kit=KIT):
    """One PCell setting as a number in SI units, such as rppd_minW = "0.50u" as 5e-7."""
    settings = pcell_settings(kit)
    if name not in settings:
        raise KitError(f"the PCell settings of {kit} have no {name}")
    found = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([munpf]?)\s*", str(settings[name]))
    if not found:
        raise KitError(f"the PCell setting {name} of {kit} is not a number: {settings[name]!r}")
    return float(found[1]) * SCALE[found[2]]
