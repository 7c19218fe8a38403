import argparse
import concurrent.futures
import json
import os
import sys
import time

from char import cells as cellsource
from char import characterise
from char import corners as cornerlist
from char import ngspice
from char import vtc

SIGNOFF_KEYS = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER")
CURVE = "curve.txt"
DECK = "vtc.sp"


def side_text(arc):
    return ", ".join(f"{pin} {level}" for pin, level in arc.side) or "no side input"


def deck(cell, arc, corner_name, header, netlist, vdd, curve):
    return characterise.templates().get_template("vtc.sp.j2").render(
        cell=cell.name, arc=arc, corner=corner_name, header=header, netlist=os.path.abspath(netlist),
        vdd=vdd, node=characterise.node, wiring=characterise.wiring(cell, netlist),
        step=f"{vtc.STEP_V:g}", curve=curve)


def sweep(cell, arc, corner_name, header, netlist, vdd, folder):
    """Margins of one input in one side state; the curve stays in `folder`."""
    text = deck(cell, arc, corner_name, header, netlist, vdd, CURVE)
    out = ngspice.run(text, folder, DECK)
    characterise.keep(out, folder)
    vin, vout = vtc.read_curve(os.path.join(folder, CURVE))
    return vtc.margins(vin, vout, vdd, arc.inverting)


def corner_header(corner):
    return (f".lib cornerMOShv.lib {corner.section()}\n.temp {corner.temp:g}\n.option seed=1")


def sweeps(cell, corner_name, header, netlist, vdd, folder, pool=None):
    """[(arc, Margins)] of every input in every side state that lets it switch an output."""
    arcs = cell.all_arcs()
    folders = [os.path.join(folder, arc.name()) for arc in arcs]
    if pool is None:
        found = [sweep(cell, arc, corner_name, header, netlist, vdd, path) for arc, path in zip(arcs, folders)]
    else:
        futures = [pool.submit(sweep, cell, arc, corner_name, header, netlist, vdd, path)
                   for arc, path in zip(arcs, folders)]
        found = [future.result() for future in futures]
    return list(zip(arcs, found))


def figures(margins):
    return {"nml_v": margins.nml, "nmh_v": margins.nmh, "vp_v": margins.vp,
            "nml_of_vdd": margins.nml_of_vdd, "nmh_of_vdd": margins.nmh_of_vdd}


def printed(arc, margins):
    lines = [f"# {arc.pin} -> {arc.output}, {side_text(arc)}: VOH {margins.voh:.4f} V, VOL {margins.vol:.4f} V, "
             f"VIL {margins.vil:.4f} V, VIH {margins.vih:.4f} V, {margins.unity_points} unity-gain points"]
    lines += [f"{name} = {value:.6g}" for name, value in figures(margins).items()]
    return "\n".join(lines)


def signoff_vdd(environ):
    """The corner's VDD that signoff passes a bench; a bench not run by signoff raises."""
    missing = [key for key in SIGNOFF_KEYS if not environ.get(key)]
    if missing:
        raise ValueError(f"not run by signoff: {' '.join(missing)} unset")
    try:
        return float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number") from None


def bench(name, environ):
    """Under signoff: sweep every input of cell `name` at the corner that the environment names
    and print its figures."""
    vdd = signoff_vdd(environ)
    cell = cellsource.load(name)
    if cell.physical:
        raise ValueError(f"{name} has no logic, so no transfer curve")
    header = f".include {environ['SIGNOFF_HEADER']}"
    found = sweeps(cell, environ["SIGNOFF_CORNER"], header, environ["SIGNOFF_NETLIST"], vdd,
                   os.path.join(environ["SIGNOFF_DIR"], "vtc"))
    return "\n".join(printed(arc, margins) for arc, margins in found)


def record(arc, margins, folder):
    return {"pin": arc.pin, "output": arc.output, "side": [list(pair) for pair in arc.side],
            "inverting": arc.inverting, "curve": os.path.join(folder, arc.name(), CURVE),
            "voh": margins.voh, "vol": margins.vol, "vil": margins.vil, "vih": margins.vih, "vp": margins.vp,
            "nml": margins.nml, "nmh": margins.nmh, "nml_of_vdd": margins.nml_of_vdd,
            "nmh_of_vdd": margins.nmh_of_vdd, "unity_points": margins.unity_points}


def run(names, corner_names, out, extracted, jobs, log=print):
    """Transfer curves of `names` at `corner_names` into out/CELL/CORNER.json; returns their paths."""
    chosen = [cornerlist.corner(name) for name in corner_names]
    cells = [cell for cell in (cellsource.load(name) for name in names) if not cell.physical]
    netlists = {cell.name: characterise.netlist_of(cell.name, extracted) for cell in cells}
    started = time.monotonic()
    written = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        jobs_of = {}
        for cell in cells:
            for corner in chosen:
                folder = os.path.join(out, cell.name, corner.name)
                jobs_of[(cell.name, corner.name)] = (folder, [
                    (arc, pool.submit(sweep, cell, arc, corner.name, corner_header(corner), netlists[cell.name],
                                      corner.vdd, os.path.join(folder, arc.name())))
                    for arc in cell.all_arcs()])
        for cell in cells:
            for corner in chosen:
                folder, futures = jobs_of[(cell.name, corner.name)]
                found = [(arc, future.result()) for arc, future in futures]
                worst = vtc.worst(found)
                result = {"cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
                          "temp": corner.temp, "netlist": netlists[cell.name], "step_v": vtc.STEP_V,
                          "sweeps": [record(arc, margins, folder) for arc, margins in found],
                          "worst": {kind: {"pin": arc.pin, "side": [list(pair) for pair in arc.side],
                                           "value": getattr(margins, kind), "of_vdd": getattr(margins, f"{kind}_of_vdd")}
                                    for kind, (arc, margins) in worst.items()}}
                path = os.path.join(out, cell.name, f"{corner.name}.json")
                with open(path, "w") as stream:
                    json.dump(result, stream, indent=1)
                written.append(path)
    log(f"vtc: {len(written)} cell corners in {time.monotonic() - started:.1f} s with {jobs} jobs")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.transfer")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("bench", help="a vtc_CELL bench of signoff: one cell at signoff's corner")
    one.add_argument("cell")
    many = commands.add_parser("sweep", help="cells at locked corners, into --out")
    many.add_argument("--cells", nargs="+", required=True)
    many.add_argument("--corners", nargs="+", required=True)
    many.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    many.add_argument("--out", default="build/vtc")
    many.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            print(bench(args.cell, os.environ))
        else:
            if args.jobs < 1:
                raise ValueError("--jobs must be at least 1")
            run(args.cells, args.corners, args.out, args.extracted, args.jobs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"char.transfer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
