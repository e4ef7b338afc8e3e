import datetime
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cavlet import trim
from cavlet.command_bench import run_ngspice
from cavlet.monte_carlo import DrawError, statistical_header

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "trim.py"

specification = importlib.util.spec_from_file_location("trim_bench", BENCH)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

specification = importlib.util.spec_from_file_location("write_trim_words", ROOT / "scripts" / "write_trim_words.py")
write_trim_words = importlib.util.module_from_spec(specification)
specification.loader.exec_module(write_trim_words)

GRID = bench.sweep_grid()


def kit():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    assert (folder / ".spiceinit").is_file(), f"{folder / '.spiceinit'} is missing"
    return folder


def header():
    """The header that signoff writes for the typical corner, one .lib per line."""
    models = kit() / "models"
    return (f"* tt\n"
            f".lib {models}/cornerMOSlv.lib mos_tt\n"
            f".lib {models}/cornerMOShv.lib mos_tt\n"
            f".lib {models}/cornerRES.lib res_typ\n"
            f".lib {models}/cornerCAP.lib cap_typ\n"
            f".lib {models}/cornerHBT.lib hbt_typ\n"
            f".lib {models}/cornerDIO.lib dio_tt\n"
            f".include {models}/sg13g2_bondpad.lib\n"
            f".option seed=1 \n"
            f".temp 27\n"
            f".param vdd=3.3\n")


def table(temperatures, phases, frequency=500e3):
    """A sweep table as wrdata writes it, trailing spaces and all."""
    rows = [" frequency           temp_c              phase_deg          "]
    rows += [f" {frequency:.12e} {celsius: .12e} {phase: .12e} " for celsius, phase in zip(temperatures, phases)]
    return "\n".join(rows) + "\n"


def falling(temperatures):
    return [-2.4 - 6.4e-3 * (celsius - 27) - 1.5e-5 * (celsius - 27) ** 2 for celsius in temperatures]


# statistical header

def test_header_draws_the_kit_statistics():
    models = kit() / "models"
    lines = statistical_header(header(), 7).splitlines()
    assert lines[0] == ".option seed=7"
    assert not [line for line in lines[1:] if "seed" in line]
    assert f".lib {models}/cornerRES.lib res_typ" not in lines
    assert f".lib {models}/cornerCAP.lib cap_typ" not in lines
    assert not [line for line in lines if "resistors_mod.lib" in line or "capacitors_mod.lib" in line]

    for section, parameters, statistics in [
        ("cornerRES.lib res_typ_mismatch", ["rsh_rhigh", "rsh_rppd", "rsh_rsil", "res_area", "res_rpara"],
         "resistors_stat.lib"),
        ("cornerCAP.lib cap_typ_mismatch", ["cap_carea", "cap_cpara"], "capacitors_stat.lib"),
    ]:
        start = lines.index(f".lib {models}/{section}")
        end = next(index for index in range(start + 1, len(lines)) if lines[index].startswith(".lib"))
        block = [line.strip() for line in lines[start + 1:end] if line.strip()]
        assert [re.match(r"\.param (\w+)_norm\s*=", line)[1] for line in block[:-1]] == parameters
        assert block[-1] == f".include {models}/{statistics}"


@pytest.mark.parametrize("draw, held", [
    ("cap_carea", ["cap_cpara"]),
    ("rsh_rppd", ["rsh_rhigh", "rsh_rsil", "res_area", "res_rpara"]),
])
def test_one_parameter_draw_holds_the_others(draw, held):
    lines = statistical_header(header(), 3, draw).splitlines()
    pinned = [re.fullmatch(r"\.param (\w+) = (\w+)", line) for line in lines]
    pinned = {found[1]: found[2] for found in pinned if found}
    assert pinned == {name: f"{name}_norm" for name in held}

    family = "capacitors" if draw.startswith("cap") else "resistors"
    statistics = next(index for index, line in enumerate(lines) if line.endswith(f"/{family}_stat.lib"))
    assert min(lines.index(f".param {name} = {name}_norm") for name in held) > statistics


@pytest.mark.parametrize("change, seed, draw, message", [
    (lambda text: text + ".option seed=2\n", 1, "all", "sets the seed more than once"),
    (lambda text: re.sub(r"(?m)^.*res_typ\n", "", text), 1, "all",
     "has 0 lines that load res_typ from cornerRES.lib, expected one"),
    (lambda text: text, 0, "all", "a seed must be a positive whole number, not 0"),
    (lambda text: text, 1, "rsh_rpoly", "no draw 'rsh_rpoly'"),
], ids=["two_seeds", "no_res_typ", "seed_0", "unknown_draw"])
def test_bad_header_or_draw_fails(change, seed, draw, message):
    with pytest.raises(DrawError, match=message):
        statistical_header(change(header()), seed, draw)


# the header on kit devices

DECK = """* two units of each device and the sheet probe
.include header.spice
xr1 a1 0 0 rppd w=2u l=30.59u
xr2 a2 0 0 rppd w=2u l=30.59u
va1 a1 0 dc 1
va2 a2 0 dc 1
xc1 c1 0 cap_cmim w=20.36u l=20.36u
xc2 c2 0 cap_cmim w=20.36u l=20.36u
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1
rp p 0 r={rsh_rppd}
vp p 0 0
.control
set numdgt=12
op
let r1 = -1 / i(va1)
let r2 = -1 / i(va2)
let sheet = @rp[resistance]
print r1 r2 sheet
ac lin 1 1meg 1meg
let c1 = -imag(i(vc1)) / (2 * pi * 1e6)
let c2 = -imag(i(vc2)) / (2 * pi * 1e6)
print c1 c2
.endc
.end
"""


def run_devices(folder, header_text, deck=DECK):
    folder.mkdir()
    (folder / "header.spice").write_text(header_text)
    (folder / "devices.sp").write_text(deck)
    run_ngspice(folder / "devices.sp", kit() / ".spiceinit", [])
    log = (folder / "devices.log").read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(r1|r2|c1|c2|sheet) = (\S+)\s*$", log)}


def kit_sections():
    """The trap of design review DR14: the kit's mismatch and statistical sections loaded one after the other."""
    models = kit() / "models"
    return (header()
            .replace("cornerRES.lib res_typ\n", f"cornerRES.lib res_typ_mismatch\n.lib {models}/cornerRES.lib res_typ_stat\n")
            .replace("cornerCAP.lib cap_typ\n", f"cornerCAP.lib cap_typ_mismatch\n.lib {models}/cornerCAP.lib cap_typ_stat\n"))


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    late_seed = DECK.replace(".include header.spice\n", ".include header.spice\n.option seed=2\n")
    return {
        1: run_devices(folder / "seed_1", statistical_header(header(), 1)),
        2: run_devices(folder / "seed_2", statistical_header(header(), 2)),
        "kit": run_devices(folder / "kit", kit_sections()),
        "late": run_devices(folder / "late", statistical_header(header(), 1), late_seed),
    }


def test_seeds_draw_different_sheets(devices):
    assert devices[1].keys() == devices[2].keys() == {"r1", "r2", "c1", "c2", "sheet"}
    assert devices[1]["sheet"] != devices[2]["sheet"]
    assert devices[1]["sheet"] != pytest.approx(260.0, abs=1e-6)
    assert devices[2]["sheet"] != pytest.approx(260.0, abs=1e-6)


@pytest.mark.parametrize("seed", [1, 2])
def test_units_of_one_run_mismatch(devices, seed):
    assert devices[seed]["r1"] != devices[seed]["r2"]
    assert devices[seed]["c1"] != devices[seed]["c2"]


def test_kit_sections_lose_the_capacitor_mismatch(devices):
    assert devices["kit"]["c1"] == devices["kit"]["c2"]


def test_seed_after_the_header_is_ignored(devices):
    assert devices["late"]["sheet"] == devices[1]["sheet"]


# sample deck

def test_trim_grid_is_the_sweep_grid_and_the_trim_point():
    found = re.search(r"(?m)^\s*foreach\s+celsius\s+(.*)$", bench.SWEEP_DECK.read_text())
    assert GRID == sorted([float(word) for word in found[1].split()] + [27.0])
    assert len(GRID) == 15


def test_sample_deck_reads_the_sheet_around_the_sweep():
    text = bench.sample_deck(Path("header.spice"), Path("cells.spice"), "", GRID)
    blocks = re.findall(r"(?ms)^\.control\n(.*?)^\.endc$", text)
    assert len(blocks) == 3
    assert "print sheet_before" in blocks[0]
    assert "print sheet_after" in blocks[2]

    loop = re.search(r"(?m)^\s*foreach\s+celsius\s+(.*)$", blocks[1])
    assert [float(word) for word in loop[1].split()] == GRID
    assert "rtrim_sheet trim_sheet 0 r={rsh_rppd}" in text.split(".control", 1)[0]
    assert text.rstrip().endswith(".endc\n.end")


# logs and tables

@pytest.mark.parametrize("log, message", [
    ("sheet_before = 2.598904318387e+02\nsheet_after = 2.598904318388e+02\n", "moved from 259.8904318387"),
    ("sheet_before = 2.598904318387e+02\n", "printed no drawn sheet before and after"),
    ("sheet_before = 2.5989x4318387e+02\nsheet_after = 2.598904318387e+02\n", "'2.5989x4318387e+02' is not a number"),
    ("sheet_before = 2.598904318387e+02\nsheet_after = 2.5989x4318387e+02\n", "'2.5989x4318387e+02' is not a number"),
], ids=["moved", "missing", "garbled_before", "garbled_after"])
def test_bad_sheet_log_fails(log, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.read_sheet(log, "trim.log")


def test_sheet_is_read():
    log = "noise\nsheet_before = 2.598904318387e+02\nmore\nsheet_after = 2.598904318387e+02\n"
    assert bench.read_sheet(log, "trim.log") == 259.8904318387


def test_table_gives_its_phases():
    assert bench.read_table(table(GRID, falling(GRID)), GRID, "sweep.data") == pytest.approx(falling(GRID), abs=1e-12)


@pytest.mark.parametrize("text, message", [
    (table(GRID[1:], falling(GRID[1:])), "temperatures -30 .* C, expected the grid -40 "),
    (table(GRID, falling(GRID), frequency=400e3), "the point at -40 C is at 400000 Hz, not at 500000 Hz"),
    ("temp_c phase_deg\n", "no heading of frequency, temp_c and phase_deg"),
])
def test_bad_table_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_table(text, GRID, "sweep.data")


# draws

def sample(seed, sheet, phase_27=-2.4):
    phases = tuple(phase_27 if celsius == 27 else phase for celsius, phase in zip(GRID, falling(GRID)))
    return trim.Sample(seed, sheet, tuple(GRID), phases)


NOMINAL = sample(0, 260.0)


def test_distinct_draws_pass():
    bench.check_draws([sample(1, 259.1), sample(2, 261.3)], NOMINAL, "all")
    bench.check_draws([sample(1, 260.0, -2.41), sample(2, 260.0, -2.39)], NOMINAL, "mismatch")


@pytest.mark.parametrize("samples, draw, message", [
    ([sample(3, 259.1), sample(5, 259.1)], "all", "samples 3 and 5 have the same sheet 259.1"),
    ([sample(3, 259.1), sample(5, 260.0)], "rsh_rppd", "sample 5 has the nominal sheet 260.0"),
    ([sample(3, 260.0, -2.41), sample(5, 260.0, -2.41)], "mismatch", "samples 3 and 5 have the same phase at 27 C"),
    ([sample(3, 260.0, -2.41), sample(5, 260.0)], "capacitor_mismatch", "sample 5 has the nominal phase at 27 C"),
])
def test_repeated_draw_fails(samples, draw, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.check_draws(samples, NOMINAL, draw)


# stored coefficients

POPULATION = {"corner": "tt", "draw": "all", "samples": 40, "slope_deg_per_k": -6.58e-3, "offset_deg": -2.59,
              "gradient_per_k": 4.46e-6, "sigma_offset_deg": 1.37}


def run_folder(tmp_path, population=POPULATION):
    folder = tmp_path / "run"
    (folder / "nominal").mkdir(parents=True)
    (folder / "nominal" / "sweep.data").write_text(table(GRID, falling(GRID)))
    if population is not None:
        (folder / "population.toml").write_text("".join(f"{key} = {value!r}\n" for key, value in population.items()))
    return folder


def store(folder, tmp_path):
    coefficients, nominal = tmp_path / "coefficients.toml", tmp_path / "nominal.toml"
    bench.store(folder, coefficients, nominal, "signoff 1.6c", datetime.date(2026, 1, 2))
    return coefficients, nominal


def test_store_writes_both_files(tmp_path):
    folder = run_folder(tmp_path)
    coefficients, nominal = store(folder, tmp_path)
    for path in (coefficients, nominal):
        first = path.read_text().splitlines()[0]
        assert first == (f"# Generated by benches/trim.py --store from {folder.resolve()}, the run of "
                         f"`{bench.STORE_COMMAND}` (signoff 1.6c) on 2026-01-02.")

    stored = tomllib.loads(coefficients.read_text())
    assert stored == {key: POPULATION[key] for key in ("slope_deg_per_k", "offset_deg", "gradient_per_k",
                                                       "sigma_offset_deg")} | {"provisional": False}
    assert write_trim_words.read_study(coefficients)[0] == trim.Coefficients(-6.58e-3, -2.59, 4.46e-6)

    stored = tomllib.loads(nominal.read_text())
    assert stored["temperatures_c"] == GRID
    assert stored["bridge_phases_deg"] == pytest.approx(falling(GRID), abs=1e-12)


@pytest.mark.parametrize("population, message", [
    (None, "population.toml: no such file"),
    (POPULATION | {"corner": "ss"}, "a run at ss drawing all"),
    (POPULATION | {"draw": "mismatch"}, "a run at tt drawing mismatch"),
    ({key: value for key, value in POPULATION.items() if key != "gradient_per_k"},
     "gradient_per_k is missing or not a finite number"),
])
def test_store_takes_only_a_finished_typical_run(tmp_path, population, message):
    with pytest.raises(bench.BenchError, match=message):
        store(run_folder(tmp_path, population), tmp_path)
    assert not (tmp_path / "coefficients.toml").exists()
    assert not (tmp_path / "nominal.toml").exists()


def test_committed_files_name_their_run():
    for path in (bench.COEFFICIENTS, bench.NOMINAL):
        first = path.read_text().splitlines()[0]
        assert first.startswith("# Generated by benches/trim.py --store from ")
        assert f"`{bench.STORE_COMMAND}`" in first
        assert re.search(r"\(signoff [\w.]+\) on \d{4}-\d\d-\d\d\.$", first), first
    assert tomllib.loads(bench.NOMINAL.read_text())["temperatures_c"] == GRID


# the command

def test_bench_without_its_settings_fails():
    environment = {name: os.environ[name] for name in ("PATH", "PYTHONPATH") if name in os.environ}
    done = subprocess.run([sys.executable, str(BENCH.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "error_k" not in done.stdout
    assert "trim: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST" in done.stderr, done.stderr
    assert "not set" in done.stderr
