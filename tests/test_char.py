import itertools
import json
import os
import subprocess
import sys

import pytest

from anvek.library import CELLS as LIBRARY_CELLS
from char import cells, characterise, corners, liberty

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


# function sources

def test_every_function_source_loads():
    for name in LIBRARY_CELLS:
        cell = cells.load(name)
        assert cell.name == name


def test_aoi21_function_and_arcs():
    cell = cells.load("an_aoi21_x1")
    function = cell.outputs["Y"]
    assert [function(levels) for levels in cell.levels()] == [True, False, True, False, True, False, False, False]
    assert function.verilog() == "~((A1 & A2) | B1)"
    assert function.liberty() == "!((A1 & A2) | B1)"
    arcs = cell.arcs("Y")
    assert [(arc.pin, arc.side) for arc in arcs] == [
        ("A1", (("A2", 1), ("B1", 0))), ("A2", (("A1", 1), ("B1", 0))),
        ("B1", (("A1", 0), ("A2", 0))), ("B1", (("A1", 0), ("A2", 1))), ("B1", (("A1", 1), ("A2", 0)))]
    assert all(arc.inverting for arc in arcs)


def test_buffer_arc_does_not_invert():
    (arc,) = cells.load("an_buf_x4").all_arcs()
    assert (arc.pin, arc.output, arc.inverting) == ("A", "X", False)


def test_tap_has_no_pins():
    cell = cells.load("an_tap")
    assert cell.physical == "tap" and cell.inputs == () and cell.outputs == {}


@pytest.mark.parametrize("text, message", [
    ("!(A &", "expected"),
    ("A & C", "C is not an input"),
    ("A ^ B", "cannot read '\\^'"),
    ("", "empty"),
    ("A B", "cannot read 'B'"),
])
def test_garbled_function_raises(text, message):
    with pytest.raises(ValueError, match=message):
        cells.Function(text, ("A", "B"))


def write_source(tmp_path, name, text):
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True)
    (folder / f"{name}.toml").write_text(text)
    return str(tmp_path)


def test_missing_function_source_raises(tmp_path):
    with pytest.raises(ValueError, match="no function source"):
        cells.load("an_none_x1", str(tmp_path))


@pytest.mark.parametrize("text, message", [
    ('description = "x"\ncolour = 1\ninputs = ["A"]\n[outputs]\nY = "!A"\n', "unknown keys colour"),
    ('description = "x"\ninputs = ["A"]\n', "no outputs"),
    ('description = "x"\ninputs = ["A", "B"]\n[outputs]\nY = "!A"\n', "B switches no output"),
    ('description = "x"\ninputs = ["A"]\nphysical = "tap"\n[outputs]\nY = "!A"\n', "no signal pins"),
    ('description = "x"\ninputs = ["VDD"]\n[outputs]\nY = "!VDD"\n', "bad or repeated"),
    ('description = "x"\ninputs = [\n', "an_odd_x1.toml"),
])
def test_bad_function_source_raises(tmp_path, text, message):
    root = write_source(tmp_path, "an_odd_x1", text)
    with pytest.raises(ValueError, match=message):
        cells.load("an_odd_x1", root)


# corners

def test_locked_corners():
    names = [corner.name for corner in corners.corners()]
    assert names == ["typ_3p3V_25C", "typ_3p3V_m40C", "typ_3p3V_125C", "slow_3p3V_m40C", "slow_3p3V_125C",
                     "slow_3p0V_125C", "fast_3p6V_m40C"]
    assert corners.corner("slow_3p3V_m40C") == corners.Corner("slow_3p3V_m40C", "ss", 3.3, -40.0)
    assert corners.corner("slow_3p0V_125C") == corners.Corner("slow_3p0V_125C", "ss", 3.0, 125.0)
    assert corners.corner("fast_3p6V_m40C") == corners.Corner("fast_3p6V_m40C", "ff", 3.6, -40.0)
    assert corners.typical().name == "typ_3p3V_25C"
    assert corners.corner("slow_3p3V_125C").section() == "mos_ss"
    assert corners.corner("fast_3p6V_m40C").section() == "mos_ff"


def test_search_takes_every_slow_corner():
    assert [corner.name for corner in characterise.search_corners()] == [
        "slow_3p3V_m40C", "slow_3p3V_125C", "slow_3p0V_125C"]


def test_least_maximum_load_in_every_order():
    searches = [((0.2667, [], 0.1), "slow_3p3V_125C"), ((0.2495, [], 0.1), "slow_3p0V_125C"),
                ((0.2810, [], 0.1), "slow_3p3V_m40C")]
    for order in itertools.permutations(searches):
        assert characterise.least_load(list(order))[1] == "slow_3p0V_125C"


def test_least_maximum_load_of_no_search_fails():
    with pytest.raises(ValueError, match="no corner searched"):
        characterise.least_load([])


def test_corner_not_in_the_locked_limits_raises():
    with pytest.raises(ValueError, match="'nokit_3p3V_25C' is not in the locked limits"):
        corners.corner("nokit_3p3V_25C")


def test_characterise_refuses_a_corner_not_in_the_locked_limits(tmp_path):
    run = subprocess.run([sys.executable, "-m", "char.characterise", "--cells", "an_inv_x1", "--corners",
                          "nokit_3p3V_25C", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "nokit_3p3V_25C" in run.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\n', "cannot read corner"),
    ('[[corner]]\nname = "x"\nprocess = "zz"\nvdd = 3.3\ntemp = 25\n', "process 'zz'"),
    ("[[corner]\n", "Expected"),
])
def test_garbled_limits_raise(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        corners.corners(str(path))


def test_missing_limits_raise(tmp_path):
    with pytest.raises(ValueError, match="no limits file"):
        corners.corners(str(tmp_path / "none.toml"))


# axes

def test_load_axis_rises_to_the_maximum_capacitance():
    loads = characterise.load_axis(0.2667)
    assert loads[-1] == 0.2667 and loads[0] == round(characterise.LOAD_SHARES[0] * 0.2667, 4)
    assert characterise.load_axis(0.1)[0] == characterise.LEAST_LOAD_PF
    assert all(b > a for a, b in zip(loads, loads[1:]))


@pytest.mark.parametrize("values", [
    [0.1, 0.2, 0.2, 0.3], [0.3, 0.2, 0.1], [0.1, 0.05], [0.0, 0.1], [0.1, float("nan")], [0.1]])
def test_axis_that_does_not_rise_fails(values):
    with pytest.raises(ValueError):
        characterise.check_axis(values, "load")


def test_load_axis_of_a_tiny_cell_does_not_rise():
    # every share of 0.0001 pF rounds to the least load: the axis stays flat and is refused
    with pytest.raises(ValueError, match="does not rise"):
        characterise.load_axis(0.0001)


def test_load_axis_of_no_capacitance_fails():
    with pytest.raises(ValueError, match="not positive"):
        characterise.load_axis(0.0)


def test_straight_ramp():
    assert characterise.ramp_ns(0.6) == pytest.approx(1.0)


# measurements

OUT = """
delay_fall_0_0      =  4.321000e-11 targ=  1.632100e-10 trig=  1.200000e-10
supply_fall_0_0     =  -1.20000e-14 from=  1.00000e-10 to=  8.10200e-10
settled_fall_0_0    =  0.000000e+00
"""


def test_measurements_read():
    found = characterise.measurements(OUT, ["delay_fall_0_0", "supply_fall_0_0", "settled_fall_0_0"])
    assert found == {"delay_fall_0_0": 4.321e-11, "supply_fall_0_0": -1.2e-14, "settled_fall_0_0": 0.0}


def test_missing_measurement_fails():
    with pytest.raises(ValueError, match="no value of measurement slew_fall_0_0"):
        characterise.measurements(OUT, ["delay_fall_0_0", "slew_fall_0_0"])


def test_failed_measurement_fails():
    # as ngspice prints a measurement whose output never crosses its threshold
    out = ("Error: measure  delay_fall_0_0  trig(TARG) : out of interval\n"
           " meas tran delay_fall_0_0 trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1 failed!\n")
    with pytest.raises(ValueError, match="no value of measurement delay_fall_0_0"):
        characterise.measurements(out, ["delay_fall_0_0"])


@pytest.mark.parametrize("line, message", [
    ("delay_fall_0_0 = 1.2.3e-11 targ= 1e-10", "cannot read"),
    ("delay_fall_0_0 = nan", "failed"),
    ("delay_fall_0_0 = failed", "failed"),
    ("delay_fall_0_0 = ", "cannot read"),
])
def test_garbled_measurement_fails(line, message):
    with pytest.raises(ValueError, match=message):
        characterise.measurements(line + "\n", ["delay_fall_0_0"])


def test_measurement_printed_twice_fails():
    with pytest.raises(ValueError, match="printed twice"):
        characterise.measurements(OUT + OUT, ["delay_fall_0_0"])


# tables

def one_point_grid():
    return characterise.points([0.01], lambda load: 0.05)[:1]


def good_values(vdd=3.3, settled_fall=0.0, settled_rise=3.3, slew=3e-11, charge=1.7e-14):
    return {"delay_rise_0_0": 5e-11, "delay_fall_0_0": 4e-11, "slew_rise_0_0": slew, "slew_fall_0_0": slew,
            "supply_rise_0_0": -1e-13, "supply_fall_0_0": -1e-15, "input_rise_0_0": -charge,
            "input_fall_0_0": charge, "settled_rise_0_0": settled_rise, "settled_fall_0_0": settled_fall}


def one_point(values):
    arc = cells.load("an_inv_x1").all_arcs()[0]
    corner = corners.typical()
    grid = one_point_grid()
    saved = characterise.SLEWS_NS
    characterise.SLEWS_NS = (0.02,)
    try:
        return characterise.tables(arc, corner, grid, values, [0.01])
    finally:
        characterise.SLEWS_NS = saved


def test_one_point_tables():
    found = one_point(good_values())
    assert found["cell_rise"] == [[pytest.approx(0.05)]]
    assert found["fall_transition"] == [[pytest.approx(0.03)]]
    # the supply gives 3.3 V x 0.1 pC on the rise, less the load's 0.01 pF x 3.3 V squared
    assert found["rise_energy"] == [[pytest.approx(3.3 * 0.1 - 0.01 * 3.3 * 3.3)]]
    assert found["fall_energy"] == [[pytest.approx(3.3 * 0.001)]]
    assert found["rise_capacitance"] == [[pytest.approx(0.017 / 3.3)]]


def test_output_that_settles_just_inside_its_rail_passes():
    limit = characterise.SETTLE_SHARE * 3.3
    one_point(good_values(settled_fall=0.99 * limit, settled_rise=3.3 - 0.99 * limit))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_that_settles_just_past_its_rail_fails(edge):
    limit = characterise.SETTLE_SHARE * 3.3
    values = good_values(settled_fall=1.01 * limit) if edge == "fall" else good_values(settled_rise=3.3 - 1.01 * limit)
    with pytest.raises(ValueError, match=f"output {edge} ends at"):
        one_point(values)


def test_transition_that_is_not_positive_fails():
    with pytest.raises(ValueError, match="transition .* is not positive"):
        one_point(good_values(slew=0.0))


def test_input_charge_that_is_not_positive_fails():
    with pytest.raises(ValueError, match="input charge"):
        one_point(good_values(charge=-1e-15))


def test_leakage_of_a_state_that_feeds_the_supply_fails():
    cell = cells.load("an_inv_x1")
    with pytest.raises(ValueError, match="supply takes"):
        characterise.leakage(cell, corners.typical(), {"leak_0": -1e-13, "leak_1": 1e-13})


def test_leakage_power():
    cell = cells.load("an_inv_x1")
    found = characterise.leakage(cell, corners.typical(), {"leak_0": -1e-13, "leak_1": -2e-13})
    assert found == [({"A": 0}, pytest.approx(3.3e-13)), ({"A": 1}, pytest.approx(6.6e-13))]


def test_state_after_each_output_edge():
    cell = cells.load("an_aoi21_x1")
    arc = [arc for arc in cell.all_arcs() if arc.pin == "B1"][1]
    assert characterise.state_after(cell, arc, "rise") == {"A1": 0, "A2": 1, "B1": 0}
    assert characterise.state_after(cell, arc, "fall") == {"A1": 0, "A2": 1, "B1": 1}
    (buffer,) = cells.load("an_buf_x4").all_arcs()
    assert characterise.state_after(cells.load("an_buf_x4"), buffer, "rise") == {"A": 1}


def test_internal_energy_takes_the_leakage_of_the_state_left():
    cell = cells.load("an_inv_x1")
    (arc,) = cell.all_arcs()
    found = {"rise_energy": [[1.0]], "fall_energy": [[1.0]], "rise_window": [[10.0]], "fall_window": [[10.0]]}
    # the rise leaves A low (1 uW), the fall A high (2 uW): 10 ns of each is 0.01 and 0.02 pJ
    characterise.internal_energy(cell, arc, found, [({"A": 0}, 1e-6), ({"A": 1}, 2e-6)])
    assert found == {"rise_energy": [[pytest.approx(0.99)]], "fall_energy": [[pytest.approx(0.98)]]}


# a stuck output is an error, never a zero

def test_output_that_never_crosses_fails(tmp_path):
    cell = cells.load("an_inv_x1")
    (arc,) = cell.all_arcs()
    with pytest.raises((RuntimeError, ValueError), match="delay_fall_0_0"):
        characterise.run_arc(cell, arc, corners.typical(), os.path.join(CASES, "stuck_an_inv_x1.spice"),
                             characterise.load_axis(0.2), lambda load: 0.05 + 9 * load, str(tmp_path))


# the slowest side state

A = {"cell_rise": [[1.0, 4.0], [2.0, 2.0]], "cell_fall": [[0.5, 0.5], [0.9, 0.1]]}
B = {"cell_rise": [[3.0, 1.0], [2.0, 2.5]], "cell_fall": [[0.4, 0.7], [0.9, 0.2]]}
SLOWEST = {"cell_rise": [[3.0, 4.0], [2.0, 2.5]], "cell_fall": [[0.5, 0.7], [0.9, 0.2]]}


def test_slowest_side_state_in_both_orders():
    assert liberty.slowest([A, B]) == SLOWEST
    assert liberty.slowest([B, A]) == SLOWEST


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        liberty.slowest([])


def arc_entry(pin, side, value):
    tables = {key: [[value] * 2] * 2 for key in liberty.TABLES + liberty.CAPACITANCES}
    return {"pin": pin, "output": "Y", "side": side, "inverting": True, "tables": tables}


def test_when_arcs_and_their_default():
    views = liberty.arc_views([arc_entry("B1", [["A1", 0], ["A2", 1]], 2.0),
                               arc_entry("B1", [["A1", 1], ["A2", 0]], 3.0)])
    assert [(view["when"], view["sdf_cond"]) for view in views] == [
        ("!A1 & A2", "A1 == 1'b0 && A2 == 1'b1"), ("A1 & !A2", "A1 == 1'b1 && A2 == 1'b0"), ("", "")]
    assert views[-1]["values"]["cell_rise"] == [[3.0, 3.0], [3.0, 3.0]]
    assert all(view["sense"] == "negative_unate" for view in views)


def test_single_side_state_gives_one_plain_arc():
    (view,) = liberty.arc_views([arc_entry("A", [["B", 1]], 1.0)])
    assert (view["when"], view["sdf_cond"]) == ("", "")


# characterisation results

def result_for(tmp_path, change):
    cell = cells.load("an_inv_x1")
    corner = corners.typical()
    loads = characterise.load_axis(0.2)
    size = (len(characterise.SLEWS_NS), len(loads))
    tables = {key: [[1.0] * size[1] for _ in range(size[0])] for key in liberty.TABLES + liberty.CAPACITANCES}
    result = {"cell": cell.name, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
              "temp": corner.temp, "slews": list(characterise.SLEWS_NS), "loads": loads,
              "max_capacitance": 0.2, "capacitance_point": [3, 0],
              "arcs": [{"pin": "A", "output": "Y", "side": [], "inverting": True, "tables": tables}],
              "leakage": [{"state": {"A": 0}, "power": 1e-13}, {"state": {"A": 1}, "power": 2e-13}]}
    change(result)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))
    return liberty.read_result(str(path), cell, corner)


def test_result_reads(tmp_path):
    assert result_for(tmp_path, lambda result: None)["cell"] == "an_inv_x1"


def falling_loads(result):
    result["loads"] = list(reversed(result["loads"]))


def past_maximum(result):
    result["max_capacitance"] = result["loads"][-1] * 0.99


def other_corner(result):
    result["temp"] = 26.0


def missing_state(result):
    result["leakage"] = result["leakage"][:1]


def nan_entry(result):
    result["arcs"][0]["tables"]["cell_rise"][0][0] = float("nan")


def short_table(result):
    result["arcs"][0]["tables"]["cell_fall"] = result["arcs"][0]["tables"]["cell_fall"][:-1]


def missing_arcs(result):
    del result["arcs"]


def wrong_sense(result):
    result["arcs"][0]["inverting"] = False


def short_loads(result):
    result["loads"] = [round(load / 2, 4) for load in result["loads"]]


def capacitance_point_off_the_grid(result):
    result["capacitance_point"] = [9, 0]


@pytest.mark.parametrize("change, message", [
    (falling_loads, "does not rise"), (past_maximum, "not the one of maximum capacitance"),
    (other_corner, "differs from the locked"), (missing_state, "every input state"),
    (nan_entry, "not a number"), (short_table, "not a 7 x 7 table"), (missing_arcs, "cannot read"),
    (wrong_sense, "senses"), (short_loads, "not the one of maximum capacitance"),
    (capacitance_point_off_the_grid, "not a grid point"),
])
def test_bad_result_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        result_for(tmp_path, change)


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"cell": ')
    with pytest.raises(ValueError, match="result.json"):
        liberty.read_result(str(path), cells.load("an_inv_x1"), corners.typical())


def test_missing_result_fails(tmp_path):
    with pytest.raises(ValueError, match="no characterisation"):
        liberty.read_result(str(tmp_path / "none.json"), cells.load("an_inv_x1"), corners.typical())


# areas

def test_lef_area(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO an_inv_x1\n  CLASS CORE ;\n  SIZE 1.920 BY 6.720 ;\nEND an_inv_x1\n")
    # 1.92 um x 6.72 um, by hand
    assert liberty.lef_area(str(path), "an_inv_x1") == pytest.approx(12.9024)


@pytest.mark.parametrize("text, message", [
    ("MACRO an_inv_x1\n  CLASS CORE ;\nEND an_inv_x1\n", "no SIZE"),
    ("MACRO an_other\n  SIZE 1 BY 1 ;\nEND an_other\n", "no MACRO an_inv_x1"),
    ("MACRO an_inv_x1\n  SIZE 1.9.2 BY 6.72 ;\nEND an_inv_x1\n", "cannot read SIZE"),
    ("MACRO an_inv_x1\n  SIZE 0 BY 6.72 ;\nEND an_inv_x1\n", "SIZE 0.0 BY"),
])
def test_bad_lef_area_fails(tmp_path, text, message):
    path = tmp_path / "x.lef"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        liberty.lef_area(str(path), "an_inv_x1")


# bench sources named apart from any pin

def test_bench_element_names_are_unique_whatever_the_pins(tmp_path):
    source = cells.Cell("an_odd_x1", "a test cell", ("IN", "SUPPLY", "GROUND"),
                        {"Y": cells.Function("!(IN & SUPPLY & GROUND)", ("IN", "SUPPLY", "GROUND"))})
    netlist = tmp_path / "an_odd_x1.spice"
    netlist.write_text(".subckt an_odd_x1 IN SUPPLY GROUND Y VDD VSS\n.ends an_odd_x1\n")
    corner = corners.typical()
    decks = [characterise.arc_deck(source, arc, corner, str(netlist), [0.001, 0.01], lambda load: 0.05)
             for arc in source.all_arcs()]
    decks += [characterise.leakage_deck(source, corner, str(netlist)),
              characterise.search_deck(source, corner, str(netlist), 0.1, 2.5, 5.0)]
    for deck in decks:
        names = [line.split()[0].lower() for line in deck.splitlines()
                 if line[:1].upper() in ("V", "X", "C") and not line.startswith(".")]
        assert len(names) == len(set(names)), names


# the search for the maximum load, with the simulation replaced by a known curve

def search_with(monkeypatch, curve, steps=None):
    calls = []

    def fake(cell, corner, netlist, load, folder, slew_ns=characterise.MAX_TRANSITION_NS, expected_ns=None):
        calls.append(load)
        return curve(load, slew_ns)
    monkeypatch.setattr(characterise, "worst_slew", fake)
    if steps is not None:
        monkeypatch.setattr(characterise, "SEARCH_STEPS", steps)
    found = characterise.search(cells.load("an_inv_x1"), corners.corner("slow_3p3V_125C"), "none", "none")
    return found, calls


def test_search_of_a_straight_line(monkeypatch):
    # slew = 0.05 ns + 9 ns/pF x C reaches 2.5 ns at C = 2.45 / 9 pF
    (capacitance, tried, intrinsic), calls = search_with(monkeypatch, lambda load, slew: 0.05 + 9.0 * load)
    assert capacitance == pytest.approx(2.45 / 9.0, rel=1e-9)
    assert intrinsic == pytest.approx(0.05 + 9.0 * characterise.LEAST_LOAD_PF)
    assert calls[:2] == list(characterise.SEARCH_LOADS_PF) and calls[-1] == characterise.LEAST_LOAD_PF


def test_search_stops_just_inside_its_tolerance(monkeypatch):
    # the second load already gives 2.5 ns x (1 + 0.99 x tolerance)
    inside = characterise.MAX_TRANSITION_NS * (1 + 0.99 * characterise.SEARCH_TOLERANCE)
    (capacitance, tried, _), _ = search_with(
        monkeypatch, lambda load, slew: inside * load / characterise.SEARCH_LOADS_PF[1])
    assert capacitance == characterise.SEARCH_LOADS_PF[1] and len(tried) == 2


def test_search_goes_on_just_past_its_tolerance(monkeypatch):
    past = characterise.MAX_TRANSITION_NS * (1 + 1.01 * characterise.SEARCH_TOLERANCE)
    (capacitance, tried, _), _ = search_with(
        monkeypatch, lambda load, slew: past * load / characterise.SEARCH_LOADS_PF[1])
    assert len(tried) == 3
    assert capacitance == pytest.approx(characterise.SEARCH_LOADS_PF[1] * characterise.MAX_TRANSITION_NS / past)


def test_search_of_a_flat_curve_fails(monkeypatch):
    with pytest.raises(ValueError, match="does not change"):
        search_with(monkeypatch, lambda load, slew: 1.0)


def test_search_bounded_by_count_fails(monkeypatch):
    # a curve that bends hard: one secant step does not reach the tolerance
    with pytest.raises(ValueError, match="after 3 runs"):
        search_with(monkeypatch, lambda load, slew: 40.0 * load ** 3 + 0.1, steps=1)
