import argparse
import json
import re
import sys
from pathlib import Path

KEY = re.compile(r"([\w.-]+):([\w.-]+):([\w.-]+|\*)", re.ASCII)


class MetError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MetError(message)


# MET LIST

def read_keys(path):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MetError(f"cannot read {path}: {error}") from None
    keys = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key = line.split()[0]
        match = KEY.fullmatch(key)
        if not match:
            hint = "'*' may stand only as the whole ITEM" if "*" in key else "expected NAME:CHECK:ITEM"
            raise MetError(f"{path}:{number}: '{key}' is not a key ({hint})")
        if key in keys:
            raise MetError(f"{path}:{number}: {key} is listed again (first on line {keys[key][0]})")
        keys[key] = (number, match.groups())
    return [groups for _, groups in keys.values()]


# REPORTS

def read_report(path):
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise MetError(f"{path}: no report (run signoff first)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MetError(f"{path}: cannot read: {error}") from None
    except json.JSONDecodeError as error:
        raise MetError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str):
        raise MetError(f"{path}: no report name")
    if not isinstance(report.get("checks"), dict):
        raise MetError(f"{path}: no checks")
    if not isinstance(report.get("not_run", []), list):
        raise MetError(f"{path}: not_run is not a list")
    for check, body in report["checks"].items():
        items = body.get("items") if isinstance(body, dict) else None
        if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item for item in items):
            raise MetError(f"{path}: check {check} has no readable item list")
    return report


# ROWS

def describe(item):
    text = f"{item['name']} is {item.get('status')}: {item.get('text', '')}"
    if "pending" in item:
        text += f" [open: {item['pending']}]"
    return text


def miss(report, name, check, item):
    """The reason a row is missed, or None when it is met."""
    if report["name"] != name:
        return f"the report is for {report['name']}"
    if check in report.get("not_run", []):
        return f"check {check} was not run"
    if check not in report["checks"]:
        return f"the report has no check {check}"
    items = report["checks"][check]["items"]
    if item != "*":
        items = [entry for entry in items if entry["name"] == item]
    if not items:
        return f"check {check} has no item {item}" if item != "*" else f"check {check} has no items"
    missed = [describe(entry) for entry in items if entry.get("status") != "pass"]
    return "; ".join(missed) or None


def main(argv=None):
    parser = Parser(prog="python3 -m lacrxsizer.met")
    parser.add_argument("met", type=Path)
    parser.add_argument("--reports", type=Path, default=Path("build/signoff"))
    try:
        arguments = parser.parse_args(argv)
        keys = read_keys(arguments.met)
        reports = {}
        for name, _, _ in keys:
            if name not in reports:
                reports[name] = read_report(arguments.reports / name / "report.json")
    except MetError as error:
        print(f"met: {error}", file=sys.stderr)
        return 2

    missed = 0
    for name, check, item in keys:
        key = f"{name}:{check}:{item}"
        why = miss(reports[name], name, check, item)
        if why is None:
            print(f"met   {key}")
        else:
            print(f"MISSED {key}: {why}")
            missed += 1
    print(f"{len(keys) - missed} rows met, {missed} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
