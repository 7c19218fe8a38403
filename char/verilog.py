import argparse
import os
import sys

import jinja2
from liberty.parser import parse_liberty

from char import cells as cellsource
from char import characterise
from char import corners as cornerlist
from char import liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# (input slew index, load index) of the table entry that each specify delay is
VERILOG_POINT = (3, 3)
DIGITS = 4


def text(value):
    return str(value).strip().strip('"')


def condition(side_when, sdf_cond):
    """The `if` of a specify path, from a timing group's when and sdf_cond; '' for a default path."""
    if not side_when and not sdf_cond:
        return ""
    if not sdf_cond:
        raise ValueError(f"the arc when {side_when!r} has no sdf_cond")
    return f"if ({sdf_cond}) "


def paths(cell, library_text, point=VERILOG_POINT):
    """[{pin, output, condition, rise, fall}] of `cell` from the Liberty text: one plain path an
    arc, `if` paths for `when` arcs and `ifnone` for their default."""
    library = parse_liberty(library_text)
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == cell.name]
    if len(found) != 1:
        raise ValueError(f"the Liberty holds {len(found)} cells {cell.name}")
    out = []
    for output in cell.outputs:
        pins = [group for group in found[0].get_groups("pin") if text(group.args[0]) == output]
        if len(pins) != 1:
            raise ValueError(f"{cell.name}: the Liberty holds {len(pins)} pins {output}")
        timings = pins[0].get_groups("timing")
        for pin in cell.inputs:
            own = [group for group in timings if text(group["related_pin"]) == pin]
            conditioned = [group for group in own if group.get("when") is not None]
            for group in own:
                when = text(group["when"]) if group.get("when") is not None else ""
                sdf = text(group["sdf_cond"]) if group.get("sdf_cond") is not None else ""
                prefix = condition(when, sdf)
                if not prefix and conditioned:
                    prefix = "ifnone "
                delays = {}
                for edge in ("rise", "fall"):
                    table = group.get_group(f"cell_{edge}")
                    values = table.get_array("values")
                    delays[edge] = float(values[point[0]][point[1]])
                out.append({"pin": pin, "output": output, "condition": prefix,
                            "rise": f"{delays['rise']:.{DIGITS}f}", "fall": f"{delays['fall']:.{DIGITS}f}"})
            if not own:
                raise ValueError(f"{cell.name}: the Liberty has no arc from {pin} to {output}")
    return out


def point_axes(cell, library_text, point=VERILOG_POINT):
    """(input slew, load) of `point` in the cell's first table."""
    library = parse_liberty(library_text)
    group = [g for g in library.get_groups("cell") if text(g.args[0]) == cell.name][0]
    output = [p for p in group.get_groups("pin") if text(p.args[0]) in cell.outputs][0]
    table = output.get_groups("timing")[0].get_group("cell_rise")
    return (float(table.get_array("index_1")[0][point[0]]), float(table.get_array("index_2")[0][point[1]]))


def render(cell, library_text, library_name):
    """The Verilog text of `cell` with its specify delays from the Liberty text."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(liberty.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True)
    found = [] if cell.physical else paths(cell, library_text)
    slew, load = point_axes(cell, library_text) if found else (None, None)
    ports = list(cell.inputs) + list(cell.outputs)
    return environment.get_template("verilog.v.j2").render(
        cell=cell, ports=ports, paths=found, library=library_name, point=VERILOG_POINT,
        slew=f"{slew:g}" if found else "", load=f"{load:g}" if found else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.verilog")
    parser.add_argument("cell")
    parser.add_argument("--lib", default=None, help="the typical Liberty (default build/lib/anvek_TYPICAL.lib)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        cell = cellsource.load(args.cell)
        name = liberty.library_name(cornerlist.typical().name)
        path = args.lib or os.path.join("build", "lib", f"{name}.lib")
        with open(path) as stream:
            library_text = stream.read()
        text_out = render(cell, library_text, name)
    except FileNotFoundError as error:
        print(f"char.verilog: no file {error.filename}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"char.verilog: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write(text_out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
