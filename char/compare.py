"""Anvek's central cells beside the kit's cells of the same function, read from their Liberty files
by the same code: area, input capacitance, delay at one common point, FO4 delay, leakage and
energy per transition. Writes reports/compare_kit.md."""
import argparse
import datetime
import hashlib
import os
import re
import subprocess
import sys
from dataclasses import dataclass

from liberty.parser import parse_liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "ihp-sg13g2"
OWN_LIBRARY = os.path.join("lib", "anvek_typ_3p3V_25C.lib")
STDCELL_LIBRARY = os.path.join("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
IO_LIBRARY = os.path.join("libs.ref", "sg13g2_io", "lib", "sg13g2_io_typ_1p2V_3p3V_25C.lib")
# the common point: input slew (ns) and load (pF)
SLEW_NS = 0.25
LOAD_PF = 0.05
FANOUT = 4
FO4_START_NS = 0.25
FO4_TOLERANCE_NS = 1e-5
FO4_STEPS = 50
# share of an axis's span within which a point counts as on its end
ROUNDING = 1e-9


@dataclass(frozen=True)
class Row:
    """A cell to table: the arc from `pin` to `output`; `pad` cells have no FO4."""
    library: str
    cell: str
    pin: str
    output: str
    pad: bool = False


ROWS = [
    ("an_inv_x1", [Row("own", "an_inv_x1", "A", "Y"), Row("stdcell", "sg13g2_inv_1", "A", "Y")]),
    ("an_nand2_x1", [Row("own", "an_nand2_x1", "A", "Y"), Row("stdcell", "sg13g2_nand2_1", "A", "Y")]),
    ("an_aoi21_x1", [Row("own", "an_aoi21_x1", "A1", "Y"), Row("stdcell", "sg13g2_a21oi_1", "A1", "Y")]),
    ("an_buf_x4", [Row("own", "an_buf_x4", "A", "X"), Row("stdcell", "sg13g2_buf_4", "A", "X"),
                   Row("io", "sg13g2_IOPadIn", "pad", "p2c", pad=True),
                   Row("io", "sg13g2_IOPadOut4mA", "c2p", "pad", pad=True)]),
]

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}
LEAKAGE_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "100nW": 1e-7, "10nW": 1e-8}
VOLTAGE_UNITS = {"1V": 1.0, "1mV": 1e-3}


def text(value):
    return str(value).strip().strip('"')


class Library:
    """A Liberty file read with liberty-parser, with its units as SI factors."""

    def __init__(self, path):
        self.path = path
        try:
            with open(path) as stream:
                self.raw = stream.read()
        except FileNotFoundError:
            raise ValueError(f"no Liberty {path}") from None
        try:
            self.group = parse_liberty(self.raw)
        except Exception as error:  # liberty-parser raises its own kinds
            raise ValueError(f"{path}: cannot read: {error}") from None
        self.time = self.unit("time_unit", TIME_UNITS)
        self.leakage = self.unit("leakage_power_unit", LEAKAGE_UNITS)
        self.voltage = self.unit("voltage_unit", VOLTAGE_UNITS)
        loads = self.group.get_attributes("capacitive_load_unit")
        if len(loads) != 1:
            raise ValueError(f"{path}: no capacitive_load_unit")
        words = [text(word).lower() for word in loads[0]]
        if len(words) != 2 or words[1] not in CAPACITANCE_UNITS:
            raise ValueError(f"{path}: cannot read capacitive_load_unit {loads[0]}")
        self.capacitance = float(words[0]) * CAPACITANCE_UNITS[words[1]]
        # internal energy is a load times a voltage squared
        self.energy = self.capacitance * self.voltage ** 2
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.get_groups(kind):
                self.templates[text(template.args[0])] = (text(template.get("variable_1", "")),
                                                          text(template.get("variable_2", "")))

    def unit(self, name, known):
        value = self.group.get(name)
        if value is None:
            raise ValueError(f"{self.path}: no {name}")
        if text(value) not in known:
            raise ValueError(f"{self.path}: cannot read {name} {value}")
        return known[text(value)]

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell") if text(group.args[0]) == name]
        if len(found) != 1:
            raise ValueError(f"{self.path}: {len(found)} cells {name}")
        return found[0]

    def digest(self):
        return hashlib.sha256(self.raw.encode()).hexdigest()[:12]


def pin(cell, name):
    found = [group for group in cell.get_groups("pin") if text(group.args[0]) == name]
    if len(found) != 1:
        raise ValueError(f"{text(cell.args[0])}: {len(found)} pins {name}")
    return found[0]


class Table:
    """A two-axis table, input slew against load, in seconds and farads."""

    def __init__(self, library, group, scale):
        variables = library.templates.get(text(group.args[0]), ("input_net_transition", "total_output_net_capacitance"))
        values = group.get_array("values")
        first = [float(value) for value in group.get_array("index_1")[0]]
        second = [float(value) for value in group.get_array("index_2")[0]]
        slews = {"input_net_transition", "input_transition_time"}
        if variables[0] in slews and variables[1] == "total_output_net_capacitance":
            self.slews, self.loads = first, second
            self.values = [[float(v) * scale for v in row] for row in values]
        elif variables[1] in slews and variables[0] == "total_output_net_capacitance":
            self.slews, self.loads = second, first
            self.values = [[float(values[j][i]) * scale for j in range(len(first))] for i in range(len(second))]
        else:
            raise ValueError(f"{library.path}: table template {text(group.args[0])} has axes {variables}")
        self.slews = [value * library.time for value in self.slews]
        self.loads = [value * library.capacitance for value in self.loads]
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError(f"{library.path}: a table's values do not fit its axes")

    def at(self, slew, load):
        """The value at (slew s, load F), bilinear between grid points; outside the grid raises."""
        i, slew = bracket(self.slews, slew, "input slew")
        j, load = bracket(self.loads, load, "load")
        s0, s1 = self.slews[i], self.slews[i + 1]
        c0, c1 = self.loads[j], self.loads[j + 1]
        u = (slew - s0) / (s1 - s0)
        v = (load - c0) / (c1 - c0)
        a, b = self.values[i][j], self.values[i][j + 1]
        c, d = self.values[i + 1][j], self.values[i + 1][j + 1]
        return (1 - u) * (1 - v) * a + (1 - u) * v * b + u * (1 - v) * c + u * v * d


class OutsideTable(ValueError):
    pass


def bracket(axis, value, what):
    """(i, value): the axis interval [i, i + 1] that holds `value`, and the value, moved onto the
    axis's end where it lies within rounding of it; a value outside raises."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"the {what} axis {axis} does not rise")
    rounding = ROUNDING * (axis[-1] - axis[0])
    if not axis[0] - rounding <= value <= axis[-1] + rounding:
        raise OutsideTable(f"{what} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    value = min(max(value, axis[0]), axis[-1])
    for index in range(len(axis) - 1):
        if value <= axis[index + 1]:
            return index, value
    return len(axis) - 2, value


def default_timing(library, cell, row):
    """The arc from row.pin to row.output that names no `when`."""
    groups = [group for group in pin(cell, row.output).get_groups("timing")
              if text(group.get("related_pin", "")) == row.pin and group.get("when") is None]
    if len(groups) != 1:
        raise ValueError(f"{library.path}: {row.cell} has {len(groups)} arcs {row.pin} -> {row.output} "
                         f"with no when")
    return groups[0]


def energy_tables(library, cell, row):
    """[(rise table, fall table)] of the internal power of the output from row.pin with no `when`,
    one a supply; groups with no related_pin count for every input."""
    out = []
    for group in pin(cell, row.output).get_groups("internal_power"):
        related = group.get("related_pin")
        if group.get("when") is not None or (related is not None and text(related) != row.pin):
            continue
        out.append(tuple(Table(library, group.get_group(f"{edge}_power"), library.energy)
                         for edge in ("rise", "fall")))
    if not out:
        raise ValueError(f"{library.path}: {row.cell} has no internal power of {row.output} from {row.pin}")
    return out


def leakage(library, cell):
    """The cell's leakage (W): cell_leakage_power, else the sum over supplies of the states' default."""
    value = cell.get("cell_leakage_power")
    if value is not None:
        return float(value) * library.leakage
    groups = [group for group in cell.get_groups("leakage_power") if group.get("when") is None]
    if not groups:
        raise ValueError(f"{library.path}: {text(cell.args[0])} has no leakage")
    return sum(float(group["value"]) for group in groups) * library.leakage


def capacitance(library, cell, name):
    value = pin(cell, name).get("capacitance")
    if value is None:
        raise ValueError(f"{library.path}: {text(cell.args[0])} pin {name} has no capacitance")
    return float(value) * library.capacitance


def fo4(delays, transitions, load, start=FO4_START_NS * 1e-9):
    """Delay (s) of a stage into `load` fed by a stage like itself: the input slew is iterated to
    the mean output transition; `delays` and `transitions` are (rise, fall) Tables."""
    slew = start
    for _ in range(FO4_STEPS):
        following = sum(table.at(slew, load) for table in transitions) / 2
        if abs(following - slew) < FO4_TOLERANCE_NS * 1e-9:
            return sum(table.at(following, load) for table in delays) / 2
        slew = following
    raise ValueError(f"the FO4 slew did not settle in {FO4_STEPS} steps")


def figures(library, row):
    """{name: value or a reason} of one cell."""
    cell = library.cell(row.cell)
    timing = default_timing(library, cell, row)
    delays = tuple(Table(library, timing.get_group(f"cell_{edge}"), library.time) for edge in ("rise", "fall"))
    transitions = tuple(Table(library, timing.get_group(f"{edge}_transition"), library.time)
                        for edge in ("rise", "fall"))
    out = {"area_um2": float(cell["area"]), "input_ff": capacitance(library, cell, row.pin) / 1e-15,
           "leakage_pw": leakage(library, cell) / 1e-12}
    slew, load = SLEW_NS * 1e-9, LOAD_PF * 1e-12
    try:
        out["rise_ps"] = delays[0].at(slew, load) / 1e-12
        out["fall_ps"] = delays[1].at(slew, load) / 1e-12
        energies = energy_tables(library, cell, row)
        out["energy_fj"] = sum((rise.at(slew, load) + fall.at(slew, load)) / 2 for rise, fall in energies) / 1e-15
    except OutsideTable as reason:
        for key in ("rise_ps", "fall_ps", "energy_fj"):
            out[key] = f"outside the table: {reason}"
    if row.pad:
        out["fo4_ps"] = "not tabled: a pad cell"
    else:
        try:
            out["fo4_ps"] = fo4(delays, transitions, FANOUT * capacitance(library, cell, row.pin)) / 1e-12
        except OutsideTable as reason:
            out["fo4_ps"] = f"outside the table: {reason}"
    return out


def shown(value, digits=1):
    return f"{value:.{digits}f}" if isinstance(value, float) else "-"


def source_line(name, path, library):
    return f"- {name}: `{path}` (`{library.group.args[0]}`, sha256 {library.digest()})"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "lib"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with lib/ changed since" if dirty else "")


def report(libraries, paths, when, run):
    lines = ["# Anvek against the kit's cells", "",
             f"Generated by `char/compare.py` (`make compare`); do not edit. Run {when:%Y-%m-%d %H:%M %Z} "
             f"at {run}, reading:", ""]
    lines += [source_line(name, paths[name], libraries[name]) for name in ("own", "stdcell", "io")]
    lines += ["",
              f"Anvek at its typical corner, 3.3 V and 25 C; `sg13g2_stdcell` at its typical corner, 1.2 V "
              f"and 25 C; the kit's IO cells at 1.2 V core and 3.3 V pad supply, 25 C. Each figure is read "
              f"from the Liberty files by the same code. The arc is from the input named to the output "
              f"(the arc with no `when`). Delay: 50 % to 50 %, at input slew {SLEW_NS:g} ns and load "
              f"{LOAD_PF * 1000:g} fF, bilinear between table points. FO4: the mean of rise and fall delay "
              f"into {FANOUT} times the input's own capacitance, the input slew iterated to the mean output "
              f"transition of the same stage. Leakage: `cell_leakage_power`, or where a cell has none, the "
              f"sum over its supplies of the default `leakage_power`. Energy: the mean of the internal "
              f"rise and fall energy at the same point, summed over supplies; it leaves out the load's "
              f"C V^2, which at 50 fF is {LOAD_PF * 1e-12 * 3.3 ** 2 / 1e-15:.0f} fJ at 3.3 V and "
              f"{LOAD_PF * 1e-12 * 1.2 ** 2 / 1e-15:.0f} fJ at 1.2 V, and each library states its own "
              f"internal energy.", "",
              "| cell | library | input | area (um2) | input C (fF) | rise (ps) | fall (ps) | FO4 (ps) "
              "| leakage (pW) | energy (fJ) |",
              "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    notes = []
    ratios = []
    for own, rows in ROWS:
        found = {}
        for row in rows:
            values = figures(libraries[row.library], row)
            found[row] = values
            lines.append(f"| {row.cell} | {row.library} | {row.pin} | {shown(values['area_um2'], 2)} "
                         f"| {shown(values['input_ff'], 2)} | {shown(values['rise_ps'])} | {shown(values['fall_ps'])} "
                         f"| {shown(values['fo4_ps'])} | {shown(values['leakage_pw'], 3)} "
                         f"| {shown(values['energy_fj'], 2)} |")
            notes += [f"- {row.cell} {key}: {value}" for key, value in values.items() if isinstance(value, str)]
        mine, kit = found[rows[0]], found[rows[1]]
        ratios.append(f"| {own} / {rows[1].cell} | {mine['area_um2'] / kit['area_um2']:.2f} "
                      f"| {mine['input_ff'] / kit['input_ff']:.2f} "
                      f"| {(mine['rise_ps'] + mine['fall_ps']) / (kit['rise_ps'] + kit['fall_ps']):.2f} "
                      f"| {mine['fo4_ps'] / kit['fo4_ps']:.2f} |")
    lines += ["", "A dash is a figure that a cell's tables do not give:", ""] + notes if notes else []
    lines += ["", "Ratios, Anvek to `sg13g2_stdcell`:", "",
              "| cells | area | input C | delay at the common point (rise plus fall) | FO4 |",
              "|---|---:|---:|---:|---:|"] + ratios
    return "\n".join(lines) + "\n"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise ValueError(f"PDK_ROOT ({root!r}) holds no {KIT}")
    return os.path.join(root, KIT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.compare")
    parser.add_argument("--own", default=OWN_LIBRARY)
    parser.add_argument("--out", default=os.path.join("reports", "compare_kit.md"))
    args = parser.parse_args(argv)
    try:
        kit = kit_root()
        paths = {"own": args.own, "stdcell": os.path.join(kit, STDCELL_LIBRARY), "io": os.path.join(kit, IO_LIBRARY)}
        libraries = {name: Library(path) for name, path in paths.items()}
        shown_paths = {"own": args.own, "stdcell": f"$PDK_ROOT/{KIT}/{STDCELL_LIBRARY}",
                       "io": f"$PDK_ROOT/{KIT}/{IO_LIBRARY}"}
        text_out = report(libraries, shown_paths, datetime.datetime.now().astimezone(), commit())
    except (OSError, ValueError) as error:
        print(f"char.compare: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as stream:
        stream.write(text_out)
    print(text_out, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
