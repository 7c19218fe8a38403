import os
import re

import pytest
from liberty.parser import parse_liberty

from anvek.library import CELLS as LIBRARY_CELLS
from char import cells, corners, ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
EXTRACTED_INVERTER = os.path.join(ROOT, "build", "extracted", "an_inv_x1.spice")
LIB = os.path.join(ROOT, "lib")
# the cells with timing arcs
CELLS = tuple(name for name in LIBRARY_CELLS if cells.load(name).inputs)
VDD = 3.3
MAX_TRANSITION_NS = 2.5
# the table entry of every specify delay: 4th input slew, 4th load (counted from 1)
VERILOG_ENTRY = (3, 3)


def library(corner):
    with open(os.path.join(LIB, f"anvek_{corner}.lib")) as stream:
        return parse_liberty(stream.read())


def unquoted(value):
    return str(value).strip().strip('"')


def cell_group(lib, name):
    (found,) = [group for group in lib.get_groups("cell") if unquoted(group.args[0]) == name]
    return found


def output_pin(cell, name):
    (found,) = [group for group in cell.get_groups("pin") if unquoted(group.args[0]) == name]
    return found


def measured(out, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
    assert match, f"no {name} in ngspice's output"
    return float(match.group(1))


def simulate(deck, folder):
    return ngspice.run(deck, str(folder), "second.sp")


# maximum capacitance: at the slowest locked corner, the inverter's slower output transition at
# the greatest input slew reaches the maximum transition; at no corner does it pass it

SLOW_CORNERS = {"slow_3p3V_m40C": (-40, 3.3), "slow_3p3V_125C": (125, 3.3), "slow_3p0V_125C": (125, 3.0)}


def transitions_at(corner_section, temp, vdd, load_pf, folder):
    ramp = MAX_TRANSITION_NS / 0.6
    deck = f"""* an_inv_x1 output transitions into its maximum capacitance (second simulation)
.lib cornerMOShv.lib {corner_section}
.include {os.path.abspath(EXTRACTED_INVERTER)}
.temp {temp}
Vdd vdd 0 {vdd}
Vin a 0 PWL(0 0 1n 0 {1 + ramp}n {vdd} 40n {vdd} {40 + ramp}n 0)
X1 a y vdd 0 an_inv_x1
C1 y 0 {load_pf}p
.control
tran 5p 80n
meas tran tfall trig v(y) val={0.8 * vdd} fall=1 targ v(y) val={0.2 * vdd} fall=1
meas tran trise trig v(y) val={0.2 * vdd} rise=1 targ v(y) val={0.8 * vdd} rise=1
.endc
.end
"""
    out = simulate(deck, folder)
    return max(measured(out, "tfall"), measured(out, "trise")) * 1e9


def test_slow_corners_are_the_locked_ones():
    locked = {corner.name: (corner.temp, corner.vdd) for corner in corners.corners() if corner.process == "ss"}
    assert locked == SLOW_CORNERS


def test_inverter_max_capacitance_reaches_the_maximum_transition(tmp_path):
    load = float(output_pin(cell_group(library("typ_3p3V_25C"), "an_inv_x1"), "Y")["max_capacitance"])
    for corner in corners.corners():
        other = output_pin(cell_group(library(corner.name), "an_inv_x1"), "Y")
        assert float(other["max_capacitance"]) == load, corner.name
    found = {name: transitions_at("mos_ss", temp, vdd, load, tmp_path / name)
             for name, (temp, vdd) in SLOW_CORNERS.items()}
    assert max(found.values()) == pytest.approx(MAX_TRANSITION_NS, rel=0.01)
    assert max(found.values()) <= MAX_TRANSITION_NS * 1.005


# energy and leakage of the inverter at the typical corner, at the Verilog's table entry

def test_inverter_energy_and_leakage(tmp_path):
    lib = library("typ_3p3V_25C")
    cell = cell_group(lib, "an_inv_x1")
    pin = output_pin(cell, "Y")
    (power,) = pin.get_groups("internal_power")
    i, j = VERILOG_ENTRY
    slew = float(power.get_group("rise_power").get_array("index_1")[0][i])
    load = float(power.get_group("rise_power").get_array("index_2")[0][j])
    rise_power = float(power.get_group("rise_power").get_array("values")[i][j])
    fall_power = float(power.get_group("fall_power").get_array("values")[i][j])
    leakage = {unquoted(group["when"]): float(group["value"]) for group in cell.get_groups("leakage_power")}
    ramp = slew / 0.6
    deck = f"""* an_inv_x1 supply energy of each output edge and leakage (second simulation)
.lib cornerMOShv.lib mos_tt
.include {os.path.abspath(EXTRACTED_INVERTER)}
.temp 25
Vdd vdd 0 {VDD}
Vin a 0 DC 0 PWL(0 0 1n 0 {1 + ramp}n {VDD} 21n {VDD} {21 + ramp}n 0)
X1 a y vdd 0 an_inv_x1
C1 y 0 {load}p
.control
op
let low = -i(Vdd) * {VDD}
print low
alter Vin dc = {VDD}
op
let high = -i(Vdd) * {VDD}
print high
alter Vin dc = 0
tran 2p 41n
meas tran qfall integ i(Vdd) from=1n to=21n
meas tran qrise integ i(Vdd) from=21n to=41n
.endc
.end
"""
    out = simulate(deck, tmp_path)
    low_leakage = measured(out, "low")
    high_leakage = measured(out, "high")
    assert leakage["!A"] * 1e-12 == pytest.approx(low_leakage, rel=0.01)
    assert leakage["A"] * 1e-12 == pytest.approx(high_leakage, rel=0.01)
    # energies in pJ: the supply's, less the load's C V^2 on the rise and each state's leakage
    load_energy = load * VDD * VDD
    rise = -measured(out, "qrise") * VDD * 1e12 - load_energy - low_leakage * 20e-9 * 1e12
    fall = -measured(out, "qfall") * VDD * 1e12 - high_leakage * 20e-9 * 1e12
    assert rise_power + fall_power == pytest.approx(rise + fall, rel=0.03)
    assert rise_power == pytest.approx(rise, abs=0.003)
    assert fall_power == pytest.approx(fall, abs=0.003)


# which table entry each Verilog delay is

PATH = re.compile(r"^\s*(?:if\s*\((?P<cond>[^)]*)\)\s*|(?P<none>ifnone)\s+)?\((?P<pin>\w+) => (?P<out>\w+)\) = "
                  r"\((?P<rise>[-\d.]+), (?P<fall>[-\d.]+)\);\s*$")


def specify_paths(name):
    with open(os.path.join(ROOT, "cells", name, f"{name}.v")) as stream:
        text = stream.read()
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    assert block, f"{name}.v has no specify block"
    lines = [line for line in block.group(1).splitlines() if line.strip()]
    paths = [PATH.match(line) for line in lines]
    assert all(paths), f"{name}.v: cannot read {[l for l, p in zip(lines, paths) if not p]}"
    return paths


@pytest.mark.parametrize("name", CELLS)
def test_each_verilog_delay_is_its_table_entry(name):
    cell = cell_group(library("typ_3p3V_25C"), name)
    timings = [(unquoted(pin.args[0]), group) for pin in cell.get_groups("pin")
               for group in pin.get_groups("timing")]
    paths = specify_paths(name)
    assert len(paths) == len(timings)
    i, j = VERILOG_ENTRY
    for path in paths:
        found = []
        for output, group in timings:
            if output != path["out"] or unquoted(group["related_pin"]) != path["pin"]:
                continue
            cond = unquoted(group["sdf_cond"]) if group.get("sdf_cond") is not None else None
            if (path["cond"] or None) == cond:
                found.append(group)
        assert len(found) == 1, f"{name}: {path.group(0).strip()} matches {len(found)} timing groups"
        (group,) = found
        assert float(group.get_group("cell_rise").get_array("index_1")[0][i]) == 0.25
        rise = float(group.get_group("cell_rise").get_array("values")[i][j])
        fall = float(group.get_group("cell_fall").get_array("values")[i][j])
        assert float(path["rise"]) == pytest.approx(rise, abs=5e-5)
        assert float(path["fall"]) == pytest.approx(fall, abs=5e-5)


def test_when_arcs_have_a_default_path():
    paths = specify_paths("an_aoi21_x1")
    b1 = [path for path in paths if path["pin"] == "B1"]
    assert [bool(path["none"]) for path in b1] == [False, False, False, True]
    assert sorted(path["cond"] for path in b1[:3]) == [
        "A1 == 1'b0 && A2 == 1'b0", "A1 == 1'b0 && A2 == 1'b1", "A1 == 1'b1 && A2 == 1'b0"]
    # the default keeps the slowest state's delays
    assert float(b1[3]["rise"]) == max(float(path["rise"]) for path in b1[:3])
    assert float(b1[3]["fall"]) == max(float(path["fall"]) for path in b1[:3])


# default arcs: no table entry faster than any side state's (signoff's arcs check, in the run of
# 2026-12-19 with the default arc of B1 at the fastest state, passed it: this check stands in)

CORNERS = [corner.name for corner in corners.corners()]
DEFAULT_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def default_arcs_faster_than_a_state(library_text):
    """[(cell, pin, table, i, j)] where a default arc's entry is below one of its `when` arcs'."""
    lib = parse_liberty(library_text)
    found = []
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            timings = pin.get_groups("timing")
            for related in {unquoted(group["related_pin"]) for group in timings}:
                own = [group for group in timings if unquoted(group["related_pin"]) == related]
                states = [group for group in own if group.get("when") is not None]
                defaults = [group for group in own if group.get("when") is None]
                if not states:
                    continue
                assert len(defaults) == 1, f"{unquoted(cell.args[0])} {related}: {len(defaults)} default arcs"
                for table in DEFAULT_TABLES:
                    default = defaults[0].get_group(table).get_array("values")
                    for state in states:
                        values = state.get_group(table).get_array("values")
                        found += [(unquoted(cell.args[0]), related, table, i, j)
                                  for i in range(len(values)) for j in range(len(values[i]))
                                  if float(default[i][j]) < float(values[i][j])]
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_default_arcs_keep_the_slowest_state(corner):
    with open(os.path.join(LIB, f"anvek_{corner}.lib")) as stream:
        faster = default_arcs_faster_than_a_state(stream.read())
    assert not faster, f"a default arc faster than a side state: {faster[:3]}"


def test_built_default_arcs_keep_the_slowest_state():
    # the generator on this build's characterisation, as `make lib` runs it
    from char import liberty
    text = liberty.build(["an_inv_x1", "an_nand2_x1", "an_aoi21_x1", "an_buf_x4", "an_tap"], "typ_3p3V_25C",
                         os.path.join(ROOT, "build", "char"), os.path.join(ROOT, "build", "cells"))
    faster = default_arcs_faster_than_a_state(text)
    assert not faster, f"a default arc faster than a side state: {faster[:3]}"
