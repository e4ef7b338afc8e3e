"""Pins of a LEF abstract, as the datasheet and the LEF tests read them."""

import dataclasses
import re
from pathlib import Path


class LefError(Exception):
    """A LEF file that we cannot read."""


@dataclasses.dataclass
class Pin:
    direction: str = ""
    use: str = ""
    layers: set = dataclasses.field(default_factory=set)


def read_lef(path):
    """The first line and the pins of the one macro in a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror}") from None
    if not re.search(r"^MACRO \S+$", text, re.MULTILINE) or not re.search(r"^END LIBRARY$", text, re.MULTILINE):
        raise LefError(f"{path} is cut off or holds no MACRO")

    pins, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            if name:
                raise LefError(f"{path}: PIN {name} has no END")
            if len(words) != 2:
                raise LefError(f"{path}, line {number}: PIN without a name")
            name = words[1]
            pins[name] = Pin()
        elif name and words == ["END", name]:
            name = None
        elif name and words[:1] in (["DIRECTION"], ["USE"], ["LAYER"]) and len(words) > 1:
            if words[0] == "LAYER":
                pins[name].layers.add(words[1])
            else:
                setattr(pins[name], words[0].lower(), words[1])
    if name:
        raise LefError(f"{path}: PIN {name} has no END")
    return text.splitlines()[0], pins
