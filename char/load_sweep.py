import argparse
import concurrent.futures
import json
import math
import os
import sys
import time

import numpy

from char import cells as cellsource
from char import characterise
from char import corners as cornerlist
from char import liberty
from char import ngspice

SLEW_NS = characterise.SLEWS_NS[len(characterise.SLEWS_NS) // 2]
MIDDLE_DIGITS = 7


def sweep_loads(grid_pf):
    """The Liberty's grid loads (pF) with the geometric middle of each neighbouring pair between them."""
    characterise.check_axis(grid_pf, "grid load")
    middles = [round(math.sqrt(low * high), MIDDLE_DIGITS) for low, high in zip(grid_pf, grid_pf[1:])]
    loads = [grid_pf[0]]
    for middle, high in zip(middles, grid_pf[1:]):
        loads += [middle, high]
    characterise.check_axis(loads, "swept load")
    return loads


def transition_estimate(result):
    """Output transition (ns) against load (pF) at the swept input slew, the slower edge of every arc,
    from the characterisation: it sets each transient's step and length."""
    row = characterise.SLEWS_NS.index(SLEW_NS)
    loads = numpy.array(result["loads"], dtype=float)
    slowest = numpy.max([[max(rise, fall) for rise, fall in zip(arc["tables"]["rise_transition"][row],
                                                                arc["tables"]["fall_transition"][row])]
                         for arc in result["arcs"]], axis=0)
    return lambda load: float(numpy.interp(load, loads, slowest))


def delays(arc, corner, grid, values):
    """{"rise_ns": [...], "fall_ns": [...]}: output rise and fall delays at each load; an output that
    does not settle at its rail raises."""
    out = {"rise_ns": [], "fall_ns": []}
    for point in grid:
        for edge in ("rise", "fall"):
            settled = values[f"settled_{edge}_{point.tag}"]
            rail = corner.vdd if edge == "rise" else 0.0
            if abs(settled - rail) > characterise.SETTLE_SHARE * corner.vdd:
                raise ValueError(f"{arc.name()} {corner.name} load {point.cload}: the output {edge} ends at "
                                 f"{settled:.4g} V, not at {rail:g} V")
            out[f"{edge}_ns"].append(values[f"delay_{edge}_{point.tag}"] / characterise.NANO)
    return out


def run_arc(cell, arc, corner, netlist, loads, estimate, folder):
    grid = characterise.points(loads, estimate, (SLEW_NS,))
    text = characterise.arc_deck(cell, arc, corner, netlist, loads, estimate, (SLEW_NS,))
    out = ngspice.run(text, folder, "load.sp")
    characterise.keep(out, folder)
    values = characterise.measurements(out, characterise.measurement_names(arc, grid))
    return delays(arc, corner, grid, values)


def run(names, corner_names, out, extracted, characterised, jobs, log=print):
    """Delay against load of every arc of `names` at `corner_names`, into out/CELL/CORNER.load.json."""
    chosen = [cornerlist.corner(name) for name in corner_names]
    cells = [cell for cell in (cellsource.load(name) for name in names) if not cell.physical]
    started = time.monotonic()
    written = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = []
        for cell in cells:
            netlist = characterise.netlist_of(cell.name, extracted)
            for corner in chosen:
                result = liberty.read_result(os.path.join(characterised, cell.name, f"{corner.name}.json"),
                                             cell, corner)
                loads = sweep_loads(result["loads"])
                estimate = transition_estimate(result)
                futures = [(arc, pool.submit(run_arc, cell, arc, corner, netlist, loads, estimate,
                                             os.path.join(out, cell.name, corner.name, f"load_{arc.name()}")))
                           for arc in cell.all_arcs()]
                pending.append((cell, corner, loads, result, futures))
        for cell, corner, loads, result, futures in pending:
            record = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                      "slew_ns": SLEW_NS, "max_capacitance_pf": result["max_capacitance"], "loads_pf": loads,
                      "grid_loads_pf": result["loads"],
                      "arcs": [{"pin": arc.pin, "output": arc.output, "side": [list(pair) for pair in arc.side],
                                "inverting": arc.inverting, **future.result()} for arc, future in futures]}
            path = os.path.join(out, cell.name, f"{corner.name}.load.json")
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as stream:
                json.dump(record, stream, indent=1)
            written.append(path)
    log(f"load sweep: {len(written)} cell corners in {time.monotonic() - started:.1f} s with {jobs} jobs")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.load_sweep")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/vtc")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--characterised", default="build/char")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise ValueError("--jobs must be at least 1")
        run(args.cells, args.corners, args.out, args.extracted, args.characterised, args.jobs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"char.load_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
