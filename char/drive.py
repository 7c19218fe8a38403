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
# loads: four an_inv_x1, or four of the cell itself on the switching pin
LOADS = ("inverters", "own")
# output held here for the drive current
HOLD_FRACTION = 0.5
# an xN cell drives N times an_inv_x1's current within this share
DRIVE_SHARE = 0.15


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


def logic_sources(root=cells.ROOT):
    """{name: cells.Cell} of every cell folder whose function source has an output."""
    out = {}
    folder = os.path.join(root, "cells")
    for name in sorted(os.listdir(folder)):
        if os.path.isfile(cells.source_path(name, root)):
            source = cells.load(name, root)
            if source.outputs:
                out[name] = source
    return out


SOURCES = logic_sources()
# cells with inputs and one output have delays; every cell with an output has a drive current
CELLS = {name: described(name) for name, source in SOURCES.items()
         if source.inputs and len(source.outputs) == 1}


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


def load_lines(load_cell, load_netlist, output_node):
    """Instance lines of FANOUT copies of `load_cell` on `output_node`, each switched on its first
    input with its other inputs at their first non-controlling state, outputs open."""
    ports = subcircuit_ports(load_netlist, load_cell.name)
    pin = load_cell.inputs[0]
    side = dict(side_states(load_cell, pin)[0])
    lines = []
    for number in range(1, FANOUT + 1):
        nodes = {pin: output_node, load_cell.output: f"load{number}", SUPPLY: "vdd", GROUND: "0"}
        nodes.update({other: "vdd" if logic else "0" for other, logic in side.items()})
        wiring = connection(ports, nodes, load_cell.name, load_netlist)
        lines.append(f"Xload{number} {wiring} {load_cell.name}")
    return lines


def header(title, netlists):
    lines = [f"* {title}", f".lib {MODEL_LIBRARY} {CORNER}"]
    for path in dict.fromkeys(os.path.abspath(path) for path in netlists):
        lines.append(f".include {path}")
    return lines + [f".temp {TEMP_C}", f"Vsupply vdd 0 {VDD_V:g}"]


def deck(cell, netlist, load_netlist, runs, load_cell=None):
    """The ngspice deck of `cell` running `runs` in turn, the Nth measured as delayN, into FANOUT
    copies of `load_cell` (an_inv_x1 unless given)."""
    load_cell = load_cell or CELLS[INVERTER]
    cell_ports = subcircuit_ports(netlist, cell.name)
    nodes = {pin: node(pin) for pin in cell.inputs}
    nodes.update({cell.output: node(cell.output), SUPPLY: "vdd", GROUND: "0"})
    lines = header(f"drive of {cell.name} into {FANOUT} {load_cell.name}, {CORNER}, {TEMP_C} C",
                   (netlist, load_netlist))
    lines.append(".param " + " ".join(f"{parameter(pin, end)}=0"
                                      for pin in cell.inputs for end in ("from", "to")))
    for pin in cell.inputs:
        lines.append(f"V{pin.lower()} {node(pin)} 0 PWL(0 {{{parameter(pin, 'from')}}} {START_S:g} "
                     f"{{{parameter(pin, 'from')}}} {START_S + SLEW_S:g} {{{parameter(pin, 'to')}}})")
    lines.append(f"Xcell {connection(cell_ports, nodes, cell.name, netlist)} {cell.name}")
    lines += load_lines(load_cell, load_netlist, node(cell.output))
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


# drive current

@dataclass(frozen=True)
class Hold:
    output: str
    state: tuple
    high: bool

    def describe(self):
        return " ".join(f"{pin}={logic}" for pin, logic in self.state) or "none"


def holds(source):
    """Every (output, input state) of a cells.Cell, the output held at HOLD_FRACTION of VDD."""
    out = []
    for output, function in source.outputs.items():
        for levels in source.levels():
            out.append(Hold(output, tuple(levels.items()), bool(function(levels))))
    return out


def current_deck(source, netlist, output, runs):
    """The ngspice deck of one operating point a run, `output` held and its current printed as
    currentN; other outputs are open."""
    ports = subcircuit_ports(netlist, source.name)
    nodes = {pin: node(pin) for pin in source.inputs + tuple(source.outputs)}
    nodes.update({SUPPLY: "vdd", GROUND: "0"})
    lines = header(f"drive current of {source.name} {output} at {HOLD_FRACTION:.0%} of VDD, {CORNER}, "
                   f"{TEMP_C} C", (netlist,))
    if source.inputs:
        lines.append(".param " + " ".join(f"{pin.lower()}_level=0" for pin in source.inputs))
    for pin in source.inputs:
        lines.append(f"V{pin.lower()} {node(pin)} 0 {{{pin.lower()}_level}}")
    lines.append(f"Vhold {node(output)} 0 {VDD_V * HOLD_FRACTION:g}")
    lines.append(f"Xcell {connection(ports, nodes, source.name, netlist)} {source.name}")
    lines.append(".control")
    for number, run in enumerate(runs, 1):
        for pin, logic in run.state:
            lines.append(f"alterparam {pin.lower()}_level={level(logic)}")
        lines += ["reset", "op", f"let current{number} = i(vhold)", f"print current{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


CURRENT = re.compile(r"^\s*(current\d+)\s*=\s*(\S+)\s*$", re.I)


def parse_currents(out, count):
    """[current1 .. currentN] in A; a missing, repeated or garbled one raises."""
    found = {}
    for line in out.splitlines():
        if re.search(r"\bcurrent\d+\b", line, re.I):
            match = CURRENT.match(line)
            if not match:
                raise ValueError(f"cannot read ngspice line {line!r}")
            name = match.group(1).lower()
            if name in found:
                raise ValueError(f"{name} printed twice")
            found[name] = number(match.group(2), line)
    missing = [f"current{index}" for index in range(1, count + 1) if f"current{index}" not in found]
    if missing:
        raise ValueError(f"no line of {' '.join(missing)} in ngspice's output")
    return [found[f"current{index}"] for index in range(1, count + 1)]


def currents(runs, values):
    """[(Hold, current in A, sourced into the output when positive)]; a current of the wrong sense
    raises, because the output would be driven away from its level."""
    out = []
    for run, value in zip(runs, values):
        # ngspice's i(V) is positive into the source's + node, which is the output
        if (value > 0) != run.high or value == 0:
            raise ValueError(f"{run.output} held at {HOLD_FRACTION:.0%} of VDD with {run.describe()}: "
                             f"{value:g} A, not {'sourced' if run.high else 'sunk'}")
        out.append((run, abs(value)))
    return out


def simulate_current(source, netlist, folder):
    out = []
    for output in source.outputs:
        runs = [run for run in holds(source) if run.output == output]
        text = ngspice.run(current_deck(source, netlist, output, runs), folder,
                           f"{source.name}_{output}_current.sp")
        with open(os.path.join(folder, f"{output}_current.out"), "w") as stream:
            stream.write(text)
        out += currents(runs, parse_currents(text, len(runs)))
    return out


def weakest(results):
    """{(output, 'up' or 'down'): (Hold, current)}, the least current of each."""
    best = {}
    for run, value in results:
        key = (run.output, "up" if run.high else "down")
        if key not in best or value < best[key][1]:
            best[key] = (run, value)
    return best


def expected_drive(name):
    """N of an xN cell name, or None for a cell with no drive in its name."""
    match = re.fullmatch(r"an_\w+_x([0-9]+)", name)
    return int(match.group(1)) if match else None


def drive_verdict(ratio, drive):
    """'' for x1 and unnamed drives; else whether ratio is drive within DRIVE_SHARE."""
    if drive is None or drive == 1:
        return ""
    miss = ratio / drive - 1
    if abs(miss) <= DRIVE_SHARE:
        return f"{drive} within {DRIVE_SHARE:.0%}"
    return f"misses {drive} by {miss:+.1%}"


def current_rows(name, results, reference):
    best = weakest(results)
    out = []
    for (output, sense), (run, value) in best.items():
        ratio = value / reference[sense]
        out.append({"cell": name, "output": output, "sense": sense, "state": run.describe(),
                    "current": value, "ratio": ratio,
                    "verdict": drive_verdict(ratio, expected_drive(name))})
    return sorted(out, key=lambda row: (row["output"], row["sense"] != "up"))


def reference_currents(results):
    best = weakest(results)
    output = CELLS[INVERTER].output
    return {sense: best[(output, sense)][1] for sense in ("up", "down")}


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


def simulate(cell, netlist, load_netlist, folder, load_cell=None):
    runs = transitions(cell)
    load_name = (load_cell or CELLS[INVERTER]).name
    out = ngspice.run(deck(cell, netlist, load_netlist, runs, load_cell), folder,
                      f"{cell.name}_into_{load_name}.sp")
    with open(os.path.join(folder, f"into_{load_name}.out"), "w") as stream:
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


def delay_lines(all_rows):
    lines = ["| cell | arc | rise (ps) | rise side state | fall (ps) | fall side state "
             f"| rise / {INVERTER} | fall / {INVERTER} |",
             "|---|---|---:|---|---:|---|---:|---:|"]
    for row in all_rows:
        lines.append(f"| {row['cell']} | {row['arc']} | {picoseconds(row['rise'])} | {row['rise state']} "
                     f"| {picoseconds(row['fall'])} | {row['fall state']} "
                     f"| {row['rise ratio']:.2f} | {row['fall ratio']:.2f} |")
    return lines


def table(delay_rows, runs, drive_rows, netlists, when):
    """The markdown drive table: delays into four an_inv_x1 and into four of the cell itself, and
    the drive currents."""
    lines = ["# Drive table", "",
             f"Run {when:%Y-%m-%d %H:%M %Z} by `python -m char.drive`: ngspice, "
             f"`.lib {MODEL_LIBRARY} {CORNER}`, {TEMP_C} C, VDD {VDD_V:g} V.",
             "", "Netlists:", ""]
    lines += [f"- {name}: {source(path)}" for name, path in netlists.items()]
    lines += ["", "## Into four an_inv_x1", "",
              f"Input: a straight ramp of {SLEW_S * NANO:g} ns 0-100 % from {START_S * NANO:g} ns; "
              f"side inputs held at non-controlling levels, each legal side state run and the "
              f"slowest kept. Load: {FANOUT} extracted {INVERTER} on the output, their outputs "
              f"open. Delay: input at {THRESHOLD:.0%} of VDD to output at {THRESHOLD:.0%} of VDD. "
              f"Ratio: to {INVERTER}'s delay of the same output edge in the same bench.", ""]
    lines += delay_lines(delay_rows["inverters"])
    lines += ["", "## Into four of itself (FO4)", "",
              f"The same runs into {FANOUT} copies of the cell, each switched on its first input "
              f"with its other inputs at their first non-controlling state, outputs open. Ratio: "
              f"to {INVERTER}'s FO4 delay.", ""]
    lines += delay_lines(delay_rows["own"])
    lines += ["", "## Drive current", "",
              f"Each output held at {HOLD_FRACTION:.0%} of VDD by a voltage source, the inputs at "
              f"every state, one operating point each; up is the current sourced into the output "
              f"where the function gives 1, down the current sunk where it gives 0, the least of "
              f"each kept with its input state. Ratio: to {INVERTER}'s. An xN cell must reach N "
              f"within {DRIVE_SHARE:.0%}.", "",
              "| cell | output | sense | input state | current (uA) | ratio | drive |",
              "|---|---|---|---|---:|---:|---|"]
    for row in drive_rows:
        lines.append(f"| {row['cell']} | {row['output']} | {row['sense']} | {row['state']} "
                     f"| {row['current'] * 1e6:.1f} | {row['ratio']:.2f} | {row['verdict']} |")
    lines += ["", "Every delay run:", "",
              "| cell | load | input | side state | input edge | output edge | delay (ps) |",
              "|---|---|---|---|---|---|---:|"]
    for load in LOADS:
        for name, results in runs[load].items():
            for run, delay in results:
                lines.append(f"| {name} | {load} | {run.pin} | {run.state()} | {run.input_edge} "
                             f"| {run.output_edge} | {picoseconds(delay)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.drive")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/drive/table.md")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in SOURCES]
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
    runs = {load: {} for load in LOADS}
    delay_rows = {load: [] for load in LOADS}
    drive_rows = []
    try:
        for name in names:
            if name in CELLS:
                runs["inverters"][name] = simulate(CELLS[name], netlists[name], netlists[INVERTER],
                                                   os.path.join(folder, name))
                runs["own"][name] = simulate(CELLS[name], netlists[name], netlists[name],
                                             os.path.join(folder, name), CELLS[name])
        for load in LOADS:
            reference = reference_delays(runs[load][INVERTER])
            delay_rows[load] = [row for name in runs[load] for row in rows(CELLS[name], runs[load][name],
                                                                           reference)]
        measured = {name: simulate_current(SOURCES[name], netlists[name], os.path.join(folder, name))
                    for name in names}
        reference = reference_currents(measured[INVERTER])
        drive_rows = [row for name in names for row in current_rows(name, measured[name], reference)]
    except (OSError, RuntimeError, ValueError) as error:
        print(f"char.drive: {error}", file=sys.stderr)
        return 1
    text = table(delay_rows, runs, drive_rows, netlists, datetime.datetime.now().astimezone())
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
