import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cavlet.bridge_model import Bridge, ModelError, Netlist, Network
from cavlet.spice import Kit
from test_ac_bench import CORNERS, header

DRIVE_HZ = 500e3
BIAS = 1.65
TEMPERATURES = [-40, 27, 85]

UNITS = """\
.subckt unit_rppd a b vss
xr a b vss rppd w=2u l=30.59u b=0
.ends
.subckt unit_postsim a b vss
xr a b vss rppd w=2u l=30.59u b=0 postsim=1
.ends
.subckt unit_cmim a b
xc a b cap_cmim w=20.36u l=20.36u
.ends
"""


def half():
    """One bridge half as the schematic draws it, with 8 rppd units per resistor and 16 cap_cmim units per capacitor."""
    lines = [".subckt half d out vss"]
    for name, start, end in (("rs", "d", "m"), ("rp", "x", "out")):
        nodes = [start] + [f"{name}{unit}" for unit in range(1, 8)] + [end]
        lines += [f"x{name}{unit} {nodes[unit]} {nodes[unit + 1]} vss rppd w=2e-6 l=30.59e-6 m=1 b=0" for unit in range(8)]
    lines += ["xcs m x cap_cmim w=20.36e-6 l=20.36e-6 m=16", "xcp x vss cap_cmim w=20.36e-6 l=20.36e-6 m=16", ".ends"]
    return "\n".join(lines) + "\n"


def ngspice(folder, corner, temperature, cells, circuit, prints):
    """Run one AC point at 500 kHz and return the printed values by name."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner).replace(f".temp {CORNERS[corner]['temp']}", f".temp {temperature}"))
    (folder / "cells.spice").write_text(cells)
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        file.write("set num_threads=1\n")
    lets = "\n".join(f"let {name} = {value}" for name, value in prints.items())
    (folder / "run.sp").write_text(f"""* model comparison
.include header.spice
.include cells.spice
{circuit}
.control
set numdgt=12
ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}
{lets}
print {' '.join(prints)}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert set(values) == set(prints), done.stdout
    return {name: float(value) for name, value in values.items()}


def network(folder, cell):
    kit = Kit(folder / "header.spice")
    return Network(Netlist(folder / "cells.spice", cell, kit).elements)


# one unit of each device

@pytest.fixture(scope="module")
def units(tmp_path_factory):
    """ngspice and the model on one unit of each device, at each corner and temperature."""
    root = tmp_path_factory.mktemp("units")
    circuit = "\n".join([
        "xr a b 0 unit_rppd", f"va a 0 dc {BIAS} ac 1", f"vb b 0 dc {BIAS}",
        "xq c d 0 unit_postsim", f"vc c 0 dc {BIAS} ac 1", f"vd d 0 dc {BIAS}",
        "xk e 0 unit_cmim", "ve e 0 dc 0 ac 1"])
    prints = {"rppd_through": "real(i(vb))", "rppd_end": "imag(i(va))",
              "postsim_through": "real(i(vd))", "postsim_end": "imag(i(vc))", "cmim": "imag(i(ve))"}
    found = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = root / f"{corner}_{temperature}"
            simulated = ngspice(folder, corner, temperature, UNITS, circuit, prints)
            rppd = network(folder, "unit_rppd").currents(DRIVE_HZ, temperature, {"a": 1, "b": 0, "vss": 0}, ["a", "b"])
            postsim = network(folder, "unit_postsim").currents(DRIVE_HZ, temperature, {"a": 1, "b": 0, "vss": 0},
                                                              ["a", "b"])
            cmim = network(folder, "unit_cmim").currents(DRIVE_HZ, temperature, {"a": 1, "b": 0}, ["a"])
            modelled = {"rppd_through": rppd["b"].real, "rppd_end": rppd["a"].imag,
                        "postsim_through": postsim["b"].real, "postsim_end": postsim["a"].imag,
                        "cmim": cmim["a"].imag}
            found[corner, temperature] = simulated, modelled
    return found


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("temperature", TEMPERATURES)
@pytest.mark.parametrize("figure", ["rppd_through", "rppd_end", "postsim_through", "postsim_end", "cmim"])
def test_unit_within_a_hundredth_of_a_percent(units, corner, temperature, figure):
    simulated, modelled = units[corner, temperature]
    assert modelled[figure] == pytest.approx(simulated[figure], rel=1e-4)


def test_units_are_what_the_kit_expressions_give(units):
    """At tt and 27 C a 2 µm × 30.59 µm unit is 260 Ω/sq over 2.012 µm plus two heads of 17.5 Ω."""
    simulated, _ = units["tt", 27]
    assert 1 / simulated["rppd_through"] == pytest.approx(260 * 30.59 / 2.012 + 35, rel=2e-4)
    area = 20.36 ** 2 * 1.5e-15 + 4 * 20.36 * 40e-18
    assert -simulated["cmim"] / (2 * math.pi * DRIVE_HZ) == pytest.approx(area, rel=2e-4)


def test_units_move_with_temperature(units):
    assert units["tt", 85][0]["rppd_through"] < units["tt", -40][0]["rppd_through"]
    assert units["tt", 85][1]["rppd_through"] < units["tt", -40][1]["rppd_through"]


# one bridge half

def half_phases(folder, corner, leave_out=()):
    temperature = CORNERS[corner]["temp"]
    circuit = f"xh d out 0 half\nvd d 0 dc {BIAS} ac 1\nvout out 0 dc {BIAS}"
    simulated = ngspice(folder, corner, temperature, half(), circuit, {"phase": "180/pi*cph(i(vout))"})["phase"]
    elements = [element for element in Netlist(folder / "cells.spice", "half", Kit(folder / "header.spice")).elements
                if element.role not in leave_out]
    current = Network(elements).currents(DRIVE_HZ, temperature, {"d": 1, "out": 0, "vss": 0}, ["out"])["out"]
    return simulated, math.degrees(cmath.phase(current))


@pytest.mark.parametrize("corner", CORNERS)
def test_half_within_a_hundredth_of_a_degree(tmp_path, corner):
    simulated, modelled = half_phases(tmp_path, corner)
    assert abs(modelled - simulated) < 0.01


def test_half_without_end_capacitance_misses(tmp_path):
    """Design review DR1: the end capacitance inside the rppd model is worth about 0.22 degrees."""
    simulated, modelled = half_phases(tmp_path, "tt", leave_out={"rppd end"})
    assert abs(modelled - simulated) > 0.1


# ideal elements, by hand

def ideal_core(resistance, capacitance):
    lines = [".subckt wien_core dp dn outp outn vss"]
    for half_name in "pn":
        lines += [f"rs{half_name} d{half_name} m{half_name} {resistance}",
                  f"cs{half_name} m{half_name} x{half_name} {capacitance}",
                  f"cp{half_name} x{half_name} vss {capacitance}", f"rp{half_name} x{half_name} out{half_name} {resistance}"]
    return "\n".join(lines + [".ends", ""])


@pytest.fixture
def ideal(tmp_path):
    (tmp_path / "header.spice").write_text(header("tt"))
    (tmp_path / "cells.spice").write_text(ideal_core(32e3, 10e-12))
    return Bridge(tmp_path / "cells.spice", tmp_path / "header.spice")


def test_ideal_bridge_has_zero_phase_at_one_over_two_pi_rc(ideal):
    f0 = 1 / (2 * math.pi * 32e3 * 10e-12)
    assert ideal.zero_phase_frequency(27) == pytest.approx(f0, rel=1e-9)
    assert abs(ideal.phase_degrees(f0, 27)) < 1e-9


def test_ideal_bridge_gain_is_one_third(ideal):
    f0 = 1 / (2 * math.pi * 32e3 * 10e-12)
    assert abs(ideal.ratio(f0, 27)) * 32e3 == pytest.approx(1 / 3, rel=1e-12)


def test_ideal_bridge_leads_below_f0_and_lags_above(ideal):
    f0 = 1 / (2 * math.pi * 32e3 * 10e-12)
    assert ideal.phase_degrees(f0 / 2, 27) > 0 > ideal.phase_degrees(f0 * 2, 27)


# inputs that must fail

def write(folder, cells, header_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header("tt") if header_text is None else header_text)
    (folder / "cells.spice").write_text(cells)
    return folder / "cells.spice", folder / "header.spice"


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text(header("tt"))
    with pytest.raises(ModelError, match="cells.spice: no such file"):
        Bridge(tmp_path / "cells.spice", tmp_path / "header.spice")


def test_kit_that_does_not_exist_fails(tmp_path):
    text = header("tt").replace("/ihp-sg13g2/", "/nokit/")
    with pytest.raises(ModelError, match="nokit.*no such file"):
        Bridge(*write(tmp_path, ideal_core(32e3, 10e-12), text))


def test_header_without_capacitor_corner_fails(tmp_path):
    text = "\n".join(line for line in header("tt").splitlines() if "cornerCAP" not in line)
    cells = ".subckt wien_core dp dn outp outn vss\nxc dp outp cap_cmim w=20u l=20u\nrn dn outn 1k\n.ends\n"
    with pytest.raises(ModelError, match="no subcircuit cap_cmim"):
        Bridge(*write(tmp_path, cells, text))


def test_garbled_value_fails(tmp_path):
    cells = ideal_core(32e3, 10e-12).replace("rsp dp mp 32000.0", "rsp dp mp 32x!0")
    with pytest.raises(ModelError, match="rsp: not a number"):
        Bridge(*write(tmp_path, cells))


def test_transistor_fails(tmp_path):
    cells = ideal_core(32e3, 10e-12).replace(".ends", "m1 dp dn vss vss sg13_hv_nmos w=1u l=0.45u\n.ends")
    with pytest.raises(ModelError, match="m1, which is no resistor"):
        Bridge(*write(tmp_path, cells))


def test_unknown_device_fails(tmp_path):
    cells = ideal_core(32e3, 10e-12).replace(".ends", "xq dp vss no_such_device\n.ends")
    with pytest.raises(ModelError, match="no subcircuit no_such_device"):
        Bridge(*write(tmp_path, cells))


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(ModelError, match="no .subckt wien_core"):
        Bridge(*write(tmp_path, ideal_core(32e3, 10e-12).replace("wien_core", "other_core")))


def test_model_card_with_an_unevaluated_term_fails(tmp_path):
    """A kit whose rppd card sets a width term that the model does not evaluate."""
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    changed = (models / "resistors_mod.lib").read_text().replace("+xw=0.006", "+xw=0.006\n+nwxw=0.01")
    (tmp_path / "resistors_mod.lib").write_text(changed)
    text = header("tt").replace(f".lib {models}/cornerRES.lib res_typ",
                                f".param rsh_rppd=260\n.include {tmp_path}/resistors_mod.lib")
    cells = ".subckt wien_core dp dn outp outn vss\nxr dp outp vss rppd w=2u l=30u\nrn dn outn 1k\n.ends\n"
    with pytest.raises(ModelError, match="res_rppd sets nwxw"):
        Bridge(*write(tmp_path, cells, text))
