"""Reading SPICE netlists and the kit's model files into sympy expressions."""

import functools
import math
import re
from pathlib import Path

import sympy

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*(?![\w.])", re.IGNORECASE)
WHOLE_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
NAME = re.compile(r"[a-z_][\w]*", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", re.IGNORECASE)
FUNCTIONS = {"sqrt": sympy.sqrt, "exp": sympy.exp, "log": sympy.log, "ln": sympy.log, "abs": sympy.Abs,
             "min": sympy.Min, "max": sympy.Max, "pow": sympy.Pow}

# A comparison between parentheses, with no parentheses inside, such as (postsim>0)
COMPARISON = re.compile(r"\(([^()<>=!]+)(>=|<=|==|!=|>|<)([^()<>=!]+)\)")


class SpiceError(Exception):
    """A netlist or model file that we cannot read."""


def number(text):
    """A SPICE number such as 30.59u, 2.3736e-16, 55m or 1meg."""
    if not WHOLE_NUMBER.fullmatch(text.strip()):
        raise SpiceError(f"not a number: {text!r}")
    found = NUMBER.search(text.strip().lstrip("+-"))
    value = float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
    return -value if text.strip().startswith("-") else value


def statements(text):
    """Lines joined across '+' continuations, without comments."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]|^[;$]", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise SpiceError(f"a continuation line with nothing to continue: {stripped[:60]!r}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    # "rsh = 286" becomes "rsh=286", so that a statement splits into words
    return [re.sub(r"\s*(?<![<>=!])=(?!=)\s*", "=", statement) for statement in joined]


def assignments(text):
    """The name=value pairs of a statement, in order."""
    return [(name.lower(), value.strip("'{}").lower()) for name, value in ASSIGNMENT.findall(text)]


@functools.lru_cache(maxsize=None)
def expression(text):
    """A SPICE expression as a sympy expression whose free symbols are the names it uses."""
    text = text.strip().strip("'{}")
    text = NUMBER.sub(lambda found: repr(number(found[0])), text)
    while COMPARISON.search(text):
        text = COMPARISON.sub(r"Piecewise((1, (\1)\2(\3)), (0, True))", text)
    names = {name: sympy.Symbol(name) for name in NAME.findall(text) if name not in FUNCTIONS and name != "Piecewise"}
    try:
        return sympy.sympify(text, locals={**FUNCTIONS, **names, "Piecewise": sympy.Piecewise})
    except (sympy.SympifyError, SyntaxError, TypeError) as error:
        raise SpiceError(f"cannot read the expression {text!r} ({error})") from None


@functools.lru_cache(maxsize=None)
def _compiled(text):
    """An expression as a Python function of the names it uses, in sorted order."""
    value = expression(text)
    names = sorted(symbol.name for symbol in value.free_symbols)
    return sympy.lambdify([sympy.Symbol(name) for name in names], value, "math"), names


def evaluate(text, known, where):
    """The value of an expression, from numbers known by name."""
    function, names = _compiled(text)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SpiceError(f"{where}: {', '.join(unknown)} not defined in {text!r}")
    try:
        value = float(function(*(known[name] for name in names)))
    except (TypeError, ValueError, ZeroDivisionError, OverflowError) as error:
        raise SpiceError(f"{where}: {text!r} has no real value ({error})") from None
    if value != value:
        raise SpiceError(f"{where}: {text!r} is not a number")
    return value


class Subcircuit:
    def __init__(self, name, ports, parameters, body, where):
        self.name = name
        self.ports = ports
        self.parameters = parameters
        self.body = body
        self.where = where

    def resolve(self, overrides, known):
        """The subcircuit's parameters with an instance's overrides, each evaluated in order."""
        declared = [name for name, _ in self.parameters]
        strange = sorted(set(overrides) - set(declared) - {"m"})
        if strange:
            raise SpiceError(f"{self.where}: {self.name} has no parameter {', '.join(strange)}")
        values = dict(known)
        for name, text in self.parameters:
            values[name] = overrides[name] if name in overrides else evaluate(text, values, f"{self.name} {name}")
        return values


class Model:
    def __init__(self, name, kind, parameters, where):
        self.name = name
        self.kind = kind
        self.parameters = parameters
        self.where = where


def model_card(statement, where):
    words = statement.split()
    if len(words) < 3:
        raise SpiceError(f"{where}: a .model without a type: {statement[:60]!r}")
    return Model(words[1], words[2].strip("("), assignments(" ".join(words[3:]).strip("()")), where)


def definitions(text, where):
    """The .subckt blocks of a file by name, each with its body statements, and the .model cards outside them."""
    found, models, open_block = {}, {}, None
    for statement in statements(text):
        statement = statement.lower()
        words = statement.split()
        if words[0] == ".subckt":
            if open_block:
                raise SpiceError(f"{where}: .subckt {words[1]} inside {open_block.name}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            open_block = Subcircuit(words[1], ports, assignments(" ".join(words[2 + len(ports):])), [], where)
        elif words[0] == ".ends":
            if not open_block:
                raise SpiceError(f"{where}: .ends without .subckt")
            found[open_block.name] = open_block
            open_block = None
        elif open_block and words[0] == ".param":
            open_block.parameters += assignments(statement[len(".param"):])
        elif open_block:
            open_block.body.append(statement)
        elif words[0] == ".model":
            card = model_card(statement, where)
            models[card.name] = card
    if open_block:
        raise SpiceError(f"{where}: .subckt {open_block.name} has no .ends")
    return found, models


class Kit:
    """The device models that a run's header includes, with the corner's parameters."""

    def __init__(self, header):
        self.header = Path(header)
        if not self.header.is_file():
            raise SpiceError(f"{self.header}: no such file")
        self.parameters = {}
        self.subcircuits = {}
        self.models = {}
        self.temperature = None
        self.libraries = []
        for statement in statements(self.header.read_text(errors="replace")):
            self._take(statement, self.header.parent, str(self.header))

    def _take(self, statement, folder, where):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 3:
            self._section(self._path(words[1], folder, where), words[2].lower())
        elif keyword == ".include" and len(words) == 2:
            self._file(self._path(words[1], folder, where))
        elif keyword == ".param":
            for name, text in assignments(statement[len(".param"):]):
                self.parameters[name] = text
        elif keyword == ".temp" and len(words) == 2:
            self.temperature = number(words[1])

    @staticmethod
    def _path(text, folder, where):
        path = Path(text.strip("'\""))
        path = path if path.is_absolute() else folder / path
        if not path.is_file():
            raise SpiceError(f"{where}: {path}: no such file")
        return path

    def _section(self, path, section):
        inside, seen = False, False
        for statement in statements(path.read_text(errors="replace")):
            words = statement.lower().split()
            if words[0] == ".lib" and len(words) == 2:
                inside = words[1] == section
                seen = seen or inside
            elif words[0] == ".endl":
                inside = False
            elif inside:
                self._take(statement, path.parent, f"{path} section {section}")
        if not seen:
            raise SpiceError(f"{path}: no section {section}")
        self.libraries.append((path.name, section))

    def _file(self, path):
        found, models = definitions(path.read_text(errors="replace"), str(path))
        self.subcircuits.update(found)
        self.models.update(models)

    def value(self, name, seen=()):
        """A global parameter, evaluated from the corner's text when first asked for."""
        if name not in self.parameters:
            raise SpiceError(f"the models included by {self.header} define no parameter {name}")
        text = self.parameters[name]
        if isinstance(text, float):
            return text
        if name in seen:
            raise SpiceError(f"parameter {name} is defined through itself")
        needed = {symbol.name for symbol in expression(text).free_symbols}
        known = {other: self.value(other, seen + (name,)) for other in needed}
        self.parameters[name] = evaluate(text, known, f"parameter {name}")
        return self.parameters[name]

    def subcircuit(self, name):
        if name not in self.subcircuits:
            raise SpiceError(f"the models included by {self.header} define no subcircuit {name}")
        return self.subcircuits[name]


WORDS = {2: "two", 3: "three", 4: "four"}


def wrdata_table(text, heading, name):
    """The rows of a table that ngspice's wrdata writes with wr_vecnames, as tuples of floats."""
    lines = text.splitlines()
    if not lines or lines[0].split() != heading:
        raise SpiceError(f"{name}: the table has no heading of {', '.join(heading[:-1])} and {heading[-1]}")

    count = WORDS.get(len(heading), str(len(heading)))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = tuple(map(float, line.split()))
        except ValueError:
            row = ()
        if len(row) != len(heading):
            raise SpiceError(f"{name} line {number}: expected {count} numbers, found {line[:80]!r}")
        if not all(map(math.isfinite, row)):
            raise SpiceError(f"{name} line {number}: not a finite number in {line[:80]!r}")
        rows.append(row)
    return rows
