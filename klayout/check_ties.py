"""Own check of a row cell's well and substrate ties (its ptap1 and ntap1 rings).

    python klayout/check_ties.py build/gds/CELL.gds [...]

signoff's lvs does not judge a row cell's ties in the cell itself ("a tap's ties to the wells are
not judged in its own cell"); in Anvek every row cell carries its own rings, which serve as taps
(docs/template.md). Until the routed block lets signoff compare each transistor's body, this
check stands in (signoff/pending, the 'tool:' row of the ring_contacts fault). For each cell:

- a tie is a piece of merged Activ with no gate on it; in pSD outside NWell it is a substrate tie
  (ptap1), in NWell outside pSD an NWell tie (ntap1);
- the cell has at least one ptap1 and one ntap1 tie;
- each tie has a Cont, at least one of its Conts lies under the Metal1 of its rail (VSS for
  ptap1, VDD for ntap1, found by the Metal1 text label), and no part of it lies farther than
  LU.d1 (ptap1) or LU.d (ntap1), 6 um, from one of its Conts.

Prints one line per cell; exits 1 when a cell fails, 2 when an input can't be read.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import klayout.db as db  # noqa: E402

from anvek.layers import layer  # noqa: E402
from anvek.rules import RULES  # noqa: E402


class InputError(Exception):
    pass


def _disc(radius_dbu, n=64):
    """A polygon inscribed in a circle: a Minkowski sum with it never reaches past the radius."""
    pts = [db.Point(int(math.floor(radius_dbu * math.cos(2 * math.pi * k / n))),
                    int(math.floor(radius_dbu * math.sin(2 * math.pi * k / n)))) for k in range(n)]
    return db.Polygon(pts)


def check_cell(gds, name=None):
    """Return (ok, lines) for the cell named `name` (default: the GDS file's stem)."""
    if not os.path.isfile(gds):
        raise InputError(f"{gds}: no such file")
    name = name or os.path.splitext(os.path.basename(gds))[0]
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise InputError(f"{gds}: can't read: {e}") from None
    top = ly.cell(name)
    if top is None:
        raise InputError(f"{gds}: no cell {name}")

    def reg(lname):
        r = db.Region(top.begin_shapes_rec(ly.layer(*layer(lname))))
        r.flatten()
        return r.merged()

    activ, poly, psd, nwell = reg("Activ.drawing"), reg("GatPoly.drawing"), reg("pSD.drawing"), reg("NWell.drawing")
    cont, m1 = reg("Cont.drawing"), reg("Metal1.drawing")
    labels = {}
    for it in top.begin_shapes_rec(ly.layer(*layer("Metal1.text"))):
        s = it.shape()
        if s.is_text():
            labels.setdefault(s.text.string, []).append(it.trans() * db.Point(s.text.x, s.text.y))
    rails = {}
    for net in ("VSS", "VDD"):
        if net not in labels:
            raise InputError(f"{name}: no Metal1 label {net}")
        rails[net] = db.Region([p for p in m1.each() if any(p.inside(pt) for pt in labels[net])])

    gates = activ & poly
    ties = activ.not_interacting(gates)
    kinds = {
        "ptap1": (ties.inside(psd).outside(nwell), "VSS", RULES["LU.d1"]),
        "ntap1": (ties.inside(nwell).outside(psd), "VDD", RULES["LU.d"]),
    }
    ok, lines = True, []
    dbu = ly.dbu
    for kind, (found, net, reach) in kinds.items():
        n_ties = found.count()
        if n_ties == 0:
            ok = False
            lines.append(f"FAIL {name}: no {kind} tie")
            continue
        kind_ok = True
        for tie in found.each():
            t = db.Region(tie)
            c = cont & t
            where = f"{kind} tie at ({tie.bbox().left * dbu:.3f}, {tie.bbox().bottom * dbu:.3f})"
            if c.is_empty():
                kind_ok = False
                lines.append(f"FAIL {name}: {where} has no contact")
                continue
            on_rail = c.inside(rails[net])
            if on_rail.is_empty():
                kind_ok = False
                lines.append(f"FAIL {name}: {where} has no contact under the {net} rail's Metal1")
            far = t - c.minkowski_sum(_disc(reach / dbu))
            if not far.is_empty():
                kind_ok = False
                b = far.bbox()
                lines.append(f"FAIL {name}: {where} reaches farther than {reach:g} um from a contact, "
                             f"at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f})")
        ok &= kind_ok
        if kind_ok:
            lines.append(f"ok   {name}: {n_ties} {kind} tie(s), contacted to {net}")
    return ok, lines


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    failed = False
    for gds in argv:
        try:
            ok, lines = check_cell(gds)
        except InputError as e:
            print(f"ERROR {e}")
            return 2
        print("\n".join(lines))
        failed |= not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
