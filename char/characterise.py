import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass

import jinja2

from char import cells as cellsource
from char import corners as cornerlist
from char import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "char", "benches")

# thresholds, as shares of the supply
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_MID = 0.5
# input slews (ns), the last being the maximum transition
SLEWS_NS = (0.02, 0.06, 0.12, 0.25, 0.5, 1.1, 2.5)
MAX_TRANSITION_NS = SLEWS_NS[-1]
# loads as shares of the maximum capacitance, closest at the small end, where the delay bends most
LOAD_SHARES = (0.005, 0.012, 0.03, 0.07, 0.16, 0.4, 1.0)
LEAST_LOAD_PF = 0.001
LOAD_DIGITS = 4
# pin capacitance grid point
CAPACITANCE_POINT = (3, 0)
# maximum-load search
SEARCH_LOADS_PF = (0.1, 0.4)
SEARCH_TOLERANCE = 0.002
SEARCH_STEPS = 8
# no cell's transition at the least load and slew exceeds this (ns)
LEAST_EXPECTED_NS = 0.3
# transient window, in ramps, expected output slews and a margin
START_NS = 0.1
WINDOW_RAMP = 1.2
WINDOW_SLEWS = 6.0
WINDOW_EXTRA_NS = 0.3
STEPS_PER_EDGE = 40
LEAST_STEP_NS = 0.0005
# settled output, share of the supply
SETTLE_SHARE = 0.001
# A tie cell's devices are both on with no drain bias, so ngspice gives its supply current as
# rounding residue of a few 1e-18 A, of either sign. Under this it is taken as none.
LEAST_CURRENT_A = 1e-15
NANO = 1e-9
PICO = 1e-12


def ramp_ns(slew_ns):
    """0-100 % time of the straight ramp whose 20-80 % time is `slew_ns`."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def load_axis(max_capacitance_pf):
    """The seven loads (pF) of a cell whose maximum capacitance is `max_capacitance_pf`."""
    if not max_capacitance_pf > 0:
        raise ValueError(f"maximum capacitance {max_capacitance_pf} pF is not positive")
    loads = [round(max(share * max_capacitance_pf, LEAST_LOAD_PF), LOAD_DIGITS) for share in LOAD_SHARES]
    check_axis(loads, "load")
    return loads


def check_axis(values, what):
    """A table axis must rise strictly; anything else raises."""
    if len(values) < 2:
        raise ValueError(f"{what} axis {values} has fewer than two values")
    if any(not math.isfinite(v) or v <= 0 for v in values):
        raise ValueError(f"{what} axis {values} holds a value that is not a positive number")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{what} axis {values} does not rise")


def node(pin):
    return pin.lower()


def subcircuit_ports(path, name):
    """Ports of .subckt `name` in the netlist at `path`, in their order."""
    with open(path) as stream:
        lines = stream.read().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ValueError(f"{path}: no .subckt {name}")


def wiring(cell, netlist):
    """The subcircuit's ports, in its order, as the bench's nodes."""
    ports = subcircuit_ports(netlist, cell.name)
    wanted = {port.upper() for port in cell.ports()}
    if {port.upper() for port in ports} != wanted or len(ports) != len(wanted):
        raise ValueError(f"{netlist}: .subckt {cell.name} has ports {' '.join(ports)}, "
                         f"the function source {' '.join(cell.ports())}")
    nodes = {pin.upper(): node(pin) for pin in cell.inputs + tuple(cell.outputs)}
    nodes.update({cellsource.SUPPLY: "vdd", cellsource.GROUND: "vss"})
    return " ".join(nodes[port.upper()] for port in ports)


def templates():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


@dataclass(frozen=True)
class Point:
    tag: str
    slew: int
    load: int
    ramp: str
    cload: str
    t1: str
    tstop: str
    tmax: str
    tend: str


def seconds(value_ns):
    return f"{value_ns * NANO:.6g}"


def points(loads_pf, estimate, slews_ns=SLEWS_NS):
    """The grid points, each with its times; `estimate(load_pf)` is an output slew in ns."""
    out = []
    for i, slew in enumerate(slews_ns):
        ramp = ramp_ns(slew)
        for j, load in enumerate(loads_pf):
            expected = estimate(load)
            window = WINDOW_RAMP * ramp + WINDOW_SLEWS * expected + WINDOW_EXTRA_NS
            step = max(expected / STEPS_PER_EDGE, LEAST_STEP_NS)
            stop = START_NS + window
            out.append(Point(f"{i}_{j}", i, j, seconds(ramp), f"{load}p", seconds(START_NS), seconds(stop),
                             seconds(step), seconds(stop + 2 * step)))
    return out


def arc_deck(cell, arc, corner, netlist, loads_pf, estimate, slews_ns=SLEWS_NS):
    return templates().get_template("arc.sp.j2").render(
        cell=cell.name, arc=arc, corner=corner, netlist=os.path.abspath(netlist), vdd=corner.vdd,
        node=node, wiring=wiring(cell, netlist), points=points(loads_pf, estimate, slews_ns),
        mid=f"{corner.vdd * DELAY_MID:g}", low=f"{corner.vdd * SLEW_LOW:g}", high=f"{corner.vdd * SLEW_HIGH:g}")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


def measurements(out, names):
    """{name: value} of each named measurement in ngspice's output; one that is missing, failed,
    printed twice or garbled raises."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in out.splitlines():
        words = re.split(r"[\s=]+", line.strip())
        if not words or words[0].lower() not in wanted:
            continue
        name = words[0].lower()
        if re.search(r"fail|error|nan|inf", line, re.I):
            raise ValueError(f"measurement {name} failed: {line.strip()!r}")
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"cannot read ngspice line {line.strip()!r}")
        if name in found:
            raise ValueError(f"measurement {name} printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"measurement {name} is {value}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError(f"no value of measurement {', '.join(missing[:4])}"
                         f"{' and more' if len(missing) > 4 else ''} in ngspice's output")
    return found


def measurement_names(arc, grid):
    names = []
    for point in grid:
        p = point.tag
        names += [f"{kind}_{edge}_{p}" for kind in ("delay", "slew", "supply", "input", "settled")
                  for edge in ("rise", "fall")]
    return names


def tables(arc, corner, grid, values, loads_pf):
    """Delay, transition, internal energy and input charge tables of one arc from its measurements.
    A point whose output did not settle at its rail raises."""
    vdd = corner.vdd
    size = (len(SLEWS_NS), len(loads_pf))
    out = {key: [[None] * size[1] for _ in range(size[0])] for key in (
        "cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
        "rise_capacitance", "fall_capacitance", "rise_window", "fall_window")}
    for point in grid:
        p, i, j = point.tag, point.slew, point.load
        for edge in ("rise", "fall"):
            settled = values[f"settled_{edge}_{p}"]
            rail = vdd if edge == "rise" else 0.0
            if abs(settled - rail) > SETTLE_SHARE * vdd:
                raise ValueError(f"{arc.name()} {corner.name} point {p}: the output {edge} ends at "
                                 f"{settled:.4g} V, not within {SETTLE_SHARE:.1%} of {rail:g} V")
            delay = values[f"delay_{edge}_{p}"]
            slew = values[f"slew_{edge}_{p}"]
            if not slew > 0:
                raise ValueError(f"{arc.name()} {corner.name} point {p}: {edge} transition {slew:g} s "
                                 f"is not positive")
            start, stop = float(point.t1), float(point.tstop)
            supply = -vdd * values[f"supply_{edge}_{p}"]
            load = loads_pf[j] * PICO * vdd * vdd if edge == "rise" else 0.0
            out[f"cell_{edge}"][i][j] = delay / NANO
            out[f"{edge}_transition"][i][j] = slew / NANO
            out[f"{edge}_energy"][i][j] = (supply - load) / PICO
            out[f"{edge}_window"][i][j] = (stop - start) / NANO
        rise_charge = -values[f"input_rise_{p}"]
        fall_charge = values[f"input_fall_{p}"]
        if rise_charge <= 0 or fall_charge <= 0:
            raise ValueError(f"{arc.name()} {corner.name} point {p}: input charge {rise_charge:g} C "
                             f"rising, {fall_charge:g} C falling: not positive")
        out["rise_capacitance"][i][j] = rise_charge / vdd / PICO
        out["fall_capacitance"][i][j] = fall_charge / vdd / PICO
    return out


def state_after(cell, arc, edge):
    """The input state once `arc` has moved its output to `edge`."""
    output_high = edge == "rise"
    level = int(output_high != arc.inverting)
    state = {**dict(arc.side), arc.pin: level}
    return {pin: state[pin] for pin in cell.inputs}


def internal_energy(cell, arc, found, states):
    """Turn the supply energy less the load's (pJ) of each table point into internal energy:
    less the leakage of the state that the edge leaves, over its window. Drops the windows."""
    power = {tuple(sorted(state.items())): watts for state, watts in states}
    for edge in ("rise", "fall"):
        watts = power[tuple(sorted(state_after(cell, arc, edge).items()))]
        windows = found.pop(f"{edge}_window")
        found[f"{edge}_energy"] = [[energy - watts * window * NANO / PICO for energy, window in zip(row, span)]
                                   for row, span in zip(found[f"{edge}_energy"], windows)]
    return found


def leakage_deck(cell, corner, netlist):
    return templates().get_template("leakage.sp.j2").render(
        cell=cell.name, corner=corner, netlist=os.path.abspath(netlist), vdd=corner.vdd, node=node,
        wiring=wiring(cell, netlist), inputs=cell.inputs, states=cell.levels())


def leakage(cell, corner, values):
    """[(state, watts)] for every input state; a supply current below -LEAST_CURRENT_A raises and one
    of smaller size counts as none."""
    out = []
    for number, state in enumerate(cell.levels()):
        current = -values[f"leak_{number}"]
        if current < -LEAST_CURRENT_A:
            raise ValueError(f"{cell.name} {corner.name}: the supply takes {current:g} A in state {state}")
        out.append((state, current * corner.vdd if current >= LEAST_CURRENT_A else 0.0))
    return out


def search_deck(cell, corner, netlist, load_pf, slew_ns, expected_ns):
    ramp = ramp_ns(slew_ns)
    return templates().get_template("search.sp.j2").render(
        cell=cell.name, corner=corner, netlist=os.path.abspath(netlist), vdd=corner.vdd, node=node,
        wiring=wiring(cell, netlist), inputs=cell.inputs, arcs=cell.all_arcs(), load=f"{load_pf}p",
        start=seconds(START_NS), end=seconds(START_NS + ramp),
        stop=seconds(START_NS + WINDOW_RAMP * ramp + WINDOW_SLEWS * expected_ns + WINDOW_EXTRA_NS),
        step=seconds(min(ramp, expected_ns) / STEPS_PER_EDGE),
        low=f"{corner.vdd * SLEW_LOW:g}", high=f"{corner.vdd * SLEW_HIGH:g}")


def worst_slew(cell, corner, netlist, load_pf, folder, slew_ns=MAX_TRANSITION_NS,
               expected_ns=2 * MAX_TRANSITION_NS):
    """The greatest output transition (ns) over every arc and both edges with input slew `slew_ns`
    into `load_pf`; `expected_ns`, a transition no less than the one sought, sets the run's length."""
    arcs = cell.all_arcs()
    out = ngspice.run(search_deck(cell, corner, netlist, load_pf, slew_ns, expected_ns), folder, "search.sp")
    keep(out, folder)
    names = [f"slew_{edge}_{number}" for number in range(len(arcs)) for edge in ("rise", "fall")]
    values = measurements(out, names)
    return max(values.values()) / NANO


def search(cell, corner, netlist, folder):
    """(maximum capacitance pF, [(load pF, worst slew ns)], intrinsic slew ns): the load at which the
    worst output transition at the greatest input slew reaches the maximum transition, by secant
    steps bounded by count; and the worst transition at the least load and input slew."""
    tried = []
    for load in SEARCH_LOADS_PF:
        tried.append((load, worst_slew(cell, corner, netlist, load, os.path.join(folder, f"{len(tried)}"))))
    for _ in range(SEARCH_STEPS):
        (c0, s0), (c1, s1) = tried[-2], tried[-1]
        if abs(s1 - MAX_TRANSITION_NS) <= SEARCH_TOLERANCE * MAX_TRANSITION_NS:
            intrinsic = worst_slew(cell, corner, netlist, LEAST_LOAD_PF, os.path.join(folder, "least"),
                                   SLEWS_NS[0], LEAST_EXPECTED_NS)
            return c1, tried, intrinsic
        if s1 == s0:
            raise ValueError(f"{cell.name} {corner.name}: the output transition does not change "
                             f"between {c0} and {c1} pF")
        load = c1 + (MAX_TRANSITION_NS - s1) * (c1 - c0) / (s1 - s0)
        if not load > 0:
            raise ValueError(f"{cell.name} {corner.name}: the search for the maximum load left "
                             f"positive loads ({tried})")
        tried.append((load, worst_slew(cell, corner, netlist, load, os.path.join(folder, f"{len(tried)}"))))
    raise ValueError(f"{cell.name} {corner.name}: no load within {SEARCH_TOLERANCE:.1%} of the maximum "
                     f"transition after {len(tried)} runs ({tried})")


def slew_estimate(tried, intrinsic):
    """Output slew (ns) against load (pF) for the transient's steps and windows: the intrinsic slew
    plus the slope of the search's two last points."""
    (c0, s0), (c1, s1) = sorted(tried[-2:])
    slope = max((s1 - s0) / (c1 - c0), 0.0) if c1 != c0 else 0.0
    return lambda load: intrinsic + slope * load


def search_corners():
    """The locked corners of the slow process: the load axis is set where the cells are slowest."""
    found = cornerlist.corners()
    slow = [corner for corner in found if corner.process == "ss"]
    return slow or found


def least_load(found):
    """The search with the least maximum capacitance of [((capacitance, tried, intrinsic), corner)];
    the first on a tie."""
    if not found:
        raise ValueError("no corner searched for the maximum load")
    return min(found, key=lambda item: item[0][0])


def netlist_of(name, extracted):
    path = os.path.join(extracted, f"{name}.spice")
    if not os.path.isfile(path):
        raise ValueError(f"no netlist {path} (signoff extract signoff/anvek.toml {name} writes it)")
    return path


def characterise(names, corner_names, out, extracted, jobs, log=print):
    """Characterise `names` at `corner_names`, `jobs` ngspice processes at a time; write
    out/CELL/CORNER.json and return their paths."""
    chosen = [cornerlist.corner(name) for name in corner_names]
    cells = [cellsource.load(name) for name in names]
    cells = [cell for cell in cells if not cell.physical]
    # a cell with no inputs (a tie) has no arc to search or tabulate: leakage alone
    timed = [cell for cell in cells if cell.inputs]
    netlists = {cell.name: netlist_of(cell.name, extracted) for cell in cells}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        searches = {(cell.name, corner.name): pool.submit(
            search, cell, corner, netlists[cell.name], os.path.join(out, cell.name, "search", corner.name))
            for cell in timed for corner in search_corners()}
        limits = {}
        for cell in timed:
            found = [(searches[(cell.name, corner.name)].result(), corner.name) for corner in search_corners()]
            (capacitance, tried, intrinsic), where = least_load(found)
            limits[cell.name] = {"max_capacitance": round(capacitance, LOAD_DIGITS), "corner": where,
                                 "tried": tried, "estimate": slew_estimate(tried, intrinsic)}
            log(f"char: {cell.name} maximum capacitance {limits[cell.name]['max_capacitance']} pF "
                f"({where}, {len(tried)} runs)")
        futures = {}
        for cell in cells:
            for corner in chosen:
                if cell in timed:
                    loads = load_axis(limits[cell.name]["max_capacitance"])
                    estimate = limits[cell.name]["estimate"]
                    for arc in cell.all_arcs():
                        folder = os.path.join(out, cell.name, corner.name, arc.name())
                        futures[(cell.name, corner.name, arc)] = pool.submit(
                            run_arc, cell, arc, corner, netlists[cell.name], loads, estimate, folder)
                folder = os.path.join(out, cell.name, corner.name, "leakage")
                futures[(cell.name, corner.name, "leakage")] = pool.submit(
                    run_leakage, cell, corner, netlists[cell.name], folder)
        written = []
        for cell in cells:
            for corner in chosen:
                states = futures[(cell.name, corner.name, "leakage")].result()
                arcs = [{"pin": arc.pin, "output": arc.output, "side": [list(pair) for pair in arc.side],
                         "inverting": arc.inverting,
                         "tables": internal_energy(cell, arc, futures[(cell.name, corner.name, arc)].result(), states)}
                        for arc in cell.all_arcs()]
                result = {"cell": cell.name, "corner": corner.name, "process": corner.process,
                          "vdd": corner.vdd, "temp": corner.temp, "netlist": netlists[cell.name]}
                if cell in timed:
                    result.update({"slews": list(SLEWS_NS),
                                   "loads": load_axis(limits[cell.name]["max_capacitance"]),
                                   "max_capacitance": limits[cell.name]["max_capacitance"],
                                   "max_capacitance_corner": limits[cell.name]["corner"],
                                   "max_transition": MAX_TRANSITION_NS,
                                   "capacitance_point": list(CAPACITANCE_POINT)})
                result.update({"arcs": arcs,
                               "leakage": [{"state": state, "power": power} for state, power in states]})
                path = os.path.join(out, cell.name, f"{corner.name}.json")
                with open(path, "w") as stream:
                    json.dump(result, stream, indent=1)
                written.append(path)
    log(f"char: {len(written)} cell corners in {time.monotonic() - started:.1f} s with {jobs} jobs")
    return written


def keep(out, folder):
    with open(os.path.join(folder, "run.out"), "w") as stream:
        stream.write(out)


def run_arc(cell, arc, corner, netlist, loads, estimate, folder):
    grid = points(loads, estimate)
    out = ngspice.run(arc_deck(cell, arc, corner, netlist, loads, estimate), folder, "arc.sp")
    keep(out, folder)
    return tables(arc, corner, grid, measurements(out, measurement_names(arc, grid)), loads)


def run_leakage(cell, corner, netlist, folder):
    out = ngspice.run(leakage_deck(cell, corner, netlist), folder, "leakage.sp")
    keep(out, folder)
    values = measurements(out, [f"leak_{number}" for number in range(len(cell.levels()))])
    return leakage(cell, corner, values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.characterise")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("char.characterise: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        characterise(args.cells, args.corners, args.out, args.extracted, args.jobs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"char.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
