"""Result tables of a CACE run of the block's datasheet, as committed in doc/datasheet."""

import csv
import io
import math
import re
import sys
from pathlib import Path

import yaml

# Each parameter's unit, as the column suffix and the factor from the SI value that
# the testbench writes
UNITS = {"kHz": ("khz", 1e3), "°": ("deg", 1.0), "Ω": ("ohm", 1.0), "µA": ("ua", 1e-6), "ps": ("ps", 1e-12)}
CONDITIONS = ("corner", "temperature", "vdd")
COMMAND = "make datasheet"


class ResultsError(Exception):
    """A run or a datasheet that cannot be read."""


def read_yaml(path):
    try:
        return yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise ResultsError(f"{path} is not YAML: {error}") from None


def read_datasheet(path):
    datasheet = read_yaml(path)
    if not isinstance(datasheet, dict) or not isinstance(datasheet.get("parameters"), dict):
        raise ResultsError(f"{path} has no parameters")
    return datasheet


def latest_run(runs):
    """The newest RUN_ folder, whose name CACE makes from the date and time it started."""
    found = sorted(folder for folder in Path(runs).glob("RUN_*") if folder.is_dir())
    if not found:
        raise ResultsError(f"no CACE run in {runs}")
    return found[-1]


def template_vectors(path):
    """The vectors after the scale on the template's one wrdata line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    lines = re.findall(r"^wrdata\s+\S+\s+(.+)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ResultsError(f"{path} has {len(lines)} wrdata lines, expected one")
    return lines[0].split()


def read_data(path, columns):
    """The one row of numbers that a testbench wrote, with the scale first."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise ResultsError(f"{path} has {len(rows)} rows, expected one")
    if len(rows[0]) != columns:
        raise ResultsError(f"{path} has {len(rows[0])} columns, expected {columns}")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError:
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise ResultsError(f"{path}: a value is not a number: {' '.join(rows[0])}")
    return values


def read_conditions(path):
    conditions = read_yaml(path)
    if not isinstance(conditions, dict) or "N" not in conditions:
        raise ResultsError(f"{path} has no run number N")
    return conditions


def parameter_table(run, name, parameter, templates):
    """Column names and rows of one parameter, its conditions first and then its results."""
    tool = parameter.get("tool", {}).get("ngspice", {}) if isinstance(parameter.get("tool"), dict) else {}
    template, variables = tool.get("template"), tool.get("variables")
    if not template or not isinstance(variables, list):
        raise ResultsError(f"parameter {name} has no ngspice template and variables")
    if parameter.get("unit") not in UNITS:
        raise ResultsError(f"parameter {name} has the unit {parameter.get('unit')!r}, which we do not scale")
    suffix, factor = UNITS[parameter["unit"]]

    vectors = ["scale"] + template_vectors(Path(templates) / template)
    if len(variables) != len(vectors):
        raise ResultsError(f"parameter {name} names {len(variables)} columns and {template} writes {len(vectors)}")
    kept = [index for index, variable in enumerate(variables) if variable is not None]
    declared = parameter.get("conditions", {})
    unknown = sorted(set(declared) - set(CONDITIONS))
    if unknown:
        raise ResultsError(f"parameter {name} has the conditions {', '.join(unknown)}, which we do not tabulate")
    conditions = [condition for condition in CONDITIONS if condition in declared]
    header = conditions + [f"{vectors[index]}_{suffix}" for index in kept]

    folders = [folder for folder in Path(run, "parameters", name).glob("run_*") if re.fullmatch(r"run_\d+", folder.name)]
    folders.sort(key=lambda folder: int(folder.name[4:]))
    if not folders:
        raise ResultsError(f"{run} holds no runs of parameter {name}")
    rows = []
    for folder in folders:
        values = read_conditions(folder / "conditions.yaml")
        missing = [condition for condition in conditions if values.get(condition) is None]
        if missing:
            raise ResultsError(f"{folder}/conditions.yaml has no {', '.join(missing)}")
        data = read_data(folder / f"{Path(template).stem}_{values['N']}.data", len(vectors))
        rows.append([str(values[condition]) for condition in conditions]
                    + [f"{data[index] / factor:.9g}" for index in kept])
    return header, rows


def first_line(run):
    return f"generated by `{COMMAND}` (python -m cavlet.cace_results) from CACE run {run.name}; do not edit"


def write_tables(datasheet_path, runs, output):
    datasheet = read_datasheet(datasheet_path)
    templates = Path(datasheet_path).parent / "templates"
    run = latest_run(runs)

    tables = {}
    for name, parameter in datasheet["parameters"].items():
        header, rows = parameter_table(run, name, parameter, templates)
        stream = io.StringIO()
        stream.write(f"# {first_line(run)}\n")
        csv.writer(stream, lineterminator="\n").writerows([header] + rows)
        tables[f"{name}.csv"] = stream.getvalue()

    try:
        summary = (run / "summary.md").read_text()
    except OSError as error:
        raise ResultsError(f"cannot read {run}/summary.md: {error.strerror}") from None
    heading = f"# CACE Summary for {datasheet.get('name')}"
    table = [line for line in summary.splitlines() if line.startswith("|") and "Status" in line]
    if heading not in summary or not table:
        raise ResultsError(f"{run}/summary.md holds no summary table of {datasheet.get('name')}")
    tables["summary.md"] = (f"<!-- {first_line(run)} -->\n"
                            "The netlist source that CACE names below is its own capture of the schematic, "
                            "which the testbenches do not use. Each of them includes the netlist that "
                            "`signoff extract` wrote, so every figure is after extraction.\n" + summary)

    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for name, text in tables.items():
        (output / name).write_text(text)
    return run, sorted(tables)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        print("usage: python -m cavlet.cace_results DATASHEET RUNS OUTPUT", file=sys.stderr)
        return 2
    try:
        run, names = write_tables(*arguments)
    except ResultsError as error:
        print(f"cace_results: {error}", file=sys.stderr)
        return 1
    print(f"cace_results: {len(names)} tables of {run.name} in {arguments[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
