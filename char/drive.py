"""Drive table: arc delays of each cell into a fan-out of an_inv_x1, and their ratios to its own."""
import argparse
import datetime
import hashlib
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass

from char import ngspice

INVERTER = "an_inv_x1"
SUPPLY = "VDD"
GROUND = "VSS"
VDD_V = 3.3
TEMP_C = 25
CORNER = "mos_tt"
MODEL_LIBRARY = "cornerMOShv.lib"
FANOUT = 4
THRESHOLD = 0.5
SLEW_S = 0.25e-9
START_S = 0.1e-9
STOP_S = 5e-9
STEP_S = 1e-12
MAX_STEP_S = 2e-12
TRIGGER_TOLERANCE_S = 1e-12
PICO = 1e12
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: object


CELLS = {c.name: c for c in (
    Cell("an_inv_x1", ("A",), "Y", lambda a: not a),
    Cell("an_nand2_x1", ("A", "B"), "Y", lambda a, b: not (a and b)),
    Cell("an_aoi21_x1", ("A1", "A2", "B1"), "Y", lambda a1, a2, b1: not ((a1 and a2) or b1)),
    Cell("an_buf_x4", ("A",), "X", lambda a: a),
)}


@dataclass(frozen=True)
class Transition:
    pin: str
    side: tuple
    input_edge: str
    output_edge: str

    def state(self):
        return " ".join(f"{p}={v}" for p, v in self.side) or "none"


def value(cell, levels):
    return bool(cell.function(*(levels[p] for p in cell.inputs)))


def side_states(cell, pin):
    """Side levels, as ((pin, level), ...), under which `pin` toggles the output."""
    others = [p for p in cell.inputs if p != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = tuple(zip(others, levels))
        if value(cell, {**dict(side), pin: 0}) != value(cell, {**dict(side), pin: 1}):
            states.append(side)
    if not states:
        raise ValueError(f"{cell.name}: {pin} never switches {cell.output}")
    return states


def transitions(cell):
    out = []
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            high = value(cell, {**dict(side), pin: 1})
            for edge in EDGES:
                rising_output = high if edge == "rise" else not high
                out.append(Transition(pin, side, edge, "rise" if rising_output else "fall"))
    return out


def subcircuit_ports(path, name):
    """Ports of .subckt `name` in the netlist at `path`, in their order."""
    with open(path) as f:
        lines = f.read().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise ValueError(f"{path}: no .subckt {name}")


def connection(ports, nodes, name, path):
    wanted = {p.upper() for p in nodes}
    found = {p.upper() for p in ports}
    if wanted != found or len(ports) != len(found):
        raise ValueError(f"{path}: .subckt {name} has ports {' '.join(ports)}, "
                         f"the description {' '.join(sorted(wanted))}")
    upper = {p.upper(): n for p, n in nodes.items()}
    return " ".join(upper[p.upper()] for p in ports)


def node(pin):
    return pin.lower()


def parameter(pin, end):
    return f"{pin.lower()}_{end}"


def level(logic):
    return f"{VDD_V * logic:g}"


def deck(cell, netlist, inverter_netlist, runs):
    """The ngspice deck of `cell` running `runs` in turn, measurement i+1 named delay{i+1}."""
    cell_ports = subcircuit_ports(netlist, cell.name)
    load_ports = subcircuit_ports(inverter_netlist, INVERTER)
    nodes = {p: node(p) for p in cell.inputs}
    nodes.update({cell.output: node(cell.output), SUPPLY: "vdd", GROUND: "0"})
    lines = [f"* drive of {cell.name} into {FANOUT} {INVERTER}, {CORNER}, {TEMP_C} C",
             f".lib {MODEL_LIBRARY} {CORNER}",
             f".include {os.path.abspath(netlist)}"]
    if os.path.abspath(inverter_netlist) != os.path.abspath(netlist):
        lines.append(f".include {os.path.abspath(inverter_netlist)}")
    lines += [f".temp {TEMP_C}",
              ".param " + " ".join(f"{parameter(p, e)}=0"
                                   for p in cell.inputs for e in ("from", "to")),
              f"Vsupply vdd 0 {VDD_V:g}"]
    for p in cell.inputs:
        lines.append(f"V{p.lower()} {node(p)} 0 PWL(0 {{{parameter(p, 'from')}}} {START_S:g} "
                     f"{{{parameter(p, 'from')}}} {START_S + SLEW_S:g} {{{parameter(p, 'to')}}})")
    lines.append(f"Xcell {connection(cell_ports, nodes, cell.name, netlist)} {cell.name}")
    for k in range(1, FANOUT + 1):
        load = {CELLS[INVERTER].inputs[0]: node(cell.output), CELLS[INVERTER].output: f"load{k}",
                SUPPLY: "vdd", GROUND: "0"}
        wiring = connection(load_ports, load, INVERTER, inverter_netlist)
        lines.append(f"Xload{k} {wiring} {INVERTER}")
    lines.append(".control")
    threshold = VDD_V * THRESHOLD
    for i, t in enumerate(runs, 1):
        levels = dict(t.side)
        for p in cell.inputs:
            if p == t.pin:
                start, end = (0, 1) if t.input_edge == "rise" else (1, 0)
            else:
                start = end = levels[p]
            lines += [f"alterparam {parameter(p, 'from')}={level(start)}",
                      f"alterparam {parameter(p, 'to')}={level(end)}"]
        lines += ["reset",
                  f"tran {STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
                  f"meas tran delay{i} trig v({node(t.pin)}) val={threshold:g} {t.input_edge}=1 "
                  f"targ v({node(cell.output)}) val={threshold:g} {t.output_edge}=1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Measurement:
    delay: float
    target: float
    trigger: float


def number(text, line):
    try:
        x = float(text)
    except ValueError:
        raise ValueError(f"cannot read a number in ngspice line {line!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"ngspice line {line!r} holds {text}")
    return x


MEASURED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)\s*$")


def parse(out, names):
    """{name: Measurement} for each measurement named; a missing, failed or garbled one raises."""
    found = {}
    lines = out.splitlines()
    for name in names:
        word = re.compile(rf"\b{re.escape(name)}\b", re.I)
        own = [line for line in lines if word.search(line)]
        bad = [line for line in own if re.search(r"fail|error", line, re.I)]
        if bad:
            raise ValueError(f"measurement {name} failed: {bad[0].strip()!r}")
        heads = [line for line in own if line.split()[0].lower() == name.lower()
                 or line.split("=")[0].strip().lower() == name.lower()]
        if not heads:
            raise ValueError(f"no line of measurement {name} in ngspice's output")
        if len(heads) > 1:
            raise ValueError(f"measurement {name} printed {len(heads)} times")
        m = MEASURED.match(heads[0])
        if not m or m.group(1).lower() != name.lower():
            raise ValueError(f"cannot read ngspice line {heads[0]!r}")
        found[name] = Measurement(*(number(m.group(k), heads[0]) for k in (2, 3, 4)))
    return found


def trigger_time(edge_fraction=THRESHOLD):
    return START_S + SLEW_S * edge_fraction


def delays(runs, measurements):
    """[(Transition, delay)] from the parsed measurements; a trigger off the input ramp raises."""
    out = []
    for i, t in enumerate(runs, 1):
        m = measurements[f"delay{i}"]
        if abs(m.trigger - trigger_time()) > TRIGGER_TOLERANCE_S:
            raise ValueError(f"delay{i} ({t.pin} {t.input_edge}) triggered at {m.trigger:g} s, "
                             f"not at the input's crossing {trigger_time():g} s")
        out.append((t, m.delay))
    return out


def simulate(cell, netlist, inverter_netlist, folder):
    runs = transitions(cell)
    out = ngspice.run(deck(cell, netlist, inverter_netlist, runs), folder, f"{cell.name}.sp")
    with open(os.path.join(folder, "run.out"), "w") as f:
        f.write(out)
    return delays(runs, parse(out, [f"delay{i}" for i in range(1, len(runs) + 1)]))


def slowest(results):
    """{(pin, output edge): (Transition, delay)}, the greatest delay of each."""
    best = {}
    for t, d in results:
        key = (t.pin, t.output_edge)
        if key not in best or d > best[key][1]:
            best[key] = (t, d)
    return best


def rows(cell, results, reference):
    """Table rows of `cell`: one an input pin, its slowest rise and fall and their ratios."""
    best = slowest(results)
    out = []
    for pin in cell.inputs:
        row = {"cell": cell.name, "arc": f"{pin} -> {cell.output}"}
        for edge in EDGES:
            if (pin, edge) not in best:
                raise ValueError(f"{cell.name}: no {edge} of {cell.output} from {pin}")
            t, d = best[(pin, edge)]
            row[edge] = d
            row[edge + " state"] = t.state()
            row[edge + " ratio"] = d / reference[edge]
        out.append(row)
    return out


def reference_delays(results):
    best = slowest(results)
    pin = CELLS[INVERTER].inputs[0]
    return {edge: best[(pin, edge)][1] for edge in EDGES}


def source(path):
    with open(path, "rb") as f:
        data = f.read()
    first = data.decode(errors="replace").splitlines()[0].lstrip("* ").strip() if data else ""
    written = datetime.datetime.fromtimestamp(os.path.getmtime(path)).astimezone()
    return (f"`{path}` ({first}; written {written:%Y-%m-%d %H:%M %Z}; "
            f"sha256 {hashlib.sha256(data).hexdigest()[:12]})")


def picoseconds(x):
    return f"{x * PICO:.1f}"


def table(all_rows, runs, netlists, when):
    """The markdown drive table."""
    lines = ["# Drive table", "",
             f"Run {when:%Y-%m-%d %H:%M %Z} by `python -m char.drive`: ngspice, "
             f"`.lib {MODEL_LIBRARY} {CORNER}`, {TEMP_C} C, VDD {VDD_V:g} V. "
             f"Input: a straight ramp of {SLEW_S * 1e9:g} ns 0-100 % from {START_S * 1e9:g} ns; "
             f"side inputs held at non-controlling levels, each legal side state run and the "
             f"slowest kept. Load: {FANOUT} extracted {INVERTER} on the output, their outputs "
             f"open. Delay: input at {THRESHOLD:.0%} of VDD to output at {THRESHOLD:.0%} of VDD. "
             f"Ratio: to {INVERTER}'s delay of the same output edge in the same bench.",
             "", "Netlists:", ""]
    lines += [f"- {name}: {source(path)}" for name, path in netlists.items()]
    lines += ["", "| cell | arc | rise (ps) | rise side state | fall (ps) | fall side state "
                  f"| rise / {INVERTER} | fall / {INVERTER} |",
              "|---|---|---:|---|---:|---|---:|---:|"]
    for r in all_rows:
        lines.append(f"| {r['cell']} | {r['arc']} | {picoseconds(r['rise'])} | {r['rise state']} "
                     f"| {picoseconds(r['fall'])} | {r['fall state']} "
                     f"| {r['rise ratio']:.2f} | {r['fall ratio']:.2f} |")
    lines += ["", "Every run:", "",
              "| cell | input | side state | input edge | output edge | delay (ps) |",
              "|---|---|---|---|---|---:|"]
    for name, results in runs.items():
        for t, d in results:
            lines.append(f"| {name} | {t.pin} | {t.state()} | {t.input_edge} | {t.output_edge} "
                         f"| {picoseconds(d)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.drive")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/drive/table.md")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    unknown = [c for c in args.cells if c not in CELLS]
    if unknown:
        print(f"char.drive: no description of {' '.join(unknown)}", file=sys.stderr)
        return 2
    names = [INVERTER] + [c for c in dict.fromkeys(args.cells) if c != INVERTER]
    netlists = {c: os.path.join(args.extracted, f"{c}.spice") for c in names}
    missing = [p for p in netlists.values() if not os.path.isfile(p)]
    if missing:
        print(f"char.drive: no netlist {' '.join(missing)} (signoff extract signoff/anvek.toml "
              f"CELL writes it)", file=sys.stderr)
        return 1
    folder = os.path.dirname(os.path.abspath(args.out))
    runs = {}
    try:
        for c in names:
            runs[c] = simulate(CELLS[c], netlists[c], netlists[INVERTER], os.path.join(folder, c))
        reference = reference_delays(runs[INVERTER])
        all_rows = [r for c in names for r in rows(CELLS[c], runs[c], reference)]
    except (OSError, RuntimeError, ValueError) as e:
        print(f"char.drive: {e}", file=sys.stderr)
        return 1
    text = table(all_rows, runs, netlists, datetime.datetime.now().astimezone())
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
