"""The row template's numbers, and what every built row cell keeps to: site grid, pins on the
router's tracks, what may cross a cell's sides, rail contacts."""
import klayout.db as db
import pytest

import kit
from anvek import template as T
from anvek.library import CELLS
from anvek.layers import LAYERS
from anvek.rules import RULES as R
from lay import drawn_layers, labels, open_cell, pin_shapes, region, um


def close(a, b):
    return abs(a - b) < 1e-9


def on_grid(v):
    return close(v / 0.005, round(v / 0.005))


def test_height_fits():
    fits, margin = T.check_height()
    assert fits, f"the y stack overruns the VDD bar by {-margin:.3f} um"
    assert close(T.HEIGHT, 6.72) and close(T.HEIGHT, T.ROWS_N * T.TRACK_Y)


def test_height_of_rows():
    # the stack fits ROWS_N tracks exactly; one track less overruns the VDD bar by that track
    assert T.check_height(T.ROWS_N) == (True, 0.0)
    fits, margin = T.check_height(T.ROWS_N - 1)
    assert not fits and close(margin, -T.TRACK_Y)
    fits, margin = T.check_height(T.ROWS_N + 1)
    assert fits and close(margin, T.TRACK_Y)
    assert T.check_height() == T.check_height(T.ROWS_N)


@pytest.mark.parametrize("rows_n", [0, -16, 15.5, 16.0, "16", None, True])
def test_height_of_rows_refused(rows_n):
    with pytest.raises(ValueError, match=r"^rows_n: "):
        T.check_height(rows_n)


def test_stack_follows_rules():
    assert close(T.BAR, R["Cnt.a"] + 2 * R["Cnt.c"])
    assert close(T.VSS_BAR[0], -T.VSS_BAR[1]) and close(sum(T.VDD_BAR) / 2, T.HEIGHT)
    assert close(T.NMOS_WIN[0] - T.VSS_BAR[1], R["pSD.c1"] + R["pSD.j1"])
    assert close(T.PTAP_INNER[0] - T.NMOS_WIN[1], R["Cnt.e"] + R["Cnt.a"] + R["Cnt.d"] + R["Gat.d"])
    assert close(T.PTAP_INNER[1] - T.PTAP_INNER[0], T.BAR)
    assert close(T.NWELL_Y0 - T.PTAP_INNER[1], R["NW.f1"])
    assert close(T.NTAP_INNER[0] - T.NWELL_Y0, R["NW.e1"])
    assert close(T.NTAP_INNER[1] - T.NTAP_INNER[0], T.BAR)
    assert close(T.PMOS_WIN[0] - T.NTAP_INNER[1], R["Cnt.e"] + R["Cnt.a"] + R["Cnt.d"] + R["Gat.d"])
    # PMOS gate to the VDD bar: pSD.i1 around the gate, pSD.d1 to the bar's N+ Activ
    assert T.VDD_BAR[0] - T.PMOS_WIN[1] >= R["pSD.i1"] + R["pSD.d1"] - 1e-9
    assert close(T.NWELL_Y1 - T.VDD_BAR[1], R["NW.e1"])
    assert close(T.NMOS_WIN[1] - T.NMOS_WIN[0], T.WN_MAX) and close(T.PMOS_WIN[1] - T.PMOS_WIN[0], T.WP_MAX)
    assert close(T.GATE_X0, T.BAR / 2 + R["pSD.c1"] + R["pSD.j1"])
    assert close(T.NMOS_ACTIV_X0, T.BAR / 2 + R["pSD.c1"] + R["pSD.d"])
    assert close(T.PMOS_ACTIV_X0, T.BAR / 2 + R["pSD.d1"] + R["pSD.c"])
    assert close(T.TGO_EXT, T.BAR / 2 + R["TGO.a"])


def test_figures_on_grid():
    for name, (value, _why) in T.FIGURES.items():
        for v in (value if isinstance(value, tuple) else (value,)):
            assert on_grid(v), f"{name}: {v} is off the 5 nm grid"


def test_tracks():
    assert [T.track_x(k) for k in range(4)] == [0.0, 0.48, 0.96, 1.44]
    assert [T.track_y(j) for j in range(3)] == [0.0, 0.42, 0.84]


# built row cells

SIDE_CROSSERS = {"Activ.drawing", "pSD.drawing", "NWell.drawing", "ThickGateOx.drawing"}
RAILS = ("VDD", "VSS")


@pytest.fixture(params=sorted(CELLS))
def row_cell(request, built):
    return open_cell(built[request.param], request.param)


def test_size(row_cell):
    name, ly, cell, bb = row_cell
    assert (bb.left, bb.bottom) == (0, 0)
    assert bb.height() == um(T.HEIGHT)
    assert bb.width() % um(T.SITE_W) == 0 and bb.width() > 0, f"{name}: width {bb.width()} nm is not whole sites"


def test_pins_reach_a_via(row_cell):
    """Every signal pin holds an on-grid Via1 landing (Via1 plus its Metal1 enclosure, centred on
    a crossing x = 0.48 k, y = 0.42 j, k = 1 .. sites - 1) at two tracks y or more."""
    name, ly, cell, bb = row_cell
    half = um(kit.rule_value("V1.a") + 2 * kit.rule_value("V1.c")) // 2   # 0.21 / 2
    sites = bb.width() // um(T.SITE_W)
    short = []
    for net, shapes in pin_shapes(ly, cell).items():
        if net in RAILS:
            continue
        assert not shapes.is_empty(), f"{name}: label {net} lies on no Metal1.pin shape"
        assert (shapes - region(ly, cell, "Metal1")).is_empty(), f"{name}: pin {net} not on Metal1"
        best, short_by = 0, None
        b = shapes.bbox()
        for k in range(1, sites):
            x = um(T.track_x(k))
            ys = [j for j in range(T.ROWS_N + 1)
                  if (db.Region(db.Box(x - half, um(T.track_y(j)) - half, x + half, um(T.track_y(j)) + half))
                      - shapes).is_empty()]
            best = max(best, len(ys))
            if b.left <= x <= b.right:
                by = max(b.left - (x - half), (x + half) - b.right, 0)
                short_by = by if short_by is None else min(short_by, by)
        if best < 2:
            how = "crosses no x = 0.48 k" if short_by is None else f"{short_by / 1000:.3f} um short in x"
            short.append(f"{net} ({b.left / 1000:.3f}..{b.right / 1000:.3f}: {how})")
    assert not short, f"{name}: no Via1 landing of 0.21 um at two tracks in pins " + ", ".join(short)


def test_sides(row_cell):
    name, ly, cell, bb = row_cell
    W = bb.width()
    by_ld = {ld: n for n, ld in LAYERS.items()}
    for ld, r in drawn_layers(ly, cell).items():
        lname = by_ld.get(ld, f"{ld[0]}/{ld[1]}")
        if lname in SIDE_CROSSERS:
            continue
        rb = r.bbox()
        assert rb.left >= 0 and rb.right <= W, f"{name}: {lname} crosses a side ({rb})"
    keep = um(T.SIDE_KEEP)
    cont = region(ly, cell, "Cont").bbox()
    assert cont.left >= keep and cont.right <= W - keep, f"{name}: Cont within {T.SIDE_KEEP} of a side"
    pins = pin_shapes(ly, cell)
    rails = db.Region()
    for net in RAILS:
        assert pins.get(net) is not None and pins[net].count() == 1, f"{name}: no single {net} rail pin"
        rb = pins[net].bbox()
        assert (rb.left, rb.right) == (0, W), f"{name}: {net} rail spans {rb.left}..{rb.right}, not 0..{W}"
        rails += pins[net]
    rest = region(ly, cell, "Metal1") - rails
    if not rest.is_empty():
        rb = rest.bbox()
        assert rb.left >= keep and rb.right <= W - keep, f"{name}: Metal1 within {T.SIDE_KEEP} of a side ({rb})"


def test_rail_contacts_mid_site(row_cell):
    name, ly, cell, bb = row_cell
    sites = bb.width() // um(T.SITE_W)
    mids = [um(T.SITE_W) * k + um(T.SITE_W) // 2 for k in range(sites)]
    conts = [p.bbox() for p in region(ly, cell, "Cont").each()]
    for y in (0, um(T.HEIGHT)):
        xs = sorted(b.center().x for b in conts if b.bottom < y < b.top)
        assert xs == mids, f"{name}: contacts across the rail at y = {y} nm lie at {xs}, not {mids}"
        assert all(b.center().y == y for b in conts if b.bottom < y < b.top)


def test_labels_are_pins(row_cell):
    name, ly, cell, bb = row_cell
    nets = [n for n, _ in labels(ly, cell)]
    assert len(nets) == len(set(nets)), f"{name}: a net labelled twice: {nets}"
    assert set(RAILS) <= set(nets)
