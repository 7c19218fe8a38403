import argparse
import datetime
import hashlib
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass

from char import cells, ngspice
from char.characterise import subcircuit_ports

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
NANO = 1e9
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: object


def described(name):
    """The Cell of `name` from its function source (one output)."""
    source = cells.load(name)
    if len(source.outputs) != 1:
        raise ValueError(f"{name}: the drive table takes cells of one output")
    (output, function), = source.outputs.items()
    return Cell(name, source.inputs, output, lambda *levels: function(dict(zip(source.inputs, levels))))


CELLS = {name: described(name) for name in ("an_inv_x1", "an_nand2_x1", "an_nor2_x1", "an_aoi21_x1", "an_buf_x4")}


@dataclass(frozen=True)
class Transition:
    pin: str
    side: tuple
    input_edge: str
    output_edge: str

    def state(self):
        return " ".join(f"{pin}={logic}" for pin, logic in self.side) or "none"


def value(cell, levels):
    return bool(cell.function(*(levels[pin] for pin in cell.inputs)))


def side_states(cell, pin):
    """Side levels, as ((pin, level), ...), under which `pin` toggles the output."""
    others = [other for other in cell.inputs if other != pin]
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


def connection(ports, nodes, name, path):
    wanted = {port.upper() for port in nodes}
    found = {port.upper() for port in ports}
    if wanted != found or len(ports) != len(found):
        raise ValueError(f"{path}: .subckt {name} has ports {' '.join(ports)}, "
                         f"the description {' '.join(sorted(wanted))}")
    upper = {port.upper(): net for port, net in nodes.items()}
    return " ".join(upper[port.upper()] for port in ports)


def node(pin):
    return pin.lower()


def parameter(pin, end):
    return f"{pin.lower()}_{end}"


def level(logic):
    return f"{VDD_V * logic:g}"


def deck(cell, netlist, inverter_netlist, runs):
    """The ngspice deck of `cell` running `runs` in turn, the Nth measured as delayN."""
    cell_ports = subcircuit_ports(netlist, cell.name)
    load_ports = subcircuit_ports(inverter_netlist, INVERTER)
    nodes = {pin: node(pin) for pin in cell.inputs}
    nodes.update({cell.output: node(cell.output), SUPPLY: "vdd", GROUND: "0"})
    lines = [f"* drive of {cell.name} into {FANOUT} {INVERTER}, {CORNER}, {TEMP_C} C",
             f".lib {MODEL_LIBRARY} {CORNER}",
             f".include {os.path.abspath(netlist)}"]
    if os.path.abspath(inverter_netlist) != os.path.abspath(netlist):
        lines.append(f".include {os.path.abspath(inverter_netlist)}")
    lines += [f".temp {TEMP_C}",
              ".param " + " ".join(f"{parameter(pin, end)}=0"
                                   for pin in cell.inputs for end in ("from", "to")),
              f"Vsupply vdd 0 {VDD_V:g}"]
    for pin in cell.inputs:
        lines.append(f"V{pin.lower()} {node(pin)} 0 PWL(0 {{{parameter(pin, 'from')}}} {START_S:g} "
                     f"{{{parameter(pin, 'from')}}} {START_S + SLEW_S:g} {{{parameter(pin, 'to')}}})")
    lines.append(f"Xcell {connection(cell_ports, nodes, cell.name, netlist)} {cell.name}")
    for number in range(1, FANOUT + 1):
        load = {CELLS[INVERTER].inputs[0]: node(cell.output), CELLS[INVERTER].output: f"load{number}",
                SUPPLY: "vdd", GROUND: "0"}
        wiring = connection(load_ports, load, INVERTER, inverter_netlist)
        lines.append(f"Xload{number} {wiring} {INVERTER}")
    lines.append(".control")
    threshold = VDD_V * THRESHOLD
    for number, run in enumerate(runs, 1):
        levels = dict(run.side)
        for pin in cell.inputs:
            if pin == run.pin:
                start, end = (0, 1) if run.input_edge == "rise" else (1, 0)
            else:
                start = end = levels[pin]
            lines += [f"alterparam {parameter(pin, 'from')}={level(start)}",
                      f"alterparam {parameter(pin, 'to')}={level(end)}"]
        lines += ["reset",
                  f"tran {STEP_S:g} {STOP_S:g} 0 {MAX_STEP_S:g}",
                  f"meas tran delay{number} trig v({node(run.pin)}) val={threshold:g} {run.input_edge}=1 "
                  f"targ v({node(cell.output)}) val={threshold:g} {run.output_edge}=1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Measurement:
    delay: float
    target: float
    trigger: float


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"cannot read a number in ngspice line {line!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"ngspice line {line!r} holds {text}")
    return value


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
        match = MEASURED.match(heads[0])
        if not match or match.group(1).lower() != name.lower():
            raise ValueError(f"cannot read ngspice line {heads[0]!r}")
        found[name] = Measurement(*(number(match.group(group), heads[0]) for group in (2, 3, 4)))
    return found


def trigger_time(edge_fraction=THRESHOLD):
    return START_S + SLEW_S * edge_fraction


def delays(runs, measurements):
    """[(Transition, delay)] from the parsed measurements; a trigger off the input ramp raises."""
    out = []
    for number, run in enumerate(runs, 1):
        measurement = measurements[f"delay{number}"]
        if abs(measurement.trigger - trigger_time()) > TRIGGER_TOLERANCE_S:
            raise ValueError(f"delay{number} ({run.pin} {run.input_edge}) triggered at "
                             f"{measurement.trigger:g} s, not at the input's crossing {trigger_time():g} s")
        out.append((run, measurement.delay))
    return out


def simulate(cell, netlist, inverter_netlist, folder):
    runs = transitions(cell)
    out = ngspice.run(deck(cell, netlist, inverter_netlist, runs), folder, f"{cell.name}.sp")
    with open(os.path.join(folder, "run.out"), "w") as stream:
        stream.write(out)
    return delays(runs, parse(out, [f"delay{i}" for i in range(1, len(runs) + 1)]))


def slowest(results):
    """{(pin, output edge): (Transition, delay)}, the greatest delay of each."""
    best = {}
    for run, delay in results:
        key = (run.pin, run.output_edge)
        if key not in best or delay > best[key][1]:
            best[key] = (run, delay)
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
            run, delay = best[(pin, edge)]
            row[edge] = delay
            row[edge + " state"] = run.state()
            row[edge + " ratio"] = delay / reference[edge]
        out.append(row)
    return out


def reference_delays(results):
    best = slowest(results)
    pin = CELLS[INVERTER].inputs[0]
    return {edge: best[(pin, edge)][1] for edge in EDGES}


def source(path):
    with open(path, "rb") as stream:
        data = stream.read()
    first = data.decode(errors="replace").splitlines()[0].lstrip("* ").strip() if data else ""
    written = datetime.datetime.fromtimestamp(os.path.getmtime(path)).astimezone()
    return (f"`{path}` ({first}; written {written:%Y-%m-%d %H:%M %Z}; "
            f"sha256 {hashlib.sha256(data).hexdigest()[:12]})")


def picoseconds(seconds):
    return f"{seconds * PICO:.1f}"


def table(all_rows, runs, netlists, when):
    """The markdown drive table."""
    lines = ["# Drive table", "",
             f"Run {when:%Y-%m-%d %H:%M %Z} by `python -m char.drive`: ngspice, "
             f"`.lib {MODEL_LIBRARY} {CORNER}`, {TEMP_C} C, VDD {VDD_V:g} V. "
             f"Input: a straight ramp of {SLEW_S * NANO:g} ns 0-100 % from {START_S * NANO:g} ns; "
             f"side inputs held at non-controlling levels, each legal side state run and the "
             f"slowest kept. Load: {FANOUT} extracted {INVERTER} on the output, their outputs "
             f"open. Delay: input at {THRESHOLD:.0%} of VDD to output at {THRESHOLD:.0%} of VDD. "
             f"Ratio: to {INVERTER}'s delay of the same output edge in the same bench.",
             "", "Netlists:", ""]
    lines += [f"- {name}: {source(path)}" for name, path in netlists.items()]
    lines += ["", "| cell | arc | rise (ps) | rise side state | fall (ps) | fall side state "
                  f"| rise / {INVERTER} | fall / {INVERTER} |",
              "|---|---|---:|---|---:|---|---:|---:|"]
    for row in all_rows:
        lines.append(f"| {row['cell']} | {row['arc']} | {picoseconds(row['rise'])} | {row['rise state']} "
                     f"| {picoseconds(row['fall'])} | {row['fall state']} "
                     f"| {row['rise ratio']:.2f} | {row['fall ratio']:.2f} |")
    lines += ["", "Every run:", "",
              "| cell | input | side state | input edge | output edge | delay (ps) |",
              "|---|---|---|---|---|---:|"]
    for name, results in runs.items():
        for run, delay in results:
            lines.append(f"| {name} | {run.pin} | {run.state()} | {run.input_edge} | {run.output_edge} "
                         f"| {picoseconds(delay)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.drive")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/drive/table.md")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"char.drive: no description of {' '.join(unknown)}", file=sys.stderr)
        return 2
    names = [INVERTER] + [name for name in dict.fromkeys(args.cells) if name != INVERTER]
    netlists = {name: os.path.join(args.extracted, f"{name}.spice") for name in names}
    missing = [path for path in netlists.values() if not os.path.isfile(path)]
    if missing:
        print(f"char.drive: no netlist {' '.join(missing)} (signoff extract signoff/anvek.toml "
              f"CELL writes it)", file=sys.stderr)
        return 1
    folder = os.path.dirname(os.path.abspath(args.out))
    runs = {}
    try:
        for name in names:
            runs[name] = simulate(CELLS[name], netlists[name], netlists[INVERTER], os.path.join(folder, name))
        reference = reference_delays(runs[INVERTER])
        all_rows = [row for name in names for row in rows(CELLS[name], runs[name], reference)]
    except (OSError, RuntimeError, ValueError) as error:
        print(f"char.drive: {error}", file=sys.stderr)
        return 1
    text = table(all_rows, runs, netlists, datetime.datetime.now().astimezone())
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
