import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lacrxsizer import met

ROOT = Path(__file__).resolve().parents[1]


# HELPERS

def item(name, status="pass", text="within limits", **extra):
    return {"name": name, "status": status, "text": text, **extra}


def write_report(folder, name, checks, not_run=(), report_name=None):
    path = folder / "reports" / name / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = {"version": "1.6c", "name": report_name or name, "verdict": "OPEN", "not_run": list(not_run),
            "checks": {check: {"status": "pass", "items": items} for check, items in checks.items()}}
    path.write_text(json.dumps(body))
    return path


def run(folder, text, capsys):
    path = folder / "met"
    path.write_text(text)
    code = met.main([str(path), "--reports", str(folder / "reports")])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


@pytest.fixture
def spec(tmp_path):
    write_report(tmp_path, "sky130", {"spec": [item("pwd"), item("errors"), item("pwd_mc", "fail", "3.2 ps over")],
                                      "lock": [item("files")]})
    return tmp_path


# ONE ROW

def test_passed_row(spec, capsys):
    code, out, err = run(spec, "sky130:spec:pwd\n", capsys)
    assert (code, out, err) == (0, ["met   sky130:spec:pwd", "1 rows met, 0 missed"], "")


def test_failed_row(spec, capsys):
    code, out, _ = run(spec, "sky130:spec:pwd_mc\n", capsys)
    assert code == 1
    assert out == ["MISSED sky130:spec:pwd_mc: pwd_mc is fail: 3.2 ps over", "0 rows met, 1 missed"]


@pytest.mark.parametrize("status, extra", [("fail", {"pending": "layout not drawn yet"}), ("open", {})])
def test_open_row(tmp_path, capsys, status, extra):
    write_report(tmp_path, "sky130", {"spec": [item("pwd", status, "has no layout yet", **extra)]})
    code, out, _ = run(tmp_path, "sky130:spec:pwd\n", capsys)
    assert code == 1
    assert out[0].startswith(f"MISSED sky130:spec:pwd: pwd is {status}: has no layout yet")
    assert ("[open: layout not drawn yet]" in out[0]) == bool(extra)


def test_missing_item(spec, capsys):
    code, out, _ = run(spec, "sky130:spec:pwd_rf\n", capsys)
    assert code == 1
    assert out[0] == "MISSED sky130:spec:pwd_rf: check spec has no item pwd_rf"


def test_item_name_is_exact(spec, capsys):
    assert run(spec, "sky130:spec:pw\n", capsys)[0] == 1


def test_check_not_run(tmp_path, capsys):
    write_report(tmp_path, "sky130", {"spec": [item("pwd")]}, not_run=["spec"])
    code, out, _ = run(tmp_path, "sky130:spec:pwd\n", capsys)
    assert code == 1
    assert out[0] == "MISSED sky130:spec:pwd: check spec was not run"


def test_check_absent(spec, capsys):
    code, out, _ = run(spec, "sky130:drc:magic\n", capsys)
    assert code == 1
    assert out[0] == "MISSED sky130:drc:magic: the report has no check drc"


def test_report_of_another_name(tmp_path, capsys):
    write_report(tmp_path, "sky130", {"spec": [item("pwd")]}, report_name="sg13g2")
    code, out, _ = run(tmp_path, "sky130:spec:pwd\n", capsys)
    assert code == 1
    assert out[0] == "MISSED sky130:spec:pwd: the report is for sg13g2"


# WILDCARD AND DUPLICATE ITEMS

@pytest.mark.parametrize("items", [[item("a", "fail"), item("b"), item("c")],
                                   [item("a"), item("b"), item("c", "fail")]])
def test_wildcard_with_one_failure(tmp_path, capsys, items):
    write_report(tmp_path, "sky130", {"spec": items})
    code, out, _ = run(tmp_path, "sky130:spec:*\n", capsys)
    assert code == 1
    assert out[0].startswith("MISSED sky130:spec:*: ")
    assert out[1] == "0 rows met, 1 missed"


def test_wildcard_all_pass(spec, capsys):
    assert run(spec, "sky130:lock:*\n", capsys)[:2] == (0, ["met   sky130:lock:*", "1 rows met, 0 missed"])


def test_wildcard_without_items(tmp_path, capsys):
    write_report(tmp_path, "sky130", {"spec": []})
    code, out, _ = run(tmp_path, "sky130:spec:*\n", capsys)
    assert code == 1
    assert out[0] == "MISSED sky130:spec:*: check spec has no items"


@pytest.mark.parametrize("statuses", [("pass", "fail"), ("fail", "pass")])
def test_duplicate_items_unequal(tmp_path, capsys, statuses):
    write_report(tmp_path, "sky130", {"spec": [item("pwd", status) for status in statuses]})
    code, out, _ = run(tmp_path, "sky130:spec:pwd\n", capsys)
    assert code == 1
    assert out[0] == "MISSED sky130:spec:pwd: pwd is fail: within limits"


def test_duplicate_items_both_pass(tmp_path, capsys):
    write_report(tmp_path, "sky130", {"spec": [item("pwd"), item("pwd")]})
    assert run(tmp_path, "sky130:spec:pwd\n", capsys)[0] == 0


# MET FILE

@pytest.mark.parametrize("text", ["", "\n\n", "# nothing met yet\n"])
def test_empty_list(tmp_path, capsys, text):
    assert run(tmp_path, text, capsys) == (0, ["0 rows met, 0 missed"], "")


def test_comments_and_reasons_ignored(spec, capsys):
    text = "# spec rows\n\n  # indented comment\nsky130:spec:pwd   met at 1.6c on every corner\nsky130:spec:errors\t# tt only\n"
    code, out, _ = run(spec, text, capsys)
    assert (code, out) == (0, ["met   sky130:spec:pwd", "met   sky130:spec:errors", "2 rows met, 0 missed"])


def test_mixed_rows(spec, capsys):
    code, out, _ = run(spec, "sky130:spec:pwd\nsky130:spec:pwd_mc\n", capsys)
    assert code == 1
    assert out[-1] == "1 rows met, 1 missed"


def test_two_names(spec, capsys):
    write_report(spec, "sg13g2", {"spec": [item("pwd", "fail")]})
    code, out, _ = run(spec, "sky130:spec:pwd\nsg13g2:spec:pwd\n", capsys)
    assert code == 1
    assert out == ["met   sky130:spec:pwd", "MISSED sg13g2:spec:pwd: pwd is fail: within limits", "1 rows met, 1 missed"]


@pytest.mark.parametrize("line", ["sky130:spec", "sky130:spec:pwd:tt", "*:spec:pwd", "sky130:*:pwd",
                                  "sky130:spec:pwd*", "sky130:spec:pwd/schematic", "sky130::pwd", "sky130 spec pwd"])
def test_garbled_line(spec, capsys, line):
    code, out, err = run(spec, f"# header\nsky130:spec:pwd\n{line}\n", capsys)
    assert (code, out) == (2, [])
    assert err.startswith(f"met: {spec / 'met'}:3: ")
    assert err.count("\n") == 1


def test_key_listed_twice(spec, capsys):
    code, out, err = run(spec, "sky130:spec:pwd\nsky130:spec:pwd  again\n", capsys)
    assert (code, out) == (2, [])
    assert ":2: sky130:spec:pwd is listed again (first on line 1)" in err


def test_missing_met_file(tmp_path, capsys):
    assert met.main([str(tmp_path / "met")]) == 2
    assert str(tmp_path / "met") in capsys.readouterr().err


# REPORT FILES

def test_missing_report(tmp_path, capsys):
    code, out, err = run(tmp_path, "sky130:spec:pwd\n", capsys)
    assert (code, out) == (2, [])
    assert str(tmp_path / "reports" / "sky130" / "report.json") in err


@pytest.mark.parametrize("body", ['{"name": "sky130", "checks": {', "[]", '{"name": "sky130"}',
                                  '{"checks": {}}', '{"name": "sky130", "checks": {"spec": {"status": "pass"}}}',
                                  '{"name": "sky130", "checks": {"spec": {"items": [{"status": "pass"}]}}}'])
def test_garbled_report(tmp_path, capsys, body):
    path = write_report(tmp_path, "sky130", {})
    path.write_text(body)
    code, out, err = run(tmp_path, "sky130:spec:pwd\n", capsys)
    assert (code, out) == (2, [])
    assert err.startswith(f"met: {path}: ")


# COMMAND LINE

@pytest.mark.parametrize("status, expected, summary", [("pass", 0, ["1 rows met, 0 missed"]),
                                                       ("fail", 1, ["0 rows met, 1 missed"]), (None, 2, [])])
def test_command_line(tmp_path, status, expected, summary):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "met").write_text("sky130:spec:pwd\n")
    if status:
        report = tmp_path / "build" / "signoff" / "sky130" / "report.json"
        report.parent.mkdir(parents=True)
        report.write_text(json.dumps({"name": "sky130", "not_run": [], "checks": {"spec": {"items": [item("pwd", status)]}}}))
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "lacrxsizer.met", "signoff/met"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert (result.returncode, result.stdout.splitlines()[-1:]) == (expected, summary)
