"""summed: the whole block's phase in one long transient against the bridge phase and the drive lag."""

import math
import os
import sys
from pathlib import Path

from cavlet.command_bench import (BenchError, check_ports, check_temperature, deck_text, loop_over, run_ngspice,
                                  settings)
from cavlet.sensor_phase import PhaseError, drive_lags, sensor_phase_deg, table_phase
from cavlet.spice import SpiceError, wrdata_table

BENCHES = Path(__file__).resolve().parent
SWEEP_DECK = BENCHES / "sweep.sp"
DRIVE_DECK = BENCHES / "drive.sp"
TRANSIENT_DECK = BENCHES / "summed.sp"

BRIDGE_PORTS = ["CKP", "CKN", "OUTP", "OUTN", "VDD", "VSS"]
CORE_PORTS = ["DP", "DN", "OUTP", "OUTN", "VSS"]
DRIVE_HZ = 500e3

# The first operating point of the extracted block can warn of a singular matrix at a
# node inside a resistor string, and ngspice then finds it by gmin stepping. The power
# bench's runs at ss and ff print the same warning.
TRANSIENT_NOTES = r"Warning: singular matrix"


def loop_at(text, celsius, template):
    """A deck whose temperature loop runs over the one temperature of this run."""
    return loop_over(text, [celsius], template)


def cut_deck(folder, template, header, netlist, netlist_text, celsius):
    deck = folder / template.name
    deck.write_text(loop_at(deck_text(template, header, netlist, netlist_text), celsius, template))
    return deck


def bridge_phase(text, celsius):
    try:
        rows = wrdata_table(text, ["frequency", "temp_c", "phase_deg"], "sweep.data")
    except SpiceError as error:
        raise BenchError(str(error)) from None
    if len(rows) != 1:
        raise BenchError(f"sweep.data: {len(rows)} rows, expected the one at {celsius:g} C")
    frequency, temperature, phase = rows[0]
    if not math.isclose(frequency, DRIVE_HZ, rel_tol=1e-9) or not math.isclose(temperature, celsius, abs_tol=1e-9):
        raise BenchError(f"sweep.data: a point at {frequency:g} Hz and {temperature:g} C, "
                         f"expected {DRIVE_HZ:g} Hz and {celsius:g} C")
    return phase


def main():
    try:
        folder, header, netlist, vdd, temperature, init = settings(os.environ)
        check_temperature(header, temperature)
        check_ports(netlist, "wien_bridge", BRIDGE_PORTS)
        check_ports(netlist, "wien_core", CORE_PORTS)
        netlist_text = netlist.read_text(errors="replace")

        # Bridge phase of wien_core, by the sweep deck
        deck = cut_deck(folder, SWEEP_DECK, header, netlist, netlist_text, temperature)
        bridge_deg = bridge_phase(run_ngspice(deck, init, ["sweep.data"])["sweep.data"], temperature)

        # Drive lag, by the drive deck
        deck = cut_deck(folder, DRIVE_DECK, header, netlist, netlist_text, temperature)
        run_ngspice(deck, init, [f"drive_{temperature:g}.data"], ignore=TRANSIENT_NOTES)
        lags = drive_lags(folder, [temperature])

        # Whole block against its clocks
        deck = folder / TRANSIENT_DECK.name
        deck.write_text(deck_text(TRANSIENT_DECK, header, netlist, netlist_text))
        run_ngspice(deck, init, ["summed.data"], ignore=TRANSIENT_NOTES)
        transient_deg, periods = table_phase(folder / "summed.data", ["time", "clock", "output"])

        summed_deg = sensor_phase_deg(bridge_deg, temperature, lags)
    except (BenchError, PhaseError) as failure:
        print(f"summed: {failure}", file=sys.stderr)
        return 1

    print(f"bridge_deg = {bridge_deg:.6f}")
    print(f"lag_mdeg = {lags.at(temperature):.4f}")
    print(f"summed_deg = {summed_deg:.6f}")
    print(f"transient_deg = {transient_deg:.6f}")
    print(f"periods = {periods}")
    print(f"error_mdeg = {1000 * (transient_deg - summed_deg):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
