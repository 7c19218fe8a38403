import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from bicmos import spice

INSTANCE = "x1"
# transient at the highest rate: 2 ns period and 20 ps edges at the least load; whole swings at
# the greatest load
PERIOD_NS = 2.0
LONG_PERIOD_NS = 400.0
EDGE_NS = 0.02
# time steps: ngspice holds its largest step wherever it can, and at 0.4 ns the peak collector
# current into 5 pF read 2 % low
STEP_NS = (0.002, 0.04)
LOADS_F = (50e-15, 5e-12)
RAMP_NS = (1.0, 100.0)
LOAD_OHMS = 1000.0
# a MOS holds a base to its emitter once its gate is driven this far past its source
HOLD_VGS = 0.9
FIGURES = ("vce_v", "vce_unheld_v", "vbe_reverse_v", "vbc_v", "ic_peak_ma")
WARNING = re.compile(r"\|V(be|bc|ce|sub)\|=\S+ has exceeded", re.I)
MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
DATA = "soa.data"


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    kind: str


def devices(text, cell):
    """(ports, [Hbt], [Mos]) of subcircuit `cell`, nets in lower case."""
    ports, hbts = spice.hbts(text, cell)
    _, body = spice.subcircuit(text, cell)
    transistors = []
    for line in body:
        plain = [word for word in line.split() if "=" not in word]
        if len(plain) >= 6 and plain[5].lower() in MOS_MODELS:
            transistors.append(Mos(plain[0], plain[1].lower(), plain[2].lower(), plain[3].lower(),
                                   MOS_MODELS[plain[5].lower()]))
    return [port.lower() for port in ports], hbts, transistors


def top_net(net, ports, connections):
    """The deck's name of a block net: a port's top net, or the instance's inner net; VSS is 0."""
    net = net.lower()
    if net in ports:
        net = connections[ports.index(net)]
        return "0" if net in ("0", "vss") else net
    return f"{INSTANCE}.{net}"


def current_vector(hbt):
    return f"@q.{INSTANCE}.{hbt.name.lower()}.qnpn13g2[ic]"


def vectors(ports, hbts, transistors, connections):
    """[(column name, ngspice vector)] that the data file holds: every net, then each HBT's IC."""
    nets = []
    for hbt in hbts:
        nets += [hbt.collector, hbt.base, hbt.emitter]
    for mos in transistors:
        nets += [mos.drain, mos.gate, mos.source]
    columns = []
    for net in dict.fromkeys(top_net(net, ports, connections) for net in nets):
        if net != "0":
            columns.append((net, f"v({net})"))
    columns += [(hbt.name.lower(), current_vector(hbt)) for hbt in hbts]
    return columns


def control(columns, analysis):
    saves = " ".join(vector for name, vector in columns if vector.startswith("@"))
    wanted = " ".join(vector for _, vector in columns)
    return [".control", "set wr_singlescale", "set wr_vecnames", f"save all {saves}", analysis,
            f"wrdata {DATA} {wanted}", ".endc"]


def runs(cell, ports, connections, columns, corner):
    """{run name: deck body} for one block at one corner."""
    line = f"X1 {' '.join(connections)} {cell}"
    inputs = [port for port in ports if port not in ("y", "vddb", "vss")]
    vdd, vddb = corner.vdd, corner.vddb
    out = {}

    # DC sweep of each input with the others high, and of all inputs together
    sweeps = [[pin] for pin in inputs] + ([inputs] if len(inputs) > 1 else [])
    for swept in sweeps:
        first = swept[0]
        sources = []
        for pin in inputs:
            if pin == first:
                sources.append(f"V{pin} {pin} 0 dc 0")
            elif pin in swept:
                sources.append(f"E{pin} {pin} 0 {first} 0 1")
            else:
                sources.append(f"V{pin} {pin} 0 dc {vdd:g}")
        name = "all" if len(swept) > 1 else first
        out[f"dc_{name}"] = [f"VDDB vddb 0 {vddb:g}", *sources, line,
                             *control(columns, f"dc V{first} 0 {vdd:g} 0.01")]

    # transients, every input toggling
    for load, period, step in zip(LOADS_F, (PERIOD_NS, LONG_PERIOD_NS), STEP_NS):
        sources = [f"V{pin} {pin} 0 pulse(0 {vdd:g} 0.5n {EDGE_NS:g}n {EDGE_NS:g}n "
                   f"{period / 2 - EDGE_NS:g}n {period:g}n)" for pin in inputs]
        out[f"tran_{load * 1e15:g}f"] = [f"VDDB vddb 0 {vddb:g}", *sources, line, f"CL y 0 {load:g}",
                                         *control(columns, f"tran {step:g}n {2 * period + 0.5:g}n")]

    # supply ramps from 0 V, each supply in turn, inputs low or high
    for ramp in RAMP_NS:
        for supply in ("vddb", "vdd"):
            for state in ("low", "high"):
                vddb_source = (f"VDDB vddb 0 pwl(0 0 {ramp:g}n {vddb:g})" if supply == "vddb"
                               else f"VDDB vddb 0 {vddb:g}")
                high = f"pwl(0 0 {ramp:g}n {vdd:g})" if supply == "vdd" else f"{vdd:g}"
                sources = [f"V{pin} {pin} 0 {high if state == 'high' else 0}" for pin in inputs]
                # every node from 0 V only where VDDB itself starts at 0 V
                start = " uic" if supply == "vddb" else ""
                out[f"ramp_{supply}_{ramp:g}ns_{state}"] = [
                    vddb_source, *sources, line, f"CL y 0 {LOADS_F[0]:g}",
                    *control(columns, f"tran {ramp / 500:g}n {3 * ramp:g}n{start}")]

    # DC loads at the output
    for rail, node in (("vss", "0"), ("vddb", "vddb")):
        for state in ("low", "high"):
            level = f"{vdd:g}" if state == "high" else "0"
            sources = [f"V{pin} {pin} 0 {level}" for pin in inputs]
            out[f"load_{rail}_{state}"] = [f"VDDB vddb 0 {vddb:g}", *sources, line,
                                           f"RL y {node} {LOAD_OHMS:g}", *control(columns, "op")]
    return out


# integration settings in the order tried: the HBT's thermal node stalls the time step under
# some settings at some corners, and another setting then runs the same circuit through
SETTINGS = ("method=gear", "method=gear reltol=1e-4", "method=trap", "method=trap reltol=1e-4")

# ngspice's own SOA check against the model card, every warning printed
WARN = "warn=1 maxwarns=100000"


def deck(title, body, header, netlist, setting=SETTINGS[0], options=WARN):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}",
                      f".option {setting} {options}".rstrip(), *body, ".end", ""])


def simulate(title, body, header, netlist, folder, options=WARN):
    """(ngspice's output, setting) for the first setting under which the run does not stall; a
    run that stalls under every setting raises."""
    for setting in SETTINGS:
        try:
            return spice.run(deck(title, body, header, netlist, setting, options), folder), setting
        except spice.Stalled:
            continue
    raise RuntimeError(f"{title}: the time step stalled under every setting ({', '.join(SETTINGS)})")


def read_data(text, columns):
    """[{column: value}] of a wrdata file with vector names; missing or other columns, or a garbled
    or non-finite number raise."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError("the data file holds no points")
    header = lines[0]
    wanted = [name for name, _ in columns]
    if len(header) != len(wanted) + 1:
        raise ValueError(f"the data file has {len(header)} columns, not {len(wanted) + 1}")
    expected = [vector.lower() for _, vector in columns]
    if [name.lower() for name in header[1:]] != expected:
        raise ValueError(f"the data file holds {' '.join(header[1:])}, not {' '.join(expected)}")
    points = []
    for words in lines[1:]:
        if len(words) != len(header):
            raise ValueError(f"a data line has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"cannot read the data line {' '.join(words)!r}") from None
        # a nan would lose every comparison in figures() and drop the point unseen
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"the data line {' '.join(words)!r} is not finite")
        point = dict(zip(wanted, values[1:]))
        point["0"] = 0.0
        points.append(point)
    return points


def held(hbt, transistors, point, ports, connections):
    """True when on MOS, at most two in series through an inner net, join the HBT's base to its
    emitter."""
    def net(name):
        return top_net(name, ports, connections)

    def on(mos):
        gate, drain, source = point[net(mos.gate)], point[net(mos.drain)], point[net(mos.source)]
        if mos.kind == "n":
            return gate - min(drain, source) >= HOLD_VGS
        return max(drain, source) - gate >= HOLD_VGS

    def beyond(nodes):
        return {b for a, b in edges if a in nodes} | {a for a, b in edges if b in nodes}

    base, emitter = net(hbt.base), net(hbt.emitter)
    edges = [(net(mos.drain), net(mos.source)) for mos in transistors if on(mos)]
    first = beyond({base})
    # a path through a port, the output above all, is the base drive or a rail, not a hold
    outer = {top_net(port, ports, connections) for port in ports}
    return emitter in first | beyond(first - outer - {"0"})


def figures(points, hbts, transistors, ports, connections):
    """{figure: (value, hbt name)} over one run's points: the greatest of each."""
    best = {figure: (float("-inf"), "") for figure in FIGURES}

    def keep(figure, value, name):
        if value > best[figure][0]:
            best[figure] = (value, name)

    for hbt in hbts:
        c, b, e = (top_net(getattr(hbt, t), ports, connections) for t in ("collector", "base", "emitter"))
        vces = [abs(point[c] - point[e]) for point in points]
        for point, vce in zip(points, vces):
            keep("vce_v", vce, hbt.name)
            keep("vbe_reverse_v", point[e] - point[b], hbt.name)
            keep("vbc_v", abs(point[b] - point[c]), hbt.name)
            keep("ic_peak_ma", abs(point[hbt.name.lower()]) * 1000 / hbt.emitters, hbt.name)

        # the largest VCE at a point where nothing holds the base: look from the top down
        for index in sorted(range(len(points)), key=lambda i: -vces[i]):
            if not held(hbt, transistors, points[index], ports, connections):
                keep("vce_unheld_v", vces[index], hbt.name)
                break
    return best


def worst(results):
    """{figure: (value, hbt, run)} over {run: {figure: (value, hbt)}}, the greatest of each."""
    best = {}
    for run_name, found in results.items():
        for figure, (value, hbt) in found.items():
            if figure not in best or value > best[figure][0]:
                best[figure] = (value, hbt, run_name)
    missing = [figure for figure in FIGURES if figure not in best or best[figure][0] == float("-inf")]
    if missing:
        raise ValueError(f"no run gave {', '.join(missing)}")
    return best


def greatest(results):
    """{figure: (value, run)} over {run: {figure: (value, hbt)}}, the greatest of each that was
    found at all."""
    best = {}
    for run_name, found in results.items():
        for figure, (value, _) in found.items():
            if value != float("-inf") and (figure not in best or value > best[figure][0]):
                best[figure] = (value, run_name)
    return best


def measure(cell, corner, header, netlist_path, folder):
    """(worst over every HBT, {hbt: its own greatest figures}, SOA warning count)."""
    with open(netlist_path) as stream:
        ports, hbts, transistors = devices(stream.read(), cell)
    connections = ["0" if port == "vss" else port for port in ports]
    columns = vectors(ports, hbts, transistors, connections)
    results = {}
    each = {hbt.name: {} for hbt in hbts}
    warnings = 0
    for name, body in runs(cell, ports, connections, columns, corner).items():
        run_folder = os.path.join(folder, name)
        out, _ = simulate(f"soa {name}", body, header, netlist_path, run_folder)
        warnings += len(WARNING.findall(out))
        with open(os.path.join(run_folder, DATA)) as stream:
            points = read_data(stream.read(), columns)
        results[name] = figures(points, hbts, transistors, ports, connections)
        for hbt in hbts:
            each[hbt.name][name] = figures(points, [hbt], transistors, ports, connections)
    return worst(results), {hbt: greatest(found) for hbt, found in each.items()}, warnings


def report(best, each, warnings):
    """Each figure once for every HBT that has it, so that a row judges them all, then where the
    worst of each came from."""
    lines = []
    for figure in FIGURES:
        lines += [f"{figure} = {found[figure][0]:.4g}" for found in each.values() if figure in found]
    lines.append(f"soa_warnings = {warnings}")
    for hbt, found in each.items():
        lines.append(f"# {hbt}: " + ", ".join(
            f"{figure} {found[figure][0]:.4g} in {found[figure][1]}" if figure in found
            else f"{figure} none (held at every point)" for figure in FIGURES))
    lines += [f"# worst {figure}: {hbt} in {run_name}" for figure, (_, hbt, run_name) in best.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bicmos.soa")
    parser.add_argument("cell", choices=spice.BLOCKS)
    parser.add_argument("--corner", help="a corner of the locked BiCMOS limits (without signoff)")
    parser.add_argument("--out", default="build/bicmos/soa")
    args = parser.parse_args(argv)
    try:
        corner, header, netlist, folder = spice.bench_inputs(args.cell, args.corner, args.out)
        best, each, warnings = measure(args.cell, corner, header, netlist, folder)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"bicmos.soa: {error}", file=sys.stderr)
        return 1
    print(report(best, each, warnings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
