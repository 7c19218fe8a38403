import datetime
import os
import re

import pytest

from char import compare, corners, ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
SMALL = os.path.join(CASES, "compare_small.lib")
EXTRACTED_INVERTER = os.path.join(ROOT, "build", "extracted", "an_inv_x1.spice")
REPORT = os.path.join(ROOT, "reports", "compare_kit.md")
VDD = 3.3


def small_figures(path=SMALL):
    return compare.figures(compare.Library(path), compare.Row("own", "small_inv", "A", "Y"))


# reading and interpolation, by hand

def test_small_cell_by_hand():
    found = small_figures()
    assert found["area_um2"] == 2.5
    assert found["input_ff"] == pytest.approx(2.0)
    assert found["leakage_pw"] == pytest.approx(40.0)
    # midway on both axes: the mean of the four corners, 0.30 ns
    library = compare.Library(SMALL)
    cell = library.cell("small_inv")
    timing = compare.default_timing(library, cell, compare.Row("own", "small_inv", "A", "Y"))
    rise = compare.Table(library, timing.get_group("cell_rise"), library.time)
    fall = compare.Table(library, timing.get_group("cell_fall"), library.time)
    assert rise.at(0.2e-9, 0.03e-12) == pytest.approx(0.30e-9)
    # the fall table lists loads first: at 0.3 ns and 0.01 pF both read 0.20 ns, not 0.30
    assert rise.at(0.3e-9, 0.01e-12) == pytest.approx(0.20e-9)
    assert fall.at(0.3e-9, 0.01e-12) == pytest.approx(0.20e-9)
    assert fall.at(0.1e-9, 0.05e-12) == pytest.approx(0.30e-9)
    # a quarter of the way along the slews, at the first load: 0.10 + 0.25 x 0.10
    assert rise.at(0.15e-9, 0.01e-12) == pytest.approx(0.125e-9)


def test_small_cell_energy_by_hand():
    library = compare.Library(SMALL)
    (tables,) = compare.energy_tables(library, library.cell("small_inv"), compare.Row("own", "small_inv", "A", "Y"))
    # 1 pF x 1 V^2 is 1 pJ: the midpoint of 1, 2, 3 and 4 fJ is 2.5 fJ
    assert tables[0].at(0.2e-9, 0.03e-12) == pytest.approx(2.5e-15)


def test_common_point_and_fo4_of_the_small_cell():
    found = small_figures()
    # 0.25 ns is three quarters from 0.1 to 0.3 ns, 50 fF the last load: 0.25 x 0.30 + 0.75 x 0.60 ns
    assert found["rise_ps"] == pytest.approx(525.0)
    # FO4's load, 4 x 2 fF, lies below the least load: named, never a number
    assert found["fo4_ps"].startswith("outside the table")


def test_loads_in_femtofarads(tmp_path):
    text = open(SMALL).read().replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    path = tmp_path / "ff.lib"
    path.write_text(text)
    library = compare.Library(str(path))
    assert library.capacitance == 1e-15
    assert small_figures(str(path))["input_ff"] == pytest.approx(0.002)


def test_outside_the_table_raises():
    library = compare.Library(SMALL)
    timing = compare.default_timing(library, library.cell("small_inv"), compare.Row("own", "small_inv", "A", "Y"))
    table = compare.Table(library, timing.get_group("cell_rise"), library.time)
    with pytest.raises(compare.OutsideTable, match="load"):
        table.at(0.2e-9, 0.06e-12)
    with pytest.raises(compare.OutsideTable, match="input slew"):
        table.at(0.05e-9, 0.03e-12)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "cannot read time_unit"),
    ("capacitive_load_unit (1, pf);", "", "no capacitive_load_unit"),
    ('leakage_power_unit : "1pW";', "", "no leakage_power_unit"),
    ("cell (small_inv) {", "cell (small_inv) {{", "cannot read"),
    ('related_pin : "A";', 'related_pin : "B";', "0 arcs A -> Y"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = open(SMALL).read().replace(old, new, 1)
    path = tmp_path / "bad.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        small_figures(str(path))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="no Liberty"):
        compare.Library(str(tmp_path / "none.lib"))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert compare.main(["--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


# FO4's fixed point, by hand

class Linear:
    def __init__(self, constant, per_slew, per_load):
        self.constant, self.per_slew, self.per_load = constant, per_slew, per_load

    def at(self, slew, load):
        return self.constant + self.per_slew * slew + self.per_load * load


def test_fo4_fixed_point():
    # transition t = 20 ps + 0.5 s + 1000 ohm x C: at 10 fF the slew settles at s = 2 x 30 ps = 60 ps;
    # delay = 5 ps + 0.2 x 60 ps + 3000 ohm x 10 fF = 47 ps
    transitions = (Linear(20e-12, 0.5, 1000.0), Linear(20e-12, 0.5, 1000.0))
    delays = (Linear(5e-12, 0.2, 3000.0), Linear(5e-12, 0.2, 3000.0))
    assert compare.fo4(delays, transitions, 10e-15) == pytest.approx(47e-12, rel=1e-4)


def test_fo4_that_does_not_settle_fails():
    transitions = (Linear(20e-12, 1.5, 0.0), Linear(20e-12, 1.5, 0.0))
    with pytest.raises(ValueError, match="did not settle"):
        compare.fo4(transitions, transitions, 10e-15)


# the inverter's figures against a second simulation

def own_inverter():
    return compare.figures(compare.Library(os.path.join(ROOT, "lib", "anvek_typ_3p3V_25C.lib")),
                           compare.Row("own", "an_inv_x1", "A", "Y"))


def measured(out, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
    assert match, f"no {name} in ngspice's output"
    return float(match.group(1))


def test_inverter_at_the_common_point(tmp_path):
    ramp = compare.SLEW_NS / 0.6
    load = compare.LOAD_PF
    deck = f"""* an_inv_x1 at 0.25 ns input slew into 50 fF (second simulation)
.lib cornerMOShv.lib mos_tt
.include {os.path.abspath(EXTRACTED_INVERTER)}
.temp 25
Vdd vdd 0 {VDD}
Vin a 0 PWL(0 0 1n 0 {1 + ramp}n {VDD} 11n {VDD} {11 + ramp}n 0)
X1 a y vdd 0 an_inv_x1
C1 y 0 {load}p
.control
tran 1p 21n
meas tran tfall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1
meas tran trise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1
meas tran qfall integ i(Vdd) from=1n to=11n
meas tran qrise integ i(Vdd) from=11n to=21n
.endc
.end
"""
    out = ngspice.run(deck, str(tmp_path), "second.sp")
    found = own_inverter()
    assert found["rise_ps"] == pytest.approx(measured(out, "trise") * 1e12, rel=0.02)
    assert found["fall_ps"] == pytest.approx(measured(out, "tfall") * 1e12, rel=0.02)
    rise = -measured(out, "qrise") * VDD - load * 1e-12 * VDD ** 2
    fall = -measured(out, "qfall") * VDD
    assert found["energy_fj"] == pytest.approx((rise + fall) / 2 * 1e15, rel=0.05, abs=1.0)


def test_inverter_fo4_against_a_chain(tmp_path):
    # a driver with a fan-out of four feeds the stage; the stage drives four inverters, each
    # loaded by four inverters' input capacitance from the Liberty
    ramp = 0.25 / 0.6
    lines = [f"* an_inv_x1 in a fan-out-of-four chain (second simulation)",
             ".lib cornerMOShv.lib mos_tt", f".include {os.path.abspath(EXTRACTED_INVERTER)}", ".temp 25",
             f"Vdd vdd 0 {VDD}", f"Vin a 0 PWL(0 0 1n 0 {1 + ramp}n {VDD} 11n {VDD} {11 + ramp}n 0)",
             "Xdrive a b vdd 0 an_inv_x1"]
    lines += [f"Xside{k} b side{k} vdd 0 an_inv_x1" for k in range(3)]
    lines += ["Xstage b c vdd 0 an_inv_x1"]
    far = 4 * own_inverter()["input_ff"]
    for k in range(4):
        lines += [f"Xload{k} c d{k} vdd 0 an_inv_x1", f"Cfar{k} d{k} 0 {far}f"]
    lines += [".control", "tran 2p 21n",
              f"meas tran tfall trig v(b) val={VDD / 2} rise=1 targ v(c) val={VDD / 2} fall=1",
              f"meas tran trise trig v(b) val={VDD / 2} fall=1 targ v(c) val={VDD / 2} rise=1",
              ".endc", ".end", ""]
    out = ngspice.run("\n".join(lines), str(tmp_path), "chain.sp")
    chain = (measured(out, "trise") + measured(out, "tfall")) / 2 * 1e12
    print(f"FO4: {own_inverter()['fo4_ps']:.1f} ps from the Liberty, {chain:.1f} ps in the chain")
    assert own_inverter()["fo4_ps"] == pytest.approx(chain, rel=0.05)


# the role pairs

KIT_FILES = [
    ("typical", "typ_3p3V_25C", "tt", "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_io_typ_1p2V_3p3V_25C.lib"),
    ("slow", "slow_3p0V_125C", "ss", "sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_io_slow_1p08V_3p0V_125C.lib"),
    ("fast", "fast_3p6V_m40C", "ff", "sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_io_fast_1p32V_3p6V_m40C.lib"),
]


def pair(role):
    (found,) = [entry for entry in compare.PAIRS if entry.role == role]
    return found


def test_pairs_are_the_three_roles():
    assert [entry.role for entry in compare.PAIRS] == [role for role, *_ in KIT_FILES]
    assert pair("typical").corner == corners.typical().name


@pytest.mark.parametrize("role, corner, process, stdcell, io", KIT_FILES)
def test_pair_names_the_kit_files_of_its_role(role, corner, process, stdcell, io):
    kit = compare.kit_root()
    paths = pair(role).paths(os.path.join(ROOT, "lib"), kit)
    assert pair(role).corner == corner
    assert corners.corner(corner).process == process
    assert paths["own"][1] == os.path.join("lib", f"anvek_{corner}.lib")
    assert paths["stdcell"][0] == os.path.join(kit, compare.STDCELL_FOLDER, stdcell)
    assert paths["io"][0] == os.path.join(kit, compare.IO_FOLDER, io)

    # the kit's files at the corner's temperature, the pads at its supply
    locked = corners.corner(corner)
    for name in ("stdcell", "io"):
        assert compare.Library(paths[name][0]).conditions()[1] == locked.temp
    assert compare.Library(paths["io"][0]).conditions()[2]["iovdd"] == pytest.approx(locked.vdd)


def restamped(folder):
    # the committed typical Liberty under each pair's corner, its nominal voltage and temperature changed
    text = open(os.path.join(ROOT, "lib", "anvek_typ_3p3V_25C.lib")).read()
    for entry in compare.PAIRS:
        locked = corners.corner(entry.corner)
        stamped = text.replace("nom_temperature : 25;", f"nom_temperature : {locked.temp:g};", 1)
        stamped = stamped.replace("nom_voltage : 3.3;", f"nom_voltage : {locked.vdd:g};", 1)
        (folder / f"anvek_{entry.corner}.lib").write_text(stamped)
    return str(folder)


def test_each_section_reads_its_own_pair(tmp_path):
    found = compare.readings(restamped(tmp_path), compare.kit_root())
    text = compare.report(found, datetime.datetime(2026, 1, 1, tzinfo=datetime.timezone.utc), "a run")
    sections = re.split(r"^## ", text, flags=re.M)[1:]
    assert [section.split()[0] for section in sections] == ["Typical", "Slow", "Fast"]
    for section, (_, corner, _, stdcell, io) in zip(sections, KIT_FILES):
        read = set(re.findall(r"^- \w+: `[^`]*/([^/`]+)`", section, re.M))
        assert read == {f"anvek_{corner}.lib", stdcell, io}
        assert section.count("| an_inv_x1 / sg13g2_inv_1 |") == 1


def test_swapped_pair_fails():
    swapped = compare.Pair("typical", "typ_3p3V_25C", "sg13g2_stdcell_slow_1p08V_125C",
                           "sg13g2_io_slow_1p08V_3p0V_125C")
    with pytest.raises(ValueError, match="sg13g2_stdcell_slow_1p08V_125C.lib at 125 C, not at the 25 C"):
        compare.read(swapped, os.path.join(ROOT, "lib"), compare.kit_root())


def test_pad_supply_of_another_corner_fails():
    mismatched = compare.Pair("slow", "slow_3p3V_125C", "sg13g2_stdcell_slow_1p08V_125C",
                              "sg13g2_io_slow_1p08V_3p0V_125C")
    with pytest.raises(ValueError, match="iovdd 3 V, not the 3.3 V of slow_3p3V_125C"):
        compare.read(mismatched, os.path.join(ROOT, "lib"), compare.kit_root())


def test_own_liberty_of_another_corner_fails(tmp_path):
    text = open(os.path.join(ROOT, "lib", "anvek_typ_3p3V_25C.lib")).read()
    (tmp_path / "anvek_slow_3p0V_125C.lib").write_text(text)
    with pytest.raises(ValueError, match="states 3.3 V and 25 C, not the 3 V and 125 C of slow_3p0V_125C"):
        compare.read(pair("slow"), str(tmp_path), compare.kit_root())


def test_missing_own_file_of_a_pair_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match=r"fast pair \(fast_3p6V_m40C\) has no Liberty .*anvek_fast_3p6V_m40C.lib"):
        compare.read(pair("fast"), str(tmp_path), compare.kit_root())
    assert compare.main(["--own-folder", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert "anvek_typ_3p3V_25C.lib" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_missing_kit_file_of_a_pair_fails(tmp_path):
    kit = tmp_path / compare.KIT
    real = compare.kit_root()
    stdcell = os.path.join(compare.STDCELL_FOLDER, "sg13g2_stdcell_slow_1p08V_125C.lib")
    (kit / compare.STDCELL_FOLDER).mkdir(parents=True)
    (kit / stdcell).symlink_to(os.path.join(real, stdcell))
    with pytest.raises(ValueError, match="has no Liberty") as error:
        compare.read(pair("slow"), os.path.join(ROOT, "lib"), str(kit))
    assert "sg13g2_io_slow_1p08V_3p0V_125C.lib" in str(error.value)
    assert "sg13g2_stdcell_slow_1p08V_125C.lib" not in str(error.value)


# the committed report

def test_committed_report_is_what_the_script_writes():
    found = compare.readings(os.path.join(ROOT, "lib"), compare.kit_root())
    now = compare.report(found, datetime.datetime(2026, 1, 1, tzinfo=datetime.timezone.utc), "a run")
    with open(REPORT) as stream:
        committed = stream.read()
    run = re.compile(r"^Generated by .* Run .*$", re.M)
    assert run.search(committed), "the committed report names no run"
    assert run.sub("", committed) == run.sub("", now)


def test_kit_inverter_read_by_hand():
    kit = compare.kit_root()
    path = pair("typical").paths(os.path.join(ROOT, "lib"), kit)["stdcell"][0]
    found = compare.figures(compare.Library(path), compare.Row("stdcell", "sg13g2_inv_1", "A", "Y"))
    # read from the kit's typical Liberty: area 5.4432, A capacitance 0.00286745 pF,
    # cell_leakage_power 63.0032 pW
    assert found["area_um2"] == pytest.approx(5.4432)
    assert found["input_ff"] == pytest.approx(2.86745)
    assert found["leakage_pw"] == pytest.approx(63.0032)


def test_kit_tie_read_by_hand():
    kit = compare.kit_root()
    path = pair("typical").paths(os.path.join(ROOT, "lib"), kit)["stdcell"][0]
    found = compare.figures(compare.Library(path), compare.Row("stdcell", "sg13g2_tiehi", None, "L_HI"))
    # read from the kit's typical Liberty: area 7.2576, cell_leakage_power 58.0661 pW, no input
    assert found["area_um2"] == pytest.approx(7.2576)
    assert found["leakage_pw"] == pytest.approx(58.0661)
    assert all(found[key] == compare.TIE_REASON for key in ("input_ff", "rise_ps", "fall_ps", "fo4_ps", "energy_fj"))


def test_tie_output_that_is_not_there_fails():
    kit = compare.kit_root()
    path = pair("typical").paths(os.path.join(ROOT, "lib"), kit)["stdcell"][0]
    with pytest.raises(ValueError, match="0 pins L_LO"):
        compare.figures(compare.Library(path), compare.Row("stdcell", "sg13g2_tiehi", None, "L_LO"))
