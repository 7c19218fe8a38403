"""Print each signoff check's status and seconds from build/signoff/NAME/report.json, as a table."""
import json
import math
import sys

USAGE = "usage: python .ci/check_times.py build/signoff/NAME/report.json"


def read(path):
    """(name, verdict, [(check, status, seconds)], slowest first); a report it cannot read raises
    ValueError naming what is wrong."""
    try:
        with open(path) as stream:
            report = json.load(stream)
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ValueError(f"{path}: not a report (a JSON object)")
    for key in ("name", "verdict"):
        if not isinstance(report.get(key), str):
            raise ValueError(f"{path}: no \"{key}\" string")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise ValueError(f"{path}: no \"checks\" table")
    rows = []
    for name, check in checks.items():
        if not isinstance(check, dict):
            raise ValueError(f"{path}: check {name} is not a table")
        status = check.get("status")
        if not isinstance(status, str) or not status:
            raise ValueError(f"{path}: check {name} has no \"status\"")
        seconds = check.get("seconds")
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)):
            raise ValueError(f"{path}: check {name} has no \"seconds\" number")
        if not math.isfinite(seconds) or seconds < 0:
            raise ValueError(f"{path}: check {name} has \"seconds\" {seconds}")
        rows.append((name, status, float(seconds)))
    rows.sort(key=lambda row: (-row[2], row[0]))
    return report["name"], report["verdict"], rows


def main(argv):
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        name, verdict, rows = read(argv[0])
    except ValueError as error:
        print(f"check_times: {error}", file=sys.stderr)
        return 1
    print(f"| check | status | s |  ({name}, verdict {verdict})")
    print("|---|---|---|")
    for check, status, seconds in rows:
        print(f"| {check} | {status} | {seconds:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
