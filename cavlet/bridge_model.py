"""Symbolic model of the Wien bridge core, built from an extracted netlist and the kit's model files."""

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy
import sympy

from cavlet.spice import Kit, SpiceError, assignments, definitions, evaluate, expression, model_card, number

TEMPERATURE = sympy.Symbol("temperature")

# R3-CMC parameters that the model evaluates, and those that it may leave out. Depletion and
# velocity saturation move an rppd unit by a few ppm at our bias, and the rest only act in
# noise, self-heating or mismatch runs.
R3_EVALUATED = {"rsh", "xw", "rc", "ca", "cp", "tc1", "tc2", "tc1rc", "tc2rc", "tnom"}
R3_LEFT_OUT = {"ecrit", "dfinf", "dp", "gth0", "gtha", "gthp", "gthc", "cth0", "cthp", "ctha", "cthc",
               "kfn", "afn", "bfn", "smm_rsh", "smm_w", "smm_l", "level", "version"}
R3_INSTANCE = {"l", "w", "m", "a1", "a2", "p1", "p2", "c1", "c2", "trise", "sw_et", "sw_mman",
               "nsmm_rsh", "nsmm_w", "nsmm_l"}
CAPACITOR_EVALUATED = {"cj", "cjsw", "narrow", "short", "tc1", "tc2", "tnom"}
CAPACITOR_INSTANCE = {"l", "w", "scale", "m", "ic"}


class ModelError(Exception):
    """The bridge model cannot be built from its inputs."""


@dataclass
class Element:
    kind: str
    nodes: tuple
    value: sympy.Expr
    role: str
    name: str


def polynomial(value, first, second, reference, offset=0.0):
    """value · (1 + first·ΔT + second·ΔT²) about the reference temperature."""
    difference = TEMPERATURE + offset - reference
    return value * (1 + first * difference + second * difference ** 2)


class Netlist:
    """The elements of one subcircuit, flattened down to resistors and capacitors."""

    def __init__(self, path, cell, kit):
        self.path = Path(path)
        if not self.path.is_file():
            raise ModelError(f"{self.path}: no such file")
        self.kit = kit
        try:
            self.cells, _ = definitions(self.path.read_text(errors="replace"), str(self.path))
        except SpiceError as error:
            raise ModelError(str(error)) from None
        if cell not in self.cells:
            raise ModelError(f"{self.path}: no .subckt {cell}")
        self.ports = self.cells[cell].ports
        self.elements = []
        self._expand(self.cells[cell], {port: port for port in self.ports}, "")

    def _node(self, name, mapping, prefix):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{prefix}{name}")

    def _expand(self, cell, mapping, prefix):
        for statement in cell.body:
            words = statement.split()
            letter = words[0][0]
            if words[0].startswith("."):
                raise ModelError(f"{self.path}: {cell.name} holds {words[0]}, which the model does not read")
            if letter in "rc":
                self._element(statement, cell.name, mapping, prefix)
            elif letter == "x":
                self._instance(statement, cell.name, mapping, prefix)
            else:
                raise ModelError(f"{self.path}: {cell.name} holds {words[0]}, which is no resistor, "
                                 "capacitor or subcircuit")

    def _element(self, statement, where, mapping, prefix):
        words = statement.split()
        if len(words) < 4:
            raise ModelError(f"{self.path}: {where}: too few fields in {statement[:80]!r}")
        values = [word for word in words[3:] if "=" not in word]
        named = dict(assignments(" ".join(word for word in words[3:] if "=" in word)))
        key = "r" if words[0][0] == "r" else "c"
        if set(named) - {key} or len(values) + (key in named) != 1:
            raise ModelError(f"{self.path}: {where}: {words[0]} is not a plain {'resistor' if key == 'r' else 'capacitor'} "
                             f"({statement[:80]!r})")
        try:
            value = number(values[0] if values else named[key])
        except SpiceError as error:
            raise ModelError(f"{self.path}: {where}: {words[0]}: {error}") from None
        nodes = (self._node(words[1], mapping, prefix), self._node(words[2], mapping, prefix))
        self.elements.append(Element(key, nodes, sympy.Float(value), "wire", prefix + words[0]))

    def _instance(self, statement, where, mapping, prefix):
        words = statement.split()
        parameters = dict(assignments(" ".join(word for word in words if "=" in word)))
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise ModelError(f"{self.path}: {where}: {words[0]} names no subcircuit")
        name, nodes = positional[-1], positional[:-1]
        inner = f"{prefix}{words[0]}."
        if name in self.cells:
            cell = self.cells[name]
            if len(nodes) != len(cell.ports):
                raise ModelError(f"{self.path}: {words[0]} has {len(nodes)} nodes for the {len(cell.ports)} ports of {name}")
            if parameters:
                raise ModelError(f"{self.path}: {words[0]} sets parameters on {name}, which the model does not read")
            self._expand(cell, {port: self._node(node, mapping, prefix) for port, node in zip(cell.ports, nodes)}, inner)
            return
        try:
            device = self.kit.subcircuit(name)
        except SpiceError as error:
            raise ModelError(f"{self.path}: {words[0]}: {error}") from None
        if len(nodes) != len(device.ports):
            raise ModelError(f"{self.path}: {words[0]} has {len(nodes)} nodes for the {len(device.ports)} ports of {name}")
        outer = {port: self._node(node, mapping, prefix) for port, node in zip(device.ports, nodes)}
        values = {}
        for key, text in parameters.items():
            try:
                values[key] = number(text)
            except SpiceError:
                raise ModelError(f"{self.path}: {words[0]}: {key}={text} is not a number") from None
        Device(self, device, values, outer, inner).expand()


class Device:
    """One instance of a kit subcircuit, evaluated with the kit's own expressions."""

    def __init__(self, netlist, subcircuit, overrides, outer, prefix):
        self.netlist = netlist
        self.kit = netlist.kit
        self.subcircuit = subcircuit
        self.outer = outer
        self.prefix = prefix
        self.where = f"{netlist.path}: {prefix.rstrip('.')} ({subcircuit.name})"

        # A multiplier that the subcircuit does not declare scales every device inside.
        declared = {name for name, _ in subcircuit.parameters}
        self.multiplier = overrides.pop("m", 1.0) if "m" not in declared else 1.0
        known = {}
        try:
            for name in self._globals():
                known[name] = self.kit.value(name)
            self.values = subcircuit.resolve(overrides, known)
        except SpiceError as error:
            raise ModelError(f"{self.where}: {error}") from None

    def _globals(self):
        """Global parameters that the subcircuit's own parameter expressions use.

        Model cards and device lines fetch theirs when they are evaluated.
        """
        local = {name for name, _ in self.subcircuit.parameters}
        used = set()
        for _, text in self.subcircuit.parameters:
            used |= {symbol.name for symbol in expression(text).free_symbols}
        return sorted(name for name in used - local if name in self.kit.parameters)

    def _evaluate(self, text, what):
        try:
            for symbol in expression(text).free_symbols:
                if symbol.name not in self.values and symbol.name in self.kit.parameters:
                    self.values[symbol.name] = self.kit.value(symbol.name)
            return evaluate(text, self.values, f"{self.where} {what}")
        except SpiceError as error:
            raise ModelError(str(error)) from None

    def _node(self, name):
        if name in self.outer:
            return self.outer[name]
        if name in ("0", "gnd"):
            return "0"
        return self.prefix + name

    def _model(self, name):
        for statement in self.subcircuit.body:
            if statement.startswith(".model") and statement.split()[1] == name:
                return model_card(statement, self.where)
        if name in self.kit.models:
            return self.kit.models[name]
        raise ModelError(f"{self.where}: no model {name}")

    def _body(self):
        """The body statements that the subcircuit's .if blocks select."""
        chosen, stack = [], []
        for statement in self.subcircuit.body:
            words = statement.split()
            if words[0] == ".if":
                condition = statement[len(".if"):].strip()
                stack.append([self._evaluate(condition, "condition") != 0, False])
                stack[-1][1] = stack[-1][0]
            elif words[0] == ".else":
                if not stack:
                    raise ModelError(f"{self.where}: .else without .if")
                stack[-1][0] = not stack[-1][1]
            elif words[0] == ".endif":
                if not stack:
                    raise ModelError(f"{self.where}: .endif without .if")
                stack.pop()
            elif all(taken for taken, _ in stack):
                chosen.append(statement)
        if stack:
            raise ModelError(f"{self.where}: .if without .endif")
        return chosen

    def _add(self, kind, nodes, value, role, name):
        if kind == "r":
            value = value / self.multiplier
        else:
            value = value * self.multiplier
        self.netlist.elements.append(Element(kind, nodes, value, role, self.prefix + name))

    def expand(self):
        for statement in self._body():
            words = statement.split()
            if words[0] == ".model":
                continue
            named = dict(assignments(" ".join(word for word in words if "=" in word)))
            positional = [word for word in words if "=" not in word]
            letter = words[0][0]
            if letter == "n":
                self._r3(words[0], positional[1:4], positional[5] if len(positional) > 5 else None, named)
            elif letter == "r":
                self._resistor(words[0], positional[1:3], positional[3:], named)
            elif letter == "c":
                self._capacitor(words[0], positional[1:3], positional[3:], named)
            else:
                raise ModelError(f"{self.where}: {words[0]} is a device that the model does not evaluate")

    def _resistor(self, name, nodes, rest, named):
        if rest or set(named) != {"r"}:
            raise ModelError(f"{self.where}: {name} is not a plain resistor")
        value = self._evaluate(named["r"], name)
        self._add("r", tuple(map(self._node, nodes)), sympy.Float(value), f"{self.subcircuit.name} series", name)

    def _capacitor(self, name, nodes, rest, named):
        if len(rest) != 1:
            raise ModelError(f"{self.where}: {name} has no model card")
        card = self._model(rest[0])
        if card.kind not in ("c", "cap"):
            raise ModelError(f"{self.where}: {name} uses {card.name} of type {card.kind}, not a capacitor")
        strange = sorted(set(named) - CAPACITOR_INSTANCE)
        if strange:
            raise ModelError(f"{self.where}: {name} sets {', '.join(strange)}, which the model does not evaluate")
        model = self._card(card, CAPACITOR_EVALUATED, set())
        width = self._evaluate(named["w"], "w") - model.get("narrow", 0.0)
        length = self._evaluate(named["l"], "l") - model.get("short", 0.0)
        scale = self._evaluate(named.get("scale", "1"), "scale") * self._evaluate(named.get("m", "1"), "m")

        # ngspice takes the area term per unit of l·w and the sidewall term on 2·(l + w)
        capacitance = (model.get("cj", 0.0) * width * length + model.get("cjsw", 0.0) * 2 * (width + length)) * scale
        value = polynomial(capacitance, model.get("tc1", 0.0), model.get("tc2", 0.0), model.get("tnom", 27.0))
        self._add("c", tuple(map(self._node, nodes)), value, f"{self.subcircuit.name} plates", name)

    def _card(self, card, evaluated, left_out):
        values = {}
        for key, text in card.parameters:
            value = self._evaluate(text, f"{card.name} {key}")
            if key in evaluated:
                values[key] = value
            elif key not in left_out and value != 0:
                raise ModelError(f"{self.where}: {card.name} sets {key}, which the model does not evaluate")
        return values

    def _r3(self, name, nodes, card_name, named):
        if len(nodes) != 3 or card_name is None:
            raise ModelError(f"{self.where}: {name} needs nodes n1 nc n2 dt and a model")
        card = self._model(card_name)
        if card.kind != "r3_cmc":
            raise ModelError(f"{self.where}: {name} uses {card.name} of type {card.kind}, not r3_cmc")
        model = self._card(card, R3_EVALUATED, R3_LEFT_OUT)
        strange = sorted(set(named) - R3_INSTANCE)
        if strange:
            raise ModelError(f"{self.where}: {name} sets {', '.join(strange)}, which the model does not evaluate")
        instance = {key: self._evaluate(text, f"{name} {key}") for key, text in named.items()}
        for switch in ("sw_et", "sw_mman"):
            if instance.get(switch, 0.0) != 0:
                raise ModelError(f"{self.where}: {name} sets {switch}, which the model does not evaluate")

        # Geometry in micrometres, as R3-CMC works in it
        width = instance["w"] * 1e6
        length = instance["l"] * 1e6
        multiplier = instance.get("m", 1.0)
        reference = model.get("tnom", 27.0)
        rise = instance.get("trise", 0.0)
        body = model["rsh"] * length / (width + model.get("xw", 0.0)) / multiplier
        body = polynomial(body, model.get("tc1", 0.0), model.get("tc2", 0.0), reference, rise)

        first, control, second = (self._node(node) for node in nodes)
        inside = []
        for end, node in ((1, first), (2, second)):
            contacts = instance.get(f"c{end}", 0.0)
            inner = node
            if model.get("rc", 0.0) > 0 and contacts > 0:
                inner = f"{self.prefix}{name}.i{end}"
                head = polynomial(model["rc"] / contacts / multiplier, model.get("tc1rc", 0.0), model.get("tc2rc", 0.0),
                                  reference, rise)
                self._add("r", (node, inner), head, "rppd head", f"{name}.head{end}")
            capacitance = (model.get("ca", 0.0) * instance.get(f"a{end}", 0.0) * 1e12
                           + model.get("cp", 0.0) * instance.get(f"p{end}", 0.0) * 1e6) * multiplier
            if capacitance:
                self._add("c", (inner, control), sympy.Float(capacitance), "rppd end", f"{name}.end{end}")
            inside.append(inner)
        self._add("r", tuple(inside), body, "rppd body", f"{name}.body")


class Network:
    """Nodal analysis of the flattened elements at a frequency and temperature."""

    def __init__(self, elements):
        self.elements = list(elements)
        self.nodes = sorted({node for element in self.elements for node in element.nodes})
        index = {node: position for position, node in enumerate(self.nodes)}
        self._first = numpy.array([index[element.nodes[0]] for element in self.elements], dtype=int)
        self._second = numpy.array([index[element.nodes[1]] for element in self.elements], dtype=int)
        self._resistive = numpy.array([element.kind == "r" for element in self.elements])
        self._values = sympy.lambdify(TEMPERATURE, [element.value for element in self.elements], "math")
        self._matrices = {}

    def values(self, temperature):
        values = numpy.array(self._values(temperature), dtype=float)
        bad = numpy.flatnonzero(~(values > 0))
        if bad.size:
            element = self.elements[bad[0]]
            raise ModelError(f"{element.name} has a value of {values[bad[0]]:g} at {temperature:g} C")
        return values

    def _stamped(self, temperature):
        """Conductance and capacitance matrices over all nodes."""
        if temperature not in self._matrices:
            values = self.values(temperature)
            size = len(self.nodes)
            matrices = []
            for weights in (numpy.where(self._resistive, 1 / values, 0.0), numpy.where(self._resistive, 0.0, values)):
                matrix = numpy.zeros((size, size))
                numpy.add.at(matrix, (self._first, self._first), weights)
                numpy.add.at(matrix, (self._second, self._second), weights)
                numpy.add.at(matrix, (self._first, self._second), -weights)
                numpy.add.at(matrix, (self._second, self._first), -weights)
                matrices.append(matrix)
            self._matrices[temperature] = matrices
        return self._matrices[temperature]

    def currents(self, frequency, temperature, driven, sensed):
        """The current that flows from the network into each sensed node, with every node of
        `driven` held at its voltage and all others free. Sensed nodes must be driven."""
        conductance, capacitance = self._stamped(temperature)
        admittance = conductance + 2j * math.pi * frequency * capacitance
        fixed = [position for position, node in enumerate(self.nodes) if node in driven]
        free = [position for position, node in enumerate(self.nodes) if node not in driven]
        voltages = numpy.zeros(len(self.nodes), dtype=complex)
        voltages[fixed] = [driven[self.nodes[position]] for position in fixed]
        if free:
            try:
                voltages[free] = numpy.linalg.solve(admittance[numpy.ix_(free, free)],
                                                    -admittance[numpy.ix_(free, fixed)] @ voltages[fixed])
            except numpy.linalg.LinAlgError:
                raise ModelError("the network has a node with no path to a driven node") from None
        index = {node: position for position, node in enumerate(self.nodes)}
        missing = [node for node in sensed if node not in index]
        if missing:
            raise ModelError(f"no element touches {', '.join(missing)}, so no current can be sensed there")
        return {node: complex(-(admittance[index[node]] @ voltages)) for node in sensed}


class Bridge:
    """The differential output current of a bridge core against its differential drive."""

    def __init__(self, netlist, header, cell="wien_core", roles=("dp", "dn", "outp", "outn", "vss")):
        try:
            kit = Kit(header)
        except SpiceError as error:
            raise ModelError(str(error)) from None
        self.kit = kit
        self.netlist = Netlist(netlist, cell, kit)
        if len(self.netlist.ports) != len(roles):
            raise ModelError(f"{netlist}: {cell} has ports {' '.join(self.netlist.ports)}, expected {len(roles)}")
        self.ports = dict(zip(roles, self.netlist.ports))
        self.network = Network(self.netlist.elements)

    def ratio(self, frequency, temperature):
        """(I(OUTP) − I(OUTN)) / (V(DP) − V(DN)), in siemens."""
        port = self.ports
        driven = {port["dp"]: 0.5, port["dn"]: -0.5, port["outp"]: 0.0, port["outn"]: 0.0, port["vss"]: 0.0, "0": 0.0}
        currents = self.network.currents(frequency, temperature, driven, [port["outp"], port["outn"]])
        return currents[port["outp"]] - currents[port["outn"]]

    def phase_degrees(self, frequency, temperature):
        return math.degrees(cmath.phase(self.ratio(frequency, temperature)))

    def zero_phase_frequency(self, temperature, low=100e3, high=3e6, points=60):
        """The one frequency between low and high where the phase passes through zero."""
        grid = [low * (high / low) ** (step / (points - 1)) for step in range(points)]
        ratios = [self.ratio(frequency, temperature) for frequency in grid]
        brackets = [(grid[step], grid[step + 1]) for step in range(points - 1)
                    if ratios[step].real > 0 and ratios[step + 1].real > 0
                    and (ratios[step].imag > 0) != (ratios[step + 1].imag > 0)]
        if len(brackets) != 1:
            raise ModelError(f"{len(brackets)} zero-phase crossings between {low / 1e3:g} kHz and {high / 1e6:g} MHz, "
                             "expected one")
        below, above = brackets[0]
        rising = self.ratio(below, temperature).imag > 0
        for _ in range(40):
            middle = math.sqrt(below * above)
            if (self.ratio(middle, temperature).imag > 0) == rising:
                below = middle
            else:
                above = middle
        return math.sqrt(below * above)
