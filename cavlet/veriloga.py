"""The Verilog-A model of wien_bridge, written from the extracted core and a drive lag table."""

import argparse
import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
import sympy

from cavlet.bridge_model import TEMPERATURE, Bridge, Element, ModelError, Network
from cavlet.sensor_phase import PhaseError, read_supply_lags

DRIVE_HZ = 500e3
REFERENCE_C = 27.0
CORE_PORTS = ("DP", "DN", "OUTP", "OUTN", "VSS")
BLOCK_PORTS = ("CKP", "CKN", "OUTP", "OUTN", "VDD", "VSS")

# Output resistance of each driver, the mean of the four values of the zout bench on the
# extracted driver_pair at tt ("Driver pair", section Results). The lag's time constant is
# solved with it in place, so it moves the phase at f_drive by nothing.
OUTPUT_OHM = 9.36

# Width of the clock threshold. Its tanh is odd about VDD/2, so a clock with equal edges
# gives drive edges centred on its own, and an AC run sees a gain of VDD / (2 · 0.05 V).
SWITCH_VOLT = 0.05

# The lag is a node of its own, and its equation is scaled by this resistance. A probe
# filed with the model's specification saw a lag on a node of unit conductance stall
# ngspice at reltol = 1e-5. Ours ran without the scale too, so this is a precaution.
LAG_OHM = 1e3

# The temperatures of the va bench, which the lag table must reach
RANGE_C = (-40, 85)

# How far the printed time constants may put the model's drive lag from the table
LAG_TOLERANCE_MDEG = 0.001

# Significant digits of every printed value. The bridge model sums parallel pieces in the
# order of the netlist, so the last bits of a value follow Magic's net names.
DIGITS = 7


class GeneratorError(Exception):
    """The model cannot be written from its inputs."""


@dataclass(frozen=True)
class Law:
    """value · (1 + first·ΔT + second·ΔT²) with ΔT in kelvin from 27 C."""

    value: float
    first: float
    second: float

    @property
    def constant(self):
        return self.first == 0 and self.second == 0


def rounded(value):
    return float(f"{value:.{DIGITS - 1}e}")


def law_of(element):
    """The element's value as a quadratic law about 27 C, rounded as it is printed."""
    shifted = sympy.expand(element.value.subs(TEMPERATURE, sympy.Symbol("dt") + REFERENCE_C))
    try:
        polynomial = sympy.Poly(shifted, sympy.Symbol("dt"))
    except sympy.PolynomialError:
        raise GeneratorError(f"{element.name}: its value is not a polynomial in temperature") from None
    if polynomial.degree() > 2:
        raise GeneratorError(f"{element.name}: its value is of degree {polynomial.degree()} in temperature")
    coefficients = [float(value) for value in reversed(polynomial.all_coeffs())] + [0.0, 0.0]
    value, first, second = coefficients[:3]
    if not value > 0:
        raise GeneratorError(f"{element.name}: a value of {value:g} at 27 C")
    return Law(rounded(value), rounded(first / value) if first else 0.0, rounded(second / value) if second else 0.0)


def hanging(elements, ports):
    """Elements that reach the rest of the network through one node only, and so carry no current."""
    neighbours = {}
    for _, first, second, _, _ in elements:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    dropped = set()
    for cut in neighbours:
        seen = {cut}
        for start in neighbours[cut]:
            if start in seen:
                continue
            group, stack = {start}, [start]
            while stack:
                for node in neighbours[stack.pop()] - seen - group:
                    group.add(node)
                    stack.append(node)
            seen |= group
            if not group & set(ports):
                dropped |= group
    return dropped


def parallel(elements):
    """Constant elements of one kind between the same two nodes, added up into one."""
    totals, order = {}, []
    for kind, first, second, law, role in elements:
        if not law.constant:
            order.append((kind, first, second, law, role))
            continue
        pair = (kind, *sorted((first, second)))
        if pair not in totals:
            totals[pair] = [first, second, 0.0, role]
            order.append(pair)
        totals[pair][2] += 1 / law.value if kind == "r" else law.value
    result = []
    for item in order:
        if len(item) == 3:
            first, second, total, role = totals[item]
            value = 1 / total if item[0] == "r" else total
            result.append((item[0], first, second, Law(rounded(value), 0.0, 0.0), role))
        else:
            result.append(item)
    return result


def series(elements, ports):
    """Constant resistors in series through a node that touches nothing else, joined into one."""
    live = dict(enumerate(elements))
    touching = {}
    for number, (_, first, second, _, _) in live.items():
        for node in (first, second):
            touching.setdefault(node, set()).add(number)
    following = len(live)
    for node in list(touching):
        numbers = touching[node]
        if node in ports or len(numbers) != 2:
            continue
        pair = [live[number] for number in numbers]
        if not all(kind == "r" and law.constant for kind, _, _, law, _ in pair):
            continue
        ends = [first if second == node else second for _, first, second, _, _ in pair]
        if ends[0] == ends[1]:
            continue
        for number in numbers:
            del live[number]
            for end in ends:
                touching[end].discard(number)
        live[following] = ("r", ends[0], ends[1], Law(rounded(pair[0][3].value + pair[1][3].value), 0.0, 0.0), "wire")
        for end in ends:
            touching[end].add(following)
        touching[node] = set()
        following += 1
    return [live[number] for number in sorted(live)]


def reduced(elements, ports=CORE_PORTS):
    """The same network at its ports with fewer nodes, by steps that change no port current.

    Parts that hang from one node go, resistors in series through a node that has nothing
    else are joined, and constant elements of one kind between the same two nodes are added
    up. Elements that follow temperature are never joined, so every rppd unit keeps its
    body, heads and end capacitances.
    """
    elements = list(elements)
    while True:
        dropped = hanging(elements, ports)
        before = len(elements)
        elements = [element for element in elements if element[1] not in dropped and element[2] not in dropped]
        elements = series(parallel(elements), ports)
        if len(elements) == before:
            return elements


class Core:
    """The bridge core as the model draws it: elements, laws and node names."""

    def __init__(self, netlist, header):
        path = Path(netlist)
        if not path.is_file():
            raise GeneratorError(f"{path}: no such file")
        first = path.read_text(errors="replace").split("\n", 1)[0]
        if not re.match(r"\*.*\bextracted\b", first):
            raise GeneratorError(f"{path}: the first line does not say that the netlist was extracted")
        try:
            bridge = Bridge(netlist, header)
        except ModelError as error:
            raise GeneratorError(str(error)) from None
        names = dict(zip(bridge.ports.values(), CORE_PORTS))

        # The extraction ties each floating net (the dummy units' heads) to ground through
        # 1e15 ohm, and the model ties them to VSS instead.
        names["0"] = "VSS"

        elements = []
        for element in bridge.netlist.elements:
            first, second = (names.get(node, node) for node in element.nodes)
            if first != second:
                elements.append((element.kind, first, second, law_of(element), element.role))
        self.extracted = len(elements)

        # Inner nodes are numbered in the order that the reduced network first names them
        numbers = dict((port, port) for port in CORE_PORTS)
        for _, first, second, _, _ in reduced(elements):
            for node in (first, second):
                numbers.setdefault(node, f"n{len(numbers) - len(CORE_PORTS) + 1}")
        self.elements = [(kind, numbers[first], numbers[second], law, role)
                         for kind, first, second, law, role in reduced(elements)]
        self.inner = [name for name in numbers.values() if name not in CORE_PORTS]

        # Named laws for the elements that follow temperature, in order of first use, with
        # a number only where one kind of element has several
        stems = {}
        for kind, _, _, law, role in self.elements:
            if not law.constant and law not in stems:
                stems[law] = f"{kind}_{role.split()[-1]}"
        counts = {}
        for stem in stems.values():
            counts[stem] = counts.get(stem, 0) + 1
        self.laws, seen = {}, {}
        for law, stem in stems.items():
            seen[stem] = seen.get(stem, 0) + 1
            self.laws[law] = stem if counts[stem] == 1 else f"{stem}_{seen[stem]}"

    def network(self):
        """The same elements with the rounded laws, for the solves of the generator and its tests."""
        symbolic = []
        for number, (kind, first, second, law, role) in enumerate(self.elements):
            difference = TEMPERATURE - REFERENCE_C
            value = sympy.Float(law.value) * (1 + sympy.Float(law.first) * difference
                                              + sympy.Float(law.second) * difference ** 2)
            symbolic.append(Element(kind, (first, second), value, role, f"e{number}"))
        return symbolic


def drive_admittance(elements, celsius, frequency=DRIVE_HZ):
    """The 2 × 2 admittance that the core presents at DP and DN, outputs and VSS at ground."""
    network = Network(elements)
    columns = []
    for driven in ({"DP": 1.0, "DN": 0.0}, {"DP": 0.0, "DN": 1.0}):
        held = dict(driven, OUTP=0.0, OUTN=0.0, VSS=0.0)
        try:
            currents = network.currents(frequency, celsius, held, ["DP", "DN"])
        except ModelError as error:
            raise GeneratorError(f"the drive's load at {celsius:g} C: {error}") from None
        columns.append([-currents["DP"], -currents["DN"]])
    return numpy.array(columns, dtype=complex).T


def loading_deg(elements, celsius, output_ohm=OUTPUT_OHM, frequency=DRIVE_HZ):
    """Phase of DP − DN against the drivers' open-circuit drive, for output resistances in front of the core."""
    admittance = drive_admittance(elements, celsius, frequency)
    drive = numpy.array([0.5, -0.5], dtype=complex)
    loaded = numpy.linalg.solve(numpy.eye(2) + output_ohm * admittance, drive)
    return math.degrees(cmath.phase((loaded[0] - loaded[1]) / (drive[0] - drive[1])))


def time_constant(lag_mdeg, loading, frequency=DRIVE_HZ):
    """The lag's time constant that, with the loading phase, makes DP − DN lag the clocks by lag_mdeg."""
    own = math.radians(lag_mdeg / 1000 + loading)
    if not 0 < own < math.pi / 2:
        raise GeneratorError(f"a drive lag of {lag_mdeg:g} mdeg leaves {math.degrees(own):g} deg "
                             f"for the lag itself, which no first-order lag gives")
    return math.tan(own) / (2 * math.pi * frequency)


def largest(errors):
    """The (place, error) of largest magnitude, the first of them where two are equal."""
    if not errors:
        raise GeneratorError("no errors to compare")
    return max(errors, key=lambda item: abs(item[1]))


def time_constants(core, lags):
    """Time constants over the lag table's grid, {vdd: [tau at each temperature]}, as they are printed.

    The model's own lag is then worked out again from the printed values, and the
    generator stops if it misses the table anywhere by more than LAG_TOLERANCE_MDEG.
    """
    if not lags:
        raise GeneratorError("the lag table holds no supply")
    elements = core.network()
    temperatures = None
    table, errors = {}, []
    for vdd, lag_table in sorted(lags.items()):
        if temperatures is None:
            temperatures = lag_table.temperatures
        elif lag_table.temperatures != temperatures:
            raise GeneratorError(f"the lag table at {vdd:g} V has other temperatures than at the others")
        row = []
        for celsius, lag in zip(lag_table.temperatures, lag_table.lags_mdeg):
            loading = loading_deg(elements, celsius)
            tau = rounded(time_constant(lag, loading))
            modelled = 1000 * (math.degrees(math.atan(2 * math.pi * DRIVE_HZ * tau)) - loading)
            errors.append((f"{celsius:g} C and {vdd:g} V", modelled - lag))
            row.append(tau)
        table[vdd] = row
    if temperatures[0] > min(RANGE_C) or temperatures[-1] < max(RANGE_C):
        raise GeneratorError(f"the lag table runs from {temperatures[0]:g} to {temperatures[-1]:g} C, "
                             f"and the model must reach {min(RANGE_C):g} and {max(RANGE_C):g} C")
    place, error = largest(errors)
    if abs(error) > LAG_TOLERANCE_MDEG:
        raise GeneratorError(f"the printed time constants miss the lag table by {error:+.6f} mdeg at {place}")
    return temperatures, table


def number(value):
    return f"{value:.{DIGITS - 1}e}"


def signed(value):
    return f"- {number(-value)}" if value < 0 else f"+ {number(value)}"


def law_text(law):
    if law.constant:
        return number(law.value)
    terms = ["1"]
    if law.first:
        terms.append(f"{signed(law.first)} * dt")
    if law.second:
        terms.append(f"{signed(law.second)} * dt * dt")
    return f"{number(law.value)} * ({' '.join(terms)})"


def node_lines(names, indent="    "):
    lines, line = [], ""
    for name in names:
        if len(line) + len(name) > 90:
            lines.append(f"{indent}electrical {line.rstrip(', ')};")
            line = ""
        line += f"{name}, "
    if line:
        lines.append(f"{indent}electrical {line.rstrip(', ')};")
    return lines


def network_lines(core, indent="        "):
    lines = [f"{indent}dt = $temperature - {273.15 + REFERENCE_C:.2f};"]
    for law, name in core.laws.items():
        lines.append(f"{indent}{name} = {law_text(law)};")
    for kind, first, second, law, _ in core.elements:
        value = core.laws.get(law, number(law.value))
        if kind == "r":
            lines.append(f"{indent}I({first}, {second}) <+ V({first}, {second}) / {value};")
        else:
            lines.append(f"{indent}I({first}, {second}) <+ {value} * ddt(V({first}, {second}));")
    return lines


def grid_lines(temperatures, table, indent="        "):
    """The time constant, straight between the grid's points in temperature and then in supply."""
    supplies = sorted(table)
    lines = [f"{indent}// Lag time constant in seconds at "
             + ", ".join(f"{celsius:g}" for celsius in temperatures) + " C, one row for each of "
             + ", ".join(f"{vdd:g}" for vdd in supplies) + " V"]
    for row, vdd in enumerate(supplies):
        values = table[vdd]
        lines.append(f"{indent}tau_{row} = between(celsius, "
                     + ", ".join(f"{celsius:g}" for celsius in temperatures) + ", "
                     + ", ".join(number(value) for value in values) + ");")
    lines.append(f"{indent}tau = between(supply, " + ", ".join(f"{vdd:g}" for vdd in supplies) + ", "
                 + ", ".join(f"tau_{row}" for row in range(len(supplies))) + ");")
    return lines


def between_function(indent="    "):
    """A Verilog-A function that is straight between three points and goes on straight outside them."""
    return [f"{indent}analog function real between;",
            f"{indent}    input x, x0, x1, x2, y0, y1, y2;",
            f"{indent}    real x, x0, x1, x2, y0, y1, y2;",
            f"{indent}    begin",
            f"{indent}        if (x < x1)",
            f"{indent}            between = y0 + (y1 - y0) * (x - x0) / (x1 - x0);",
            f"{indent}        else",
            f"{indent}            between = y1 + (y2 - y1) * (x - x1) / (x2 - x1);",
            f"{indent}    end",
            f"{indent}endfunction"]


def write(core, lags, source_line):
    temperatures, table = time_constants(core, lags)
    if len(temperatures) != 3 or len(table) != 3:
        raise GeneratorError(f"the lag table has {len(temperatures)} temperatures and {len(table)} supplies, "
                             "and the model takes 3 of each")
    inner = core.inner
    laws = ", ".join(["dt", *core.laws.values()])
    lines = [source_line,
             "`include \"disciplines.vams\"",
             "",
             "// Bridge core with an ideal drive at DP and DN",
             f"module wien_core({', '.join(CORE_PORTS)});",
             f"    inout {', '.join(CORE_PORTS)};",
             f"    electrical {', '.join(CORE_PORTS)};",
             *node_lines(inner),
             f"    real {laws};",
             "    analog begin",
             *network_lines(core),
             "    end",
             "endmodule",
             "",
             "// Whole block: threshold, lag and output resistance in each driver, then the core",
             f"module wien_bridge({', '.join(BLOCK_PORTS)});",
             f"    inout {', '.join(BLOCK_PORTS)};",
             f"    electrical {', '.join(BLOCK_PORTS)};",
             "    electrical DP, DN, LP, LN;",
             *node_lines(inner),
             f"    real {laws};",
             "    real celsius, supply, tau, tau_0, tau_1, tau_2, drive_p, drive_n;",
             *between_function(),
             "    analog begin",
             "        celsius = $temperature - 273.15;",
             "        supply = V(VDD, VSS);",
             *grid_lines(temperatures, table),
             "",
             "        // Threshold at VDD/2",
             f"        drive_p = supply * 0.5 * (1 + tanh((V(CKP, VSS) - 0.5 * supply) / {SWITCH_VOLT:g}));",
             f"        drive_n = supply * 0.5 * (1 + tanh((V(CKN, VSS) - 0.5 * supply) / {SWITCH_VOLT:g}));",
             "",
             "        // First-order lag",
             f"        I(LP, VSS) <+ (V(LP, VSS) - drive_p + tau * ddt(V(LP, VSS))) / {LAG_OHM:g};",
             f"        I(LN, VSS) <+ (V(LN, VSS) - drive_n + tau * ddt(V(LN, VSS))) / {LAG_OHM:g};",
             "",
             "        // Output resistance",
             f"        I(DP, VSS) <+ (V(DP, VSS) - V(LP, VSS)) / {OUTPUT_OHM:g};",
             f"        I(DN, VSS) <+ (V(DN, VSS) - V(LN, VSS)) / {OUTPUT_OHM:g};",
             "",
             "        // Bridge",
             *network_lines(core),
             "    end",
             "endmodule",
             ""]
    return "\n".join(lines), temperatures, table


def typical_header(folder, environment):
    """A header that includes the kit's typical resistor and capacitor models, which the bridge model reads."""
    root = environment.get("PDK_ROOT")
    if not root:
        raise GeneratorError("PDK_ROOT not set, so the kit's models can't be read")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "typical.spice"
    header.write_text("* Typical models of the bridge's devices, as signoff's tt header loads them\n"
                      f".lib {models / 'cornerRES.lib'} res_typ\n"
                      f".lib {models / 'cornerCAP.lib'} cap_typ\n")
    return header


def source_line(lags_path):
    """The model's first line, which names the generator and the drive runs of the lag table."""
    first = Path(lags_path).read_text(errors="replace").split("\n", 1)[0]
    found = re.search(r"the runs? of (`[^`]+` \([^)]*\) on [\d-]+)", first)
    if not found:
        raise GeneratorError(f"{lags_path}: the first line names no drive run")
    return (f"// Generated by cavlet/veriloga.py from the extracted wien_core and {Path(lags_path).name}, "
            f"with the lags of {found[1]}.")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the Verilog-A model of wien_bridge.")
    parser.add_argument("netlist", type=Path, help="wien_core as signoff extract writes it")
    parser.add_argument("lags", type=Path, help="lag table of the named drive runs")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    try:
        lags = read_supply_lags(options.lags)
        core = Core(options.netlist, typical_header(options.output.parent, os.environ))
        text, _, _ = write(core, lags, source_line(options.lags))
    except (GeneratorError, PhaseError) as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1
    options.output.write_text(text)
    print(f"veriloga: wrote {options.output}, {len(core.elements)} elements on {len(core.inner)} inner nodes "
          f"from {core.extracted} in the extracted core")
    return 0


if __name__ == "__main__":
    sys.exit(main())
