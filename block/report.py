import argparse
import datetime
import glob
import json
import os
import re
import subprocess
import sys
from typing import NamedTuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from block import designs  # noqa: E402
from char import corners as cornerlist  # noqa: E402

# the committed Liberty, from which the platform is built
LIBERTY = os.path.join("lib", "anvek_{}.lib")
METRICS = {"finish__design__instance__area": "cell area (um2)",
           "finish__design__core__area": "core area (um2)",
           "finish__design__die__area": "die area (um2)",
           "finish__design__instance__utilization": "utilisation of the core",
           "finish__design__instance__count": "instances, fill cells left out"}
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.", re.M)
ENDS = re.compile(r"^Startpoint: (\S+).*?^Endpoint: (\S+)", re.M | re.S)
FIGURE = re.compile(r"^\s*(\S+)\s+(data arrival time|data required time|slack \((?:MET|VIOLATED)\))\s*$", re.M)
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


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
        raise ValueError(f"no Liberty {liberty} for corner {corner}")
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


def routed(design):
    """The figures of one routed design: flow metrics, instance counts, the worst path at each
    locked corner, the flow's seconds and the time it finished."""
    figures, counts = metrics(os.path.join(ROOT, design.logs, "6_report.json"))
    seconds = flow_seconds(os.path.join(ROOT, design.logs))
    paths = {corner.name: timing(corner.name, design) for corner in cornerlist.corners()}
    finished = os.path.getmtime(os.path.join(ROOT, design.build, "6_final.odb"))
    when = datetime.datetime.fromtimestamp(finished).astimezone()
    return {"figures": figures, "counts": counts, "paths": paths, "seconds": seconds, "when": when}


def number(value):
    return f"{value:.3f}" if isinstance(value, float) and value < 10 else f"{value:g}"


def report(results, run):
    """reports/block.md from {design: routed(design)}, the designs side by side."""
    chosen = list(results)
    names = [design.name for design in chosen]
    columns = " | ".join(names)
    rule = "|---|" + "---:|" * len(chosen)
    lines = ["# The routed blocks", "",
             f"Generated by `block/report.py` (`make block-report`); do not edit. From the `make block` "
             f"runs at {run}: OpenROAD-flow-scripts on the project's platform (`block/platform/`), then "
             f"OpenSTA (`block/timing.tcl`) on each design's `build/block/NAME/6_final.v` with its parasitics "
             f"`6_final.spef` and the flow's constraints `6_final.sdc`.", "",
             f"| figure | {columns} |", rule,
             "| top | " + " | ".join(f"`{design.top}`" for design in chosen) + " |",
             "| routed | " + " | ".join(f"{results[design]['when']:%Y-%m-%d %H:%M %Z}" for design in chosen) + " |"]
    for key, name in METRICS.items():
        lines.append(f"| {name} | " + " | ".join(number(results[design]["figures"][key]) for design in chosen) + " |")
    lines += ["| flow time, the stages' own (s) | "
              + " | ".join(f"{results[design]['seconds']:.1f}" for design in chosen) + " |", "",
              "Instances by kind (the flow's classes):", "", f"| kind | {columns} |", rule]
    kinds = sorted({kind for design in chosen for kind in results[design]["counts"]})
    for kind in kinds:
        lines.append(f"| {kind.replace('_', ' ')} | "
                     + " | ".join(f"{results[design]['counts'].get(kind, 0):g}" for design in chosen) + " |")
    limits = os.path.relpath(cornerlist.LIMITS, ROOT).replace(os.sep, "/")
    lines += ["", f"Worst path of each design at each locked corner (`{limits}`), with its slack against the "
                  f"design's own clock:", "",
              "| corner | design | from | to | arrival (ns) | required (ns) | slack (ns) |",
              "|---|---|---|---|---:|---:|---:|"]
    for corner in (corner.name for corner in cornerlist.corners()):
        for design in chosen:
            path = results[design]["paths"][corner]
            lines.append(f"| {corner} | {design.name} | {path.start} | {path.end} | {path.arrival:.3f} | "
                         f"{path.required:.3f} | {path.slack:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python block/report.py")
    parser.add_argument("--design", action="append", help="a folder of block/; every design when none is given")
    parser.add_argument("--out", default=os.path.join("reports", "block.md"))
    args = parser.parse_args(argv)
    try:
        chosen = [designs.read(name) for name in (args.design or designs.names())]
        if not chosen:
            raise ValueError("no design under block/")
        results = {design: routed(design) for design in chosen}
    except (OSError, ValueError) as error:
        print(f"block/report.py: {error}", file=sys.stderr)
        return 1
    text = report(results, commit())
    with open(os.path.join(ROOT, args.out), "w") as stream:
        stream.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
