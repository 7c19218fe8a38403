"""The row template's numbers, and what every built row cell keeps to."""
import klayout.db as db
import pytest

import kit
from anvek import template
from anvek.layers import LAYERS
from anvek.library import CELLS
from anvek.rules import GRID, RULES
from lay import drawn_layers, labels, open_cell, pin_shapes, region, um


def close(value, expected):
    return abs(value - expected) < 1e-9


def on_grid(value):
    return close(value / GRID, round(value / GRID))


def test_height_fits():
    fits, margin = template.check_height()
    assert fits, f"the y stack overruns the VDD bar by {-margin:.3f} um"
    assert close(template.HEIGHT, 6.72) and close(template.HEIGHT, template.ROWS_N * template.TRACK_Y)


def test_height_of_rows():
    # one track less overruns
    assert template.check_height(template.ROWS_N) == (True, 0.0)
    fits, margin = template.check_height(template.ROWS_N - 1)
    assert not fits and close(margin, -template.TRACK_Y)
    fits, margin = template.check_height(template.ROWS_N + 1)
    assert fits and close(margin, template.TRACK_Y)
    assert template.check_height() == template.check_height(template.ROWS_N)


@pytest.mark.parametrize("rows_n", [0, -16, 15.5, 16.0, "16", None, True])
def test_height_of_rows_refused(rows_n):
    with pytest.raises(ValueError, match=r"^rows_n: "):
        template.check_height(rows_n)


def test_stack_follows_rules():
    gate_to_bar = RULES["Cnt.e"] + RULES["Cnt.a"] + RULES["Cnt.d"] + RULES["Gat.d"]
    assert close(template.BAR, RULES["Cnt.a"] + 2 * RULES["Cnt.c"])
    assert close(template.VSS_BAR[0], -template.VSS_BAR[1]) and close(sum(template.VDD_BAR) / 2, template.HEIGHT)
    assert close(template.NMOS_WIN[0] - template.VSS_BAR[1], RULES["pSD.c1"] + RULES["pSD.j1"])
    assert close(template.PTAP_INNER[0] - template.NMOS_WIN[1], gate_to_bar)
    assert close(template.PTAP_INNER[1] - template.PTAP_INNER[0], template.BAR)
    assert close(template.NWELL_Y0 - template.PTAP_INNER[1], RULES["NW.f1"])
    assert close(template.NTAP_INNER[0] - template.NWELL_Y0, RULES["NW.e1"])
    assert close(template.NTAP_INNER[1] - template.NTAP_INNER[0], template.BAR)
    assert close(template.PMOS_WIN[0] - template.NTAP_INNER[1], gate_to_bar)
    # PMOS gate to the VDD bar
    assert template.VDD_BAR[0] - template.PMOS_WIN[1] >= RULES["pSD.i1"] + RULES["pSD.d1"] - 1e-9
    assert close(template.NWELL_Y1 - template.VDD_BAR[1], RULES["NW.e1"])
    assert close(template.NMOS_WIN[1] - template.NMOS_WIN[0], template.WN_MAX)
    assert close(template.PMOS_WIN[1] - template.PMOS_WIN[0], template.WP_MAX)
    assert close(template.GATE_X0, template.BAR / 2 + RULES["pSD.c1"] + RULES["pSD.j1"])
    assert close(template.NMOS_ACTIV_X0, template.BAR / 2 + RULES["pSD.c1"] + RULES["pSD.d"])
    assert close(template.PMOS_ACTIV_X0, template.BAR / 2 + RULES["pSD.d1"] + RULES["pSD.c"])
    assert close(template.TGO_EXT, template.BAR / 2 + RULES["TGO.a"])


def test_figures_on_grid():
    for name, (value, _why) in template.FIGURES.items():
        for figure in (value if isinstance(value, tuple) else (value,)):
            assert on_grid(figure), f"{name}: {figure} is off the {GRID} um grid"


def test_tracks():
    assert [template.track_x(k) for k in range(4)] == [0.0, 0.48, 0.96, 1.44]
    assert [template.track_y(j) for j in range(3)] == [0.0, 0.42, 0.84]


# built row cells

SIDE_CROSSERS = {"Activ.drawing", "pSD.drawing", "NWell.drawing", "ThickGateOx.drawing"}
RAILS = ("VDD", "VSS")


@pytest.fixture(params=sorted(CELLS))
def row_cell(request, built):
    return open_cell(built[request.param], request.param)


def test_size(row_cell):
    name, layout, cell, box = row_cell
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() == um(template.HEIGHT)
    assert box.width() % um(template.SITE_W) == 0 and box.width() > 0, \
        f"{name}: width {box.width()} nm is not whole sites"


def test_pins_reach_a_via(row_cell):
    """Every signal pin holds an on-grid Via1 landing (Via1 and its Metal1 enclosure, centred on
    a track crossing inside the cell) at two tracks y or more."""
    name, layout, cell, box = row_cell
    landing = kit.rule_value("V1.a") + 2 * kit.rule_value("V1.c")
    half = um(landing) // 2
    sites = box.width() // um(template.SITE_W)
    short = []
    for net, shapes in pin_shapes(layout, cell).items():
        if net in RAILS:
            continue
        assert not shapes.is_empty(), f"{name}: label {net} lies on no Metal1.pin shape"
        assert (shapes - region(layout, cell, "Metal1")).is_empty(), f"{name}: pin {net} not on Metal1"
        best, short_by = 0, None
        pin_box = shapes.bbox()
        for track in range(1, sites):
            x = um(template.track_x(track))
            rows = [row for row in range(template.ROWS_N + 1)
                    if (db.Region(db.Box(x - half, um(template.track_y(row)) - half,
                                         x + half, um(template.track_y(row)) + half)) - shapes).is_empty()]
            best = max(best, len(rows))
            if pin_box.left <= x <= pin_box.right:
                by = max(pin_box.left - (x - half), (x + half) - pin_box.right, 0)
                short_by = by if short_by is None else min(short_by, by)
        if best < 2:
            how = (f"crosses no x = {template.SITE_W} k" if short_by is None
                   else f"{short_by / 1000:.3f} um short in x")
            short.append(f"{net} ({pin_box.left / 1000:.3f}..{pin_box.right / 1000:.3f}: {how})")
    assert not short, f"{name}: no Via1 landing of {landing:g} um at two tracks in pins " + ", ".join(short)


def test_sides(row_cell):
    name, layout, cell, box = row_cell
    width = box.width()
    names = {pair: layer_name for layer_name, pair in LAYERS.items()}
    for pair, shapes in drawn_layers(layout, cell).items():
        layer_name = names.get(pair, f"{pair[0]}/{pair[1]}")
        if layer_name in SIDE_CROSSERS:
            continue
        extent = shapes.bbox()
        assert extent.left >= 0 and extent.right <= width, f"{name}: {layer_name} crosses a side ({extent})"
    keep = um(template.SIDE_KEEP)
    contacts = region(layout, cell, "Cont").bbox()
    assert contacts.left >= keep and contacts.right <= width - keep, \
        f"{name}: Cont within {template.SIDE_KEEP} of a side"
    pins = pin_shapes(layout, cell)
    rails = db.Region()
    for net in RAILS:
        assert pins.get(net) is not None and pins[net].count() == 1, f"{name}: no single {net} rail pin"
        extent = pins[net].bbox()
        assert (extent.left, extent.right) == (0, width), \
            f"{name}: {net} rail spans {extent.left}..{extent.right}, not 0..{width}"
        rails += pins[net]
    rest = region(layout, cell, "Metal1") - rails
    if not rest.is_empty():
        extent = rest.bbox()
        assert extent.left >= keep and extent.right <= width - keep, \
            f"{name}: Metal1 within {template.SIDE_KEEP} of a side ({extent})"


def test_rail_contacts_mid_site(row_cell):
    name, layout, cell, box = row_cell
    sites = box.width() // um(template.SITE_W)
    mids = [um(template.SITE_W) * site + um(template.SITE_W) // 2 for site in range(sites)]
    contacts = [polygon.bbox() for polygon in region(layout, cell, "Cont").each()]
    for y in (0, um(template.HEIGHT)):
        xs = sorted(contact.center().x for contact in contacts if contact.bottom < y < contact.top)
        assert xs == mids, f"{name}: contacts across the rail at y = {y} nm lie at {xs}, not {mids}"
        assert all(contact.center().y == y for contact in contacts if contact.bottom < y < contact.top)


def test_labels_are_pins(row_cell):
    name, layout, cell, box = row_cell
    nets = [net for net, _ in labels(layout, cell)]
    assert len(nets) == len(set(nets)), f"{name}: a net labelled twice: {nets}"
    assert set(RAILS) <= set(nets)
