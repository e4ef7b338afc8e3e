"""va_ac: the Verilog-A model's bridge and the whole model against the extracted core over temperature."""

import math
import os
import sys
from pathlib import Path

from cavlet.command_bench import BenchError, check_ports, deck_text, read_table, run_ngspice, settings, signoff_osdi
from cavlet.sensor_phase import DRIVE_HZ, PhaseError, read_supply_lags, sensor_phase_deg

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "va_ac.sp"
LAG_TABLE = ROOT / "benches" / "drive_lag.toml"
PORTS = ["DP", "DN", "OUTP", "OUTN", "VSS"]
MODEL = "wien_bridge.osdi"

# The sweep's grid
TEMPERATURES = (-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 85)


def errors(rows, lags):
    """For each row of (frequency, temperature, block, core, model), the bridge and sweep errors in mdeg."""
    for frequency, celsius, *_ in rows:
        if not math.isclose(frequency, DRIVE_HZ, rel_tol=1e-9):
            raise BenchError(f"va_ac.data: the point at {celsius:g} C is at {frequency:g} Hz, not at {DRIVE_HZ:g} Hz")
    rows = [row[1:] for row in rows]
    found = [row[0] for row in rows]
    if [round(celsius, 9) for celsius in found] != list(TEMPERATURES):
        raise BenchError(f"va_ac.data: points at {', '.join(f'{celsius:g}' for celsius in found)} C, "
                         f"expected the sweep's {len(TEMPERATURES)} temperatures")
    result = []
    for celsius, block, core, model in rows:
        if not all(map(math.isfinite, (block, core, model))):
            raise BenchError(f"va_ac.data: a phase at {celsius:g} C is not a finite number")
        sensor = sensor_phase_deg(block, celsius, lags)
        result.append((celsius, 1000 * (core - block), 1000 * (model - sensor)))
    return result


def supply_lags(vdd):
    tables = read_supply_lags(LAG_TABLE)
    for supply, table in tables.items():
        if math.isclose(supply, vdd, abs_tol=1e-9):
            return table
    raise BenchError(f"{LAG_TABLE.name}: no lags at {vdd:g} V")


def main():
    try:
        folder, header, netlist, vdd, _, init = settings(os.environ)
        check_ports(netlist, "wien_core", PORTS)
        osdi = signoff_osdi(os.environ, MODEL)
        lags = supply_lags(vdd)

        deck = folder / DECK.name
        deck.write_text(deck_text(DECK, header, netlist, netlist.read_text(errors="replace")))
        run_ngspice(deck, init, ["va_ac.data"], init_lines=[osdi])
        rows = read_table(folder / "va_ac.data", ["frequency", "temp_c", "block", "core", "model"], "phases")
        found = errors(rows, lags)
    except (BenchError, PhaseError) as failure:
        print(f"va_ac: {failure}", file=sys.stderr)
        return 1

    for celsius, bridge, sweep in found:
        print(f"va_ac: {celsius:g} C at {DRIVE_HZ / 1e3:g} kHz")
        print(f"bridge_error_mdeg = {bridge:.4f}")
        print(f"sweep_error_mdeg = {sweep:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
