import argparse
import json
import math
import os
import re
import sys

import jinja2

from char import cells as cellsource
from char import characterise
from char import corners as cornerlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "char", "templates")
PREFIX = "anvek"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")
TABLES = DELAY_TABLES + ENERGY_TABLES
CAPACITANCES = ("rise_capacitance", "fall_capacitance")
DIGITS = 6


def library_name(corner_name):
    return f"{PREFIX}_{corner_name}"


def number(value):
    if not math.isfinite(value):
        raise ValueError(f"{value} is not a number")
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def axis(values):
    return ", ".join(number(value) for value in values)


def table_text(rows, indent=" " * 12):
    return f", \\\n".join(f'{indent}"{axis(row)}"' for row in rows)


SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def lef_area(path, name):
    """Width times height of MACRO `name` in the LEF at `path`, in um2."""
    try:
        with open(path) as stream:
            text = stream.read()
    except FileNotFoundError:
        raise ValueError(f"no LEF {path}") from None
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no MACRO {name}")
    size = SIZE.search(match.group(1))
    if not size:
        raise ValueError(f"{path}: MACRO {name} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise ValueError(f"{path}: cannot read SIZE of {name}") from None
    if not (width > 0 and height > 0):
        raise ValueError(f"{path}: MACRO {name} has SIZE {width} BY {height}")
    return round(width * height, 6)


def check_table(table, rows, columns, what):
    if len(table) != rows or any(len(row) != columns for row in table):
        raise ValueError(f"{what}: not a {rows} x {columns} table")
    for row in table:
        for value in row:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{what}: {value!r} is not a number")


def read_result(path, cell, corner):
    """A characterisation result, checked against the cell's function source and the corner."""
    try:
        with open(path) as stream:
            result = json.load(stream)
    except FileNotFoundError:
        raise ValueError(f"no characterisation {path} (make char)") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    try:
        if result["cell"] != cell.name or result["corner"] != corner.name:
            raise ValueError(f"{path} holds {result['cell']} at {result['corner']}")
        if (result["vdd"], result["temp"], result["process"]) != (corner.vdd, corner.temp, corner.process):
            raise ValueError(f"{path}: its corner differs from the locked {corner.name}")
        if not cell.inputs:
            if result["arcs"] != [] or "loads" in result:
                raise ValueError(f"{path}: {cell.name} has no inputs, yet the result holds arcs or a load axis")
            check_leakage(path, cell, result)
            return result
        slews, loads = result["slews"], result["loads"]
        characterise.check_axis(slews, f"{path}: slew")
        characterise.check_axis(loads, f"{path}: load")
        if list(slews) != list(characterise.SLEWS_NS):
            raise ValueError(f"{path}: slew axis {slews}, not the library's {list(characterise.SLEWS_NS)}")
        if list(loads) != characterise.load_axis(result["max_capacitance"]):
            raise ValueError(f"{path}: load axis {loads} is not the one of maximum capacitance "
                             f"{result['max_capacitance']} pF")
        point = result["capacitance_point"]
        if (len(point) != 2 or not all(isinstance(index, int) for index in point)
                or not (0 <= point[0] < len(slews) and 0 <= point[1] < len(loads))):
            raise ValueError(f"{path}: capacitance point {point} is not a grid point")
        expected = {(arc.pin, arc.output, tuple(arc.side), arc.inverting) for arc in cell.all_arcs()}
        found = {(arc["pin"], arc["output"], tuple(tuple(pair) for pair in arc["side"]), arc["inverting"])
                 for arc in result["arcs"]}
        if expected != found or len(result["arcs"]) != len(expected):
            raise ValueError(f"{path}: its arcs and their senses are not those of {cell.name}'s function")
        for arc in result["arcs"]:
            for key in TABLES + CAPACITANCES:
                check_table(arc["tables"][key], len(slews), len(loads), f"{path}: {arc['pin']} {key}")
        check_leakage(path, cell, result)
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: cannot read {error}") from None
    return result


def check_leakage(path, cell, result):
    states = [entry["state"] for entry in result["leakage"]]
    if sorted(map(lambda s: sorted(s.items()), states)) != sorted(map(lambda s: sorted(s.items()), cell.levels())):
        raise ValueError(f"{path}: the leakage does not cover every input state once")
    for entry in result["leakage"]:
        if not (isinstance(entry["power"], (int, float)) and math.isfinite(entry["power"]) and entry["power"] >= 0):
            raise ValueError(f"{path}: leakage {entry['power']!r} in state {entry['state']}")


def slowest(tables):
    """Each table entry's greatest value over `tables` ({name: rows} each): the default arc of a
    pin with several side states, no less than any state in any entry."""
    if not tables:
        raise ValueError("no tables to take the slowest of")
    out = {}
    for key in tables[0]:
        out[key] = [[max(values) for values in zip(*rows)] for rows in zip(*(table[key] for table in tables))]
    return out


def when(side):
    return " & ".join(pin if level else f"!{pin}" for pin, level in side)


def sdf_cond(side):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side)


def state_when(cell, state):
    return " & ".join(pin if state[pin] else f"!{pin}" for pin in cell.inputs)


def arc_views(arcs):
    """Timing views of one (pin, output): one plain arc, or a `when` arc a side state and a default
    arc that keeps, entry by entry, the greatest value over the states."""
    def view(arc, tables, conditioned):
        return {"pin": arc["pin"], "sense": "negative_unate" if arc["inverting"] else "positive_unate",
                "when": when(arc["side"]) if conditioned else "",
                "sdf_cond": sdf_cond(arc["side"]) if conditioned else "",
                "values": tables,
                "tables": {key: table_text(tables[key]) for key in TABLES}}
    if len(arcs) == 1:
        return [view(arcs[0], arcs[0]["tables"], False)]
    if len({arc["inverting"] for arc in arcs}) != 1:
        raise ValueError(f"{arcs[0]['pin']}: side states of different senses")
    default = slowest([{key: arc["tables"][key] for key in TABLES} for arc in arcs])
    return [view(arc, arc["tables"], True) for arc in arcs] + [view(arcs[0], default, False)]


def pin_capacitance(arcs, point):
    """{rise_capacitance, fall_capacitance, capacitance} of an input from its arcs at grid `point`:
    the greatest over its side states; capacitance is the mean of rise and fall."""
    i, j = point
    out = {key: max(arc["tables"][key][i][j] for arc in arcs) for key in CAPACITANCES}
    out["capacitance"] = (out["rise_capacitance"] + out["fall_capacitance"]) / 2
    return {key: number(value) for key, value in out.items()}


def cell_view(cell, result, area):
    if cell.physical:
        return {"name": cell.name, "area": number(area), "physical": cell.physical, "inputs": [], "outputs": []}
    inputs = []
    for pin in cell.inputs:
        arcs = [arc for arc in result["arcs"] if arc["pin"] == pin]
        inputs.append({"name": pin, **pin_capacitance(arcs, result["capacitance_point"])})
    outputs = []
    for output, function in cell.outputs.items():
        arcs = []
        for pin in cell.inputs:
            own = [arc for arc in result["arcs"] if arc["pin"] == pin and arc["output"] == output]
            if own:
                arcs += arc_views(own)
        view = {"name": output, "function": function.liberty(), "arcs": arcs}
        if cell.inputs:
            view.update(max_capacitance=number(result["max_capacitance"]), loads=axis(result["loads"]))
        outputs.append(view)
    # a cell with no inputs has one state, which cell_leakage_power alone gives
    states = [{"when": state_when(cell, entry["state"]), "value": number(entry["power"] * 1e12)}
              for entry in result["leakage"]] if cell.inputs else []
    leakage = sum(entry["power"] for entry in result["leakage"]) / len(result["leakage"]) * 1e12
    return {"name": cell.name, "area": number(area), "physical": "", "inputs": inputs, "outputs": outputs,
            "states": states, "leakage": number(leakage)}


def render(corner, views, template_loads):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("liberty.lib.j2").render(
        library=library_name(corner.name), corner=corner, vdd=number(corner.vdd), temp=number(corner.temp), cells=views, slews=axis(characterise.SLEWS_NS),
        template_loads=axis(template_loads), max_transition=number(characterise.MAX_TRANSITION_NS),
        mid=number(characterise.DELAY_MID * 100), low=number(characterise.SLEW_LOW * 100),
        high=number(characterise.SLEW_HIGH * 100))


def build(names, corner_name, char_dir, lef_dir):
    """The Liberty text of `names` at `corner_name`."""
    corner = cornerlist.corner(corner_name)
    views = []
    template_loads = None
    for name in names:
        cell = cellsource.load(name)
        area = lef_area(os.path.join(lef_dir, name, f"{name}.lef"), name)
        result = None
        if not cell.physical:
            result = read_result(os.path.join(char_dir, name, f"{corner.name}.json"), cell, corner)
            template_loads = template_loads or result.get("loads")
        views.append(cell_view(cell, result, area))
    if template_loads is None:
        raise ValueError("no cell with timing arcs: a Liberty needs at least one")
    return render(corner, views, template_loads)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.liberty")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", default="build/cells")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = build(args.cells, args.corner, args.char, args.lef)
    except (OSError, ValueError) as error:
        print(f"char.liberty: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
