import dataclasses
import re
import tomllib
from decimal import Decimal

import klayout.db as db
import pytest

import cdl
from anvek import template
from anvek.layers import layer
from anvek.library import CELLS
from anvek.rules import GRID
from lay import ROOT, load_script, open_cell, read_gds, region, um

CASES = ROOT / "tests" / "cases"
SIZING_CASES = CASES / "sizing"
LIMITS = ROOT / "signoff" / "anvek.limits.toml"
SIZED = ("an_inv_x1", "an_inv_x2", "an_inv_x4", "an_nand2_x1", "an_nor2_x1", "an_aoi21_x1", "an_buf_x4",
         "an_buf_x16", "an_tie")
# fill cells and their width in sites
FILLS = {"an_fill4": 4, "an_fill1": 1}
PHYSICAL = ("an_tap", *FILLS)


def cell_cdl(name):
    return ROOT / "cells" / name / f"{name}.cdl"


def output_pin(path, name):
    ports, directions = load_script("write_lef").pininfo(path, name)
    outputs = [port for port in ports if directions[port] == "O"]
    if len(outputs) != 1:
        raise ValueError(f"{path}: {name} has outputs {outputs}, not one")
    return outputs[0]


def problems(path, name):
    """Every sizing problem of cell `name` in the CDL at `path`."""
    subcircuit = cdl.read_cell(path, name)
    found = cdl.sizing_problems(subcircuit)
    if cdl.drive_strength(name) > 1:
        found += cdl.output_stage_problems(subcircuit, output_pin(path, name))
    return found


# the cells' netlists

def test_every_cell_with_devices_is_sized():
    with_devices = {name for name in CELLS if cdl.read_cell(cell_cdl(name), name).devices}
    assert with_devices == set(SIZED)


@pytest.mark.parametrize("name", PHYSICAL)
def test_physical_cell_has_no_device(name):
    subcircuit = cdl.read_cell(cell_cdl(name), name)
    assert subcircuit.ports == ("VDD", "VSS")
    assert subcircuit.devices == ()


def test_every_cell_is_sized_or_physical():
    assert sorted(CELLS) == sorted(SIZED + PHYSICAL)


@pytest.mark.parametrize("name", SIZED)
def test_sizing(name):
    assert problems(cell_cdl(name), name) == []


@pytest.mark.parametrize("name, drive", [("an_buf_x4", 4), ("an_buf_x16", 16)])
def test_buffer_output_stage_is_checked(name, drive):
    subcircuit = cdl.read_cell(cell_cdl(name), name)
    assert cdl.drive_strength(name) == drive
    assert [mos.name for mos in subcircuit.devices if "X" in (mos.drain, mos.source)] == ["MN1", "MP1"]
    assert output_pin(cell_cdl(name), name) == "X"


@pytest.mark.parametrize("name, drive", [("an_inv_x2", 2), ("an_inv_x4", 4)])
def test_inverter_output_stage_is_checked(name, drive):
    subcircuit = cdl.read_cell(cell_cdl(name), name)
    assert cdl.drive_strength(name) == drive
    assert [mos.name for mos in subcircuit.devices if "Y" in (mos.drain, mos.source)] == ["MN0", "MP0"]
    assert output_pin(cell_cdl(name), name) == "Y"


def test_series_devices_found():
    nand2 = cdl.read_cell(cell_cdl("an_nand2_x1"), "an_nand2_x1")
    nor2 = cdl.read_cell(cell_cdl("an_nor2_x1"), "an_nor2_x1")
    aoi21 = cdl.read_cell(cell_cdl("an_aoi21_x1"), "an_aoi21_x1")
    buffer = cdl.read_cell(cell_cdl("an_buf_x4"), "an_buf_x4")
    wide_buffer = cdl.read_cell(cell_cdl("an_buf_x16"), "an_buf_x16")
    assert [mos.name for mos in cdl.series_devices(nand2)] == ["MN0", "MN1"]
    # the parallel NMOS meet on Y, a port
    assert [mos.name for mos in cdl.series_devices(nor2)] == ["MP0", "MP1"]
    assert sorted(mos.name for mos in cdl.series_devices(aoi21)) == ["MN0", "MN1", "MP0", "MP1", "MP2"]
    # Xb joins an NMOS and a PMOS drain: no stack
    assert cdl.series_devices(buffer) == []
    assert cdl.series_devices(wide_buffer) == []


# cases just past a limit

SIZING_REFUSED = [
    ("nmos_below_least", "an_inv_x1", r"MN0: w=0\.645u is below the x1 least 0\.65u"),
    ("pmos_below_least", "an_inv_x1", r"MP0: w=1\.835u is below the x1 least 1\.84u"),
    ("series_nmos_past_widest", "an_nand2_x1", r"MN1: a series device of w=1\.005u, wider than the window's 1\.0u"),
    ("series_pmos_past_widest", "an_aoi21_x1", r"MP2: a series device of w=1\.845u, wider than the window's 1\.84u"),
    ("series_nmos_two_fingers", "an_nand2_x1", r"MN0: a series device of ng=2, not one finger"),
    ("series_pmos_two_fingers", "an_aoi21_x1", r"MP0: a series device of ng=2, not one finger"),
    ("nmos_length_above", "an_inv_x1", r"MN0: l=0\.455u, not 0\.45u"),
    ("nmos_length_below", "an_inv_x1", r"MN0: l=0\.445u, not 0\.45u"),
    ("pmos_length_above", "an_buf_x4", r"MP1: l=0\.405u, not 0\.4u"),
    ("pmos_length_below", "an_buf_x4", r"MP1: l=0\.395u, not 0\.4u"),
    ("multiplier", "an_inv_x1", r"MN0: m=2, not 1"),
    ("thin_oxide", "an_inv_x1", r"MN0: sg13_lv_nmos is not sg13_hv_nmos or sg13_hv_pmos"),
    ("buf_nmos_above_total", "an_buf_x4", r"sg13_hv_nmos on X: w totals 2\.605u, not 2\.6u"),
    ("buf_nmos_below_total", "an_buf_x4", r"sg13_hv_nmos on X: w totals 2\.595u, not 2\.6u"),
    ("buf_pmos_above_total", "an_buf_x4", r"sg13_hv_pmos on X: a finger of 1\.84125u, wider than the window's 1\.84u"),
    ("buf_pmos_below_total", "an_buf_x4", r"sg13_hv_pmos on X: w totals 7\.355u, not 7\.36u"),
    ("buf_nmos_three_fingers", "an_buf_x4", r"sg13_hv_nmos on X: w totals 2\.6u, not 2\.61u"),
    ("buf_nmos_three_fingers_above", "an_buf_x4", r"sg13_hv_nmos on X: w totals 2\.625u, not 2\.61u"),
    ("buf_nmos_five_fingers", "an_buf_x4", r"sg13_hv_nmos on X: 5 fingers, not 1 to 4"),
    ("buf_x16_nmos_past_window", "an_buf_x16", r"sg13_hv_nmos on X: a finger of 1\.005u, wider than the window's 1\.0u"),
    ("buf_x16_nmos_below_total", "an_buf_x16", r"sg13_hv_nmos on X: w totals 10\.44u, not 10\.45u"),
    ("buf_x16_nmos_above_total", "an_buf_x16", r"sg13_hv_nmos on X: w totals 10\.46u, not 10\.45u"),
    ("buf_x16_nmos_seventeen_fingers", "an_buf_x16", r"sg13_hv_nmos on X: 17 fingers, not 1 to 16"),
    ("buf_x16_pmos_fifteen_fingers", "an_buf_x16", r"sg13_hv_pmos on X: 15 fingers, not 16"),
    ("buf_x16_nmos_unequal_wide_first", "an_buf_x16", r"sg13_hv_nmos on X: fingers of 0\.96u 0\.938u, not all 0\.95u"),
    ("buf_x16_nmos_unequal_wide_last", "an_buf_x16", r"sg13_hv_nmos on X: fingers of 0\.938u 0\.96u, not all 0\.95u"),
    ("buf_pmos_five_fingers", "an_buf_x4", r"sg13_hv_pmos on X: 5 fingers, not 4"),
    ("inv_x4_nmos_below_total", "an_inv_x4", r"sg13_hv_nmos on Y: w totals 2\.595u, not 2\.61u"),
    ("inv_x2_nmos_three_fingers", "an_inv_x2", r"sg13_hv_nmos on Y: 3 fingers, not 1 to 2"),
    ("inv_x4_pmos_three_fingers", "an_inv_x4", r"sg13_hv_pmos on Y: 3 fingers, not 4"),
]


@pytest.mark.parametrize("case, name, message", SIZING_REFUSED, ids=[case for case, _, _ in SIZING_REFUSED])
def test_sizing_case_refused(case, name, message):
    found = problems(SIZING_CASES / f"{case}.cdl", name)
    assert len(found) == 1 and re.fullmatch(message, found[0]), found


def test_sizing_cases_are_all_run():
    assert sorted(path.stem for path in SIZING_CASES.glob("*.cdl")) == sorted(case for case, _, _ in SIZING_REFUSED)


@pytest.mark.parametrize("order", ["narrow first", "narrow last"])
def test_narrow_device_found_in_either_order(order):
    inverter = cdl.read_cell(cell_cdl("an_inv_x1"), "an_inv_x1")
    nmos = inverter.devices[0]
    narrow = dataclasses.replace(nmos, name="MN9", w=cdl.X1_LEAST_UM[cdl.NMOS] - Decimal(str(GRID)))
    devices = (narrow, *inverter.devices) if order == "narrow first" else (*inverter.devices, narrow)
    found = cdl.sizing_problems(dataclasses.replace(inverter, devices=devices))
    assert len(found) == 1 and found[0].startswith("MN9: w="), found


@pytest.mark.parametrize("order", ["wide first", "wide last"])
def test_wide_series_device_found_in_either_order(order):
    nand2 = cdl.read_cell(cell_cdl("an_nand2_x1"), "an_nand2_x1")
    lower, upper, *pmos = nand2.devices
    wide = dataclasses.replace(lower, w=cdl.WIDEST_FINGER_UM[cdl.NMOS] + Decimal(str(GRID)))
    stack = (wide, upper) if order == "wide first" else (upper, wide)
    found = cdl.sizing_problems(dataclasses.replace(nand2, devices=(*stack, *pmos)))
    assert len(found) == 1 and found[0].startswith(f"{lower.name}: a series device of w="), found


def test_drive_strength_needs_a_drive():
    assert cdl.drive_strength("an_aoi21_x1") == 1
    with pytest.raises(ValueError, match="no drive"):
        cdl.drive_strength("an_tap")


def test_tie_is_sized_as_x1():
    assert cdl.drive_strength("an_tie") == 1
    tie = cdl.read_cell(cell_cdl("an_tie"), "an_tie")
    nmos, pmos = tie.devices
    narrow = dataclasses.replace(nmos, w=cdl.X1_LEAST_UM[cdl.NMOS] - Decimal(str(GRID)))
    found = cdl.sizing_problems(dataclasses.replace(tie, devices=(narrow, pmos)))
    assert len(found) == 1 and found[0].startswith("MN0: w=0.645"), found
    with pytest.raises(ValueError, match="no drive"):
        cdl.drive_strength("an_tie_x")


# the CDL reader

def test_reader_reads_the_inverter():
    inverter = cdl.read_cell(cell_cdl("an_inv_x1"), "an_inv_x1")
    assert inverter.ports == ("A", "Y", "VDD", "VSS")
    assert inverter.devices == (
        cdl.Device("MN0", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", Decimal("0.65"), Decimal("0.45"), 1, 1),
        cdl.Device("MP0", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", Decimal("1.84"), Decimal("0.4"), 1, 1))


def test_reader_joins_continued_lines(tmp_path):
    one_line = cdl.read_cell(cell_cdl("an_inv_x1"), "an_inv_x1")
    assert cdl.read_cell(CASES / "continued_lines.cdl", "an_inv_x1") == one_line
    path = tmp_path / "continued.cdl"
    path.write_text(".SUBCKT an_inv_x1 A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos\n* note\n+ w=650n l=0.45u\n"
                    "+ ng=1 m=1\nMP0 Y A VDD VDD sg13_hv_pmos w=1.84e-6 l=0.4u ng=1 m=1\n.ENDS an_inv_x1\n")
    assert cdl.read_cell(path, "an_inv_x1") == one_line


HEAD = ".SUBCKT an_inv_x1 A Y VDD VSS\n"
GOOD = "MN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1\n"
TAIL = ".ENDS\n"
GARBLED = [
    ("node_missing", HEAD + "MN0 Y A VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1\n" + TAIL, "cannot read the MOS line"),
    ("w_missing", HEAD + "MN0 Y A VSS VSS sg13_hv_nmos l=0.45u ng=1 m=1\n" + TAIL, r"MN0: no w$"),
    ("l_missing", HEAD + GOOD.replace(" l=0.45u", "") + TAIL, r"MN0: no l$"),
    ("ng_and_m_missing", HEAD + GOOD.replace(" ng=1 m=1", "") + TAIL, r"MN0: no ng, m$"),
    ("w_garbled", HEAD + GOOD.replace("w=0.65u", "w=0.65x") + TAIL, r"MN0: w: cannot read the length '0.65x'"),
    ("w_empty", HEAD + GOOD.replace("w=0.65u", "w=") + TAIL, r"MN0: cannot read 'w='"),
    ("no_equals", HEAD + GOOD.replace("w=0.65u", "w0.65u") + TAIL, r"MN0: cannot read 'w0.65u'"),
    ("w_zero", HEAD + GOOD.replace("w=0.65u", "w=0u") + TAIL, r"MN0: w: length '0u' is not above zero"),
    ("ng_fraction", HEAD + GOOD.replace("ng=1", "ng=1.5") + TAIL, r"MN0: ng: '1.5' is not a whole number"),
    ("m_zero", HEAD + GOOD.replace("m=1", "m=0") + TAIL, r"MN0: m: '0' is not a whole number"),
    ("w_twice", HEAD + GOOD.replace("ng=1", "w=1u ng=1") + TAIL, r"MN0: w given twice"),
    ("unknown_parameter", HEAD + GOOD.replace("m=1", "m=1 as=1p") + TAIL, r"MN0: parameter as is not one of"),
    ("instance", HEAD + "X0 Y A VDD VSS an_inv_x1\n" + TAIL, r"cannot read 'X0 .*' \(MOS lines only\)"),
    ("continuation_first", "+ A Y\n" + HEAD + GOOD + TAIL, r"a '\+' line continues nothing"),
    ("device_outside", GOOD + HEAD + TAIL, r"a device outside a .SUBCKT"),
    ("ends_missing", HEAD + GOOD, r".SUBCKT an_inv_x1 has no .ENDS"),
    ("subckt_nested", HEAD + HEAD + GOOD + TAIL, r".SUBCKT inside .SUBCKT an_inv_x1"),
    ("ends_other", HEAD + GOOD + ".ENDS an_nand2_x1\n", r"does not end .SUBCKT an_inv_x1"),
    ("ends_alone", TAIL, r".ENDS outside a .SUBCKT"),
    ("subckt_unnamed", ".SUBCKT\n" + GOOD + TAIL, r"cannot read '.SUBCKT'"),
    ("device_twice", HEAD + GOOD + GOOD + TAIL, r"device MN0 given twice"),
    ("subckt_twice", HEAD + GOOD + TAIL + HEAD + GOOD + TAIL, r".SUBCKT an_inv_x1 given twice"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_reader_refuses(tmp_path, text, message):
    path = tmp_path / "garbled.cdl"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        cdl.read_cdl(path)


def test_reader_missing_file_or_cell(tmp_path):
    with pytest.raises(FileNotFoundError):
        cdl.read_cdl(tmp_path / "none.cdl")
    with pytest.raises(ValueError, match="no .SUBCKT an_nand2_x1"):
        cdl.read_cell(cell_cdl("an_inv_x1"), "an_nand2_x1")


# drawn area against the locked bounds

def area_bounds(path):
    """{cell: largest area in um2} of the CELL.area_um2 goal rows of a limits file."""
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    goals = limits.get("goal")
    if not isinstance(goals, list) or not goals:
        raise ValueError(f"{path}: no [[goal]] rows")
    bounds = {}
    for goal in goals:
        figure = goal.get("figure") if isinstance(goal, dict) else None
        if not isinstance(figure, str):
            raise ValueError(f"{path}: a [[goal]] row without a figure")
        cell, _, kind = figure.partition(".")
        if kind != "area_um2":
            continue
        bound = goal.get("max")
        if isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise ValueError(f"{path}: {figure} has no max number")
        if cell in bounds:
            raise ValueError(f"{path}: {figure} given twice")
        bounds[cell] = Decimal(str(bound))
    return bounds


def area_floors(path):
    """{cell: least area in um2} of the CELL.area_um2 goal rows of a limits file that have a min."""
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)
    floors = {}
    for goal in limits.get("goal", []):
        cell, _, kind = goal.get("figure", "").partition(".")
        if kind != "area_um2" or "min" not in goal:
            continue
        floor = goal["min"]
        if isinstance(floor, bool) or not isinstance(floor, (int, float)):
            raise ValueError(f"{path}: {cell}.area_um2 has no min number")
        floors[cell] = Decimal(str(floor))
    return floors


def drawn_area(path, name):
    """The prBoundary area of cell `name` in a GDS, in um2; one box or it raises."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path}: no cell {name}")
    boundary = region(layout, cell, "prBoundary.boundary").flatten()
    if boundary.count() != 1 or not boundary[0].is_box():
        raise ValueError(f"{path}: {name} has no single prBoundary box")
    return Decimal(boundary.area()) * Decimal(str(layout.dbu)) ** 2


def check_area(name, area, bounds):
    if name not in bounds:
        raise ValueError(f"{name}: no area bound")
    if area > bounds[name]:
        raise ValueError(f"{name}: drawn area {area} um2 is above the bound {bounds[name]} um2")


def check_area_floor(name, area, floors):
    if name in floors and area < floors[name]:
        raise ValueError(f"{name}: drawn area {area} um2 is below the floor {floors[name]} um2")


@pytest.fixture(scope="module")
def bounds():
    return area_bounds(LIMITS)


@pytest.fixture(scope="module")
def floors():
    return area_floors(LIMITS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_area_within_bound(built, bounds, name):
    check_area(name, drawn_area(built[name], name), bounds)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_area_above_floor(built, floors, name):
    check_area_floor(name, drawn_area(built[name], name), floors)


def test_fills_have_floors(floors):
    assert sorted(floors) == sorted(FILLS)


def test_area_just_below_floor_refused():
    floor = Decimal("3.22")
    check_area_floor("an_fill1", floor, {"an_fill1": floor})
    check_area_floor("an_inv_x1", Decimal(0), {"an_fill1": floor})
    with pytest.raises(ValueError, match="below the floor 3.22 um2"):
        check_area_floor("an_fill1", floor - Decimal("1e-6"), {"an_fill1": floor})


@pytest.mark.parametrize("name, sites", FILLS.items())
def test_fill_width_in_sites(built, name, sites):
    _, _, _, box = open_cell(built[name], name)
    assert (box.left, box.bottom) == (0, 0)
    assert (box.width(), box.height()) == (um(template.SITE_W) * sites, um(template.HEIGHT))


def test_fill_one_grid_step_narrower_refused(built, floors, tmp_path):
    path = widened(built, tmp_path, "an_fill4", -GRID)
    with pytest.raises(ValueError, match="an_fill4: drawn area .* is below the floor"):
        check_area_floor("an_fill4", drawn_area(path, "an_fill4"), floors)


def test_area_just_past_bound_refused():
    bound = Decimal("12.91")
    check_area("an_inv_x1", bound, {"an_inv_x1": bound})
    with pytest.raises(ValueError, match="above the bound 12.91 um2"):
        check_area("an_inv_x1", bound + Decimal("1e-6"), {"an_inv_x1": bound})
    with pytest.raises(ValueError, match="no area bound"):
        check_area("an_inv_x1", bound, {"an_nand2_x1": bound})


def widened(built, tmp_path, name, step):
    """A copy of a built cell with its prBoundary `step` um wider."""
    layout, cell = read_gds(built[name], name)
    for shape in cell.shapes(layout.layer(*layer("prBoundary.boundary"))).each():
        shape.box = db.Box(shape.box.left, shape.box.bottom, shape.box.right + um(step), shape.box.top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_cell_one_grid_step_wider_refused(built, bounds, tmp_path):
    path = widened(built, tmp_path, "an_inv_x1", GRID)
    with pytest.raises(ValueError, match="an_inv_x1: drawn area .* is above the bound"):
        check_area("an_inv_x1", drawn_area(path, "an_inv_x1"), bounds)


def test_drawn_area_needs_one_boundary(built, tmp_path):
    layout, cell = read_gds(built["an_inv_x1"], "an_inv_x1")
    path = tmp_path / "no_boundary.gds"
    cell.shapes(layout.layer(*layer("prBoundary.boundary"))).clear()
    layout.write(str(path))
    with pytest.raises(ValueError, match="no single prBoundary box"):
        drawn_area(path, "an_inv_x1")
    with pytest.raises(ValueError, match="no cell an_nand2_x1"):
        drawn_area(built["an_inv_x1"], "an_nand2_x1")


@pytest.mark.parametrize("text, message", [
    ("[[goal]\nfigure = ", "(?i)expected|invalid"),
    ("kind = \"cells\"\n", r"no \[\[goal\]\] rows"),
    ("[[goal]]\nmax = 12.91\n", "without a figure"),
    ("[[goal]]\nfigure = \"an_inv_x1.area_um2\"\nmin = 1.0\n", "an_inv_x1.area_um2 has no max number"),
    ("[[goal]]\nfigure = \"an_inv_x1.area_um2\"\nmax = \"12.91\"\n", "has no max number"),
    ("[[goal]]\nfigure = \"an_inv_x1.area_um2\"\nmax = true\n", "has no max number"),
    ("[[goal]]\nfigure = \"an_inv_x1.area_um2\"\nmax = 12.91\n" * 2, "given twice"),
], ids=["garbled", "no_goals", "no_figure", "no_max", "max_text", "max_bool", "twice"])
def test_bounds_reader_refuses(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        area_bounds(path)


def test_bounds_reader_reads_the_limits(bounds, tmp_path):
    assert bounds["an_inv_x1"] == Decimal("12.91") and bounds["an_buf_x4"] == Decimal("35.49")
    with pytest.raises(FileNotFoundError):
        area_bounds(tmp_path / "none.toml")
