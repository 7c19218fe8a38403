import argparse
import datetime
import glob
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import corners as cornerlist  # noqa: E402

PLATFORM = "anvek"
LIBERTY = os.path.join("build", "lib", "anvek_{}.lib")
METRICS = {"finish__design__instance__area": "cell area (um2)",
           "finish__design__core__area": "core area (um2)",
           "finish__design__die__area": "die area (um2)",
           "finish__design__instance__utilization": "utilisation of the core",
           "finish__design__instance__count": "instances, fill cells left out"}
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)
ENDS = re.compile(r"^Startpoint: (\S+).*?^Endpoint: (\S+)", re.M | re.S)
FIGURE = re.compile(r"^\s*(\S+)\s+(data arrival time|data required time|slack \((?:MET|VIOLATED)\))\s*$", re.M)
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


@dataclass(frozen=True)
class Design:
    name: str
    top: str
    build: str

    @property
    def logs(self):
        return os.path.join(self.build, "work", "logs", PLATFORM, self.name, "base")


COMPARATOR = Design("comparator", "comparator_top", os.path.join("build", "block"))
DESIGNS = {design.name: design for design in (COMPARATOR,)}


class Path(NamedTuple):
    start: str
    end: str
    arrival: float
    required: float
    slack: float


def metrics(path):
    """The flow's final figures that the report tables; one missing raises."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except FileNotFoundError:
        raise ValueError(f"no flow metrics {path} (make block)") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    missing = [key for key in METRICS if not isinstance(data.get(key), (int, float))]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    counts = {key.split(":", 1)[1]: value for key, value in data.items()
              if key.startswith("finish__design__instance__count__class:")}
    return {key: data[key] for key in METRICS}, counts


def elapsed(text):
    """Seconds of one flow log's closing 'Elapsed time' line; none or more than one raises."""
    found = ELAPSED.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} 'Elapsed time' lines, not one")
    hours, minutes, seconds = found[0]
    return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)


def flow_seconds(logs):
    paths = sorted(glob.glob(os.path.join(logs, "[1-6]_*.log")))
    if not paths:
        raise ValueError(f"no flow logs in {logs}")
    total = 0.0
    for path in paths:
        with open(path) as stream:
            text = stream.read()
        if "Elapsed time:" not in text:
            continue
        try:
            total += elapsed(text)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return total


def worst_path(text):
    """The one path of OpenSTA's report_checks, times in ns; a second path, a missing line or a
    garbled number raises."""
    ends = ENDS.findall(text)
    if len(ends) != 1:
        raise ValueError(f"OpenSTA reported {len(ends)} paths, not one")
    found = {}
    for number, label in FIGURE.findall(text):
        if not NUMBER.fullmatch(number):
            raise ValueError(f"OpenSTA's '{label}' line holds {number!r}, not a number")
        found.setdefault(label.split(" (")[0], []).append(float(number))
    slacks = found.get("slack", [])
    if len(slacks) != 1:
        raise ValueError(f"OpenSTA reported {len(slacks)} slack lines, not one")
    for label in ("data arrival time", "data required time"):
        if label not in found:
            raise ValueError(f"OpenSTA reported no '{label}' line")

    # the first arrival is the path's own; the summary repeats it negated
    return Path(*ends[0], found["data arrival time"][0], found["data required time"][0], slacks[0])


def timing(corner, design):
    liberty = LIBERTY.format(corner)
    if not os.path.isfile(os.path.join(ROOT, liberty)):
        raise ValueError(f"no Liberty {liberty} for corner {corner} (make lib)")
    env = dict(os.environ, LIB=liberty, BLOCK=design.build, TOP=design.top)
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join("block", "timing.tcl")],
                         capture_output=True, text=True, env=env, cwd=ROOT)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        raise ValueError(f"OpenSTA at {corner} failed: {(run.stdout + run.stderr).strip()[-300:]}")
    try:
        return worst_path(run.stdout)
    except ValueError as error:
        raise ValueError(f"{corner}: {error}") from None


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "block", "cells", "lib", "anvek"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with block, cells, lib or anvek changed since" if dirty else "")


def report(design, figures, counts, paths, seconds, when, run):
    build = design.build.replace(os.sep, "/")
    lines = [f"# The routed {design.name}", "",
             f"Generated by `block/report.py` (`make block-report`); do not edit. From the `make block` "
             f"run finished {when:%Y-%m-%d %H:%M %Z} at {run}: OpenROAD-flow-scripts on the project's "
             f"platform (`block/platform/`), then OpenSTA (`block/timing.tcl`) on `{build}/6_final.v` "
             f"with its parasitics `6_final.spef` and the flow's constraints `6_final.sdc`.", "",
             "| figure | value |", "|---|---:|"]
    for key, name in METRICS.items():
        value = figures[key]
        lines.append(f"| {name} | {value:.3f} |" if isinstance(value, float) and value < 10 else
                     f"| {name} | {value:g} |")
    lines += [f"| flow time, the stages' own (s) | {seconds:.1f} |", "",
              "Instances by kind (the flow's classes):", "", "| kind | count |", "|---|---:|"]
    lines += [f"| {kind.replace('_', ' ')} | {count:g} |" for kind, count in sorted(counts.items())]
    limits = os.path.relpath(cornerlist.LIMITS, ROOT).replace(os.sep, "/")
    lines += ["", f"Worst path at each locked corner (`{limits}`), with its slack against the constraints' clock:", "",
              "| corner | from | to | arrival (ns) | required (ns) | slack (ns) |", "|---|---|---|---:|---:|---:|"]
    lines += [f"| {corner} | {path.start} | {path.end} | {path.arrival:.3f} | {path.required:.3f} | {path.slack:.3f} |"
              for corner, path in paths.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/report.py")
    parser.add_argument("--design", choices=DESIGNS, default=COMPARATOR.name)
    parser.add_argument("--out", default=os.path.join("reports", "block.md"))
    args = parser.parse_args(argv)
    design = DESIGNS[args.design]
    try:
        figures, counts = metrics(os.path.join(ROOT, design.logs, "6_report.json"))
        seconds = flow_seconds(os.path.join(ROOT, design.logs))
        paths = {corner.name: timing(corner.name, design) for corner in cornerlist.corners()}
        finished = os.path.getmtime(os.path.join(ROOT, design.build, "6_final.odb"))
    except (OSError, ValueError) as error:
        print(f"block/report.py: {error}", file=sys.stderr)
        return 1
    when = datetime.datetime.fromtimestamp(finished).astimezone()
    text = report(design, figures, counts, paths, seconds, when, commit())
    with open(os.path.join(ROOT, args.out), "w") as stream:
        stream.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
