import argparse
import datetime
import hashlib
import math
import os
import subprocess
import sys
from dataclasses import dataclass

from liberty.parser import parse_liberty

from char import corners as cornerlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "ihp-sg13g2"
OWN_FOLDER = os.path.join(ROOT, "lib")
STDCELL_FOLDER = os.path.join("libs.ref", "sg13g2_stdcell", "lib")
IO_FOLDER = os.path.join("libs.ref", "sg13g2_io", "lib")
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
class Pair:
    """An own corner and the kit's Liberty files of the same role, named without folder or suffix."""
    role: str
    corner: str
    stdcell: str
    io: str

    def paths(self, folder, kit):
        """{library: (path read, path shown)}."""
        own = os.path.abspath(os.path.join(folder, f"anvek_{self.corner}.lib"))
        inside = os.path.commonpath([own, ROOT]) == ROOT
        stdcell = os.path.join(STDCELL_FOLDER, f"{self.stdcell}.lib")
        io = os.path.join(IO_FOLDER, f"{self.io}.lib")
        return {"own": (own, os.path.relpath(own, ROOT) if inside else own),
                "stdcell": (os.path.join(kit, stdcell), f"$PDK_ROOT/{KIT}/{stdcell}"),
                "io": (os.path.join(kit, io), f"$PDK_ROOT/{KIT}/{io}")}


# pairs go by role and not by supply. The kit's core cells stay at 1.08 V and 1.32 V, and the
# 3.0 V and 3.6 V of the own slow and fast corners are those of its pad library.
PAIRS = [
    Pair("typical", "typ_3p3V_25C", "sg13g2_stdcell_typ_1p20V_25C", "sg13g2_io_typ_1p2V_3p3V_25C"),
    Pair("slow", "slow_3p0V_125C", "sg13g2_stdcell_slow_1p08V_125C", "sg13g2_io_slow_1p08V_3p0V_125C"),
    Pair("fast", "fast_3p6V_m40C", "sg13g2_stdcell_fast_1p32V_m40C", "sg13g2_io_fast_1p32V_3p6V_m40C"),
]


@dataclass(frozen=True)
class Row:
    """A cell to table: the arc from `pin` to `output`; `pad` cells have no FO4, and a cell with
    no `pin` (a tie) has area and leakage alone."""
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
    ("an_inv_x2", [Row("own", "an_inv_x2", "A", "Y"), Row("stdcell", "sg13g2_inv_2", "A", "Y")]),
    ("an_inv_x4", [Row("own", "an_inv_x4", "A", "Y"), Row("stdcell", "sg13g2_inv_4", "A", "Y")]),
    ("an_buf_x16", [Row("own", "an_buf_x16", "A", "X"), Row("stdcell", "sg13g2_buf_16", "A", "X")]),
    ("an_nor2_x1", [Row("own", "an_nor2_x1", "A", "Y"), Row("stdcell", "sg13g2_nor2_1", "A", "Y")]),
    # one an_tie gives both levels, so it is set beside each of the kit's two
    ("an_tie", [Row("own", "an_tie", None, "HI"), Row("stdcell", "sg13g2_tiehi", None, "L_HI"),
                Row("stdcell", "sg13g2_tielo", None, "L_LO")]),
]
TIE_REASON = "not tabled: a tie cell has no input"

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

    def conditions(self):
        """(voltage V, temperature C, {supply: V}) as the library states them."""
        found = []
        for name in ("nom_voltage", "nom_temperature"):
            try:
                found.append(float(self.group[name]))
            except (TypeError, ValueError):
                raise ValueError(f"{self.path}: cannot read {name}") from None
        supplies = {}
        for words in self.group.get_attributes("voltage_map"):
            try:
                supplies[text(words[0])] = float(words[1]) * self.voltage
            except (IndexError, TypeError, ValueError):
                raise ValueError(f"{self.path}: cannot read voltage_map {words}") from None
        return found[0] * self.voltage, found[1], supplies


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
    if row.pin is None:
        pin(cell, row.output)
        out = {"area_um2": float(cell["area"]), "leakage_pw": leakage(library, cell) / 1e-12}
        out.update({key: TIE_REASON for key in ("input_ff", "rise_ps", "fall_ps", "fo4_ps", "energy_fj")})
        return out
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


def ratio(mine, kit, keys):
    """The ratio of the sums of `keys`, or a dash where either cell lacks one."""
    values = [found[key] for found in (mine, kit) for key in keys]
    if not all(isinstance(value, float) for value in values):
        return "-"
    return f"{sum(mine[key] for key in keys) / sum(kit[key] for key in keys):.2f}"


def volts(value):
    return f"{value:.1f} V" if round(value, 1) == value else f"{value:g} V"


@dataclass(frozen=True)
class Reading:
    pair: Pair
    corner: cornerlist.Corner
    libraries: dict
    paths: dict


def read(pair, folder, kit):
    """The pair's three Liberty files, read and held against its locked corner; a file that is
    missing or states another corner raises."""
    paths = pair.paths(folder, kit)
    missing = [path for path, _ in paths.values() if not os.path.isfile(path)]
    if missing:
        raise ValueError(f"the {pair.role} pair ({pair.corner}) has no Liberty {' or '.join(missing)}")
    corner = cornerlist.corner(pair.corner)
    libraries = {name: Library(path) for name, (path, _) in paths.items()}
    voltage, temperature, _ = libraries["own"].conditions()
    if not (math.isclose(voltage, corner.vdd) and math.isclose(temperature, corner.temp)):
        raise ValueError(f"{libraries['own'].path} states {voltage:g} V and {temperature:g} C, "
                         f"not the {corner.vdd:g} V and {corner.temp:g} C of {corner.name}")

    # kit files at the corner's temperature, pads at its supply
    for name in ("stdcell", "io"):
        temperature = libraries[name].conditions()[1]
        if not math.isclose(temperature, corner.temp):
            raise ValueError(f"the {pair.role} pair reads {libraries[name].path} at {temperature:g} C, "
                             f"not at the {corner.temp:g} C of {corner.name}")
    supplies = libraries["io"].conditions()[2]
    if "iovdd" not in supplies:
        raise ValueError(f"{libraries['io'].path}: no voltage_map of iovdd")
    if not math.isclose(supplies["iovdd"], corner.vdd):
        raise ValueError(f"the {pair.role} pair reads {libraries['io'].path} with iovdd "
                         f"{supplies['iovdd']:g} V, not the {corner.vdd:g} V of {corner.name}")
    return Reading(pair, corner, libraries, {name: shown for name, (_, shown) in paths.items()})


def readings(folder, kit):
    return [read(pair, folder, kit) for pair in PAIRS]


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "lib"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with lib/ changed since" if dirty else "")


def section(reading):
    libraries, corner = reading.libraries, reading.corner
    kit_voltage = libraries["stdcell"].conditions()[0]
    core, _, supplies = libraries["io"].conditions()
    lines = [f"## {reading.pair.role.capitalize()} corner", "",
             f"Anvek at `{corner.name}` ({corner.process}, {volts(corner.vdd)}, {corner.temp:g} C) is set beside "
             f"the kit's {reading.pair.role} `sg13g2_stdcell` at {volts(kit_voltage)} and the kit's IO cells at "
             f"{volts(core)} core and {volts(supplies['iovdd'])} pad supply, all at {corner.temp:g} C. The load's "
             f"C V^2 at {LOAD_PF * 1000:g} fF, which the energy leaves out, is "
             f"{LOAD_PF * 1e-12 * corner.vdd ** 2 / 1e-15:.0f} fJ at {volts(corner.vdd)} and "
             f"{LOAD_PF * 1e-12 * kit_voltage ** 2 / 1e-15:.0f} fJ at {volts(kit_voltage)}. The files read:", ""]
    lines += [source_line(name, reading.paths[name], libraries[name]) for name in ("own", "stdcell", "io")]
    lines += ["",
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
            lines.append(f"| {row.cell} | {row.library} | {row.pin or '-'} | {shown(values['area_um2'], 2)} "
                         f"| {shown(values['input_ff'], 2)} | {shown(values['rise_ps'])} | {shown(values['fall_ps'])} "
                         f"| {shown(values['fo4_ps'])} | {shown(values['leakage_pw'], 3)} "
                         f"| {shown(values['energy_fj'], 2)} |")
            if row.pin is None:
                notes.append(f"- {row.cell}: area and leakage alone, {TIE_REASON[len('not tabled: '):]}")
            else:
                notes += [f"- {row.cell} {key}: {value}" for key, value in values.items() if isinstance(value, str)]
        mine, kit = found[rows[0]], found[rows[1]]
        ratios.append(f"| {own} / {rows[1].cell} | {ratio(mine, kit, ['area_um2'])} "
                      f"| {ratio(mine, kit, ['input_ff'])} | {ratio(mine, kit, ['rise_ps', 'fall_ps'])} "
                      f"| {ratio(mine, kit, ['fo4_ps'])} |")
    lines += ["", "A dash is a figure that a cell's tables do not give:", ""] + notes if notes else []
    lines += ["", "Ratios, Anvek to `sg13g2_stdcell`:", "",
              "| cells | area | input C | delay at the common point (rise plus fall) | FO4 |",
              "|---|---:|---:|---:|---:|"] + ratios
    return lines


def report(found, when, run):
    lines = ["# Anvek against the kit's cells", "",
             f"Generated by `char/compare.py` (`make compare`); do not edit. Run {when:%Y-%m-%d %H:%M %Z} "
             f"at {run}.", "",
             "Each section sets one Anvek corner beside the kit's `sg13g2_stdcell` and IO Liberty files of the "
             f"same role ({', '.join(reading.pair.role for reading in found)}), and every figure is read from the "
             "Liberty files by the same code. The arc is from the input named to the output, the arc with no "
             f"`when`. Delay is taken from 50 % to 50 %, at input slew {SLEW_NS:g} ns and load "
             f"{LOAD_PF * 1000:g} fF, bilinear between table points. FO4 is the mean of rise and fall delay "
             f"into {FANOUT} times the input's own capacitance, with the input slew iterated to the mean output "
             "transition of the same stage. Leakage is `cell_leakage_power`, or where a cell has none, the sum "
             "over its supplies of the default `leakage_power`. Energy is the mean of the internal rise and fall "
             "energy at the same point, summed over supplies, and each library states its own internal energy."]
    for reading in found:
        lines += [""] + section(reading)
    return "\n".join(lines) + "\n"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise ValueError(f"PDK_ROOT ({root!r}) holds no {KIT}")
    return os.path.join(root, KIT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.compare")
    parser.add_argument("--own-folder", default=OWN_FOLDER, help="folder of the own anvek_CORNER.lib")
    parser.add_argument("--out", default=os.path.join("reports", "compare_kit.md"))
    args = parser.parse_args(argv)
    try:
        found = readings(args.own_folder, kit_root())
        text_out = report(found, datetime.datetime.now().astimezone(), commit())
    except (OSError, ValueError) as error:
        print(f"char.compare: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as stream:
        stream.write(text_out)
    print(text_out, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
