"""va: the Verilog-A model against the extracted wien_bridge, and the summed phase, at -40, 27 and 85 C."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cavlet.command_bench import (BenchError, check_ports, deck_text, loop_over, read_table, run_ngspice, settings,
                                  signoff_osdi)
from cavlet.sensor_phase import PhaseError, drive_lags, phase_of_run, sensor_phase_deg, sweep_points

BENCHES = Path(__file__).resolve().parent
SWEEP_DECK = BENCHES / "sweep.sp"
DRIVE_DECK = BENCHES / "drive.sp"
TRANSIENT_DECK = BENCHES / "va.sp"

TEMPERATURES = (-40, 27, 85)
BRIDGE_PORTS = ["CKP", "CKN", "OUTP", "OUTN", "VDD", "VSS"]
CORE_PORTS = ["DP", "DN", "OUTP", "OUTN", "VSS"]
MODEL = "wien_bridge.osdi"

# The first operating point of the extracted block can warn of a singular matrix at a
# node inside a resistor string, and ngspice then finds it by gmin stepping.
TRANSIENT_NOTES = r"Warning: singular matrix"


def cut_deck(folder, template, header, netlist, netlist_text, temperatures):
    deck = folder / template.name
    deck.write_text(loop_over(deck_text(template, header, netlist, netlist_text), temperatures, template))
    return deck


def bridge_phases(text):
    """The sweep deck's bridge phase at each temperature of the bench, in order."""
    temperatures, phases = sweep_points(text, "sweep.data")
    if [round(celsius, 9) for celsius in temperatures] != list(TEMPERATURES):
        listed = ", ".join(f"{celsius:g}" for celsius in temperatures)
        raise BenchError(f"sweep.data: points at {listed} C, expected {', '.join(map(str, TEMPERATURES))} C")
    return phases


def transient_phases(path):
    """Phases of the block's and the model's output currents against the clocks, in degrees."""
    rows = read_table(path, ["time", "clock", "block", "model"], "transient of the block and the model")
    times, clock, block, model = zip(*rows)
    try:
        return phase_of_run(times, block, clock), phase_of_run(times, model, clock)
    except PhaseError as error:
        raise BenchError(f"{path}: {error}") from None


def run_temperature(folder, celsius, header, netlist, netlist_text, init, osdi):
    """The drive lag and both transient phases at one temperature, in a folder of its own."""
    folder.mkdir(exist_ok=True)
    deck = cut_deck(folder, DRIVE_DECK, header, netlist, netlist_text, [celsius])
    run_ngspice(deck, init, [f"drive_{celsius:g}.data"], ignore=TRANSIENT_NOTES)
    lags = drive_lags(folder, [celsius])

    deck = cut_deck(folder, TRANSIENT_DECK, header, netlist, netlist_text, [celsius])
    run_ngspice(deck, init, [f"va_{celsius:g}.data"], ignore=TRANSIENT_NOTES, init_lines=[osdi])
    return lags, *transient_phases(folder / f"va_{celsius:g}.data")


def span(phases):
    """Greatest less least of the block's phases, which is zero for a loop stuck at one temperature."""
    if len(phases) < 2:
        raise BenchError(f"a span needs two phases or more, not {len(phases)}")
    return max(phases) - min(phases)


def workers():
    return max(1, min(len(TEMPERATURES), len(os.sched_getaffinity(0))))


def main():
    try:
        folder, header, netlist, vdd, temperature, init = settings(os.environ)
        check_ports(netlist, "wien_bridge", BRIDGE_PORTS)
        check_ports(netlist, "wien_core", CORE_PORTS)
        osdi = signoff_osdi(os.environ, MODEL)
        netlist_text = netlist.read_text(errors="replace")

        # Bridge phase of wien_core, by the sweep deck
        deck = cut_deck(folder, SWEEP_DECK, header, netlist, netlist_text, TEMPERATURES)
        bridges = bridge_phases(run_ngspice(deck, init, ["sweep.data"])["sweep.data"])

        # Drive lag and the two transients, one worker for each temperature
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            jobs = [pool.submit(run_temperature, folder / f"at_{celsius}", celsius, header, netlist, netlist_text,
                                init, osdi) for celsius in TEMPERATURES]
            results = [job.result() for job in jobs]
    except (BenchError, PhaseError) as failure:
        print(f"va: {failure}", file=sys.stderr)
        return 1

    blocks = []
    for celsius, bridge, (lags, block, model) in zip(TEMPERATURES, bridges, results):
        summed = sensor_phase_deg(bridge, celsius, lags)
        print(f"va: {celsius:g} C: bridge {bridge:.6f} deg, lag {lags.at(celsius):.4f} mdeg, block {block:.6f} deg, "
              f"model {model:.6f} deg")
        print(f"phase_error_deg = {abs(model - block):.6f}")
        print(f"va: model less block {1000 * (model - block):+.4f} mdeg")
        print(f"summed_error_mdeg = {1000 * (block - summed):.4f}")
        blocks.append(block)
    print(f"span_deg = {span(blocks):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
