"""What the command benches share: signoff's settings and one ngspice run in the bench's folder."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from cavlet.spice import SpiceError, wrdata_table

VARIABLES = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]

ERROR = re.compile(r"error|fatal|abort|unable to|can't|cannot|couldn't|could not|not found|undefined|"
                   r"too (few|many)|singular|no such|iteration limit|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


def settings(environment):
    """The run folder, header, netlist, supply, temperature and the kit's ngspice start-up file."""
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD must be positive, not {vdd}")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}") from None
    init = Path(environment["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not init.is_file():
        raise BenchError(f"{init}: no such file, so ngspice can't load the kit's device models")
    return folder, header, netlist, vdd, temperature, init


def post_settings(environment):
    """The run folder and supply that signoff gives the post script of a deck."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
    return Path(environment["SIGNOFF_DIR"]), vdd


def read_table(path, heading, what):
    """The rows of a table that a deck wrote with wrdata, what naming its contents in the messages."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file, so the deck wrote no {what}")
    try:
        rows = wrdata_table(path.read_text(errors="replace"), heading, str(path))
    except SpiceError as error:
        raise BenchError(str(error)) from None
    if not rows:
        raise BenchError(f"{path}: the table holds no rows")
    return rows


def check_temperature(header, temperature):
    """signoff's header must set the temperature of the run once, as SIGNOFF_TEMP says."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)", header.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{header}: expected one .temp line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{header}: .temp {found[0]} is not a number") from None
    if not math.isclose(value, temperature, abs_tol=1e-9):
        raise BenchError(f"the header sets .temp {found[0]} but SIGNOFF_TEMP is {temperature:g}")


def check_ports(netlist, cell, ports):
    """A deck connects its cell by position, so the ports must come in the order that it expects."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{cell}\b(.*)$", text)
    if not found:
        raise BenchError(f"{netlist}: no .subckt {cell}")
    listed = [word.upper() for word in found[1].split() if "=" not in word and word.upper() != "PARAMS:"]
    if listed != list(ports):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(listed)}, expected {' '.join(ports)}")


def run_ngspice(deck, init, outputs, ignore=None, init_lines=()):
    """Run a deck in its own folder and return the text of each file that it must write.

    ignore is a pattern of log lines that look like errors but are not, such as the
    singular-matrix warning of a transient's first operating point. init_lines go into
    the run's .spiceinit after the kit's, such as the osdi line of our own model.
    """
    folder = deck.parent
    log = deck.with_suffix(".log")
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # ngspice takes the .spiceinit in its working folder ahead of the one that signoff
    # offers through SPICE_USERINIT_DIR, so this copy is the one in force.
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        file.write("set num_threads=1\n")
        for line in init_lines:
            file.write(f"{line}\n")

    # The kit's .spiceinit finds its OSDI models through $PDK, which a shell set up
    # for another kit points elsewhere, so we set it here.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None

    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if ERROR.search(line) and not (ignore and re.search(ignore, line))]
    if errors:
        raise BenchError(f"ngspice failed: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with code {done.returncode} (see {log})")
    texts = {}
    for name in outputs:
        if not (folder / name).is_file():
            raise BenchError(f"ngspice wrote no {name} (see {log})")
        texts[name] = (folder / name).read_text(errors="replace")
    return texts


def included_lines(path, template):
    """The lines of a file that a deck includes, such as the block's stimulus."""
    if not path.is_file():
        raise BenchError(f"{template}: the included {path.name} is not beside it")
    return path.read_text(errors="replace").splitlines()


def deck_text(template, header, netlist, netlist_text):
    """A deck of the project's with its includes read in and signoff's header and netlist put in,
    as signoff does for a plain deck.

    Probes of inner nets are written as in the schematic (xdut.xcore.xp). In the flat
    extracted block the net is xcore_xp, so each probe takes the name that the netlist has.
    """
    if not template.is_file():
        raise BenchError(f"{template}: no such file")
    lines = template.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{template}: no title line")
    body = []
    for line in lines[1:]:
        included = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if included:
            body += included_lines(template.parent / included[1], template)
        elif line.strip().lower() != ".end":
            body.append(line)

    nodes = {word.lower() for word in re.findall(r"[\w.\[\]]+", netlist_text)}

    def probe(found):
        path = found[1]
        flat = path.replace(".", "_")
        return f"xdut.{flat}" if "." in path and flat.lower() in nodes else found[0]

    body = [re.sub(r"xdut\.([\w.]+)", probe, line) for line in body]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def loop_over(text, temperatures, template):
    """A deck whose temperature loop runs over the given temperatures, in their order."""
    loop = re.compile(r"(?m)^(\s*foreach\s+celsius)\s+[-\d .]+$")
    listed = " ".join(f"{celsius:g}" for celsius in temperatures)
    if len(loop.findall(text)) != 1:
        raise BenchError(f"{template}: no single 'foreach celsius' loop to run at {listed} C")
    return loop.sub(lambda found: f"{found[1]} {listed}", text)


def run_corner(folder):
    """The corner named in the title line that signoff gives run.sp."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BenchError(f"{deck}: no such file, so the corner of the run is unknown")
    title = deck.read_text(errors="replace").split("\n", 1)[0]
    found = re.match(r"\*\s*run at (\w+),", title)
    if not found:
        raise BenchError(f"{deck}: the title {title[:80]!r} names no corner")
    return found[1]


def signoff_version():
    try:
        done = subprocess.run(["signoff", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("signoff is not on the PATH, so its version can't be recorded") from None
    version = done.stdout.strip()
    if done.returncode != 0 or not version:
        raise BenchError(f"signoff --version failed: {done.stderr.strip()[:200]}")
    return version


def signoff_osdi(environment, name):
    """The osdi line of signoff's .spiceinit that loads the compiled model of that file name.

    signoff writes the models of [spice] osdi into its own .spiceinit, but a command bench
    runs with the kit's copy in its folder, which ngspice takes first, so the bench must
    add the line to that copy itself.
    """
    folder = environment.get("SPICE_USERINIT_DIR")
    if not folder:
        raise BenchError("SPICE_USERINIT_DIR not set, so signoff's .spiceinit can't be read")
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    loads = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split(None, 1)
        if not words or words[0] != "osdi":
            continue
        if len(words) < 2 or not words[1].strip().strip("'\""):
            raise BenchError(f"{path}: an osdi line names no file")
        compiled = Path(words[1].strip().strip("'\""))
        if compiled.name == name:
            loads.append((line.strip(), compiled))
    if len(loads) != 1:
        raise BenchError(f"{path}: {len(loads)} osdi lines load {name}, expected one ([spice] osdi)")
    line, compiled = loads[0]
    if not compiled.is_file():
        raise BenchError(f"{compiled}: no such file, so the model is not compiled")
    return line
