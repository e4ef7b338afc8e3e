"""Print the time of every check in signoff's report.json files."""

import json
import sys


class ReportError(Exception):
    """A report that cannot be read."""


def read_times(path):
    """(configuration name, verdict, [(check, status, seconds)]) of one report."""
    try:
        with open(path) as stream:
            report = json.load(stream)
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path}: no checks section")
    rows = []
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
            raise ReportError(f"{path}: check {name} has no time")
        rows.append((name, check.get("status", "?"), float(seconds)))
    return report.get("name", path), report.get("verdict", "?"), rows


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("checktimes: error: no report given", file=sys.stderr)
        return 2
    try:
        reports = [read_times(path) for path in paths]
    except ReportError as error:
        print(f"checktimes: error: {error}", file=sys.stderr)
        return 2

    for name, verdict, rows in reports:
        print(f"{name} ({verdict}), {sum(row[2] for row in rows):.0f} s in checks")
        for check, status, seconds in rows:
            print(f"  {check:10} {status:5} {seconds:8.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
