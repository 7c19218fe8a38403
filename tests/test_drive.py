import os
import shutil
import subprocess

import pytest

from char import drive, ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
EXTRACTED_INVERTER = os.path.join(ROOT, "build", "extracted", "an_inv_x1.spice")
HAND_AOI21 = os.path.join(CASES, "drive_an_aoi21_x1.spice")
HAND_NAND2 = os.path.join(CASES, "drive_an_nand2_x1.spice")
TOLERANCE = 0.01


def transition(pin, side, input_edge, output_edge):
    return drive.Transition(pin, tuple(side), input_edge, output_edge)


# arcs

def test_inverter_arcs():
    assert drive.transitions(drive.CELLS["an_inv_x1"]) == [
        transition("A", (), "rise", "fall"), transition("A", (), "fall", "rise")]


def test_nand2_arcs():
    cell = drive.CELLS["an_nand2_x1"]
    assert drive.side_states(cell, "A") == [(("B", 1),)]
    assert drive.side_states(cell, "B") == [(("A", 1),)]
    assert [(run.pin, run.input_edge, run.output_edge) for run in drive.transitions(cell)] == [
        ("A", "rise", "fall"), ("A", "fall", "rise"), ("B", "rise", "fall"), ("B", "fall", "rise")]


def test_aoi21_arcs():
    cell = drive.CELLS["an_aoi21_x1"]
    assert drive.side_states(cell, "B1") == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert drive.side_states(cell, "A1") == [(("A2", 1), ("B1", 0))]
    assert drive.side_states(cell, "A2") == [(("A1", 1), ("B1", 0))]
    assert len(drive.transitions(cell)) == 2 * (3 + 1 + 1)
    assert {(run.input_edge, run.output_edge) for run in drive.transitions(cell)} == {
        ("rise", "fall"), ("fall", "rise")}


def test_buffer_arcs():
    assert drive.transitions(drive.CELLS["an_buf_x4"]) == [
        transition("A", (), "rise", "rise"), transition("A", (), "fall", "fall")]


def test_pin_that_never_switches_the_output_raises():
    cell = drive.Cell("an_odd_x1", ("A", "B"), "Y", lambda a, b: not a)
    with pytest.raises(ValueError, match="B never switches Y"):
        drive.side_states(cell, "B")


# slowest side state

LOW_HIGH = transition("B1", (("A1", 0), ("A2", 0)), "fall", "rise")
HIGH_LOW = transition("B1", (("A1", 1), ("A2", 0)), "fall", "rise")
FALL_FIRST = transition("B1", (("A1", 0), ("A2", 0)), "rise", "fall")
FALL_SECOND = transition("B1", (("A1", 1), ("A2", 0)), "rise", "fall")


@pytest.mark.parametrize("results", [
    [(LOW_HIGH, 2.0e-10), (HIGH_LOW, 3.0e-10)],
    [(HIGH_LOW, 3.0e-10), (LOW_HIGH, 2.0e-10)]], ids=["slower second", "slower first"])
def test_slowest_state_either_order(results):
    assert drive.slowest(results) == {("B1", "rise"): (HIGH_LOW, 3.0e-10)}


def test_slowest_state_kept_apart_for_each_output_edge():
    best = drive.slowest([(LOW_HIGH, 2.0e-10), (HIGH_LOW, 3.0e-10),
                          (FALL_FIRST, 1.5e-10), (FALL_SECOND, 1.2e-10)])
    assert best[("B1", "rise")] == (HIGH_LOW, 3.0e-10)
    assert best[("B1", "fall")] == (FALL_FIRST, 1.5e-10)


def test_rows_name_the_slowest_state_and_divide_by_the_reference():
    cell = drive.Cell("an_one_x1", ("B1", "A1"), "Y", lambda b1, a1: not (b1 or a1))
    results = [(LOW_HIGH, 2.0e-10), (HIGH_LOW, 3.0e-10), (FALL_FIRST, 1.5e-10),
               (FALL_SECOND, 1.2e-10), (transition("A1", (("B1", 0),), "fall", "rise"), 1.0e-10),
               (transition("A1", (("B1", 0),), "rise", "fall"), 1.0e-10)]
    rows = drive.rows(cell, results, {"rise": 1.0e-10, "fall": 3.0e-10})
    assert rows[0]["rise"] == 3.0e-10 and rows[0]["rise state"] == "A1=1 A2=0"
    assert rows[0]["fall"] == 1.5e-10 and rows[0]["fall state"] == "A1=0 A2=0"
    assert rows[0]["rise ratio"] == pytest.approx(3.0)
    assert rows[0]["fall ratio"] == pytest.approx(0.5)


# parsing

GOOD = """Initial Transient Solution
No. of Data Rows : 2515
delay1              =  1.488802e-10 targ=  3.738802e-10 trig=  2.250000e-10
Reset re-loads circuit * drive
delay2              =  1.384936e-10 targ=  3.634936e-10 trig=  2.250000e-10
Note: Simulation executed from .control section
"""


def test_parse_reads_each_measurement():
    found = drive.parse(GOOD, ["delay1", "delay2"])
    assert found["delay1"] == drive.Measurement(1.488802e-10, 3.738802e-10, 2.25e-10)
    assert found["delay2"].delay == 1.384936e-10


@pytest.mark.parametrize("out, match", [
    (GOOD.replace("1.384936e-10 targ", "1.38493Ge-10 targ"), "cannot read a number"),
    (GOOD.replace("targ=  3.634936e-10", "targ 3.634936e-10"), "cannot read ngspice line"),
    (GOOD.replace("delay2              =", "delay2 :"), "cannot read ngspice line"),
    (GOOD.replace("1.384936e-10 targ", "nan targ"), "holds nan"),
    (GOOD.replace("delay2              =  1.384936e-10 targ=  3.634936e-10 trig=  2.250000e-10\n",
                  ""), "no line of measurement delay2"),
    (GOOD.replace("delay2              =  1.384936e-10 targ=  3.634936e-10 trig=  2.250000e-10",
                  " meas tran delay2 trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1 failed!"),
     "delay2 failed"),
    (GOOD + "Error: measure  delay2  trig(TARG) : out of interval\n", "delay2 failed"),
    (GOOD + "delay1 = 1.5e-10 targ= 3.75e-10 trig= 2.25e-10\n", "printed 2 times"),
    ("", "no line of measurement delay1"),
], ids=["garbled number", "garbled targ", "garbled equals", "nan", "missing", "failed",
        "error", "twice", "empty"])
def test_parse_refuses(out, match):
    with pytest.raises(ValueError, match=match):
        drive.parse(out, ["delay1", "delay2"])


def test_trigger_just_inside_the_tolerance_passes():
    runs = [transition("A", (), "rise", "fall")]
    inside = drive.trigger_time() + 0.99 * drive.TRIGGER_TOLERANCE_S
    assert drive.delays(runs, {"delay1": drive.Measurement(1e-10, 1e-10 + inside, inside)}) == [
        (runs[0], 1e-10)]


@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_trigger_just_past_the_tolerance_raises(sign):
    runs = [transition("A", (), "rise", "fall")]
    past = drive.trigger_time() + sign * 1.01 * drive.TRIGGER_TOLERANCE_S
    with pytest.raises(ValueError, match="triggered at"):
        drive.delays(runs, {"delay1": drive.Measurement(1e-10, 1e-10 + past, past)})


# decks

def test_deck_holds_side_inputs_and_ramps_the_pin(tmp_path):
    cell = drive.CELLS["an_nand2_x1"]
    inverter = tmp_path / "an_inv_x1.spice"
    inverter.write_text(".subckt an_inv_x1 VSS VDD Y A\n.ends\n")
    run = transition("B", (("A", 1),), "fall", "rise")
    text = drive.deck(cell, HAND_NAND2, str(inverter), [run])
    lines = text.splitlines()
    assert "Xcell 0 y b a vdd an_nand2_x1" in lines
    assert "Xload1 0 vdd load1 y an_inv_x1" in lines
    control = lines[lines.index(".control"):]
    assert control[1:5] == ["alterparam a_from=3.3", "alterparam a_to=3.3",
                            "alterparam b_from=3.3", "alterparam b_to=0"]
    assert control[-3] == "meas tran delay1 trig v(b) val=1.65 fall=1 targ v(y) val=1.65 rise=1"


def test_netlist_lacking_a_port_raises(tmp_path):
    netlist = tmp_path / "an_nand2_x1.spice"
    netlist.write_text(".subckt an_nand2_x1 A Y VDD VSS\n.ends\n")
    inverter = tmp_path / "an_inv_x1.spice"
    inverter.write_text(".subckt an_inv_x1 A Y VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="has ports A Y VDD VSS"):
        drive.deck(drive.CELLS["an_nand2_x1"], str(netlist), str(inverter), [])


def test_netlist_without_the_subcircuit_raises(tmp_path):
    netlist = tmp_path / "an_nand2_x1.spice"
    netlist.write_text("* an_nand2_x1 garbled\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n")
    with pytest.raises(ValueError, match="no .subckt an_nand2_x1"):
        drive.deck(drive.CELLS["an_nand2_x1"], str(netlist), str(netlist), [])


# command line

def test_missing_netlist_fails_the_command_naming_it(tmp_path, capsys):
    shutil.copy(HAND_AOI21, tmp_path / "an_aoi21_x1.spice")
    code = drive.main(["an_aoi21_x1", "an_nand2_x1", "--extracted", str(tmp_path),
                       "--out", str(tmp_path / "table.md")])
    error = capsys.readouterr().err
    assert code != 0
    assert str(tmp_path / "an_nand2_x1.spice") in error
    assert str(tmp_path / "an_inv_x1.spice") in error
    assert not (tmp_path / "table.md").exists()


def test_unknown_cell_fails_the_command(tmp_path, capsys):
    code = drive.main(["an_xor2_x1", "--extracted", str(tmp_path), "--out", str(tmp_path / "t.md")])
    assert code != 0 and "no description of an_xor2_x1" in capsys.readouterr().err


# real runs

@pytest.fixture(scope="module")
def inverter_netlist():
    if not os.path.isfile(EXTRACTED_INVERTER):
        if shutil.which("signoff") is None:
            pytest.fail("no signoff on PATH to extract an_inv_x1")
        process = subprocess.run(["signoff", "extract", "signoff/anvek.toml", "an_inv_x1"], cwd=ROOT,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if process.returncode != 0 or not os.path.isfile(EXTRACTED_INVERTER):
            pytest.fail("signoff extract an_inv_x1 failed: " + process.stdout[-2000:])
    return EXTRACTED_INVERTER


def read_table(text):
    """{(cell, arc): row} of each delay section, {(cell, load, input, side state, output edge):
    delay} and {(cell, output, sense): row} of the drive currents."""
    sections = {"## Into four an_inv_x1": "inverters", "## Into four of itself (FO4)": "own",
                "## Drive current": "current"}
    arcs = {"inverters": {}, "own": {}}
    runs, currents = {}, {}
    section = None
    for line in text.splitlines():
        if line.startswith("## ") or line.startswith("Every delay run"):
            section = sections.get(line.strip())
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if section in arcs and len(cells) == 8 and "->" in cells[1]:
            arcs[section][(cells[0], cells[1])] = {
                "rise": float(cells[2]) * 1e-12, "rise state": cells[3],
                "fall": float(cells[4]) * 1e-12, "fall state": cells[5],
                "rise ratio": float(cells[6]), "fall ratio": float(cells[7])}
        elif section == "current" and len(cells) == 7 and cells[0].startswith("an_"):
            currents[(cells[0], cells[1], cells[2])] = {
                "state": cells[3], "current": float(cells[4]) * 1e-6, "ratio": float(cells[5]),
                "drive": cells[6]}
        elif section is None and len(cells) == 7 and cells[0].startswith("an_"):
            runs[(cells[0], cells[1], cells[2], cells[3], cells[5])] = float(cells[6]) * 1e-12
    return arcs, runs, currents


@pytest.fixture(scope="module")
def table(inverter_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("drive")
    shutil.copy(inverter_netlist, folder / "an_inv_x1.spice")
    shutil.copy(HAND_AOI21, folder / "an_aoi21_x1.spice")
    out = folder / "table.md"
    code = drive.main(["an_inv_x1", "an_aoi21_x1", "--extracted", str(folder), "--out", str(out)])
    assert code == 0
    text = out.read_text()
    return text, read_table(text)


def test_extracted_inverter_run(table):
    text, (arcs, runs, currents) = table
    row = arcs["inverters"][("an_inv_x1", "A -> Y")]
    assert row["rise state"] == row["fall state"] == "none"
    assert row["rise ratio"] == row["fall ratio"] == 1.0
    assert 0 < row["rise"] < drive.STOP_S and 0 < row["fall"] < drive.STOP_S
    assert "an_inv_x1, extracted by Magic" in text
    assert f"`.lib {drive.MODEL_LIBRARY} {drive.CORNER}`" in text


def test_hand_aoi21_run_keeps_the_slowest_of_three_states(table):
    text, (arcs, runs, currents) = table
    rise = {state: delay for (cell, load, pin, state, edge), delay in runs.items()
            if cell == "an_aoi21_x1" and load == "inverters" and pin == "B1" and edge == "rise"}
    assert set(rise) == {"A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"}
    row = arcs["inverters"][("an_aoi21_x1", "B1 -> Y")]
    assert row["rise"] == max(rise.values())
    assert row["rise state"] == max(rise, key=rise.get)


def test_side_input_that_controls_the_output_fails_the_run(inverter_netlist, tmp_path):
    netlist = tmp_path / "an_nand2_x1.spice"
    netlist.write_text("* an_nand2_x1 wired as an inverter of A\n"
                       ".subckt an_nand2_x1 A B Y VDD VSS\n"
                       "X0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1\n"
                       "X1 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u ng=1\n.ends\n")
    with pytest.raises((RuntimeError, ValueError), match="delay3"):
        drive.simulate(drive.CELLS["an_nand2_x1"], str(netlist), inverter_netlist,
                       str(tmp_path / "run"))


# second simulation

VDD = 3.3
TEMPERATURE = 25
LOADS = 4
STEP = 0.5e-12
EDGE_START = 0.2e-9
EDGE_LENGTH = 0.25e-9
STOP = 3e-9
INVERTER_PORTS = ".subckt an_inv_x1 A Y VDD VSS"
AOI21_PORTS = ".subckt an_aoi21_x1 A1 A2 B1 Y VDD VSS"


def subcircuit_line(path):
    with open(path) as stream:
        return next(line.strip() for line in stream if line.lower().startswith(".subckt"))


def crossing(times, values, level):
    """(time, +1 rising or -1 falling) of the first crossing of `level`."""
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before != after and (before < 0 <= after or before >= 0 > after):
            step = times[index] - times[index - 1]
            return times[index - 1] + step * before / (before - after), 1 if after > before else -1
    raise AssertionError(f"no crossing of {level} V")


def single_edge(folder, netlists, instance, pin, levels, rising):
    """Delay from `pin` to y for one input edge, the others held at `levels`; the edge senses."""
    sources = []
    for name, logic in levels.items():
        sources.append(f"V{name} {name} 0 {VDD * logic}")
    first, last = (0, VDD) if rising else (VDD, 0)
    sources.append(f"V{pin} {pin} 0 PWL(0 {first} {EDGE_START} {first} "
                   f"{EDGE_START + EDGE_LENGTH} {last} {STOP} {last})")
    deck = "\n".join(
        ["* one edge into extracted inverters", ".lib cornerMOShv.lib mos_tt",
         f".temp {TEMPERATURE}"]
        + [f".include {os.path.abspath(netlist)}" for netlist in netlists]
        + [f"Vpower power 0 {VDD}"] + sources + [instance]
        + [f"Xfanout{k} y open{k} power 0 an_inv_x1" for k in range(LOADS)]
        + [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP} {STOP} 0 {STEP}",
           f"wrdata wave.txt v({pin}) v(y)", ".endc", ".end", ""])
    ngspice.run(deck, folder, "edge.sp")
    with open(os.path.join(folder, "wave.txt")) as stream:
        lines = stream.read().splitlines()
    assert lines[0].split() == ["time", f"v({pin})", "v(y)"]
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    assert rows and all(len(row) == 3 for row in rows)
    times, inputs, outputs = zip(*rows)
    assert len(times) > 1000
    t_in, sense_in = crossing(times, inputs, VDD / 2)
    t_out, sense_out = crossing(times, outputs, VDD / 2)
    return t_out - t_in, sense_in, sense_out


@pytest.fixture(scope="module")
def second(inverter_netlist, tmp_path_factory):
    assert subcircuit_line(inverter_netlist) == INVERTER_PORTS
    assert subcircuit_line(HAND_AOI21) == AOI21_PORTS
    folder = tmp_path_factory.mktemp("second")
    inverter = "Xdriver a y power 0 an_inv_x1"
    aoi21 = "Xdriver a1 a2 b1 y power 0 an_aoi21_x1"
    both = [inverter_netlist, HAND_AOI21]
    cases = {
        ("inverter", "rise"): ([inverter_netlist], inverter, "a", {}, False),
        ("inverter", "fall"): ([inverter_netlist], inverter, "a", {}, True),
        ("a1", "rise"): (both, aoi21, "a1", {"a2": 1, "b1": 0}, False),
        ("a1", "fall"): (both, aoi21, "a1", {"a2": 1, "b1": 0}, True),
        ("b1 00", "rise"): (both, aoi21, "b1", {"a1": 0, "a2": 0}, False),
        ("b1 01", "rise"): (both, aoi21, "b1", {"a1": 0, "a2": 1}, False),
        ("b1 10", "rise"): (both, aoi21, "b1", {"a1": 1, "a2": 0}, False),
    }
    return {key: single_edge(str(folder / f"{key[0].replace(' ', '_')}_{key[1]}"), *case)
            for key, case in cases.items()}


def test_second_simulation_edge_senses(second):
    assert second[("inverter", "rise")][1:] == (-1, 1)
    assert second[("inverter", "fall")][1:] == (1, -1)
    assert second[("a1", "rise")][1:] == (-1, 1)
    assert second[("a1", "fall")][1:] == (1, -1)


def test_inverter_rise_and_fall_match_the_second_simulation(table, second):
    row = table[1][0]["inverters"][("an_inv_x1", "A -> Y")]
    rise, fall = second[("inverter", "rise")][0], second[("inverter", "fall")][0]
    assert abs(rise - fall) > 3 * TOLERANCE * max(rise, fall)
    assert row["rise"] == pytest.approx(rise, rel=TOLERANCE)
    assert row["fall"] == pytest.approx(fall, rel=TOLERANCE)


def test_aoi21_a1_rise_and_fall_match_the_second_simulation(table, second):
    row = table[1][0]["inverters"][("an_aoi21_x1", "A1 -> Y")]
    rise, fall = second[("a1", "rise")][0], second[("a1", "fall")][0]
    assert rise > 1.5 * fall
    assert row["rise"] == pytest.approx(rise, rel=TOLERANCE)
    assert row["fall"] == pytest.approx(fall, rel=TOLERANCE)
    inverter_rise, inverter_fall = second[("inverter", "rise")][0], second[("inverter", "fall")][0]
    assert row["rise ratio"] == pytest.approx(rise / inverter_rise, rel=2 * TOLERANCE)
    assert row["fall ratio"] == pytest.approx(fall / inverter_fall, rel=2 * TOLERANCE)


def test_aoi21_b1_slowest_state_matches_the_second_simulation(table, second):
    row = table[1][0]["inverters"][("an_aoi21_x1", "B1 -> Y")]
    states = {"A1=0 A2=0": second[("b1 00", "rise")][0], "A1=0 A2=1": second[("b1 01", "rise")][0],
              "A1=1 A2=0": second[("b1 10", "rise")][0]}
    ranked = sorted(states.values())
    assert ranked[-1] > (1 + 3 * TOLERANCE) * ranked[-2]
    assert row["rise state"] == max(states, key=states.get)
    assert row["rise"] == pytest.approx(max(states.values()), rel=TOLERANCE)


# own load

def test_own_load_switches_each_copy_on_its_first_input(tmp_path):
    cell = drive.CELLS["an_aoi21_x1"]
    run = transition("A1", (("A2", 1), ("B1", 0)), "rise", "fall")
    lines = drive.deck(cell, HAND_AOI21, HAND_AOI21, [run], cell).splitlines()
    assert "Xload1 y vdd 0 load1 vdd 0 an_aoi21_x1" in lines
    assert "Xload4 y vdd 0 load4 vdd 0 an_aoi21_x1" in lines
    assert sum(line.startswith(".include") for line in lines) == 1


def test_inverter_fo4_is_its_load_of_four_inverters(table):
    text, (arcs, runs, currents) = table
    assert arcs["own"][("an_inv_x1", "A -> Y")] == arcs["inverters"][("an_inv_x1", "A -> Y")]


# drive current

def hold(output, state, high):
    return drive.Hold(output, tuple(state), high)


def test_holds_cover_every_state_of_every_output():
    runs = drive.holds(drive.SOURCES["an_nand2_x1"])
    assert [(run.describe(), run.high) for run in runs] == [
        ("A=0 B=0", True), ("A=0 B=1", True), ("A=1 B=0", True), ("A=1 B=1", False)]


@pytest.mark.parametrize("value, high", [(-1e-4, True), (1e-4, False), (0.0, True), (0.0, False)],
                         ids=["sunk where 1", "sourced where 0", "none where 1", "none where 0"])
def test_current_of_the_wrong_sense_raises(value, high):
    with pytest.raises(ValueError, match="not (sourced|sunk)"):
        drive.currents([hold("Y", (("A", 0),), high)], [value])


UP_WEAK = hold("Y", (("A", 0), ("B", 1)), True)
UP_STRONG = hold("Y", (("A", 0), ("B", 0)), True)
DOWN = hold("Y", (("A", 1), ("B", 1)), False)


@pytest.mark.parametrize("results", [
    [(UP_STRONG, 3e-4), (UP_WEAK, 2e-4), (DOWN, 1e-4)],
    [(DOWN, 1e-4), (UP_WEAK, 2e-4), (UP_STRONG, 3e-4)]], ids=["weaker second", "weaker first"])
def test_weakest_state_either_order(results):
    assert drive.weakest(results) == {("Y", "up"): (UP_WEAK, 2e-4), ("Y", "down"): (DOWN, 1e-4)}


@pytest.mark.parametrize("ratio, verdict", [
    (4 * 1.149, "4 within 15%"), (4 * 0.851, "4 within 15%"),
    (4 * 1.151, "misses 4 by +15.1%"), (4 * 0.849, "misses 4 by -15.1%")])
def test_drive_verdict_either_side_of_the_share(ratio, verdict):
    assert drive.drive_verdict(ratio, 4) == verdict


@pytest.mark.parametrize("name, expected", [("an_inv_x4", 4), ("an_buf_x16", 16), ("an_tie", None)])
def test_expected_drive_from_the_name(name, expected):
    assert drive.expected_drive(name) == expected
    verdict = drive.drive_verdict(1.0, expected)
    assert verdict == "" if expected is None else verdict.startswith("misses")


CURRENTS = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
current1 = 3.903118e-04
Reset re-loads circuit * drive current
current2 = -3.174011e-04
"""


def test_parse_currents_reads_each():
    assert drive.parse_currents(CURRENTS, 2) == [3.903118e-04, -3.174011e-04]


@pytest.mark.parametrize("out, match", [
    (CURRENTS.replace("3.903118e-04", "3.9O3118e-04"), "cannot read a number"),
    (CURRENTS.replace("current2 = ", "current2 : "), "cannot read ngspice line"),
    (CURRENTS.replace("3.903118e-04", "nan"), "holds nan"),
    (CURRENTS.replace("current2 = -3.174011e-04\n", ""), "no line of current2"),
    (CURRENTS + "current1 = 3.9e-04\n", "printed twice"),
    ("", "no line of current1 current2"),
], ids=["garbled number", "garbled equals", "nan", "missing", "twice", "empty"])
def test_parse_currents_refuses(out, match):
    with pytest.raises(ValueError, match=match):
        drive.parse_currents(out, 2)


def device_current(folder, model, width, length, gate, drain):
    """Drain current of one schematic device, source and bulk at their rail, in A (second
    simulation of the inverter's drive current)."""
    rail = VDD if model == "sg13_hv_pmos" else 0
    deck = "\n".join(["* one device at the drive-current bias", ".lib cornerMOShv.lib mos_tt",
                      f".temp {TEMPERATURE}", f"Vd d 0 {drain}", f"Vg g 0 {gate}", f"Vs s 0 {rail}",
                      f"X0 d g s s {model} w={width}u l={length}u ng=1",
                      ".control", "op", "let drain_current = -i(vd)", "print drain_current",
                      ".endc", ".end", ""])
    out = ngspice.run(deck, folder, "device.sp")
    line = next(line for line in out.splitlines() if line.strip().startswith("drain_current"))
    return float(line.split("=")[1])


def test_inverter_currents_match_single_devices(table, tmp_path):
    text, (arcs, runs, currents) = table
    # pull-down: NMOS 0.65/0.45 on at VDD with VDS at half VDD, current into its drain
    down = device_current(str(tmp_path / "nmos"), "sg13_hv_nmos", 0.65, 0.45, VDD, VDD / 2)
    # pull-up: PMOS 1.84/0.4 on at 0 V with its drain at half VDD, current out of its drain
    up = -device_current(str(tmp_path / "pmos"), "sg13_hv_pmos", 1.84, 0.4, 0, VDD / 2)
    assert down > 0 and up > 0 and abs(up - down) > 0.1 * down
    assert currents[("an_inv_x1", "Y", "down")]["current"] == pytest.approx(down, rel=0.02)
    assert currents[("an_inv_x1", "Y", "up")]["current"] == pytest.approx(up, rel=0.02)


def test_hand_aoi21_currents_keep_the_weakest_state(table):
    text, (arcs, runs, currents) = table
    up = currents[("an_aoi21_x1", "Y", "up")]
    # two PMOS in series against one on each of the other paths
    assert up["state"] in {"A1=0 A2=1 B1=0", "A1=1 A2=0 B1=0"}
    assert up["drive"] == ""
