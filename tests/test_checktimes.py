import json

from cavlet.checktimes import main


def write(path, report):
    path.write_text(json.dumps(report))
    return str(path)


def test_prints_each_check(tmp_path, capsys):
    report = {"name": "wien_bridge", "verdict": "OPEN",
              "checks": {"drc": {"status": "pass", "seconds": 13.8}, "spec": {"status": "open", "seconds": 5.1}}}
    assert main([write(tmp_path / "report.json", report)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "wien_bridge (OPEN), 19 s in checks"
    assert lines[1].split() == ["drc", "pass", "13.8", "s"]
    assert lines[2].split() == ["spec", "open", "5.1", "s"]


def test_missing_report_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.json")]) == 2
    assert "absent.json: no such file" in capsys.readouterr().err


def test_garbled_report_fails(tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_bytes(b"\x00{not json")
    assert main([str(path)]) == 2
    assert "report.json: cannot read" in capsys.readouterr().err


def test_report_without_checks_fails(tmp_path, capsys):
    assert main([write(tmp_path / "report.json", {"name": "x", "verdict": "PASS"})]) == 2
    assert "no checks section" in capsys.readouterr().err


def test_check_without_time_fails(tmp_path, capsys):
    report = {"checks": {"drc": {"status": "pass"}}}
    assert main([write(tmp_path / "report.json", report)]) == 2
    assert "check drc has no time" in capsys.readouterr().err


def test_no_report_given_fails():
    assert main([]) == 2
