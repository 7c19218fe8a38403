import argparse
import datetime
import itertools
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass

import jinja2
import matplotlib
import numpy

from char import cells as cellsource
from char import compare
from char import corners as cornerlist
from char import load_sweep
from char import vtc

# pyplot picks its back end on import, and no display is open under make
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "char", "templates")
TEMPLATE = "datasheet.md.j2"
LIBRARIES = os.path.join(ROOT, "build", "lib")
SWEEPS = os.path.join(ROOT, "build", "vtc")
# share by which a swept delay may stand off the Liberty's interpolation at the same load
LIBERTY_TOLERANCE = 0.03
EDGES = (("rise", "tpLH"), ("fall", "tpHL"))
MARGINS = ("nml", "nmh")
NANO = 1e-9
PICO = 1e-12
FEMTO = 1e-15


@dataclass(frozen=True)
class Sweep:
    pin: str
    output: str
    side: tuple
    vil: float
    vih: float
    vp: float
    nml: float
    nmh: float
    nml_of_vdd: float
    nmh_of_vdd: float
    unity_points: int
    curve: str


@dataclass(frozen=True)
class Transfer:
    path: str
    vdd: float
    sweeps: tuple


@dataclass(frozen=True)
class LoadArc:
    pin: str
    output: str
    side: tuple
    rise_ns: tuple
    fall_ns: tuple

    def delays(self, edge):
        return self.rise_ns if edge == "rise" else self.fall_ns


@dataclass(frozen=True)
class LoadSweep:
    path: str
    slew_ns: float
    loads_pf: tuple
    grid_loads_pf: tuple
    arcs: tuple

    def on_grid(self, load):
        return load in self.grid_loads_pf


# reading

def read_json(path, what):
    try:
        with open(path) as stream:
            return json.load(stream)
    except FileNotFoundError:
        raise ValueError(f"no {what} {path}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read: {error.strerror}") from None


def field(record, key, path):
    if not isinstance(record, dict) or key not in record:
        raise ValueError(f"{path}: no {key}")
    return record[key]


def number(record, key, path):
    value = field(record, key, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def positive_numbers(record, key, path, count):
    values = field(record, key, path)
    if not isinstance(values, list) or len(values) != count:
        raise ValueError(f"{path}: {key} is not a list of {count} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: {key} holds {value!r}, not a positive number")
    return tuple(float(value) for value in values)


def side_state(record, path):
    side = field(record, "side", path)
    if not isinstance(side, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str) and pair[1] in (0, 1)
            and not isinstance(pair[1], bool) for pair in side):
        raise ValueError(f"{path}: side {side!r} is not a list of [pin, 0 or 1]")
    return tuple((pin, level) for pin, level in side)


def check_arcs(found, cell, path):
    """The sweeps must cover the cell's arcs, each once, and no other."""
    wanted = [(arc.pin, arc.output, arc.side) for arc in cell.all_arcs()]
    keys = [(entry.pin, entry.output, entry.side) for entry in found]
    missing = [key for key in wanted if key not in keys]
    extra = [key for key in keys if key not in wanted or keys.count(key) > 1]
    if missing or extra:
        words = [f"no {arc_text(*key)}" for key in missing] + [f"{arc_text(*key)} is not one of its arcs or is repeated"
                                                               for key in extra]
        raise ValueError(f"{path}: {cell.name}: {'; '.join(words)}")


def check_names(data, cell, corner_name, path):
    if data.get("cell") != cell.name or data.get("corner") != corner_name:
        raise ValueError(f"{path}: holds {data.get('cell')!r} at {data.get('corner')!r}, "
                         f"not {cell.name} at {corner_name}")


def read_transfer(folder, cell, corner_name):
    path = os.path.join(folder, cell.name, f"{corner_name}.json")
    data = read_json(path, "transfer curves")
    check_names(data, cell, corner_name, path)
    vdd = number(data, "vdd", path)
    entries = field(data, "sweeps", path)
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no sweeps")
    sweeps = []
    for entry in entries:
        curve = field(entry, "curve", path)
        if not isinstance(curve, str):
            raise ValueError(f"{path}: curve {curve!r} is not a path")
        unity = field(entry, "unity_points", path)
        if isinstance(unity, bool) or not isinstance(unity, int) or unity < 2:
            raise ValueError(f"{path}: unity_points {unity!r}")
        sweeps.append(Sweep(pin=field(entry, "pin", path), output=field(entry, "output", path),
                            side=side_state(entry, path), unity_points=unity, curve=curve,
                            **{key: number(entry, key, path) for key in
                               ("vil", "vih", "vp", "nml", "nmh", "nml_of_vdd", "nmh_of_vdd")}))
    check_arcs(sweeps, cell, path)
    transfer = Transfer(path, vdd, tuple(sweeps))

    # the record's own worst must be the one taken here
    recorded = field(data, "worst", path)
    for kind in MARGINS:
        entry = field(recorded, kind, path)
        least = worst(transfer.sweeps, kind)
        share = getattr(least, f"{kind}_of_vdd")
        same_sweep = (field(entry, "pin", path), side_state(entry, path)) == (least.pin, least.side)
        if not same_sweep or not math.isclose(number(entry, "of_vdd", path), share, rel_tol=1e-9):
            raise ValueError(f"{path}: the worst {kind.upper()} it records ({entry['pin']}, {entry['of_vdd']}) "
                             f"is not its sweeps' least ({least.pin}, {side_text(least.side)}, {share})")
    return transfer


def read_load(folder, cell, corner_name):
    path = os.path.join(folder, cell.name, f"{corner_name}.load.json")
    data = read_json(path, "delay against load")
    check_names(data, cell, corner_name, path)
    slew = number(data, "slew_ns", path)
    loads, grid = (rising_loads(data, key, path) for key in ("loads_pf", "grid_loads_pf"))
    try:
        expected = load_sweep.sweep_loads(list(grid))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if list(loads) != expected:
        raise ValueError(f"{path}: loads_pf {list(loads)} are not the grid loads {list(grid)} "
                         f"and the geometric middle of each neighbouring pair")
    entries = field(data, "arcs", path)
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no arcs")
    arcs = tuple(LoadArc(pin=field(entry, "pin", path), output=field(entry, "output", path),
                         side=side_state(entry, path),
                         rise_ns=positive_numbers(entry, "rise_ns", path, len(loads)),
                         fall_ns=positive_numbers(entry, "fall_ns", path, len(loads)))
                 for entry in entries)
    check_arcs(arcs, cell, path)
    return LoadSweep(path, slew, loads, grid, arcs)


def rising_loads(data, key, path):
    loads = field(data, key, path)
    if not isinstance(loads, list) or len(loads) < 2:
        raise ValueError(f"{path}: {key} is not a list of loads")
    loads = positive_numbers(data, key, path, len(loads))
    if any(second <= first for first, second in zip(loads, loads[1:])):
        raise ValueError(f"{path}: {key} {list(loads)} does not rise")
    return loads


def read_bound(path=cornerlist.LIMITS, names=()):
    """The specification's least NML and NMH as a share of VDD, one value for every cell named."""
    data = cornerlist.limits(path)
    bounds = {spec.get("figure"): spec.get("min") for spec in data.get("spec", []) if isinstance(spec, dict)}
    found = set()
    for name in names:
        for kind in MARGINS:
            figure = f"vtc_{name}.{kind}_of_vdd"
            value = bounds.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path}: no min of {figure}")
            found.add(float(value))
    if len(found) != 1:
        raise ValueError(f"{path}: the noise-margin bounds are {sorted(found)}, not one value")
    return found.pop()


# figures

def side_text(side):
    return " ".join(f"{pin}={level}" for pin, level in side) or "-"


def arc_text(pin, output, side):
    return f"{pin} -> {output}, {side_text(side) if side else 'no side input'}"


def worst(sweeps, kind):
    """The sweep with the least margin of `kind` (nml or nmh) as a share of VDD; the first on a tie."""
    sweeps = list(sweeps)
    if not sweeps:
        raise ValueError(f"no sweeps to take the worst {kind.upper()} of")
    return vtc.worst([(sweep, sweep) for sweep in sweeps])[kind][0]


def switching_points(sweeps):
    points = [sweep.vp for sweep in sweeps]
    if not points:
        raise ValueError("no sweeps to take VP of")
    return min(points), max(points)


def margins_row(corner, transfer):
    least, greatest = switching_points(transfer.sweeps)
    row = {"corner": corner, "vp_least": least, "vp_greatest": greatest}
    for kind in MARGINS:
        sweep = worst(transfer.sweeps, kind)
        row[kind] = {"volts": getattr(sweep, kind), "share": getattr(sweep, f"{kind}_of_vdd"), "pin": sweep.pin,
                     "side": side_text(sweep.side)}
    return row


def figures_row(corner, library, cell):
    output = next(iter(cell.outputs))
    found = compare.figures(library, compare.Row("own", cell.name, cell.inputs[0], output))
    if isinstance(found["fo4_ps"], str):
        raise ValueError(f"{library.path}: {cell.name}: FO4 {found['fo4_ps']}")
    group = library.cell(cell.name)
    return {"corner": corner, "area": found["area_um2"], "fo4": found["fo4_ps"], "leakage": found["leakage_pw"],
            "capacitances": [compare.capacitance(library, group, pin) / FEMTO for pin in cell.inputs]}


def names_state(when, cell, arc):
    """Whether a `when` holds exactly in the arc's side state, whatever the arc's own pin."""
    others = [pin for pin in cell.inputs if pin != arc.pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, bits))
        wanted = all(levels.get(pin) == level for pin, level in arc.side)
        if any(when({**levels, arc.pin: level}) != wanted for level in (0, 1)):
            return False
    return True


def timing_group(library, cell, arc):
    """(group, its when or None): the arc's timing group whose `when` names its side state, else
    the group with no `when`."""
    group = library.cell(cell.name)
    timings = [timing for timing in compare.pin(group, arc.output).get_groups("timing")
               if compare.text(timing.get("related_pin", "")) == arc.pin and timing.get("when") is not None]
    named = []
    for timing in timings:
        when = compare.text(timing["when"])
        try:
            function = cellsource.Function(when, cell.inputs)
        except ValueError as error:
            raise ValueError(f"{library.path}: {cell.name}: {error}") from None
        if names_state(function, cell, arc):
            named.append((timing, when))
    if len(named) > 1:
        raise ValueError(f"{library.path}: {cell.name} has {len(named)} arcs {arc_text(arc.pin, arc.output, arc.side)}")
    if named:
        return named[0]
    return compare.default_timing(library, group, compare.Row("own", cell.name, arc.pin, arc.output)), None


def check_liberty(library, cell, sweep, corner_name):
    """Rows of each arc's swept delay beside the Liberty's at every swept load, the grid loads and
    the geometric middles between them; a difference past LIBERTY_TOLERANCE raises."""
    rows = []
    for index, load in enumerate(sweep.loads_pf):
        for arc in sweep.arcs:
            timing, when = timing_group(library, cell, arc)
            row = {"corner": corner_name, "load": load * PICO / FEMTO, "on_grid": sweep.on_grid(load),
                   "pin": arc.pin, "side": side_text(arc.side), "when": when}
            for edge, name in EDGES:
                try:
                    table = compare.Table(library, timing.get_group(f"cell_{edge}"), library.time)
                except AssertionError:
                    raise ValueError(f"{library.path}: {cell.name} {arc_text(arc.pin, arc.output, arc.side)} "
                                     f"has no single cell_{edge}") from None
                expected = table.at(sweep.slew_ns * NANO, load * PICO) / PICO
                found = arc.delays(edge)[index] * NANO / PICO
                difference = (expected - found) / found
                where = "grid load" if row["on_grid"] else "middle of grid loads"
                if not abs(difference) <= LIBERTY_TOLERANCE:
                    raise ValueError(f"{cell.name} {arc_text(arc.pin, arc.output, arc.side)} {name} at {corner_name} "
                                     f"and {load * PICO / FEMTO:.2f} fF ({where}): the sweep gives {found:.1f} ps and "
                                     f"the Liberty {expected:.1f} ps, {difference * 100:+.1f} % apart, past "
                                     f"{LIBERTY_TOLERANCE * 100:g} % ({sweep.path} against {library.path})")
                row[name] = {"sweep": found, "liberty": expected, "difference": difference * 100}
            rows.append(row)
    return rows


def worst_difference(rows, on_grid):
    """(row, edge name) of the greatest difference, either sign, at the grid loads or between them;
    the first on a tie."""
    found = [(row, name) for row in rows if row["on_grid"] == on_grid for _, name in EDGES]
    if not found:
        raise ValueError(f"no swept load {'on' if on_grid else 'between'} the grid loads to compare")
    return max(found, key=lambda item: abs(item[0][item[1]]["difference"]))


def check_row(corner_name, rows, grid_loads_pf):
    """The worst differences of one corner: at the grid loads, and between them with the pair."""
    out = {"corner": corner_name}
    for key, on_grid in (("grid", True), ("middle", False)):
        row, name = worst_difference(rows, on_grid)
        out[key] = {"difference": row[name]["difference"], "load": row["load"], "pin": row["pin"],
                    "side": row["side"], "edge": name}
    load = out["middle"]["load"] * FEMTO / PICO
    below = max(grid for grid in grid_loads_pf if grid < load)
    above = min(grid for grid in grid_loads_pf if grid > load)
    out["middle"]["pair"] = (below * PICO / FEMTO, above * PICO / FEMTO)
    return out


def delay_table(corner, sweep):
    arcs = [{"pin": arc.pin, "side": side_text(arc.side)} for arc in sweep.arcs]
    rows = [{"load": load * PICO / FEMTO, "on_grid": sweep.on_grid(load),
             "delays": [(arc.rise_ns[index] * NANO / PICO, arc.fall_ns[index] * NANO / PICO) for arc in sweep.arcs]}
            for index, load in enumerate(sweep.loads_pf)]
    return {"corner": corner, "arcs": arcs, "rows": rows}


# plots

def curve_path(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


def plot_transfer(cell, corner, transfer, out):
    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    for sweep in transfer.sweeps:
        vin, vout = vtc.read_curve(curve_path(sweep.curve))
        lines = axes.plot(vin, vout, label=f"{sweep.pin}, {side_text(sweep.side)}")
        # a curve with more than two unity-gain points has no single pair of knees to mark
        if sweep.unity_points == 2:
            knees = [sweep.vil, sweep.vih]
            axes.plot(knees, numpy.interp(knees, vin, vout), "o", color=lines[0].get_color(), markersize=4)
    save(figure, axes, "Vin (V)", "Vout (V)", f"{cell.name} at {corner}: transfer curves, VIL and VIH marked",
         os.path.join(out, f"{cell.name}_vtc.png"))


def plot_delays(cell, corner, sweep, out):
    figure, axes = pyplot.subplots(figsize=(6, 4.5))
    loads = [load * PICO / FEMTO for load in sweep.loads_pf]
    for arc in sweep.arcs:
        label = f"{arc.pin}, {side_text(arc.side)}"
        lines = axes.plot(loads, [value * NANO / PICO for value in arc.rise_ns], "o-", markersize=3,
                          label=f"{label} tpLH")
        axes.plot(loads, [value * NANO / PICO for value in arc.fall_ns], "s--", markersize=3,
                  color=lines[0].get_color(), label=f"{label} tpHL")
    save(figure, axes, "load (fF)", "delay (ps)", f"{cell.name} at {corner}: delay at input slew {sweep.slew_ns:g} ns",
         os.path.join(out, f"{cell.name}_delay.png"))


def save(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    figure.savefig(path, dpi=120, bbox_inches="tight")
    pyplot.close(figure)


# the document

def significant(value, digits=3):
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a number to print")
    if value == 0:
        return f"{0:.{digits - 1}f}"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def fixed(value, digits=1):
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a number to print")
    return f"{value:.{digits}f}"


def signed(value, digits=2):
    return "+" + fixed(value, digits) if value >= 0 else fixed(value, digits)


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def table_text(value):
    return str(value).replace("|", "\\|")


def run_line():
    stamp = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT, capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError):
        return f"Run: no git commit, {stamp}"
    if changed not in (0, 1):
        return f"Run: commit {head} (changes unknown), {stamp}"
    return f"Run: commit {head}{' (with uncommitted changes)' if changed else ''}, {stamp}"


def render(context):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters.update(significant=significant, fixed=fixed, signed=signed, table=table_text,
                               listed=listed)
    return environment.get_template(TEMPLATE).render(**context)


def library_cells(library):
    return [compare.text(group.args[0]) for group in library.group.get_groups("cell")]


def build(out, libraries=LIBRARIES, sweeps=SWEEPS, names=None, limits=cornerlist.LIMITS):
    """Check the sweeps against the Liberty files, plot into `out` and return the datasheet's text."""
    corners = cornerlist.corners(limits)
    typical = cornerlist.typical(limits)
    library_of = {corner.name: compare.Library(os.path.join(libraries, f"anvek_{corner.name}.lib"))
                  for corner in corners}
    in_library = library_cells(library_of[typical.name])
    for corner in corners:
        if library_cells(library_of[corner.name]) != in_library:
            raise ValueError(f"{library_of[corner.name].path} holds cells {library_cells(library_of[corner.name])}, "
                             f"not the typical Liberty's {in_library}")
    cells = [cellsource.load(name) for name in (names or in_library)]
    # a tie cell has no transfer curve or delay to describe
    logic = [cell for cell in cells if not cell.physical and cell.inputs]
    if not logic:
        raise ValueError("no cell with logic to describe")
    bound = read_bound(limits, [cell.name for cell in logic])

    sections = []
    plots = []
    below = []
    for cell in logic:
        transfers = {corner.name: read_transfer(sweeps, cell, corner.name) for corner in corners}
        loads = {corner.name: read_load(sweeps, cell, corner.name) for corner in corners}
        for corner in corners:
            if not math.isclose(transfers[corner.name].vdd, corner.vdd):
                raise ValueError(f"{transfers[corner.name].path}: swept at {transfers[corner.name].vdd:g} V, "
                                 f"not at the corner's {corner.vdd:g} V")
            found, wanted = loads[corner.name], loads[typical.name]
            if (found.slew_ns, found.loads_pf) != (wanted.slew_ns, wanted.loads_pf):
                raise ValueError(f"{found.path}: its input slew or loads are not those at {typical.name}")

        checks = [check_row(corner.name, check_liberty(library_of[corner.name], cell, loads[corner.name], corner.name),
                            loads[corner.name].grid_loads_pf)
                  for corner in corners]
        margins = [margins_row(corner.name, transfers[corner.name]) for corner in corners]
        for row in margins:
            below += [f"{cell.name} {kind.upper()} at {row['corner']} ({significant(row[kind]['share'])})"
                      for kind in MARGINS if row[kind]["share"] < bound]
        sections.append({
            "cell": cell, "outputs": [(pin, function.liberty()) for pin, function in cell.outputs.items()],
            "figures": [figures_row(corner.name, library_of[corner.name], cell) for corner in corners],
            "margins": margins, "delays": [delay_table(corner.name, loads[corner.name]) for corner in corners],
            "slew": loads[typical.name].slew_ns, "checks": checks})
        plots.append((cell, transfers[typical.name], loads[typical.name]))

    ties = [{"cell": cell, "outputs": [(pin, function.liberty()) for pin, function in cell.outputs.items()],
             "area": float(library_of[typical.name].cell(cell.name)["area"]),
             "leakage": [(corner.name, compare.leakage(library_of[corner.name],
                                                       library_of[corner.name].cell(cell.name)) / PICO)
                         for corner in corners]}
            for cell in cells if not cell.physical and not cell.inputs]
    physical = [{"cell": cell, "area": float(library_of[typical.name].cell(cell.name)["area"])}
                for cell in cells if cell.physical]
    text = render({"run": run_line(), "corners": corners, "typical": typical.name, "sections": sections,
                   "ties": ties, "physical": physical, "bound": bound, "below": below, "tolerance": LIBERTY_TOLERANCE * 100,
                   "fanout": compare.FANOUT, "step": vtc.STEP_V * 1e3})

    for cell, transfer, sweep in plots:
        plot_transfer(cell, typical.name, transfer, out)
        plot_delays(cell, typical.name, sweep, out)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet")
    parser.add_argument("--out", required=True, help="folder of datasheet.md and its plots")
    parser.add_argument("--lib", default=LIBRARIES, help="folder of the Liberty files anvek_CORNER.lib")
    parser.add_argument("--vtc", default=SWEEPS, help="folder of the transfer curves and load sweeps at each corner")
    parser.add_argument("--cells", nargs="+", help="the cells to describe (the typical Liberty's by default)")
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.out, exist_ok=True)
        text = build(args.out, args.lib, args.vtc, args.cells)
        path = os.path.join(args.out, "datasheet.md")
        with open(path + ".new", "w") as stream:
            stream.write(text)
        os.replace(path + ".new", path)
    except (OSError, ValueError) as error:
        print(f"char.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
