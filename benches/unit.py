"""unit_rppd, unit_rhigh and unit_cmim: extracted R or C of every primitive case against its PCell value."""

import math
import os
import sys

from cavlet import cases
from cavlet.command_bench import BenchError, check_ports, check_temperature, run_ngspice, settings

# A small test voltage keeps the resistor bodies out of velocity saturation and depletion
TEST_VOLTS = 0.01
FREQUENCY_HZ = 1e6
DATA = "unit.data"
DEVICES = ("rppd", "rhigh", "cmim")


def deck_text(device, found, header, netlist):
    """One operating point or AC point with every case of the device side by side.

    A case's PLUS is driven and its MINUS is held at 0 V by a source of its own, whose
    current is the one through the device. Substrate currents and the capacitance of
    PLUS to the substrate therefore stay out of the figure.
    """
    lines = [f"* unit_{device}: extracted value of each {device} case", f'.include "{header}"',
             f'.include "{netlist}"', ""]
    for index, case in enumerate(found):
        lines += [f"xcase{index} plus{index} minus{index} 0 {case.name}",
                  f"vplus{index} plus{index} 0 dc {0 if device == 'cmim' else TEST_VOLTS} ac 1",
                  f"vminus{index} minus{index} 0 dc 0"]
    if device == "cmim":
        analysis = f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"
        currents = [f"imag(i(vminus{index}))" for index in range(len(found))]
    else:
        analysis = "op"
        currents = [f"i(vminus{index})" for index in range(len(found))]
    lines += ["", ".control", "set wr_singlescale", "set numdgt=12", analysis, f"wrdata {DATA} {' '.join(currents)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def extracted_values(device, text, count):
    """R in ohm or C in farad of each case from the one row of the data file.

    ngspice counts a source's current from its plus node through the source, so the
    current that the device passes into MINUS comes out positive.
    """
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise BenchError(f"expected one row of data, found {len(rows)}")
    try:
        numbers = [float(word) for word in rows[0]]
    except ValueError:
        raise BenchError(f"cannot read the data row {' '.join(rows[0])!r}") from None
    # the scale comes first, once, as the deck sets wr_singlescale
    if len(numbers) != count + 1:
        raise BenchError(f"expected {count + 1} columns of data, found {len(numbers)}")
    currents = numbers[1:]
    values = []
    for current in currents:
        if not current > 0:
            raise BenchError(f"a case passes {current:g} A into its MINUS source, which is no device current")
        if device == "cmim":
            values.append(current / (2 * math.pi * FREQUENCY_HZ))
        else:
            values.append(TEST_VOLTS / current)
    return values


def error_pct(extracted, parameter):
    if not parameter > 0:
        raise BenchError(f"a PCell value of {parameter!r} is no resistance or capacitance")
    return 100 * abs(extracted - parameter) / parameter


def main(arguments, environment):
    if len(arguments) != 1 or arguments[0] not in DEVICES:
        raise BenchError(f"usage: unit.py {'|'.join(DEVICES)}")
    device = arguments[0]
    folder, header, netlist, _, temperature, init = settings(environment)
    check_temperature(header, temperature)
    found = cases.of_device(device)
    for case in found:
        check_ports(netlist, case.name, case.ports)

    deck = folder / f"unit_{device}.sp"
    deck.write_text(deck_text(device, found, header, netlist))
    text = run_ngspice(deck, init, [DATA])[DATA]
    unit = "F" if device == "cmim" else "Ohm"
    for case, extracted in zip(found, extracted_values(device, text, len(found))):
        parameter = cases.value(case)
        print(f"{case.name}: extracted {extracted:.6g} {unit}, PCell {parameter:.6g} {unit}")
        print(f"error_pct = {error_pct(extracted, parameter):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:], os.environ)
    except BenchError as error:
        print(f"unit: {error}", file=sys.stderr)
        sys.exit(1)
