import argparse
import os
import sys

from char import cells as cellsource
from char import characterise
from char import corners as cornerlist
from char import ngspice
from char import transfer

CELL = "an_tie"
DECK = "hold.sp"
LOAD_A = 1e-6
LIMIT_V = 0.010
# supply ramps from 0 V (s); each holds its end for this many ramps before the load and after it
RAMPS_S = (1e-7, 1e-5)
SETTLE_RAMPS = 3


def deck(cell, corner_name, header, netlist, vdd):
    return characterise.templates().get_template("hold.sp.j2").render(
        cell=cell.name, corner=corner_name, header=header, netlist=os.path.abspath(netlist), vdd=vdd,
        node=characterise.node, wiring=characterise.wiring(cell, netlist), current=LOAD_A,
        ramps=RAMPS_S, settle=SETTLE_RAMPS)


def names():
    out = ["dc_hi", "dc_lo"]
    for index in range(len(RAMPS_S)):
        out += [f"{kind}_{index}" for kind in ("start_hi", "start_lo", "held_hi", "held_lo")]
    return out


def figures(values, vdd):
    """[(name, volts)] to print: how far HI lies from VDD and LO from VSS, either side, loaded at
    the dc point and after each ramp, and unloaded after each ramp."""
    out = [("hi_drop_v", abs(vdd - values["dc_hi"])), ("lo_rise_v", abs(values["dc_lo"]))]
    for index in range(len(RAMPS_S)):
        out += [("hi_drop_v", abs(vdd - values[f"held_hi_{index}"])),
                ("lo_rise_v", abs(values[f"held_lo_{index}"])),
                ("hi_startup_drop_v", abs(vdd - values[f"start_hi_{index}"])),
                ("lo_startup_rise_v", abs(values[f"start_lo_{index}"]))]
    return out


def problems(found, limit=LIMIT_V):
    """Each figure past `limit`, or not a number."""
    return [f"{name} = {value:.6g} V, past {limit:g} V" for name, value in found if not value <= limit]


def simulate(corner_name, header, netlist, vdd, folder):
    cell = cellsource.load(CELL)
    out = ngspice.run(deck(cell, corner_name, header, netlist, vdd), folder, DECK)
    characterise.keep(out, folder)
    return figures(characterise.measurements(out, names()), vdd)


def printed(found):
    return "\n".join(f"{name} = {value:.6g}" for name, value in found)


def bench(environ):
    """Under signoff: the hold of an_tie at the corner that the environment names."""
    vdd = transfer.signoff_vdd(environ)
    header = f".include {environ['SIGNOFF_HEADER']}"
    return simulate(environ["SIGNOFF_CORNER"], header, environ["SIGNOFF_NETLIST"], vdd,
                    os.path.join(environ["SIGNOFF_DIR"], "hold"))


def sweep(corner_names, extracted, out):
    """Every named locked corner on the extracted netlist; the figures of each, and the problems."""
    netlist = characterise.netlist_of(CELL, extracted)
    rows, found_problems = [], []
    for name in corner_names:
        corner = cornerlist.corner(name)
        found = simulate(name, transfer.corner_header(corner), netlist, corner.vdd, os.path.join(out, name))
        rows.append((name, found))
        found_problems += [f"{name}: {problem}" for problem in problems(found)]
    return rows, found_problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.hold")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the hold_an_tie bench of signoff, at signoff's corner")
    many = commands.add_parser("sweep", help="locked corners, into --out")
    many.add_argument("--corners", nargs="+", required=True)
    many.add_argument("--extracted", default="build/extracted")
    many.add_argument("--out", default="build/hold")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            print(printed(bench(os.environ)))
            return 0
        rows, found_problems = sweep(args.corners, args.extracted, args.out)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"char.hold: {error}", file=sys.stderr)
        return 1
    for name, found in rows:
        print(f"# {name}\n{printed(found)}")
    for problem in found_problems:
        print(f"char.hold: {problem}", file=sys.stderr)
    return 1 if found_problems else 0


if __name__ == "__main__":
    sys.exit(main())
