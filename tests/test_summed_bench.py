import ast
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cavlet import command_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "summed.py"

specification = importlib.util.spec_from_file_location("summed_bench", BENCH)
summed = importlib.util.module_from_spec(specification)
specification.loader.exec_module(summed)

FLAT = """.subckt wien_bridge CKP CKN OUTP OUTN VDD VSS
R1 xcore_xp xcore_xp__label1 2.5
.ends
.subckt wien_core DP DN OUTP OUTN VSS
.ends
"""
HIERARCHICAL = """.subckt wien_bridge CKP CKN OUTP OUTN VDD VSS
xcore DP DN OUTP OUTN VSS wien_core
.ends
.subckt wien_core DP DN OUTP OUTN VSS
R1 DP XP 32k
.ends
"""


def template(tmp_path, text):
    path = tmp_path / "template.sp"
    path.write_text(text)
    return path


# decks

def test_inner_probe_takes_the_flat_name(tmp_path):
    path = template(tmp_path, "* t\n.ic v(xdut.xcore.xp) = 1\nlet x = v(xdut.dp)\n.end\n")
    text = summed.deck_text(path, "h.spice", "c.spice", FLAT)
    assert "v(xdut.xcore_xp) = 1" in text
    assert "v(xdut.dp)" in text


def test_inner_probe_stays_in_a_hierarchical_netlist(tmp_path):
    path = template(tmp_path, "* t\n.ic v(xdut.xcore.xp) = 1\n.end\n")
    assert "v(xdut.xcore.xp) = 1" in summed.deck_text(path, "h.spice", "c.spice", HIERARCHICAL)


def test_deck_gets_header_and_netlist_after_its_title(tmp_path):
    path = template(tmp_path, "* title\nr1 a 0 1k\n.end\n")
    lines = summed.deck_text(path, "h.spice", "c.spice", FLAT).splitlines()
    assert lines == ["* title", '.include "h.spice"', '.include "c.spice"', "r1 a 0 1k", ".end"]


def test_included_file_is_read_in(tmp_path):
    (tmp_path / "stimulus.sp").write_text("* stimulus\n.ic v(xdut.xcore.xp) = 1\n")
    path = template(tmp_path, "* t\n.include stimulus.sp\nr1 a 0 1k\n.end\n")
    lines = summed.deck_text(path, "h.spice", "c.spice", FLAT).splitlines()
    assert lines[3:6] == ["* stimulus", ".ic v(xdut.xcore_xp) = 1", "r1 a 0 1k"]


def test_missing_included_file_fails(tmp_path):
    path = template(tmp_path, "* t\n.include stimulus.sp\n.end\n")
    with pytest.raises(summed.BenchError, match="the included stimulus.sp is not beside it"):
        summed.deck_text(path, "h.spice", "c.spice", FLAT)


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(summed.BenchError, match="no title line"):
        summed.deck_text(template(tmp_path, "r1 a 0 1k\n"), "h.spice", "c.spice", FLAT)


@pytest.mark.parametrize("deck", ["sweep.sp", "drive.sp"])
def test_deck_runs_at_one_temperature(deck):
    text = summed.loop_at((ROOT / "benches" / deck).read_text(), -40, deck)
    assert "foreach celsius -40\n" in text
    assert "85" not in text.split("foreach celsius", 1)[1].splitlines()[0]


def test_deck_without_its_loop_fails():
    with pytest.raises(summed.BenchError, match="no single 'foreach celsius' loop"):
        summed.loop_at("* sweep\nac lin 1 500k 500k\n", 27, "sweep.sp")


@pytest.mark.parametrize("header, message", [
    (".temp 85\n", "SIGNOFF_TEMP is 27"),
    (".temp 27\n.temp 27\n", "found 2"),
    ("* no temperature\n", "found 0"),
    (".temp warm\n", "is not a number"),
])
def test_header_of_another_temperature_fails(tmp_path, header, message):
    path = tmp_path / "header.spice"
    path.write_text(header)
    with pytest.raises(command_bench.BenchError, match=message):
        command_bench.check_temperature(path, 27.0)


# tables

def test_bridge_phase_is_read():
    text = " frequency temp_c phase_deg\n 5.0e+05 -40 2.8e-01\n"
    assert summed.bridge_phase(text, -40) == pytest.approx(0.28)


@pytest.mark.parametrize("text, message", [
    (" frequency temp_c phase_deg\n 5.0e+05 27 0.1\n", "expected 500000 Hz and -40 C"),
    (" frequency temp_c phase_deg\n 4.0e+05 -40 0.1\n", "expected 500000 Hz"),
    (" frequency temp_c phase_deg\n 5.0e+05 -40 0.1\n 5.0e+05 -40 0.1\n", "2 rows"),
    (" frequency phase_deg\n 5.0e+05 0.1\n", "no heading"),
])
def test_wrong_bridge_table_fails(text, message):
    with pytest.raises(summed.BenchError, match=message):
        summed.bridge_phase(text, -40)


# the command

def run(environment):
    return subprocess.run([sys.executable, str(BENCH.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_missing_variable_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = run(environment)
    assert done.returncode != 0
    assert "error_mdeg" not in done.stdout
    assert "SIGNOFF_DIR" in done.stderr


def test_netlist_without_the_core_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt wien_bridge CKP CKN OUTP OUTN VDD VSS\n.ends\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    done = run(environment)
    assert done.returncode != 0
    assert "error_mdeg" not in done.stdout
    assert "no .subckt wien_core" in done.stderr


def test_bench_uses_the_standard_library_and_cavlet_only():
    tree = ast.parse(BENCH.read_text())
    imported = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    imported |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert imported <= sys.stdlib_module_names | {"cavlet"}
