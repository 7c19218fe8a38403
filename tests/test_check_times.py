""".ci/check_times.py, run as .ci/run runs it, on reports written in a tmp dir."""
import json
import re
import subprocess
import sys

import pytest

from lay import ROOT

SCRIPT = ROOT / ".ci" / "check_times.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def report(checks, **top):
    return {"name": "anvek", "verdict": "OPEN", "checks": checks, **top}


def write(tmp_path, body, name="report.json"):
    path = tmp_path / name
    path.write_text(body if isinstance(body, str) else json.dumps(body))
    return path


def table_rows(out):
    return [line.split("|")[1:4] for line in out.splitlines()[2:]]


def test_table(tmp_path):
    result = run(write(tmp_path, report({"drc": {"status": "pass", "seconds": 14.94}})))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| check | status | s |  (anvek, verdict OPEN)"
    assert lines[2] == "| drc | pass | 14.9 |"


@pytest.mark.parametrize("order", [("lvs", "drc"), ("drc", "lvs")])
def test_slowest_first(tmp_path, order):
    seconds = {"lvs": 0.9, "drc": 14.9}
    checks = {name: {"status": "pass", "seconds": seconds[name]} for name in order}
    result = run(write(tmp_path, report(checks)))
    assert result.returncode == 0, result.stderr
    assert [row[0].strip() for row in table_rows(result.stdout)] == ["drc", "lvs"]


@pytest.mark.parametrize("order", [("spec", "goals"), ("goals", "spec")])
def test_equal_times_by_name(tmp_path, order):
    checks = {name: {"status": "open", "seconds": 0} for name in order}
    result = run(write(tmp_path, report(checks)))
    assert result.returncode == 0, result.stderr
    assert [row[0].strip() for row in table_rows(result.stdout)] == ["goals", "spec"]


@pytest.mark.parametrize("body, message", [
    ("{\"name\": \"anvek\", ", r"not JSON"),
    ("", r"not JSON"),
    ([], r"not a report"),
    (report({}), r"no \"checks\" table"),
    ({"name": "anvek", "verdict": "OPEN"}, r"no \"checks\" table"),
    (report([{"status": "pass", "seconds": 1}]), r"no \"checks\" table"),
    ({"verdict": "OPEN", "checks": {"drc": {"status": "pass", "seconds": 1}}}, r"no \"name\" string"),
    ({"name": "anvek", "checks": {"drc": {"status": "pass", "seconds": 1}}}, r"no \"verdict\" string"),
    (report({"drc": "pass"}), r"check drc is not a table"),
    (report({"drc": {"seconds": 1.0}}), r"check drc has no \"status\""),
    (report({"drc": {"status": "", "seconds": 1.0}}), r"check drc has no \"status\""),
    (report({"drc": {"status": "pass"}}), r"check drc has no \"seconds\" number"),
    (report({"drc": {"status": "pass", "seconds": "14.9"}}), r"check drc has no \"seconds\" number"),
    (report({"drc": {"status": "pass", "seconds": None}}), r"check drc has no \"seconds\" number"),
    (report({"drc": {"status": "pass", "seconds": -0.1}}), r"check drc has \"seconds\" -0.1"),
    ("{\"name\": \"anvek\", \"verdict\": \"OPEN\", \"checks\": {\"drc\": {\"status\": \"pass\", \"seconds\": NaN}}}",
     r"check drc has \"seconds\" nan"),
])
def test_garbled_report_fails(tmp_path, body, message):
    # one good check first
    if isinstance(body, dict) and isinstance(body.get("checks"), dict) and body["checks"]:
        body = dict(body, checks={"lvs": {"status": "pass", "seconds": 0.9}, **body["checks"]})
    result = run(write(tmp_path, body))
    assert result.returncode != 0
    assert result.stderr.startswith("check_times: ") and re.search(message, result.stderr), result.stderr
    assert result.stdout == ""


def test_missing_report_fails(tmp_path):
    result = run(tmp_path / "none.json")
    assert result.returncode != 0 and "cannot read" in result.stderr and result.stdout == ""


def test_no_argument_fails():
    result = run()
    assert result.returncode != 0 and "usage" in result.stderr


def table_script(tmp_path, body):
    """A tiny project holding .ci/run's table function, its EXIT trap and a report: the script
    exits with the status given in FAIL, as a failed stage would."""
    text = (ROOT / ".ci" / "run").read_text()
    start, end = text.find("\ntable() {"), text.find("\ntrap table EXIT\n")
    assert 0 <= start < end, ".ci/run has no table function under an EXIT trap"
    (tmp_path / ".ci").mkdir()
    (tmp_path / ".ci" / "check_times.py").write_text(SCRIPT.read_text())
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    (tmp_path / ".venv" / "bin" / "python").symlink_to(sys.executable)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("miss:*  own test cases that fail\n")
    (tmp_path / "build" / "signoff" / "anvek").mkdir(parents=True)
    write(tmp_path / "build" / "signoff" / "anvek", body)
    script = tmp_path / "ci.sh"
    script.write_text("set -euo pipefail\ncores=1\ndeclare -a STAGES=(\"build|1\")\n"
                      + text[start:end] + "\ntrap table EXIT\n"
                      + "if [ \"$FAIL\" != 0 ]; then exit \"$FAIL\"; fi\n")
    return script


GOOD = report({"drc": {"status": "pass", "seconds": 14.9}})
NO_SECONDS = report({"drc": {"status": "pass"}})


@pytest.mark.parametrize("body, stage_status, status", [
    (GOOD, 0, 0),
    (GOOD, 4, 4),
    (NO_SECONDS, 0, 1),
    (NO_SECONDS, 4, 4),
    ("not json", 0, 1),
])
def test_ci_run_table_status(tmp_path, body, stage_status, status):
    # unreadable report fails the run
    result = run_table(table_script(tmp_path, body), stage_status)
    assert result.returncode == status, result.stdout + result.stderr
    assert "signoff/pending:" in result.stdout, "the table stopped before its end"
    assert ("| drc | pass | 14.9 |" in result.stdout) == (body is GOOD)


def run_table(script, stage_status):
    return subprocess.run(["bash", str(script)], cwd=script.parent, capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin", "FAIL": str(stage_status)})


@pytest.mark.parametrize("missing, line", [
    ("build/signoff/anvek/report.json", "signoff checks: not shown, no build/signoff/anvek/report.json"),
    (".venv/bin/python", "signoff checks: not shown, no .venv/bin/python"),
], ids=["report", "python"])
@pytest.mark.parametrize("stage_status", [0, 4])
def test_ci_run_table_says_what_is_missing(tmp_path, missing, line, stage_status):
    # one plain line, stage status kept
    script = table_script(tmp_path, GOOD)
    (tmp_path / missing).unlink()
    result = run_table(script, stage_status)
    assert result.returncode == stage_status, result.stdout + result.stderr
    assert line in result.stdout.splitlines(), result.stdout
    assert "| drc |" not in result.stdout and "signoff/pending:" in result.stdout
