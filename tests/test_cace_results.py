import csv
import types

import pytest
import yaml

from cavlet.cace_results import ResultsError, latest_run, main, parameter_table, read_datasheet, write_tables

RUN = "RUN_2026-12-20_19-49-04"
SUMMARY = """
# CACE Summary for wien_bridge

**netlist source**: schematic

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
| :-------- | :--- | :----- | --------: | --------: | ---------: | --------: | --------: | --------: | :----: |
| f0 | ngspice | f0 | 350 kHz | 391.265 kHz | ​ | ​ | 700 kHz | 470.403 kHz | Pass ✅ |
"""


def wrdata(*vectors):
    return r"wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data " + " ".join(vectors)


def write_template(templates, name, *lines):
    templates.mkdir(parents=True, exist_ok=True)
    body = "".join(f"{line}\n" for line in lines)
    (templates / name).write_text("v {xschem version=3.4.5 file_version=1.2}\n"
                                  'C {devices/code_shown.sym} 0 0 0 0 {name=NGSPICE only_toplevel=false value="\n'
                                  f'.control\n{body}.endc\n"}}\n')


def ngspice_parameter(template, variables, unit, conditions):
    return {"unit": unit,
            "tool": {"ngspice": {"template": template, "format": "ascii", "suffix": ".data", "variables": variables}},
            "conditions": {condition: {"enumerate": []} for condition in conditions}}


def f0_parameter(unit="kHz", variables=(None, "f0", None)):
    return ngspice_parameter("ac.sch", list(variables), unit, ["corner", "temperature"])


def delay_parameter():
    return ngspice_parameter("delay.sch", [None, "delay_p", "delay_n", "mismatch", "skew"], "ps", ["corner"])


def write_point(run, name, number, conditions, values, stem="ac"):
    """One run_K folder as CACE leaves it, returning its data file."""
    folder = run / "parameters" / name / f"run_{number}"
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text(yaml.safe_dump({"N": number, "filename": stem, **conditions}))
    data = folder / f"{stem}_{number}.data"
    data.write_text(" " + "  ".join(f"{value:.8e}" for value in values) + " \n")
    return data


@pytest.fixture
def bench(tmp_path):
    """A datasheet of f0 and delay with its templates, and one good run of both."""
    cace, runs = tmp_path / "cace", tmp_path / "runs"
    write_template(cace / "templates", "ac.sch", "let f0 = ac1.f0_sweep", wrdata("f0", "phase"))
    write_template(cace / "templates", "delay.sch", wrdata("delay_p", "delay_n", "mismatch", "skew"))
    datasheet = cace / "wien_bridge.yaml"
    datasheet.write_text(yaml.safe_dump({"name": "wien_bridge",
                                         "parameters": {"f0": f0_parameter(), "delay": delay_parameter()}},
                                        allow_unicode=True))

    run = runs / RUN
    data = write_point(run, "f0", 0, {"corner": "tt", "temperature": "27"}, [5e5, 4.704026e5, -2.3975])
    write_point(run, "f0", 1, {"corner": "ss", "temperature": "27"}, [5e5, 3.912654e5, -9.6203])
    write_point(run, "delay", 0, {"corner": "tt"}, [0, 1.5e-9, 1.4e-9, 1e-10, 1e-10], stem="delay")
    (run / "summary.md").write_text(SUMMARY)
    return types.SimpleNamespace(datasheet=datasheet, templates=cace / "templates", runs=runs, run=run, data=data)


def f0_table(bench, parameter=None):
    return parameter_table(bench.run, "f0", parameter or f0_parameter(), bench.templates)


# Good runs

def test_f0_in_khz(bench):
    header, rows = f0_table(bench)
    assert header == ["corner", "temperature", "f0_khz"]
    assert rows == [["tt", "27", "470.4026"], ["ss", "27", "391.2654"]]


def test_delay_in_ps(bench):
    header, rows = parameter_table(bench.run, "delay", delay_parameter(), bench.templates)
    assert header == ["corner", "delay_p_ps", "delay_n_ps", "mismatch_ps", "skew_ps"]
    assert rows == [["tt", "1500", "1400", "100", "100"]]


def test_conditions_in_fixed_order(bench):
    write_template(bench.templates, "power.sch", wrdata("idd", "idd_previous"))
    parameter = ngspice_parameter("power.sch", [None, "idd", None], "µA", ["vdd", "corner"])
    write_point(bench.run, "supply_current_vdd", 0, {"corner": "tt", "temperature": "27", "vdd": 3.6},
                [0, 4.2e-5, 4.1e-5], stem="power")

    header, rows = parameter_table(bench.run, "supply_current_vdd", parameter, bench.templates)
    assert header == ["corner", "vdd", "idd_ua"]
    assert rows == [["tt", "3.6", "42"]]


@pytest.mark.parametrize("numbers", [[10, 2], [2, 10]])
def test_runs_in_numeric_order(tmp_path, bench, numbers):
    run = tmp_path / "runs" / "RUN_2026-12-20_19-50-00"
    for number in numbers:
        write_point(run, "f0", number, {"corner": f"c{number}", "temperature": "27"}, [5e5, 4.7e5, 0])

    _, rows = parameter_table(run, "f0", f0_parameter(), bench.templates)
    assert [row[0] for row in rows] == ["c2", "c10"]


# Newest run

@pytest.mark.parametrize("names", [["RUN_2026-12-20_19-48-22", RUN], [RUN, "RUN_2026-12-20_19-48-22"]])
def test_latest_run(tmp_path, names):
    for name in names:
        (tmp_path / name).mkdir()
    assert latest_run(tmp_path).name == RUN


def test_no_run(tmp_path):
    with pytest.raises(ResultsError, match="no CACE run"):
        latest_run(tmp_path)


def test_other_folders_beside_the_runs_are_left_out(bench):
    (bench.run / "parameters/f0/run_old").mkdir()
    _, rows = f0_table(bench)
    assert len(rows) == 2


def test_condition_we_do_not_tabulate_fails(bench):
    parameter = ngspice_parameter("ac.sch", [None, "f0", None], "kHz", ["corner", "temperature", "seed"])
    with pytest.raises(ResultsError, match="conditions seed"):
        f0_table(bench, parameter)


# Broken data files

def test_missing_data(bench):
    bench.data.unlink()
    with pytest.raises(ResultsError, match=r"cannot read .*ac_0\.data"):
        f0_table(bench)


# ngspice prints a failed measurement as nan, which float() reads as a number.
@pytest.mark.parametrize("value", [
    "abc",
    "nan",
    "inf",
])
def test_data_not_a_number(bench, value):
    bench.data.write_text(f" 5.00000000e+05  {value} -2.39750066e+00 \n")
    with pytest.raises(ResultsError, match="not a number"):
        f0_table(bench)


@pytest.mark.parametrize("text, problem", [
    (" 5.00000000e+05  4.70402600e+05 \n", "2 columns, expected 3"),
    (" 5.0e+05  4.7e+05 -2.3e+00 \n 5.0e+05  4.7e+05 -2.3e+00 \n", "2 rows, expected one"),
    ("", "0 rows, expected one"),
])
def test_data_shape(bench, text, problem):
    bench.data.write_text(text)
    with pytest.raises(ResultsError, match=problem):
        f0_table(bench)


# Broken conditions and templates

@pytest.mark.parametrize("conditions, problem", [
    ({"corner": "tt", "temperature": "27"}, "no run number N"),
    ({"N": 0, "corner": "tt"}, "has no temperature"),
])
def test_conditions(bench, conditions, problem):
    (bench.data.parent / "conditions.yaml").write_text(yaml.safe_dump(conditions))
    with pytest.raises(ResultsError, match=problem):
        f0_table(bench)


@pytest.mark.parametrize("lines, problem", [
    (["let f0 = ac1.f0_sweep"], "0 wrdata lines"),
    ([wrdata("f0", "phase"), wrdata("f0")], "2 wrdata lines"),
])
def test_wrdata_lines(bench, lines, problem):
    write_template(bench.templates, "ac.sch", *lines)
    with pytest.raises(ResultsError, match=problem):
        f0_table(bench)


def test_variables_against_template(bench):
    with pytest.raises(ResultsError, match="names 2 columns and ac.sch writes 3"):
        f0_table(bench, f0_parameter(variables=[None, "f0"]))


def test_unknown_unit(bench):
    with pytest.raises(ResultsError, match="unit 'MHz'"):
        f0_table(bench, f0_parameter(unit="MHz"))


def test_no_runs(bench):
    with pytest.raises(ResultsError, match="no runs of parameter phase"):
        parameter_table(bench.run, "phase", f0_parameter(variables=[None, None, "phase"]), bench.templates)


# Broken datasheets and summaries

@pytest.mark.parametrize("text, problem", [
    ("parameters: [f0\n", "is not YAML"),
    ("name: wien_bridge\n", "has no parameters"),
])
def test_datasheet(bench, text, problem):
    bench.datasheet.write_text(text)
    with pytest.raises(ResultsError, match=problem):
        read_datasheet(bench.datasheet)


@pytest.mark.parametrize("summary, problem", [
    (None, r"cannot read .*summary\.md"),
    ("\n# CACE Summary for wien_bridge\n\n**netlist source**: schematic\n", "no summary table of wien_bridge"),
])
def test_summary(tmp_path, bench, summary, problem):
    if summary is None:
        (bench.run / "summary.md").unlink()
    else:
        (bench.run / "summary.md").write_text(summary)
    with pytest.raises(ResultsError, match=problem):
        write_tables(bench.datasheet, bench.runs, tmp_path / "datasheet")


# Written tables

def test_write_tables(tmp_path, bench):
    output = tmp_path / "datasheet"
    run, names = write_tables(bench.datasheet, bench.runs, output)
    assert run.name == RUN
    assert names == ["delay.csv", "f0.csv", "summary.md"]

    for name in names:
        first = (output / name).read_text().splitlines()[0]
        assert "generated" in first and "make datasheet" in first and RUN in first

    lines = (output / "f0.csv").read_text().splitlines()[1:]
    assert list(csv.reader(lines)) == [["corner", "temperature", "f0_khz"],
                                       ["tt", "27", "470.4026"], ["ss", "27", "391.2654"]]
    assert "| f0 | ngspice |" in (output / "summary.md").read_text()


# Command line

def test_main_usage(capsys):
    assert main(["cace/wien_bridge.yaml", "build/cace/runs"]) == 2
    assert "usage" in capsys.readouterr().err


def test_main_bad_run(tmp_path, bench, capsys):
    (tmp_path / "empty").mkdir()
    assert main([str(bench.datasheet), str(tmp_path / "empty"), str(tmp_path / "datasheet")]) == 1
    assert "no CACE run" in capsys.readouterr().err


def test_main_good_run(tmp_path, bench, capsys):
    assert main([str(bench.datasheet), str(bench.runs), str(tmp_path / "datasheet")]) == 0
    assert f"3 tables of {RUN}" in capsys.readouterr().out
