import argparse
import itertools
import os
import re
import sys

from bicmos import spice

LOAD_PF = 1.0
# input edges as an_buf_x16 gives them into 18 fF, and half periods long enough to settle
EDGE_NS = 0.05
HALF_NS = 100.0
# a receiver output within this share of VDD of its rail reads as that level
LEVEL_SHARE = 0.1
DATA = "path.data"


def function(cell):
    """The block's logic, from its name."""
    if cell == "bicmos_nand2":
        return lambda levels: 0 if all(levels) else 1
    return lambda levels: 0 if levels[0] else 1


def inputs_of(ports):
    return [port for port in ports if port.lower() not in ("y", "vddb", "vss")]


def receiver_text():
    return spice.schematic(spice.RECEIVER)


def circuit(cell, ports, load_pf):
    """Supplies, the block, its load and the receiver; the inputs are left to the caller."""
    connections = " ".join("0" if port.lower() == "vss" else port.lower() for port in ports)
    return [f"VDD vdd 0 {{vdd}}", f"VDDB vddb 0 {{vddb}}", f"X1 {connections} {cell}",
            f"CL y 0 {load_pf:g}p", f"XR y r vddb vdd 0 {spice.RECEIVER}"]


def levels_deck(cell, ports, load_pf, header, netlists):
    """DC operating point at every input vector: the block's output, the receiver's output."""
    inputs = inputs_of(ports)
    lines = [f"* path levels {cell}", f".include {header}", *[f".include {path}" for path in netlists],
             *circuit(cell, ports, load_pf)]
    lines += [f"V{pin} {pin.lower()} 0 0" for pin in inputs]
    lines += [".control"]
    for index, vector in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for pin, level in zip(inputs, vector):
            lines.append(f"alter V{pin} dc = {'vdd' if level else 0}")
        lines += ["op", f"print v(y) v(r) i(vddb) i(vdd)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_levels(out, count):
    """[(y, r, i_vddb, i_vdd)] of each operating point, in order; a count that differs raises."""
    found = [(name.lower(), float(value)) for name, value in
             re.findall(r"^\s*(v\(y\)|v\(r\)|i\(vddb\)|i\(vdd\))\s*=\s*(\S+)\s*$", out, re.M | re.I)]
    if len(found) != 4 * count:
        raise ValueError(f"{len(found)} printed values, not {4 * count}")
    points = []
    for index in range(count):
        names = [name for name, _ in found[4 * index:4 * index + 4]]
        if names != ["v(y)", "v(r)", "i(vddb)", "i(vdd)"]:
            raise ValueError(f"operating point {index} printed {' '.join(names)}")
        points.append(tuple(value for _, value in found[4 * index:4 * index + 4]))
    return points


def level_figures(cell, ports, points, vdd):
    """Output levels, swing and the count of vectors that the receiver reads wrongly."""
    inputs = inputs_of(ports)
    if len(points) != 2 ** len(inputs):
        raise ValueError(f"{len(points)} operating points for {len(inputs)} inputs")
    logic = function(cell)
    highs, lows, wrong = [], [], 0
    for vector, (y, r, _, _) in zip(itertools.product((0, 1), repeat=len(inputs)), points):
        expected = logic(vector)
        (highs if expected else lows).append(y)
        rail = vdd if expected else 0.0
        if abs(r - rail) > LEVEL_SHARE * vdd:
            wrong += 1
    return {"dc_voh_v": min(highs), "dc_vol_v": max(lows), "vectors_wrong": wrong}


def edges_deck(cell, ports, load_pf, header, netlists, pin):
    """One input toggling with the others high; writes the input, the block's output and the
    receiver's output to the data file."""
    inputs = inputs_of(ports)
    lines = [f"* path edges {cell} {pin}", f".include {header}", *[f".include {path}" for path in netlists],
             *circuit(cell, ports, load_pf)]
    for other in inputs:
        if other == pin:
            lines.append(f"V{other} {other.lower()} 0 pulse(0 {{vdd}} 1n {EDGE_NS:g}n {EDGE_NS:g}n "
                         f"{HALF_NS - EDGE_NS:g}n {2 * HALF_NS:g}n)")
        else:
            lines.append(f"V{other} {other.lower()} 0 {{vdd}}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {HALF_NS / 2000:g}n {2 * HALF_NS + 1:g}n",
              f"wrdata {DATA} v({pin.lower()}) v(y) v(r)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_table(text, width):
    """[[time, ...]] rows of a wrdata file with vector names; a short or garbled row raises."""
    rows = []
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError("the data file holds fewer than two points")
    if len(lines[0]) != width:
        raise ValueError(f"the data file has {len(lines[0])} columns, not {width}")
    for words in lines[1:]:
        if len(words) != width:
            raise ValueError(f"a data line has {len(words)} values, not {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"cannot read the data line {' '.join(words)!r}") from None
    return rows


def crossings(times, values, level):
    """[(time, +1 rising or -1 falling)] where the waveform crosses `level`, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]),
                          1 if after >= 0 else -1))
    return found


def answers(causes, effects):
    """[(cause time, effect time, effect edge)]: each cause crossing with the first effect crossing
    at or after it and before the next cause; a cause with none is left out."""
    found = []
    for index, (start, _) in enumerate(causes):
        stop = causes[index + 1][0] if index + 1 < len(causes) else float("inf")
        after = [(time, edge) for time, edge in effects if start <= time < stop]
        if after:
            found.append((start, *after[0]))
    return found


def delays(rows, vdd):
    """{'rise_ns', 'fall_ns'}: from each input crossing of VDD/2 to the receiver output's next
    crossing, named by the receiver's edge; the slowest of each, missing where it never crossed."""
    times = [row[0] for row in rows]
    inputs = crossings(times, [row[1] for row in rows], vdd / 2)
    outputs = crossings(times, [row[3] for row in rows], vdd / 2)
    found = {}
    for start, time, edge in answers(inputs, outputs):
        name = "rise_ns" if edge > 0 else "fall_ns"
        found[name] = max(found.get(name, 0.0), (time - start) * 1e9)
    return found


def settled(rows, half_ns=HALF_NS):
    """(high, low) of the block's output at the end of each half period of the input."""
    times = [row[0] for row in rows]
    ends = [1.0 + half_ns, 1.0 + 2 * half_ns]
    # wrdata prints nine digits, so the last point may read a hair under the stop time
    if times[-1] < ends[-1] * 1e-9 * (1 - 1e-9):
        raise ValueError(f"the data end at {times[-1] * 1e9:g} ns, before {ends[-1]:g} ns")
    values = []
    for end in ends:
        index = max(i for i, time in enumerate(times) if time <= end * 1e-9)
        values.append(rows[index][2])
    # the input is high in the first half period, so an inverting block's output is low there
    return values[1], values[0]


def slowest(found):
    """{figure: greatest} over each input's {figure: value}. A figure that some input lacks is left
    out, so an input whose edge never reached the receiver cannot hide behind another's."""
    names = set.intersection(*(set(figures) for figures in found)) if found else set()
    return {name: max(figures[name] for figures in found) for name in names}


def measure(cell, corner, header, block_netlist, folder, load_pf=LOAD_PF):
    with open(block_netlist) as stream:
        ports, _ = spice.subcircuit(stream.read(), cell)
    os.makedirs(folder, exist_ok=True)
    receiver = os.path.abspath(os.path.join(folder, "receiver.spice"))
    with open(receiver, "w") as stream:
        stream.write(receiver_text())
    netlists = [block_netlist, receiver]
    inputs = inputs_of(ports)

    out = spice.run(levels_deck(cell, ports, load_pf, header, netlists), os.path.join(folder, "levels"))
    figures = level_figures(cell, ports, read_levels(out, 2 ** len(inputs)), corner.vdd)

    found = []
    for pin in inputs:
        run_folder = os.path.join(folder, f"edges_{pin.lower()}")
        spice.run(edges_deck(cell, ports, load_pf, header, netlists, pin), run_folder)
        with open(os.path.join(run_folder, DATA)) as stream:
            rows = read_table(stream.read(), 4)
        found.append(delays(rows, corner.vdd))
        high, low = settled(rows)
        figures["swing_v"] = min(figures.get("swing_v", high - low), high - low)
    figures.update(slowest(found))
    figures["swing_share"] = figures["swing_v"] / corner.vddb
    return figures


def report(figures):
    order = ("dc_voh_v", "dc_vol_v", "vectors_wrong", "swing_v", "swing_share", "rise_ns", "fall_ns")
    return "\n".join(f"{name} = {figures[name]:.4g}" for name in order if name in figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bicmos.path")
    parser.add_argument("cell", choices=spice.BLOCKS)
    parser.add_argument("--corner", help="a corner of the locked BiCMOS limits (without signoff)")
    parser.add_argument("--load-pf", type=float, default=LOAD_PF)
    parser.add_argument("--out", default="build/bicmos/path")
    args = parser.parse_args(argv)
    try:
        corner, header, netlist, folder = spice.bench_inputs(args.cell, args.corner, args.out)
        figures = measure(args.cell, corner, header, netlist, folder, args.load_pf)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"bicmos.path: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
