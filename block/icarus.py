import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from block import designs  # noqa: E402

TESTBENCH = os.path.join(ROOT, "block", "tb_routed.v")
HEADER = "tb_design.vh"
MODELS = os.path.join(ROOT, "cells", "*", "*.v")
# every vector is simulated, so the inputs are bounded
MAX_INPUT_BITS = 16
# the SDF holds (min::max) with the typical empty; its INTERCONNECTs need -ginterconnect
COMPILE = ["-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-s", "tb_routed"]
TIMEOUT = 300

SUMMARY = re.compile(r"tb_routed: (\d+) of (\d+) vectors equal, (\d+) unequal, (\d+) unknown")
SETTLE = re.compile(r"tb_routed: latest output change (\d+\.\d+) ns after its input change, vector (-?\d+); "
                    r"each vector held (\d+\.\d+) ns")
VECTOR = re.compile(r"(unequal|unknown): vector (\d+) ")
TRACE = re.compile(r"trace: vector \d+ ")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")
# Icarus 13 parses a COND and drops it; with -sdf-warn it says so, once a COND
COND_DROPPED = re.compile(r"SDF WARNING: (.+):(\d+): COND not supported\.")
# what Icarus 13 prints for an IOPATH that matches no specify path, or names no instance
UNMATCHED = re.compile(r"SDF ERROR: (.+):(\d+): Unable to match ModPath (.+) -> (.+) in (\S+)")
NOT_FOUND = re.compile(r"SDF ERROR: (.+):(\d+): Unable to find (.+) in scope (\S+)")

SPECIFY_PATH = re.compile(r"^\s*(?:if\s*\((?P<condition>.*)\)\s*|(?P<ifnone>ifnone)\s*)?"
                          r"\(\s*(?P<source>\w+)\s*=>\s*(?P<sink>\w+)\s*\)\s*=")
MODULE = re.compile(r"^\s*module\s+(\w+)")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(")


class Failure(Exception):
    """A reason the check cannot pass."""


@dataclass
class IOPath:
    line: int
    condition: str | None
    source: str
    sink: str
    rise: float | None
    fall: float | None


@dataclass
class SDFCell:
    celltype: str
    instance: str
    paths: list


def compact(condition):
    return re.sub(r"\s+", "", condition)


def tokens(text):
    """(token, line) for each parenthesis and word of an SDF."""
    line = 1
    for match in re.finditer(r"\(|\)|\"[^\"]*\"|[^\s()]+|\n", text):
        token = match.group()
        if token == "\n":
            line += 1
        else:
            yield token, line


def tree(text):
    """The SDF as nested lists of (token, line); a parenthesis left open or unopened raises."""
    stack = [[]]
    for token, line in tokens(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise Failure(f"the SDF closes a parenthesis it did not open at line {line}")
            group = stack.pop()
            stack[-1].append(group)
        else:
            stack[-1].append((token, line))
    if len(stack) != 1:
        raise Failure("the SDF leaves a parenthesis open")
    return stack[0]


def keyword(group):
    return group[0][0] if group and isinstance(group[0], tuple) else None


def maximum(group):
    """The max of an SDF delay (min:typ:max) or (value); None when empty."""
    words = [item[0] for item in group if isinstance(item, tuple)]
    if len(words) != 1:
        return None
    value = words[0].split(":")[-1]
    try:
        return float(value) if value else None
    except ValueError:
        return None


def iopath(group, condition, line):
    words = [item for item in group if isinstance(item, tuple)]
    delays = [item for item in group if isinstance(item, list)]
    if len(words) != 3 or not delays:
        raise Failure(f"the SDF has an IOPATH it cannot read at line {group[0][1]}")
    rise = maximum(delays[0])
    fall = maximum(delays[1]) if len(delays) > 1 else rise
    return IOPath(line, condition, words[1][0], words[2][0], rise, fall)


def read_sdf(text):
    """Every CELL of an SDF with its IOPATHs, a COND's condition kept as written; the design's own
    CELL (an empty INSTANCE) is its INTERCONNECTs, left out."""
    roots = tree(text)
    if len(roots) != 1 or keyword(roots[0]) != "DELAYFILE":
        raise Failure("the SDF is not one DELAYFILE")
    cells = []
    for group in roots[0]:
        if not isinstance(group, list) or keyword(group) != "CELL":
            continue
        celltype = instance = None
        paths = []
        for part in group[1:]:
            if keyword(part) == "CELLTYPE":
                celltype = part[1][0].strip('"')
            elif keyword(part) == "INSTANCE":
                instance = " ".join(word for word, _ in part[1:])
            elif keyword(part) == "DELAY":
                for kind in part[1:]:
                    for entry in kind[1:] if isinstance(kind, list) else ():
                        if keyword(entry) == "IOPATH":
                            paths.append(iopath(entry, None, entry[0][1]))
                        elif keyword(entry) == "COND":
                            condition = " ".join(item[0] for item in entry[1:] if isinstance(item, tuple))
                            inner = [item for item in entry[1:] if isinstance(item, list)]
                            if len(inner) != 1 or keyword(inner[0]) != "IOPATH":
                                raise Failure(f"the SDF has a COND it cannot read at line {entry[0][1]}")
                            # the line of the COND, where Icarus reports it
                            paths.append(iopath(inner[0], condition, entry[0][1]))
        if instance != "":
            cells.append(SDFCell(celltype, instance, paths))
    return cells


def read_models(paths):
    """{cell: [(condition or None, source, sink)]}: the specify paths of each cell's Verilog model."""
    models = {}
    for path in paths:
        with open(path) as stream:
            module = None
            for text in stream:
                if match := MODULE.match(text):
                    module = match.group(1)
                    models.setdefault(module, [])
                elif module and (match := SPECIFY_PATH.match(text)):
                    condition = match.group("condition")
                    models[module].append((compact(condition) if condition else None,
                                           match.group("source"), match.group("sink")))
    return models


def read_instances(text):
    """{instance: cell} of a flat netlist."""
    instances = {}
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match and match.group(1) not in ("module", "input", "output", "wire", "inout", "assign"):
            instances[match.group(2).lstrip("\\")] = match.group(1)
    return instances


@dataclass
class Port:
    direction: str
    name: str
    msb: int
    lsb: int

    @property
    def width(self):
        return abs(self.msb - self.lsb) + 1


def read_ports(text, top):
    """The ports of module `top` in a flat netlist, in the order declared; none, or no input or
    output, raises."""
    match = re.search(rf"^\s*module\s+{re.escape(top)}\s*\((.*?)^\s*endmodule", text, re.M | re.S)
    if match is None:
        raise Failure(f"the netlist has no module {top}")
    ports = []
    for line in match.group(1).splitlines():
        if port := PORT.match(line):
            direction, msb, lsb, name = port.groups()
            ports.append(Port(direction, name, int(msb or 0), int(lsb or 0)))
    for direction in ("input", "output"):
        if not any(port.direction == direction for port in ports):
            raise Failure(f"module {top} of the netlist has no {direction}")
    return ports


def input_bits(ports):
    return sum(port.width for port in ports if port.direction == "input")


def header(ports, top, reference):
    """tb_design.vh for tb_routed.v: the inputs as one stimulus, the first input most significant,
    the outputs of the device and the reference as two buses, and the SHOW_ macros."""
    bits = {}
    for direction in ("input", "output"):
        position = sum(port.width for port in ports if port.direction == direction)
        for port in ports:
            if port.direction == direction:
                position -= port.width
                bits[port.name] = (position + port.width - 1, position)
    inputs = input_bits(ports)
    if inputs > MAX_INPUT_BITS:
        raise Failure(f"{top} has {inputs} input bits; every vector is simulated, so at most {MAX_INPUT_BITS}")
    outputs = sum(port.width for port in ports if port.direction == "output")

    def bus(port, name):
        high, low = bits[port.name]
        return f"{name}[{high}:{low}]" if port.width > 1 else f"{name}[{high}]"

    def connections(outputs_bus):
        return ", ".join(f".{port.name}({bus(port, 'stimulus' if port.direction == 'input' else outputs_bus)})"
                         for port in ports)

    def show(direction, name, form):
        chosen = [port for port in ports if port.direction == direction]
        text = " ".join(f"{port.name}={form}" for port in chosen)
        return f'"{text}", ' + ", ".join(bus(port, name) for port in chosen)

    return "\n".join([
        f"  localparam integer VECTORS = {2 ** inputs};",
        f"  reg [{inputs - 1}:0] stimulus;",
        f"  wire [{outputs - 1}:0] device_outputs, reference_outputs;",
        f"  {top} device ({connections('device_outputs')});",
        f"  {reference} reference ({connections('reference_outputs')});",
        f"`define SHOW_INPUTS {show('input', 'stimulus', '%0d')}",
        f"`define SHOW_DEVICE {show('output', 'device_outputs', '%b')}",
        f"`define SHOW_REFERENCE {show('output', 'reference_outputs', '%b')}",
        ""])


def coverage(cells, models, instances):
    """Reasons the SDF leaves a specify path of the netlist unannotated or slower in the model than
    Icarus runs it. Icarus 13 drops every COND (judge fails on each), and an IOPATH without one reaches
    every specify path of its two pins, the `if` ones too: each COND must name an `if` path of its
    cell, and the same pins must carry an IOPATH without COND, no faster."""
    reasons = []
    annotated = {}
    for cell in cells:
        if cell.instance is None or cell.celltype is None:
            reasons.append("the SDF has a CELL without CELLTYPE or INSTANCE")
            continue
        if cell.instance in annotated:
            reasons.append(f"the SDF annotates {cell.instance} twice")
        annotated[cell.instance] = cell
    for instance, celltype in sorted(instances.items()):
        paths = models.get(celltype)
        if paths is None:
            reasons.append(f"{instance} is a {celltype}, which has no Verilog model")
            continue
        if not paths:
            continue
        cell = annotated.get(instance)
        if cell is None:
            reasons.append(f"the SDF has no CELL for {instance} ({celltype})")
            continue
        plain = {(path.source, path.sink): path for path in cell.paths if path.condition is None}
        for source, sink in sorted({(source, sink) for _, source, sink in paths}):
            if (source, sink) not in plain:
                reasons.append(f"the SDF has no IOPATH {source} {sink} without COND for {instance}")
        for path in cell.paths:
            if path.condition is None:
                continue
            where = f"line {path.line}: COND {path.condition} IOPATH {path.source} {path.sink} of {instance}"
            if (compact(path.condition), path.source, path.sink) not in paths:
                reasons.append(f"{where} matches no `if` path of {celltype}")
            default = plain.get((path.source, path.sink))
            if default is None:
                continue
            for edge in ("rise", "fall"):
                own, theirs = getattr(path, edge), getattr(default, edge)
                if own is None or theirs is None:
                    reasons.append(f"{where}: its {edge} or that of the IOPATH without COND is empty")
                elif theirs < own:
                    reasons.append(f"{where}: the {edge} delay {own} ns that Icarus drops is slower than the "
                                   f"{theirs} ns it applies")
    for instance in sorted(set(annotated) - set(instances)):
        reasons.append(f"the SDF annotates {instance}, which the netlist lacks")
    return reasons


def judge(output, vectors, dropped_lines=frozenset()):
    """Reasons the simulator's output fails: none only when it reads every one of `vectors` equal
    and every IOPATH is applied. dropped_lines are the SDF's COND lines: one that Icarus reports
    dropped is not applied, one that it does not report cannot be shown applied, and a drop at any
    other line is unexpected; each fails."""
    reasons = []
    if "sorry" in output.lower():
        reasons.append("Icarus says sorry: a construct is not simulated")
    if "SDF ERROR" in output:
        reasons.append("Icarus reports an SDF ERROR: an IOPATH, INTERCONNECT or instance it did not apply")
    summaries, settles, dropped, vectors_printed, other = [], [], [], {"unequal": [], "unknown": []}, []
    for line in output.splitlines():
        line = line.rstrip()
        if not line or TRACE.match(line) or FINISH.fullmatch(line):
            continue
        if match := SUMMARY.fullmatch(line):
            summaries.append(tuple(int(group) for group in match.groups()))
        elif match := SETTLE.fullmatch(line):
            settles.append((float(match.group(1)), float(match.group(3))))
        elif match := COND_DROPPED.fullmatch(line):
            dropped.append(int(match.group(2)))
        elif match := UNMATCHED.fullmatch(line):
            reasons.append(f"Icarus did not apply the IOPATH {match.group(3)} {match.group(4)} at SDF line "
                           f"{match.group(2)}: no specify path of {match.group(5)} matches it")
        elif match := NOT_FOUND.fullmatch(line):
            reasons.append(f"Icarus did not apply the CELL at SDF line {match.group(2)}: no instance "
                           f"{match.group(3)} in {match.group(4)}")
        elif match := VECTOR.match(line):
            vectors_printed[match.group(1)].append(line)
        else:
            other.append(line)
    for line in other:
        reasons.append(f"unexpected output: {line}")
    for line in sorted(set(dropped) & set(dropped_lines)):
        reasons.append(f"Icarus did not apply the COND IOPATH at SDF line {line}: it applies no COND, "
                       f"and the IOPATH of the same pins without COND runs in its place")
    unreported = sorted(set(dropped_lines) - set(dropped))
    if unreported:
        reasons.append(f"Icarus did not report the COND of SDF lines {unreported} dropped: "
                       f"this Icarus may apply a COND differently")
    unknown = sorted(set(dropped) - set(dropped_lines))
    if unknown or len(dropped) != len(set(dropped)):
        reasons.append(f"Icarus reports a COND dropped at SDF lines {sorted(dropped)}, not those expected")
    for line in vectors_printed["unknown"]:
        reasons.append(f"an output reads X or Z: {line}")
    for line in vectors_printed["unequal"]:
        reasons.append(f"the routed block differs from the RTL: {line}")
    if len(summaries) != 1:
        reasons.append(f"the testbench's summary line appears {len(summaries)} times, not once")
    else:
        equal, total, unequal, unknown_count = summaries[0]
        if total != vectors:
            reasons.append(f"the testbench ran {total} vectors, not the design's {vectors}")
        if equal + unequal + unknown_count != total:
            reasons.append(f"the summary counts {equal + unequal + unknown_count} vectors, not {total}")
        if unequal != len(vectors_printed["unequal"]) or unknown_count != len(vectors_printed["unknown"]):
            reasons.append(f"the summary's {unequal} unequal and {unknown_count} unknown do not match the "
                           f"{len(vectors_printed['unequal'])} and {len(vectors_printed['unknown'])} vectors printed")
        if equal != vectors:
            reasons.append(f"{equal} of {vectors} vectors equal")
    if len(settles) != 1:
        reasons.append(f"the testbench's settling line appears {len(settles)} times, not once")
    elif not settles[0][0] < settles[0][1]:
        reasons.append(f"an output changes {settles[0][0]} ns after its input, not within the "
                       f"{settles[0][1]} ns each vector is held")
    return reasons


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise Failure(f"no {name} on PATH")
    return path


def run(name, arguments):
    """The output, stdout then stderr, of `name` on PATH with `arguments`; one that does not start,
    runs past TIMEOUT or exits non-zero raises."""
    try:
        ran = subprocess.run([tool(name), *arguments], capture_output=True, text=True, timeout=TIMEOUT,
                             cwd=ROOT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"{name} does not run: {error}")
    output = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise Failure(f"{name} exits {ran.returncode}:\n{output.strip()}")
    return output


def simulate(netlist, rtl, sdf, design_header, trace=None):
    """The simulator's output, the compiler's then the run's; a compiler or simulator that fails raises."""
    models = sorted(glob.glob(MODELS))
    if not models:
        raise Failure(f"no cell models match {MODELS}")
    with tempfile.TemporaryDirectory(prefix="icarus") as work:
        with open(os.path.join(work, HEADER), "w") as stream:
            stream.write(design_header)
        image = os.path.join(work, "tb_routed.vvp")
        messages = run("iverilog", [*COMPILE, "-I", work, "-o", image, *models, netlist, *rtl, TESTBENCH])
        if "sorry" in messages.lower():
            raise Failure(f"iverilog says sorry:\n{messages.strip()}")
        arguments = ["-n", image, "-sdf-warn", f"+sdf={sdf}"]
        if trace is not None:
            arguments.append(f"+trace={trace}")
        return messages + run("vvp", arguments)


def check(design, netlist=None, rtl=None, sdf=None, trace=None):
    """(simulator output, reasons) for a design of block/: the reasons empty only on a pass. The
    netlist, RTL and SDF are the build's unless given; missing inputs raise."""
    netlist = netlist or os.path.join(ROOT, design.build, "6_final.v")
    sdf = sdf or os.path.join(ROOT, design.build, "6_final.sdf")
    if rtl is None:
        rtl = [os.path.join(ROOT, source) for source in design.rtl()]
    elif isinstance(rtl, str):
        rtl = [rtl]
    for name, path in (("netlist", netlist), ("SDF", sdf), *(("RTL", path) for path in rtl)):
        if not os.path.isfile(path):
            raise Failure(f"no {name} at {path}")
    if not rtl:
        raise Failure(f"{design.folder} has no RTL beside its top {design.top}")
    with open(sdf) as stream:
        cells = read_sdf(stream.read())
    with open(netlist) as stream:
        text = stream.read()
    ports = read_ports(text, design.top)
    design_header = header(ports, design.top, design.reference)
    vectors = 2 ** input_bits(ports)
    reasons = coverage(cells, read_models(sorted(glob.glob(MODELS))), read_instances(text))
    dropped = {path.line for cell in cells for path in cell.paths if path.condition is not None}
    output = simulate(netlist, rtl, sdf, design_header, trace)
    return output, reasons + judge(output, vectors, dropped)


def main(argv):
    parser = argparse.ArgumentParser(prog="python block/icarus.py",
                                     usage="python block/icarus.py [--design NAME] [--netlist V] [--rtl SV] "
                                           "[--sdf SDF] [--trace VECTOR]")
    parser.add_argument("--design", default=designs.DEFAULT)
    parser.add_argument("--netlist")
    parser.add_argument("--rtl", action="append")
    parser.add_argument("--sdf")
    parser.add_argument("--trace", type=int)
    arguments = parser.parse_args(argv)
    try:
        design = designs.read(arguments.design)
        output, reasons = check(design, arguments.netlist, arguments.rtl, arguments.sdf, arguments.trace)
    except OSError as error:
        print(f"icarus: cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (Failure, ValueError) as error:
        print(f"icarus: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if TRACE.match(line) or SUMMARY.fullmatch(line) or SETTLE.fullmatch(line):
            print(line)
    if reasons:
        for reason in reasons:
            print(f"icarus: {reason}", file=sys.stderr)
        return 1
    print(f"icarus: the routed {design.name} equals its RTL on every vector, every IOPATH applied")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
