import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cavlet.command_bench import BenchError, read_table
from cavlet.rom import contents

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 3.3
PERIOD = 1e-6
STEP = 10e-9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


read_check = load("read_check")
leak_check = load("leak_check")
VALUES = contents.read()


def levels(value):
    return [SUPPLY * (value >> bit & 1) for bit in (3, 2, 1, 0)]


def read_rows(reads):
    """A table like the read deck's: 17 rising edges, and after each falling edge the word of that read."""
    rows = []
    steps = int(17 * PERIOD / STEP) + 5
    for step in range(steps):
        time = step * STEP
        phase = (time % PERIOD) / PERIOD
        clock = SUPPLY if phase >= 0.5 else 0.0
        done = int((time - PERIOD / 2) // PERIOD)
        # the read that started at edge k is held from the next falling edge on
        held = done if phase < 0.5 else done - 1
        word = reads[held] if 0 <= held < len(reads) else 0
        rows.append((time, clock, *levels(word)))
    return rows


def table(rows, heading):
    lines = [" ".join(heading)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def test_read_of_the_pattern_has_no_errors():
    misses = read_check.wrong_bits(read_rows(VALUES), VALUES, SUPPLY / 2)
    assert misses == []


def test_one_wrong_bit_counts_one():
    reads = list(VALUES)
    reads[9] ^= 0b0100
    misses = read_check.wrong_bits(read_rows(reads), VALUES, SUPPLY / 2)
    assert misses == [(9, reads[9])]
    assert read_check.count_errors(misses, VALUES) == 1


def test_two_wrong_bits_in_one_word_count_two():
    reads = list(VALUES)
    reads[0] ^= 0b1001
    misses = read_check.wrong_bits(read_rows(reads), VALUES, SUPPLY / 2)
    assert read_check.count_errors(misses, VALUES) == 2


def test_a_table_with_too_few_edges_fails():
    rows = [row for row in read_rows(VALUES) if row[0] < 16 * PERIOD]
    with pytest.raises(BenchError, match="rising clock edges, but 16 reads need 17"):
        read_check.wrong_bits(rows, VALUES, SUPPLY / 2)


def test_a_missing_read_table_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        read_table(tmp_path / "read.data", read_check.HEADING, "outputs")


def test_a_garbled_read_table_fails(tmp_path):
    text = table(read_rows(VALUES), read_check.HEADING).split("\n")
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "read.data").write_text("\n".join(text))
    with pytest.raises(BenchError, match="line 41: expected 6 numbers"):
        read_table(tmp_path / "read.data", read_check.HEADING, "outputs")


def test_a_read_table_without_its_heading_fails(tmp_path):
    (tmp_path / "read.data").write_text(table(read_rows(VALUES), ["time", "v(clk)"]))
    with pytest.raises(BenchError, match="no heading"):
        read_table(tmp_path / "read.data", read_check.HEADING, "outputs")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_read_post_prints_the_errors(tmp_path):
    reads = list(VALUES)
    reads[3] ^= 0b0001
    (tmp_path / "read.data").write_text(table(read_rows(reads), read_check.HEADING))
    done = run_post("read_check.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "errors = 1" in done.stdout.splitlines()


def test_read_post_fails_without_its_table(tmp_path):
    done = run_post("read_check.py", tmp_path)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert "errors" not in done.stdout


LEAK_STEP = 2.5e-6
ADDRESS = 7


def leak_rows(low_na=1.0, high_na=2.0, dropped=(), drift_na=0.0):
    """A table like the leak deck's: low for 1 ms, then high for 4 ms, at address 7."""
    rows = []
    for step in range(int(5e-3 / LEAK_STEP) + 1):
        time = step * LEAK_STEP
        high = time > 1e-3
        current = (high_na if high else low_na) + drift_na * time / 5e-3
        outputs = levels(VALUES[ADDRESS])
        if high and time > 3e-3:
            for bit in dropped:
                outputs[3 - bit] = 0.0
        rows.append((time, SUPPLY if high else 0.0, -current * 1e-9, *levels(ADDRESS), *outputs))
    return rows


def test_leak_figures_of_a_settled_run():
    low, high, errors = leak_check.figures(leak_rows(), VALUES, SUPPLY / 2)
    assert low == pytest.approx(1.0)
    assert high == pytest.approx(2.0)
    assert errors == 0


def test_leak_keeps_the_two_phases_apart_in_both_orders():
    low, high, _ = leak_check.figures(leak_rows(low_na=5.0, high_na=0.5), VALUES, SUPPLY / 2)
    assert (low, high) == (pytest.approx(5.0), pytest.approx(0.5))
    low, high, _ = leak_check.figures(leak_rows(low_na=0.5, high_na=5.0), VALUES, SUPPLY / 2)
    assert (low, high) == (pytest.approx(0.5), pytest.approx(5.0))


def test_an_output_that_drops_its_one_is_one_hold_error():
    _, _, errors = leak_check.figures(leak_rows(dropped=(2,)), VALUES, SUPPLY / 2)
    assert errors == 1


def test_a_current_still_moving_fails():
    with pytest.raises(BenchError, match="has not settled"):
        leak_check.figures(leak_rows(drift_na=20.0), VALUES, SUPPLY / 2)


def test_a_current_just_inside_the_settling_bound_passes():
    # over the last two fifths of the high phase the drift moves the average by 0.8 * drift / 5
    drift = 0.9 * (leak_check.RELATIVE * 2.0 + leak_check.FLOOR_NA) * 5 / 0.8
    leak_check.figures(leak_rows(drift_na=drift), VALUES, SUPPLY / 2)


def test_a_clock_that_never_stops_high_fails():
    rows = [row for row in leak_rows() if row[0] <= 1e-3]
    with pytest.raises(BenchError, match="never rises"):
        leak_check.figures(rows, VALUES, SUPPLY / 2)


def test_an_address_without_a_one_fails():
    values = list(VALUES)
    values[ADDRESS] = 0
    with pytest.raises(BenchError, match="holds 0000"):
        leak_check.figures(leak_rows(), values, SUPPLY / 2)


def test_a_garbled_leak_table_fails(tmp_path):
    text = table(leak_rows(), leak_check.HEADING).split("\n")
    text[100] = text[100][:30]
    (tmp_path / "leak.data").write_text("\n".join(text))
    done = run_post("leak_check.py", tmp_path)
    assert done.returncode == 1
    assert "line 101" in done.stderr


def test_leak_post_prints_both_currents(tmp_path):
    (tmp_path / "leak.data").write_text(table(leak_rows(dropped=(0, 3)), leak_check.HEADING))
    done = run_post("leak_check.py", tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line for line in lines if line.startswith("idd_na = ")] == ["idd_na = 1", "idd_na = 2"]
    assert "hold_errors = 2" in lines
