import dataclasses
import json
import math
import os
import re

import pytest

from char import cells, compare, datasheet, load_sweep
from char.datasheet import Sweep, Transfer

ROOT = os.path.join(os.path.dirname(__file__), "..")
COMMITTED = os.path.join(ROOT, "doc", "datasheet.md")
BUILT = os.path.join(ROOT, "build", "datasheet", "datasheet.md")
TYPICAL_LIBRARY = os.path.join(ROOT, "lib", "anvek_typ_3p3V_25C.lib")
CORNER = "typ_3p3V_25C"
# share by which a number of the committed datasheet may stand off the built one
NUMBER_TOLERANCE = 0.01
# a number on its own: not part of a name such as sg13g2 or typ_3p3V_25C, nor a level as in A1=0
NUMBER = re.compile(r"(?<![\w.=])[-+]?\d+(?:\.\d+)?(?!\w)(?!\.\d)")
# grid loads of the made records are half, once and twice these; the first arc's rise and fall differ
# by more than 3 % at the least and at the greatest
GRID_PF = {"an_inv_x1": 0.0733, "an_nand2_x1": 0.04, "an_aoi21_x1": 0.0417, "an_buf_x4": 0.3056}
SLEW_NS = 0.25
B1_WHENS = {(("A1", 0), ("A2", 0)): "!A1 & !A2", (("A1", 0), ("A2", 1)): "!A1 & A2",
            (("A1", 1), ("A2", 0)): "A1 & !A2"}


# the committed datasheet against the built one

def close(committed, built):
    # integers are settings and counts (corners' temperatures, leakage in pW), held to the share alone
    unit = 10.0 ** -len(committed.split(".")[1]) if "." in committed else 0
    limit = max(NUMBER_TOLERANCE * abs(float(committed)), unit)
    # printed decimals are not exact in binary, so one unit of the last digit needs a little room
    return abs(float(committed) - float(built)) <= limit * (1 + 1e-9)


def differences(committed, built):
    """What differs between two datasheets, apart from the Run: line and numbers within
    NUMBER_TOLERANCE or one unit of their last printed digit."""
    found = []
    texts = {"committed": committed, "built": built}
    for name, text in texts.items():
        runs = [line for line in text.splitlines() if line.startswith("Run:")]
        if len(runs) != 1:
            found.append(f"the {name} datasheet has {len(runs)} Run: lines, not one")
    old, new = ([line for line in text.splitlines() if not line.startswith("Run:")] for text in texts.values())
    if len(old) != len(new):
        found.append(f"{len(old)} lines committed, {len(new)} built")
    for first, second in zip(old, new):
        if NUMBER.sub("#", first) != NUMBER.sub("#", second):
            found.append(f"committed {first!r}, built {second!r}")
            continue
        for a, b in zip(NUMBER.findall(first), NUMBER.findall(second)):
            if not close(a, b):
                found.append(f"{a} committed, {b} built, in {second!r}")
    return found


def read(path):
    assert os.path.isfile(path), f"{path} is missing"
    with open(path) as stream:
        return stream.read()


def test_committed_datasheet_is_the_built_one():
    # make writes the built datasheet and make views copies it to doc/
    assert differences(read(COMMITTED), read(BUILT)) == []


SAMPLE = """# Anvek datasheet

Run: commit 0123abc, 2026-01-01 00:00 UTC

| corner | FO4 (ps) | C (fF) | NML / VDD | NML input | NML side state |
|---|---:|---:|---:|---|---|
| typ_3p3V_25C | 451.8 | 5.3 | 0.425 | B1 | A1=0 A2=1 |
"""


def changed(old, new, text=SAMPLE):
    assert old in text
    return text.replace(old, new, 1)


def test_equal_datasheets_agree():
    assert differences(SAMPLE, SAMPLE) == []


@pytest.mark.parametrize("built", ["455.9", "447.7"])
def test_number_within_one_percent_passes(built):
    # 451.8 x 1.009 and x 0.991
    assert differences(SAMPLE, changed("451.8", built)) == []


@pytest.mark.parametrize("built", ["456.8", "446.8"])
def test_number_past_one_percent_fails(built):
    # 451.8 x 1.011 and x 0.989
    assert differences(SAMPLE, changed("451.8", built))


def test_small_number_within_its_last_digit_passes():
    assert differences(SAMPLE, changed("| 5.3 |", "| 5.4 |")) == []
    assert differences(SAMPLE, changed("| 5.3 |", "| 5.5 |"))


def test_changed_word_fails():
    assert differences(SAMPLE, changed("| B1 |", "| A1 |"))


def test_changed_side_state_fails():
    assert differences(SAMPLE, changed("A1=0 A2=1", "A1=1 A2=0"))


def test_extra_line_fails():
    assert differences(SAMPLE, SAMPLE + "| typ_3p3V_m40C | 413.4 | 5.3 | 0.418 | B1 | A1=0 A2=1 |\n")
    assert differences(SAMPLE + "\n", SAMPLE)


def test_different_run_line_passes():
    other = changed("0123abc, 2026-01-01 00:00", "4567def (with uncommitted changes), 2026-02-03 04:05")
    assert differences(SAMPLE, other) == []


def test_missing_run_line_fails():
    assert differences(SAMPLE, changed("Run: commit 0123abc, 2026-01-01 00:00 UTC\n", ""))


def test_numbers_in_names_are_words():
    assert NUMBER.findall("an_aoi21_x1 at typ_3p3V_m40C, sg13g2, A1=0 A2=1, -40 C, 0.30 of VDD.") == ["-40", "0.30"]


def test_integer_is_held_to_one_percent():
    text = "Run: commit 0123abc\n| 4 | 221 |\n"
    assert differences(text, text.replace("| 4 |", "| 5 |"))
    assert differences(text, text.replace("| 221 |", "| 223 |")) == []
    assert differences(text, text.replace("| 221 |", "| 224 |"))


# the check against the Liberty

def liberty_delay(library, name, arc, edge, load_pf):
    group = library.cell(name)
    when = B1_WHENS[arc.side] if (name, arc.pin) == ("an_aoi21_x1", "B1") else None
    (timing,) = [timing for timing in compare.pin(group, arc.output).get_groups("timing")
                 if compare.text(timing["related_pin"]) == arc.pin
                 and (compare.text(timing["when"]) if timing.get("when") is not None else None) == when]
    table = compare.Table(library, timing.get_group(f"cell_{edge}"), library.time)
    return table.at(SLEW_NS * 1e-9, load_pf * 1e-12) / 1e-9


def made_record(name, rise=1.0, fall=1.0, swap=False):
    """A load sweep of `name` over three grid loads and their middles, whose delays are the typical
    Liberty's own, times `rise` and `fall`."""
    library = compare.Library(TYPICAL_LIBRARY)
    grid = [GRID_PF[name] / 2, GRID_PF[name], GRID_PF[name] * 2]
    loads = load_sweep.sweep_loads(grid)
    arcs = []
    for arc in cells.load(name).all_arcs():
        delays = {edge: [liberty_delay(library, name, arc, edge, load) for load in loads]
                  for edge in ("rise", "fall")}
        if swap:
            delays = {"rise": delays["fall"], "fall": delays["rise"]}
        arcs.append({"pin": arc.pin, "output": arc.output, "side": [list(pair) for pair in arc.side],
                     "inverting": arc.inverting, "rise_ns": [value * rise for value in delays["rise"]],
                     "fall_ns": [value * fall for value in delays["fall"]]})
    return {"cell": name, "corner": CORNER, "vdd": 3.3, "temp": 25.0, "slew_ns": SLEW_NS, "loads_pf": loads,
            "grid_loads_pf": grid, "arcs": arcs}


def write_record(folder, record, suffix=".load.json"):
    path = folder / record["cell"] / f"{CORNER}{suffix}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    return path


def checked(tmp_path, record):
    write_record(tmp_path, record)
    cell = cells.load(record["cell"])
    sweep = datasheet.read_load(str(tmp_path), cell, CORNER)
    return datasheet.check_liberty(compare.Library(TYPICAL_LIBRARY), cell, sweep, CORNER)


CELLS = ["an_inv_x1", "an_nand2_x1", "an_aoi21_x1", "an_buf_x4"]


@pytest.mark.parametrize("name", CELLS)
def test_liberty_own_delays_pass(tmp_path, name):
    rows = checked(tmp_path, made_record(name))
    assert len(rows) == 5 * len(cells.load(name).all_arcs())
    assert [row["on_grid"] for row in rows[::len(cells.load(name).all_arcs())]] == [True, False, True, False, True]
    for row in rows:
        assert abs(row["tpLH"]["difference"]) < 1e-6 and abs(row["tpHL"]["difference"]) < 1e-6


def test_liberty_picks_the_when_of_each_side_state(tmp_path):
    rows = checked(tmp_path, made_record("an_aoi21_x1"))
    assert [(row["pin"], row["side"], row["when"]) for row in rows[:5]] == [
        ("A1", "A2=1 B1=0", None), ("A2", "A1=1 B1=0", None), ("B1", "A1=0 A2=0", "!A1 & !A2"),
        ("B1", "A1=0 A2=1", "!A1 & A2"), ("B1", "A1=1 A2=0", "A1 & !A2")]


@pytest.mark.parametrize("name", CELLS)
def test_liberty_swapped_edges_fail(tmp_path, name):
    load = f"{GRID_PF[name] * 500:.2f}"
    with pytest.raises(ValueError, match=rf"^{name} .* tpLH at {CORNER} and {load} fF \(grid load\): .* past 3 %"):
        checked(tmp_path, made_record(name, swap=True))


def test_liberty_swapped_inverter_is_far_off(tmp_path):
    # the inverter's rise and fall differ by more than a tenth at these loads
    with pytest.raises(ValueError, match=r"an_inv_x1 A -> Y, no side input tpLH .* [+-]1\d\.\d %"):
        checked(tmp_path, made_record("an_inv_x1", swap=True))


@pytest.mark.parametrize("name", CELLS)
def test_liberty_doubled_fails(tmp_path, name):
    # a sweep twice as slow leaves the Liberty at half of it
    with pytest.raises(ValueError, match=r"-50\.0 % apart"):
        checked(tmp_path, made_record(name, rise=2.0, fall=2.0))


@pytest.mark.parametrize("difference", [0.02, -0.02, 0.029, -0.029])
def test_liberty_within_three_percent_passes(tmp_path, difference):
    factor = 1 / (1 + difference)
    rows = checked(tmp_path, made_record("an_aoi21_x1", rise=factor, fall=factor))
    assert rows[0]["tpLH"]["difference"] == pytest.approx(difference * 100)


@pytest.mark.parametrize("difference", [0.04, -0.04, 0.031, -0.031])
def test_liberty_past_three_percent_fails(tmp_path, difference):
    factor = 1 / (1 + difference)
    load = f"{GRID_PF['an_aoi21_x1'] * 500:.2f}"
    with pytest.raises(ValueError, match=rf"an_aoi21_x1 A1 -> Y, A2=1 B1=0 tpLH at {CORNER} and {load} fF"):
        checked(tmp_path, made_record("an_aoi21_x1", rise=factor, fall=factor))


def test_liberty_names_the_falling_edge(tmp_path):
    load = f"{GRID_PF['an_inv_x1'] * 500:.2f}"
    with pytest.raises(ValueError, match=rf"an_inv_x1 A -> Y, no side input tpHL at {CORNER} and {load} fF"):
        checked(tmp_path, made_record("an_inv_x1", fall=1.04))


def with_middle(difference, edge="fall_ns"):
    """The inverter's own record, but for its first middle, where the Liberty's interpolation
    stands `difference` off the sweep."""
    record = made_record("an_inv_x1")
    values = record["arcs"][0][edge]
    values[1] /= 1 + difference
    return record


@pytest.mark.parametrize("difference", [0.029, -0.029])
def test_interpolation_within_three_percent_passes(tmp_path, difference):
    rows = checked(tmp_path, with_middle(difference))
    assert rows[1]["on_grid"] is False
    assert rows[1]["tpHL"]["difference"] == pytest.approx(difference * 100)


@pytest.mark.parametrize("difference", [0.031, -0.031])
def test_interpolation_past_three_percent_fails(tmp_path, difference):
    load = f"{(GRID_PF['an_inv_x1'] ** 2 / 2) ** 0.5 * 1000:.2f}"
    with pytest.raises(ValueError, match=rf"an_inv_x1 A -> Y, no side input tpHL at {CORNER} and {load} fF "
                                         r"\(middle of grid loads\): .* [+-]3\.1 % apart"):
        checked(tmp_path, with_middle(difference))


def test_liberty_swap_at_the_greatest_load_fails(tmp_path):
    record = made_record("an_nand2_x1")
    arc = record["arcs"][0]
    arc["rise_ns"][-1], arc["fall_ns"][-1] = arc["fall_ns"][-1], arc["rise_ns"][-1]
    load = f"{GRID_PF['an_nand2_x1'] * 2000:.2f}"
    with pytest.raises(ValueError, match=rf"an_nand2_x1 A -> Y, B=1 tpLH at {CORNER} and {load} fF"):
        checked(tmp_path, record)


def test_liberty_swapped_side_states_fail(tmp_path):
    record = made_record("an_aoi21_x1")
    first, second = record["arcs"][2], record["arcs"][3]
    first["side"], second["side"] = second["side"], first["side"]
    with pytest.raises(ValueError, match=r"an_aoi21_x1 B1 -> Y, A1=0 A2=1 tpLH"):
        checked(tmp_path, record)


@pytest.mark.parametrize("field, value, message", [
    ("pin", "B", r"0 arcs B -> Y with no when"),
    ("output", "Z", r"0 pins Z"),
])
def test_liberty_lacks_the_arc(tmp_path, field, value, message):
    write_record(tmp_path, made_record("an_inv_x1"))
    cell = cells.load("an_inv_x1")
    sweep = datasheet.read_load(str(tmp_path), cell, CORNER)
    strange = dataclasses.replace(sweep, arcs=(dataclasses.replace(sweep.arcs[0], **{field: value}),))
    with pytest.raises(ValueError, match=message):
        datasheet.check_liberty(compare.Library(TYPICAL_LIBRARY), cell, strange, CORNER)


def test_record_of_an_arc_the_cell_lacks_fails(tmp_path):
    record = made_record("an_inv_x1")
    record["arcs"][0]["pin"] = "B"
    write_record(tmp_path, record)
    with pytest.raises(ValueError, match=r"no A -> Y, no side input; B -> Y, no side input is not one of its arcs"):
        datasheet.read_load(str(tmp_path), cells.load("an_inv_x1"), CORNER)


# the worst difference

def check_rows(differences):
    """Rows as check_liberty gives them: (load fF, on the grid, tpLH %, tpHL %) each."""
    return [{"load": load, "on_grid": on_grid, "pin": "A", "side": "-", "tpLH": {"difference": rise},
             "tpHL": {"difference": fall}} for load, on_grid, rise, fall in differences]


def test_worst_difference_in_both_orders():
    # the middle at 2 fF holds the greatest of either sign; the grid's own greater one is not a middle's
    rows = check_rows([(1.0, True, 0.1, -4.0), (2.0, False, -2.5, 0.4), (4.0, True, 0.2, 0.3),
                       (8.0, False, 1.1, 2.4)])
    for order in (rows, rows[::-1]):
        row, edge = datasheet.worst_difference(order, on_grid=False)
        assert (row["load"], edge) == (2.0, "tpLH")
        row, edge = datasheet.worst_difference(order, on_grid=True)
        assert (row["load"], edge) == (1.0, "tpHL")


def test_worst_difference_positive_beats_a_smaller_negative():
    rows = check_rows([(2.0, False, -1.9, 0.0), (8.0, False, 0.0, 2.1)])
    for order in (rows, rows[::-1]):
        row, edge = datasheet.worst_difference(order, on_grid=False)
        assert (row["load"], edge) == (8.0, "tpHL")


def test_worst_difference_of_no_middle_fails():
    with pytest.raises(ValueError, match="no swept load between the grid loads"):
        datasheet.worst_difference(check_rows([(1.0, True, 0.1, 0.1)]), on_grid=False)


def test_check_row_names_the_pair_of_grid_loads():
    rows = check_rows([(1.0, True, 0.1, 0.1), (2.0, False, 0.2, 0.3), (4.0, True, 0.0, 0.0),
                       (8.0, False, -1.5, 0.2), (16.0, True, 0.0, 0.0)])
    row = datasheet.check_row(CORNER, rows, (0.001, 0.004, 0.016))
    assert row["middle"]["pair"] == pytest.approx((4.0, 16.0))
    assert (row["middle"]["load"], row["middle"]["edge"], row["middle"]["difference"]) == (8.0, "tpLH", -1.5)


# missing and garbled inputs

def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match=r"no delay against load .*an_inv_x1/typ_3p3V_25C\.load\.json"):
        datasheet.read_load(str(tmp_path), cells.load("an_inv_x1"), CORNER)
    with pytest.raises(ValueError, match=r"no transfer curves .*an_inv_x1/typ_3p3V_25C\.json"):
        datasheet.read_transfer(str(tmp_path), cells.load("an_inv_x1"), CORNER)


def test_garbled_json_fails(tmp_path):
    path = write_record(tmp_path, made_record("an_inv_x1"))
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError, match=rf"{re.escape(str(path))}: not JSON"):
        datasheet.read_load(str(tmp_path), cells.load("an_inv_x1"), CORNER)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["arcs"][0]["rise_ns"].__setitem__(1, math.nan), r"rise_ns holds nan"),
    (lambda record: record["arcs"][0]["fall_ns"].pop(), r"fall_ns is not a list of 5 numbers"),
    (lambda record: record.pop("grid_loads_pf"), r"no grid_loads_pf"),
    (lambda record: record["loads_pf"].__setitem__(1, record["loads_pf"][1] * 1.01),
     r"are not the grid loads .* and the geometric middle of each neighbouring pair"),
    (lambda record: record.__setitem__("grid_loads_pf", record["grid_loads_pf"][:2]), r"are not the grid loads"),
    (lambda record: record.__setitem__("loads_pf", record["loads_pf"][::-1]), r"does not rise"),
    (lambda record: record.__setitem__("corner", "typ_3p3V_m40C"), r"holds 'an_inv_x1' at 'typ_3p3V_m40C'"),
    (lambda record: record["arcs"].clear(), r"no arcs"),
])
def test_bad_record_fails(tmp_path, change, message):
    record = made_record("an_inv_x1")
    change(record)
    write_record(tmp_path, record)
    with pytest.raises(ValueError, match=message):
        datasheet.read_load(str(tmp_path), cells.load("an_inv_x1"), CORNER)


def test_empty_folder_fails(tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    out = tmp_path / "out"
    assert datasheet.main(["--out", str(out), "--vtc", str(empty)]) == 1
    assert re.search(r"no transfer curves .*empty/an_inv_x1/typ_3p3V_25C\.json", capsys.readouterr().err)
    assert not (out / "datasheet.md").exists()
    assert datasheet.main(["--out", str(out), "--lib", str(empty)]) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_missing_curve_fails(tmp_path):
    transfer = Transfer("record.json", 3.3, (margins_sweep("A", (), 0.4, 0.4, curve=str(tmp_path / "none.txt")),))
    with pytest.raises(ValueError, match=r"none\.txt: cannot read"):
        datasheet.plot_transfer(cells.load("an_inv_x1"), CORNER, transfer, str(tmp_path))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_number_that_is_not_one_fails_to_print(value):
    with pytest.raises(ValueError):
        datasheet.significant(value)
    with pytest.raises(ValueError):
        datasheet.fixed(value)


def test_printed_digits():
    assert [datasheet.significant(value) for value in (0.0361, 0.54, 1.4021, 221.4, 1105.2)] == \
        ["0.0361", "0.540", "1.40", "221", "1105"]
    assert [datasheet.signed(value) for value in (0.004, -0.026, 0.0)] == ["+0.00", "-0.03", "+0.00"]


# worst, least and greatest

def margins_sweep(pin, side, nml, nmh, vp=1.6, curve="curve.txt"):
    return Sweep(pin=pin, output="Y", side=side, vil=nml * 3.3, vih=3.3 - nmh * 3.3, vp=vp, nml=nml * 3.3,
                 nmh=nmh * 3.3, nml_of_vdd=nml, nmh_of_vdd=nmh, unity_points=2, curve=curve)


def test_worst_margin_label_in_both_orders():
    low_nml = margins_sweep("B1", (("A1", 0), ("A2", 1)), 0.31, 0.45, vp=1.38)
    low_nmh = margins_sweep("A2", (("A1", 1), ("B1", 0)), 0.37, 0.40, vp=1.59)
    for order in ((low_nml, low_nmh), (low_nmh, low_nml)):
        row = datasheet.margins_row(CORNER, Transfer("record.json", 3.3, order))
        assert (row["nml"]["pin"], row["nml"]["side"], row["nml"]["share"]) == ("B1", "A1=0 A2=1", 0.31)
        assert (row["nmh"]["pin"], row["nmh"]["side"], row["nmh"]["share"]) == ("A2", "A1=1 B1=0", 0.40)
        assert (row["vp_least"], row["vp_greatest"]) == (1.38, 1.59)


def test_worst_margin_without_side_input():
    row = datasheet.margins_row(CORNER, Transfer("record.json", 3.3, (margins_sweep("A", (), 0.42, 0.43),)))
    assert (row["nml"]["pin"], row["nml"]["side"]) == ("A", "-")


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no sweeps"):
        datasheet.worst([], "nml")


def transfer_record(name, sweeps, worst):
    return {"cell": name, "corner": CORNER, "vdd": 3.3, "sweeps": [
        {"pin": sweep.pin, "output": sweep.output, "side": [list(pair) for pair in sweep.side],
         "curve": sweep.curve, "unity_points": sweep.unity_points,
         **{key: getattr(sweep, key) for key in ("vil", "vih", "vp", "nml", "nmh", "nml_of_vdd", "nmh_of_vdd")}}
        for sweep in sweeps],
        "worst": {kind: {"pin": sweep.pin, "side": [list(pair) for pair in sweep.side],
                         "of_vdd": getattr(sweep, f"{kind}_of_vdd")} for kind, sweep in worst.items()}}


def test_transfer_record_reads_and_its_worst_agrees(tmp_path):
    a_low = margins_sweep("A", (("B", 1),), 0.38, 0.46)
    b_low = margins_sweep("B", (("A", 1),), 0.39, 0.44)
    write_record(tmp_path, transfer_record("an_nand2_x1", (a_low, b_low), {"nml": a_low, "nmh": b_low}), ".json")
    transfer = datasheet.read_transfer(str(tmp_path), cells.load("an_nand2_x1"), CORNER)
    assert transfer.sweeps == (a_low, b_low)


def test_transfer_record_whose_worst_disagrees_fails(tmp_path):
    a_low = margins_sweep("A", (("B", 1),), 0.38, 0.46)
    b_low = margins_sweep("B", (("A", 1),), 0.39, 0.44)
    write_record(tmp_path, transfer_record("an_nand2_x1", (a_low, b_low), {"nml": b_low, "nmh": b_low}), ".json")
    with pytest.raises(ValueError, match=r"the worst NML it records \(B, 0.39\) is not its sweeps' least \(A, B=1"):
        datasheet.read_transfer(str(tmp_path), cells.load("an_nand2_x1"), CORNER)


# the generator on this build

def logic_cells():
    library = compare.Library(os.path.join(ROOT, "build", "lib", f"anvek_{CORNER}.lib"))
    return [name for name in datasheet.library_cells(library)
            if not cells.load(name).physical and cells.load(name).inputs]


def test_generator_on_the_build(tmp_path):
    assert datasheet.main(["--out", str(tmp_path)]) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert text.startswith("# Anvek datasheet\n\nGenerated by `make datasheet` (char/datasheet.py)")
    assert len([line for line in text.splitlines() if line.startswith("Run: commit ")]) == 1
    names = logic_cells()
    assert len(names) == 8
    assert "\n## an_tie\n" in text and "Output LO: `LO = 0`." in text
    for name in names:
        assert f"\n## {name}\n" in text
        for plot in (f"{name}_vtc.png", f"{name}_delay.png"):
            assert (tmp_path / plot).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", plot
    assert not re.search(r"\b(nan|inf)\b", text, re.IGNORECASE)


def copied_sweeps(folder, source):
    """The records of a built sweep folder, copied; their curves stay where the build put them."""
    for cell in os.listdir(source):
        for name in os.listdir(os.path.join(source, cell)):
            if name.endswith(".json"):
                (folder / cell).mkdir(parents=True, exist_ok=True)
                (folder / cell / name).write_text(read(os.path.join(source, cell, name)))
    return folder


def edited(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("record, change, message", [
    ("an_inv_x1/slow_3p3V_125C.load.json", lambda record: record.__setitem__("slew_ns", 0.5),
     r"slow_3p3V_125C\.load\.json: its input slew or loads are not those at typ_3p3V_25C"),
    ("an_nand2_x1/typ_3p3V_m40C.json", lambda record: record.__setitem__("vdd", 3.6),
     r"typ_3p3V_m40C\.json: swept at 3\.6 V, not at the corner's 3\.3 V"),
    ("an_buf_x4/fast_3p6V_m40C.json", lambda record: record.__setitem__("vdd", 3.3),
     r"fast_3p6V_m40C\.json: swept at 3\.3 V, not at the corner's 3\.6 V"),
])
def test_sweeps_that_disagree_between_corners_fail(tmp_path, capsys, record, change, message):
    sweeps = copied_sweeps(tmp_path / "vtc", os.path.join(ROOT, "build", "vtc"))
    edited(sweeps / record, change)
    out = tmp_path / "out"
    assert datasheet.main(["--out", str(out), "--vtc", str(sweeps)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (out / "datasheet.md").exists()
