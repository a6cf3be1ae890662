import json

from otter_fuse import held_cells


def report(tmp_path, name, verdict="PASS"):
    path = tmp_path / f"{name}.json"
    checks = {"drc": {"status": "pass", "items": [{"name": name, "text": "0 errors"}]},
              "spec": {"status": "pass" if verdict == "PASS" else "fail",
                       "items": [{"name": "header_current", "text": "8.57 % (at least 0) at slow"}]}}
    path.write_text(json.dumps({"verdict": verdict, "checks": checks}))
    return path


def run(tmp_path, reports):
    record = tmp_path / "page.rst"
    arguments = [item for name, path in reports for item in ("--report", name, str(path))]
    return held_cells.main(arguments + ["--record", str(record)]), record


def test_passing_reports(tmp_path):
    status, record = run(tmp_path, [("header_output", report(tmp_path, "header_output")),
                                    ("column_program", report(tmp_path, "column_program"))])
    assert status == 0
    text = record.read_text()
    assert text.count("Verdict: SIGNOFF PASS.") == 2
    assert "     - header_current: 8.57 % (at least 0) at slow" in text


def test_a_failed_verdict_fails(tmp_path):
    status, record = run(tmp_path, [("header_output", report(tmp_path, "header_output")),
                                    ("column_program", report(tmp_path, "column_program", "FAIL"))])
    assert status == 1
    assert "Verdict: SIGNOFF FAIL." in record.read_text()


def test_a_missing_report_fails(tmp_path):
    status, record = run(tmp_path, [("header_output", tmp_path / "nowhere.json")])
    assert status == 1
    assert "the run did not end" in record.read_text()


def test_a_garbled_report_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"verdict": "PASS"')
    status, record = run(tmp_path, [("header_output", path)])
    assert status == 1
    assert "Unreadable report" in record.read_text()


def test_no_report_is_refused(tmp_path, capsys):
    assert held_cells.main(["--record", str(tmp_path / "page.rst")]) == 1
    assert "no report given" in capsys.readouterr().err
