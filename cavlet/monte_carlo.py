"""Headers that draw the kit's process and mismatch statistics for one Monte Carlo sample.

ngspice keeps the first `.option seed` and the first definition of each subcircuit, and
reports a later one only as a warning. signoff's header already sets a seed and loads
the plain typical resistor and capacitor sections, so a deck that adds its own seed or
statistical sections after it draws nothing, or draws the same sample for every seed
(design review DR14). We therefore write the header afresh: the sample's seed first,
and the typical sections replaced.

The kit's mismatch sections define the device subcircuits with their per-device
draws, and its statistical sections set the process parameters from gauss() and then
include the plain model file again. Loaded in either order, one of the two loses. We
load the mismatch section and then only the parameter part of the statistical section,
without its second copy of the models, which draws both.
"""

import re
from pathlib import Path


class DrawError(ValueError):
    pass


# Kit files and sections, by family
FAMILIES = {
    "resistor": ("cornerRES.lib", "res_typ"),
    "capacitor": ("cornerCAP.lib", "cap_typ"),
}

MISMATCH_DRAWS = {"all": {"resistor", "capacitor"}, "process": set(), "mismatch": {"resistor", "capacitor"},
                  "resistor_mismatch": {"resistor"}, "capacitor_mismatch": {"capacitor"}}
PROCESS_DRAWS = {"all", "process"}

SEED = re.compile(r"(?im)^\s*\.option\s+seed\s*=\s*\S+\s*$")


def library_line(header_text, family):
    """The one `.lib` line of the header that loads a family's typical section."""
    name, section = FAMILIES[family]
    pattern = re.compile(rf"(?im)^\s*\.lib\s+['\"]?(\S*{re.escape(name)})['\"]?\s+{section}\s*$")
    found = pattern.findall(header_text)
    if len(found) != 1:
        raise DrawError(f"the header has {len(found)} lines that load {section} from {name}, expected one")
    return pattern, Path(found[0])


def section_lines(library, section):
    """The lines of one `.LIB section` ... `.ENDL section` of a kit library."""
    if not library.is_file():
        raise DrawError(f"{library}: no such file")
    lines = library.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if re.fullmatch(rf"(?i)\s*\.lib\s+{section}\s*", line)]
    ends = [index for index, line in enumerate(lines) if re.fullmatch(rf"(?i)\s*\.endl\s+{section}\s*", line)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DrawError(f"{library}: no single section {section}")
    return lines[starts[0] + 1:ends[0]]


def included(line):
    found = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
    return found[1] if found else None


def statistical_part(library, section):
    """The statistical section without the model file that the typical section loads too.

    Includes keep the kit's file names, made absolute, and nothing else is changed.
    """
    models = {included(line) for line in section_lines(library, section) if included(line)}
    kept = []
    for line in section_lines(library, f"{section}_stat"):
        name = included(line)
        if name in models:
            continue
        kept.append(f".include {library.parent / name}" if name else line)
    if not any(included(line) for line in kept):
        raise DrawError(f"{library}: {section}_stat includes no statistics file of its own")
    return kept


def drawn_parameters(library, section):
    """Process parameters that the statistical section draws, with their typical values' names."""
    names = []
    for line in statistical_part(library, section):
        name = included(line)
        if not name:
            continue
        text = Path(name).read_text(errors="replace") if Path(name).is_file() else ""
        names += re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*mc_\1\s*$", text)
    if not names:
        raise DrawError(f"{library}: {section}_stat draws no parameter")
    return names


def draw_names(header_text):
    """Every draw that statistical_header accepts for this header's kit."""
    names = list(MISMATCH_DRAWS)
    for family in FAMILIES:
        _, library = library_line(header_text, family)
        names += drawn_parameters(library, FAMILIES[family][1])
    return names


def statistical_header(header_text, seed, draw="all"):
    """signoff's header for one sample: its seed first, and the typical sections replaced.

    draw picks what varies. "all" draws the kit's process statistics and mismatch,
    "process" and "mismatch" one of them, "resistor_mismatch" and "capacitor_mismatch"
    the mismatch of one family, and the name of one process parameter (such as
    rsh_rppd) that parameter alone, with every other held at its typical value.
    """
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise DrawError(f"a seed must be a positive whole number, not {seed!r}")
    names = draw_names(header_text)
    if draw not in names:
        raise DrawError(f"no draw {draw!r}, expected one of {', '.join(names)}")
    if len(SEED.findall(header_text)) > 1:
        raise DrawError("the header sets the seed more than once")

    text = SEED.sub("", header_text)
    pinned = []
    for family, (_, section) in FAMILIES.items():
        pattern, library = library_line(text, family)
        mismatch = family in MISMATCH_DRAWS.get(draw, set())
        lines = [f".lib {library} {section}_mismatch" if mismatch else f".lib {library} {section}"]
        parameters = drawn_parameters(library, section)
        if draw in PROCESS_DRAWS or draw in parameters:
            lines += statistical_part(library, section)
        if draw in parameters:
            pinned += [name for name in parameters if name != draw]
        text = pattern.sub(lambda found: "\n".join(lines), text, count=1)

    # Parameters held at their typical values come last, since a later .param wins
    held = [f".param {name} = {name}_norm" for name in pinned]
    return "\n".join([f".option seed={seed}", text.rstrip("\n"), *held, ""])
