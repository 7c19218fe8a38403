import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal

from bicmos import path, soa, spice
from char.corners import limits as read_limits

CELL = "bicmos_full"
CONFIG = os.path.join(spice.ROOT, "signoff", "bicmos.toml")
LOAD_PF = 1.0
# each worker runs its bench's ngspice processes one after another, so this is also the count
# of ngspice processes at a time
WORKERS = 2
TYPICAL = "typ_1p2V_3p3V_25C"
SLOW_HOT = "slow_1p08V_3p0V_125C"
SLOW_COLD = "slow_1p08V_3p0V_m40C"
FAST_COLD = "fast_1p32V_3p6V_m40C"
DELAY_CORNERS = (TYPICAL, SLOW_HOT, SLOW_COLD)
LABELS = {TYPICAL: "typ", SLOW_HOT: "slow 125C", SLOW_COLD: "slow -40C", FAST_COLD: "fast -40C"}
SHORT = {"rise_ns": "rise (ns)", "fall_ns": "fall (ns)", "ic_peak_ma": "IC peak (mA/emitter)",
         "vce_unheld_v": "VCE unheld (V)"}
SCALES = {"": Decimal(1), "meg": Decimal("1e6"), "k": Decimal("1e3"), "m": Decimal("1e-3"),
          "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15")}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf]?)$", re.I)
MICRO = Decimal("1e-6")


# netlist variants

def statements(text):
    """[[line, ...]] of a netlist: each statement with the '+' lines that continue it."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1].append(line)
        else:
            out.append([line])
    return out


def words_of(statement):
    return " ".join([statement[0], *(line[1:] for line in statement[1:])]).split()


def edited(text, cell, device, change):
    """The netlist with `device` of subcircuit `cell` rewritten by change(words), which returns the
    new words or None to drop the device; a cell or device that is not there raises."""
    out, inside, seen, found = [], False, False, False
    for statement in statements(text):
        words = words_of(statement)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == device.lower():
            if found:
                raise ValueError(f"{cell} holds {device} twice")
            found = True
            words = change(words)
            if words is not None:
                out.append(" ".join(words))
            continue
        out.extend(statement)
    if not seen:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if not found:
        raise ValueError(f"{cell} holds no device {device}")
    return "\n".join(out) + "\n"


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return Decimal(match.group(1)) * SCALES[match.group(2).lower()]


def parameters(words):
    return {word.split("=", 1)[0].lower(): index for index, word in enumerate(words) if "=" in word}


def resized(text, cell, device, width_um):
    """The netlist with the MOS `device` at a total width of width_um, its fingers as wide as
    before."""
    width = Decimal(str(width_um))
    if width <= 0:
        raise ValueError(f"{device}: a width of {width_um} um")

    def change(words):
        found = parameters(words)
        if not words[0].lower().startswith("m") or "w" not in found:
            raise ValueError(f"{device} is no MOS with a width: {' '.join(words)}")
        old = number(words[found["w"]].split("=", 1)[1]) / MICRO
        fingers = int(number(words[found["ng"]].split("=", 1)[1])) if "ng" in found else 1
        if old <= 0 or fingers < 1:
            raise ValueError(f"{device}: cannot read its width and fingers from {' '.join(words)}")
        count = max(1, int((width * fingers / old).to_integral_value()))
        words = list(words)
        words[found["w"]] = f"w={width.normalize():f}u"
        if "ng" in found:
            words[found["ng"]] = f"ng={count}"
        elif count > 1:
            words.append(f"ng={count}")
        return words

    return edited(text, cell, device, change)


def removed(text, cell, device):
    return edited(text, cell, device, lambda words: None)


def with_emitters(text, cell, device, count):
    """The netlist with the HBT `device` at Nx=count."""
    if int(count) != count or count < 1:
        raise ValueError(f"{device}: an emitter count of {count}")

    def change(words):
        plain = [word for word in words if "=" not in word]
        if len(plain) < 6 or plain[5].lower() != spice.HBT_MODEL:
            raise ValueError(f"{device} is no {spice.HBT_MODEL}: {' '.join(words)}")
        found = parameters(words)
        words = list(words)
        if "nx" in found:
            words[found["nx"]] = f"Nx={int(count)}"
        else:
            words.append(f"Nx={int(count)}")
        return words

    return edited(text, cell, device, change)


def setting(text, cell, device, key):
    """A device's parameter as written, in lower case; a missing one raises."""
    _, body = spice.subcircuit(text, cell)
    for line in body:
        words = line.split()
        if words[0].lower() == device.lower():
            found = parameters(words)
            if key not in found:
                raise ValueError(f"{device} has no {key}=")
            return words[found[key]].split("=", 1)[1].lower()
    raise ValueError(f"{cell} holds no device {device}")


# sweeps

@dataclass(frozen=True)
class Variant:
    device: str = ""
    kind: str = ""
    value: object = None

    def apply(self, text, cell):
        if not self.device:
            return text
        if self.kind == "removed":
            return removed(text, cell, self.device)
        if self.kind == "width":
            return resized(text, cell, self.device, self.value)
        if self.kind == "emitters":
            return with_emitters(text, cell, self.device, self.value)
        raise ValueError(f"no variant kind {self.kind!r}")

    def slug(self):
        if not self.device:
            return "committed"
        if self.kind == "removed":
            return f"{self.device.lower()}_removed"
        if self.kind == "emitters":
            return f"{self.device.lower()}_nx{self.value}"
        return f"{self.device.lower()}_{str(self.value).replace('.', 'p')}u"

    def label(self):
        if self.kind == "removed":
            return "removed"
        if self.kind == "emitters":
            return f"Nx={self.value}"
        return f"{self.value:g} um"


COMMITTED = Variant()


@dataclass(frozen=True)
class Sweep:
    title: str
    about: str
    device: str
    kind: str
    values: tuple
    columns: tuple
    soa_corner: str = ""
    path_corners: tuple = DELAY_CORNERS

    def committed_value(self, text, cell):
        if self.kind == "emitters":
            return int(setting(text, cell, self.device, "nx"))
        return float(number(setting(text, cell, self.device, "w")) / MICRO)

    def variants(self, text, cell):
        """[(Variant, committed)] in table order: removal first, then rising values; the
        committed size is the netlist itself."""
        committed = self.committed_value(text, cell)
        values = sorted(set(value for value in self.values if value is not None) | {committed})
        rows = [(Variant(self.device, "removed"), False)] if None in self.values else []
        for value in values:
            variant = Variant(self.device, self.kind, value)
            rows.append((variant, value == committed))
        return rows


SWEEPS = (
    Sweep("Lower HBT base discharge (MN2)",
          "MN2 (gate AN) holds B2 at VSS while Y rises and stays high, so Q1 stays off. Without it "
          "the base of Q1 is open while Y is high.",
          "MN2", "width", (None, 0.3, 0.65, 1.3, 1.95),
          (*((figure, corner) for figure in ("rise_ns", "fall_ns") for corner in DELAY_CORNERS),
           ("vce_unheld_v", FAST_COLD)), FAST_COLD),
    Sweep("Upper HBT base discharge (MN0)",
          "MN0 (gate AP) joins B1 to Y while Y falls and stays low, so Q0 stays off. Without it "
          "the base of Q0 is open while Y is low.",
          "MN0", "width", (None, 0.65, 1.3),
          (*((figure, corner) for figure in ("rise_ns", "fall_ns") for corner in DELAY_CORNERS),
           ("vce_unheld_v", FAST_COLD)), FAST_COLD),
    Sweep("Lower base drive (MP2)",
          "MP2 (gate AN) feeds B2 from Y, so its width sets how hard Q1 is turned on.",
          "MP2", "width", (3.68, 7.36, 11.04, 14.72),
          (*(("fall_ns", corner) for corner in DELAY_CORNERS), ("ic_peak_ma", FAST_COLD),
           ("vce_unheld_v", FAST_COLD)), FAST_COLD),
    Sweep("MOS pull-down (MN3)",
          "MN3 takes Y to VSS after Q1 stops conducting. The charge of the MOS gates kicks Y below 0 V, "
          "so a wider MN3 can cost margin on the unheld VCE.",
          "MN3", "width", (0.65, 1.3, 1.95),
          (*(("fall_ns", corner) for corner in DELAY_CORNERS), ("vce_unheld_v", FAST_COLD)), FAST_COLD),
    Sweep("Lower HBT emitters (Q1)",
          "Fewer emitters raise the collector current per emitter of Q1.",
          "Q1", "emitters", (4, 8, 10),
          (("ic_peak_ma", FAST_COLD), ("fall_ns", TYPICAL)), FAST_COLD, (TYPICAL,)),
    Sweep("MOS pull-up (MP1)",
          "MP1 takes Y to VDDB after Q0 runs out of base-emitter voltage.",
          "MP1", "width", (5.52, 7.36, 11.04, 14.72),
          (*(("rise_ns", corner) for corner in DELAY_CORNERS), ("vce_unheld_v", FAST_COLD)), FAST_COLD),
)


# bounds

def bounds(cell, files=(CONFIG, spice.LIMITS)):
    """{'path.rise_ns': (least, greatest), ...} of the cell's spec rows; where rows repeat a figure
    the tightest pair is kept."""
    found = {}
    for file in files:
        for spec in read_limits(file).get("spec", []):
            try:
                bench, figure = spec["figure"].split(".", 1)
                least = float(spec.get("min", float("-inf")))
                greatest = float(spec.get("max", float("inf")))
            except (KeyError, TypeError, ValueError, AttributeError):
                raise ValueError(f"{file}: cannot read spec {spec!r}") from None
            kind, _, name = bench.partition("_")
            if name != cell:
                continue
            key = f"{kind}.{figure}"
            old_least, old_greatest = found.get(key, (float("-inf"), float("inf")))
            found[key] = (max(old_least, least), min(old_greatest, greatest))
    if not found:
        raise ValueError(f"no spec row names {cell}")
    return found


def outside(figures, limits, kinds):
    """Names of the figures of benches `kinds` that are missing or beyond their bounds."""
    out = []
    for key, (least, greatest) in limits.items():
        if key.split(".", 1)[0] not in kinds:
            continue
        value = figures.get(key)
        if value is None or not least <= value <= greatest:
            out.append(key.split(".", 1)[1])
    return out


# measurement

@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    hbts: dict = field(default_factory=dict)
    error: str = ""


def measure(job, text, cell, out):
    """Result of one (variant, corner, bench); a bench that fails gives its error."""
    variant, corner_name, bench = job
    folder = os.path.abspath(os.path.join(out, variant.slug(), corner_name, bench))
    result = Result()
    try:
        corner = spice.corner(corner_name)
        os.makedirs(folder, exist_ok=True)
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        with open(header, "w") as stream:
            stream.write(corner.header())
        with open(netlist, "w") as stream:
            stream.write(spice.from_cdl(variant.apply(text, cell)))
        if bench == "path":
            found = path.measure(cell, corner, header, netlist, folder, LOAD_PF)
            result.figures = {f"path.{name}": value for name, value in found.items()}
        else:
            best, _, warnings = soa.measure(cell, corner, header, netlist, folder)
            result.figures = {f"soa.{name}": value for name, (value, _, _) in best.items()}
            result.figures["soa.soa_warnings"] = warnings
            result.hbts = {f"soa.{name}": hbt for name, (_, hbt, _) in best.items()}
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as error:
        result.error = str(error)
    return result


def jobs(sweeps, text, cell):
    """Every (variant, corner, bench) that the sweeps need, each once."""
    wanted = {}
    for sweep in sweeps:
        for variant, committed in sweep.variants(text, cell):
            variant = COMMITTED if committed else variant
            for corner in sweep.path_corners:
                wanted[(variant, corner, "path")] = None
            if sweep.soa_corner:
                wanted[(variant, sweep.soa_corner, "soa")] = None
    return list(wanted)


# report

def shown(value, figure):
    if figure.endswith(("_ns", "_ma")):
        return f"{value:.2f}"
    return f"{value:.3f}"


def cell_text(results, key, figure, bench):
    result = results[key]
    if result.error:
        return "failed"
    value = result.figures.get(f"{bench}.{figure}")
    if value is None:
        return "no edge" if figure.endswith("_ns") else "none"
    hbt = result.hbts.get(f"{bench}.{figure}", "")
    return shown(value, figure) + (f" ({hbt.removeprefix('X')})" if hbt else "")


def table(sweep, text, cell, results, limits):
    heads = ["variant"] + [f"{SHORT[figure]} {LABELS[corner]}" for figure, corner in sweep.columns]
    heads.append("outside bounds")
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for variant, committed in sweep.variants(text, cell):
        row = [variant.label() + (" (committed)" if committed else "")]
        variant = COMMITTED if committed else variant
        for figure, corner in sweep.columns:
            bench = "soa" if figure in soa.FIGURES else "path"
            row.append(cell_text(results, (variant, corner, bench), figure, bench))
        beyond = []
        corners = [(corner, "path") for corner in sweep.path_corners]
        corners += [(sweep.soa_corner, "soa")] if sweep.soa_corner else []
        for corner, bench in corners:
            result = results[(variant, corner, bench)]
            names = ["run failed"] if result.error else outside(result.figures, limits, (bench,))
            beyond += [f"{name} {LABELS[corner]}" for name in names]
        row.append(", ".join(beyond) or "none")
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines)


def git_head():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot read the commit: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def document(text, cell, results, limits, started, seconds, commit, count):
    stamp = started.strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"Generated by `make bicmos-size` (bicmos/size.py) on {stamp} at commit {commit}.", "",
             f"# {cell} sizing study", "",
             f"Each variant below changes one device of the committed `bicmos/{cell}.cdl` and leaves "
             "the others as they are. A resized MOS keeps the finger width of its committed line, so "
             "its finger count (ng) follows the width. Delays are those of the path bench "
             f"(`python -m bicmos.path`) at {LOAD_PF:g} pF, from the input's 50 % to the receiver "
             "output's 50 %. SOA figures are those of the SOA bench (`python -m bicmos.soa`), the "
             "greatest over both HBTs, with the HBT that gave them in parentheses.",
             "",
             f"The last column lists every figure of the benches run for that row that lies beyond "
             f"its bound in `signoff/bicmos.toml` or `signoff/bicmos.limits.toml`, or that is missing "
             f"(\"no edge\" is a receiver output that never crossed within the half period). The "
             f"{count} bench runs took {seconds:.0f} s with at most {WORKERS} ngspice processes at a time.",
             "",
             "| bound | least | greatest |", "|---|---|---|"]
    for key, (least, greatest) in sorted(limits.items()):
        lines.append(f"| {key} | {'' if least == float('-inf') else f'{least:g}'} | "
                     f"{'' if greatest == float('inf') else f'{greatest:g}'} |")
    for sweep in SWEEPS:
        lines += ["", f"## {sweep.title}", "", sweep.about, "", table(sweep, text, cell, results, limits)]
    failed = [(key, result.error) for key, result in results.items() if result.error]
    if failed:
        lines += ["", "## Failed runs", "", "| variant | corner | bench | error |", "|---|---|---|---|"]
        for (variant, corner, bench), error in failed:
            lines.append(f"| {variant.slug()} | {corner} | {bench} | {error.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bicmos.size")
    parser.add_argument("--out", default="build/bicmos/size.md")
    parser.add_argument("--runs", default="build/bicmos/size")
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    try:
        commit = git_head()
        with open(spice.cdl_path(CELL)) as stream:
            text = stream.read()
        limits = bounds(CELL)
        wanted = jobs(SWEEPS, text, CELL)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"bicmos.size: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = pool.map(lambda job: measure(job, text, CELL, args.runs), wanted)
        results = dict(zip(wanted, found))

    record = {f"{variant.slug()}/{corner}/{bench}": vars(result)
              for (variant, corner, bench), result in results.items()}
    os.makedirs(args.runs, exist_ok=True)
    with open(os.path.join(args.runs, "figures.json"), "w") as stream:
        json.dump(record, stream, indent=1)

    report = document(text, CELL, results, limits, started, time.monotonic() - clock, commit, len(wanted))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write(report)
    print(f"bicmos.size: wrote {args.out}")
    errors = [key for key, result in results.items() if result.error]
    if errors:
        print(f"bicmos.size: {len(errors)} bench runs failed, listed in {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
