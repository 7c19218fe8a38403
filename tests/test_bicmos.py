import math
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from bicmos import path, soa, spice
from char import ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "bicmos")
FAULT = os.path.join(os.path.dirname(__file__), "faults", "bicmos_discharge.patch")
CONFIG = os.path.join(ROOT, "signoff", "bicmos.toml")
HBT_CARD = os.path.join("libs.tech", "ngspice", "models", "sg13g2_hbt_mod.lib")
TYPICAL = "typ_1p2V_3p3V_25C"
SLOW_COLD = "slow_1p08V_3p0V_m40C"


def read(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def limits_copy(tmp_path, old=None, new=None):
    """The locked limits written to a tmp file, with the first `old` replaced by `new`."""
    with open(spice.LIMITS) as stream:
        text = stream.read()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    copy = tmp_path / "bicmos.limits.toml"
    copy.write_text(text)
    return str(copy)


# corners of the locked limits

def test_locked_corners_in_order():
    found = spice.corners()
    assert [corner.name for corner in found] == [
        TYPICAL, SLOW_COLD, "slow_1p08V_3p0V_125C", "fast_1p32V_3p6V_m40C", "fast_1p32V_3p6V_125C"]
    assert [(corner.process, corner.hbt) for corner in found] == [
        ("tt", "typ"), ("ss", "wcs"), ("ss", "wcs"), ("ff", "bcs"), ("ff", "bcs")]
    assert (found[1].vdd, found[1].vddb, found[1].temp) == (3.0, 1.08, -40.0)


def test_corner_without_hbt_takes_typ(tmp_path):
    copy = limits_copy(tmp_path, 'hbt = "wcs"\n', "")
    assert spice.corner(SLOW_COLD, copy).hbt == "typ"
    assert spice.corner("slow_1p08V_3p0V_125C", copy).hbt == "wcs"


def test_corner_by_name():
    corner = spice.corner("fast_1p32V_3p6V_125C")
    assert (corner.process, corner.hbt, corner.vdd, corner.vddb, corner.temp) == ("ff", "bcs", 3.6, 1.32, 125.0)


def test_unknown_corner_raises():
    with pytest.raises(ValueError, match="'typ_1p2V_3p3V_27C' is not in the locked"):
        spice.corner("typ_1p2V_3p3V_27C")


def test_header_names_the_corner_sections():
    header = spice.corner(SLOW_COLD).header()
    assert re.search(r"^\.lib \S+/cornerMOShv\.lib mos_ss$", header, re.M)
    assert re.search(r"^\.lib \S+/cornerHBT\.lib hbt_wcs$", header, re.M)
    assert ".temp -40\n" in header
    assert ".param vdd=3 vddb=1.08\n" in header


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no limits file"):
        spice.corners(str(tmp_path / "absent.toml"))


@pytest.mark.parametrize("old, new, message", [
    ('name = "typ_1p2V_3p3V_25C"', 'name = "typ_1p2V_3p3V_25C', "Illegal character|Unterminated|Expected"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit'"),
    ('kit = "ihp-sg13g2"\n', "", "kit None"),
    ("vdd = 3.3", 'vdd = "high"', "cannot read corner"),
    ("temp = 25\n", "", "cannot read corner"),
    ("params = {vddb = 1.2}", "params = {vddc = 1.2}", "cannot read corner"),
    ('process = "tt"', 'process = "sf"', "process 'sf'"),
    ('hbt = "wcs"', 'hbt = "nohbt"', "hbt 'nohbt'"),
    ('name = "slow_1p08V_3p0V_125C"', f'name = "{SLOW_COLD}"', "given twice"),
], ids=["unterminated", "other kit", "no kit", "vdd", "no temp", "no vddb", "process", "hbt", "twice"])
def test_garbled_limits_raise(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        spice.corners(limits_copy(tmp_path, old, new))


def test_limits_without_corners_raise(tmp_path):
    copy = tmp_path / "bicmos.limits.toml"
    copy.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(ValueError, match=r"no \[\[corner\]\]"):
        spice.corners(str(copy))


# the corner that signoff names

SIGNOFF = {"SIGNOFF_CORNER": SLOW_COLD, "SIGNOFF_PROCESS": "ss", "SIGNOFF_HBT": "wcs",
           "SIGNOFF_VDD": "3.0", "SIGNOFF_VDDB": "1.08", "SIGNOFF_TEMP": "-40"}


def test_signoff_corner_equals_the_locked_one():
    assert spice.signoff_corner(dict(SIGNOFF)) == spice.corner(SLOW_COLD)


@pytest.mark.parametrize("name", sorted(SIGNOFF))
def test_signoff_variable_missing_raises(name):
    environ = {key: value for key, value in SIGNOFF.items() if key != name}
    with pytest.raises(ValueError, match=f"signoff did not set {name}"):
        spice.signoff_corner(environ)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDDB", "1.08V", "cannot read signoff's corner"),
    ("SIGNOFF_TEMP", "", "cannot read signoff's corner"),
    ("SIGNOFF_PROCESS", "sf", "process 'sf'"),
    ("SIGNOFF_HBT", "nohbt", "hbt 'nohbt'"),
])
def test_signoff_variable_garbled_raises(name, value, message):
    with pytest.raises(ValueError, match=message):
        spice.signoff_corner(SIGNOFF | {name: value})


# CDL to ngspice text

CDL = """* a block
.SUBCKT blk A B
+ Y VDD VSS w=1u
*.PININFO A:I B:I Y:O VDD:B VSS:B

MN0 Y A VSS VSS sg13_hv_nmos w=0.65u
+ l=0.45u ng=1 m=1
* between a line and its continuation
+ as=0
mp0 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u
Q0 VDD B Y VSS npn13G2 Nx=4
q1 Y B VSS VSS npn13G2 Nx=2 m=3
XR0 Y VSS res
R1 Y A 10k
.ENDS
"""


def test_from_cdl_makes_x_lines_and_joins_continuations():
    assert spice.from_cdl(CDL) == (
        ".SUBCKT blk A B Y VDD VSS w=1u\n"
        "XMN0 Y A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1 as=0\n"
        "Xmp0 Y A VDD VDD sg13_hv_pmos w=1.84u l=0.4u\n"
        "XQ0 VDD B Y VSS npn13G2 Nx=4\n"
        "Xq1 Y B VSS VSS npn13G2 Nx=2 m=3\n"
        "XR0 Y VSS res\n"
        "R1 Y A 10k\n"
        ".ENDS\n")


def test_continuation_without_line_raises():
    with pytest.raises(ValueError, match="a continuation with no line before it"):
        spice.from_cdl("* only a comment\n+ Y VDD VSS\n")


def test_schematic_of_a_block_has_no_m_or_q_line():
    lines = spice.schematic("bicmos_full").splitlines()
    assert not [line for line in lines if line[0] in "MmQq"]
    assert "XQ1 Y B2 VSS VSS npn13G2 Nx=10" in lines


# subcircuits and their HBTs

def test_subcircuit_ports_and_body():
    text = spice.from_cdl(CDL)
    other = ".subckt other P Q\nXM9 P Q P P sg13_hv_nmos\n.ends\n"
    ports, body = spice.subcircuit(other + text, "BLK")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert body[0].startswith("XMN0 ") and body[-1] == "R1 Y A 10k"
    assert spice.subcircuit(other + text, "other") == (["P", "Q"], ["XM9 P Q P P sg13_hv_nmos"])


def test_no_such_subcircuit_raises():
    with pytest.raises(ValueError, match="no subcircuit blk2"):
        spice.subcircuit(spice.from_cdl(CDL), "blk2")


def test_subcircuit_without_ends_raises():
    with pytest.raises(ValueError, match="subcircuit blk has no .ends"):
        spice.subcircuit(spice.from_cdl(CDL.replace(".ENDS\n", "")), "blk")


def test_hbts_of_a_block():
    ports, found = spice.hbts(spice.schematic("bicmos_full"), "bicmos_full")
    assert ports == ["A", "Y", "VDDB", "VSS"]
    assert found == [spice.Hbt("XQ0", "VDDB", "B1", "Y", 4), spice.Hbt("XQ1", "Y", "B2", "VSS", 10)]


def test_emitter_count_is_nx_times_m():
    _, found = spice.hbts(spice.from_cdl(CDL), "blk")
    assert [(hbt.name, hbt.emitters) for hbt in found] == [("XQ0", 4), ("Xq1", 6)]
    _, found = spice.hbts(spice.from_cdl(CDL.replace("Nx=4", "m=2")), "blk")
    assert found[0].emitters == 2
    _, found = spice.hbts(spice.from_cdl(CDL.replace(" Nx=4", "")), "blk")
    assert found[0].emitters == 1


def test_block_without_hbt_raises():
    with pytest.raises(ValueError, match="holds no npn13g2"):
        spice.hbts(spice.schematic(spice.RECEIVER), spice.RECEIVER)


@pytest.mark.parametrize("old, new, message", [
    ("Nx=4", "Nx=four", "cannot read the emitter count"),
    ("Nx=4", "Nx=0", "has 0 emitters"),
    ("Nx=4", "Nx=1.5", "has 1.5 emitters"),
    ("Nx=4", "Nx=inf", "has inf emitters"),
    ("npn13G2 Nx=4", "npn13G2l Nx=4", "not a four-terminal npn13g2"),
    ("VDD B Y VSS npn13G2", "VDD B Y VSS T npn13G2_5t", "not a four-terminal npn13g2"),
], ids=["garbled", "none", "half", "infinite", "variant", "five terminals"])
def test_garbled_hbt_raises(old, new, message):
    with pytest.raises(ValueError, match=message):
        spice.hbts(spice.from_cdl(CDL.replace(old, new)), "blk")


# SOA: data files

COLUMNS = [("y", "v(y)"), ("xq0", "@q.x1.xq0.qnpn13g2[ic]")]
DATA = (" time            v(y)            @q.x1.xq0.qnpn13g2[ic]\n"
        " 0.00000000e+00  1.20000000e+00  1.0e-03\n"
        " 1.00000000e-09  3.00000000e-01  -2.5e-03\n")


def test_data_file_read():
    assert soa.read_data(DATA, COLUMNS) == [{"y": 1.2, "xq0": 1e-3, "0": 0.0},
                                           {"y": 0.3, "xq0": -2.5e-3, "0": 0.0}]


@pytest.mark.parametrize("text, message", [
    (DATA.replace("@q.x1.xq0.qnpn13g2[ic]", ""), "2 columns, not 3"),
    (DATA.replace("v(y)", "v(x1.y)"), "holds v\\(x1.y\\)"),
    (DATA.replace("3.00000000e-01", "3.0000000e-0l"), "cannot read the data line"),
    (DATA.replace("1.00000000e-09", "1.0000000e-O9"), "cannot read the data line"),
    (DATA.replace("3.00000000e-01", "nan"), "not finite"),
    (DATA.replace("  -2.5e-03", ""), "2 values, not 3"),
    (DATA.split("\n")[0] + "\n", "no points"),
    ("", "no points"),
], ids=["too few columns", "other column", "garbled", "garbled scale", "nan", "short line", "header only",
        "empty"])
def test_garbled_data_file_raises(text, message):
    with pytest.raises(ValueError, match=message):
        soa.read_data(text, COLUMNS)


# SOA: a base held to its emitter

PORTS = ["a", "y", "vddb", "vss"]
CONNECTIONS = ["a", "y", "vddb", "0"]
UPPER = spice.Hbt("XQ0", "VDDB", "B1", "Y", 4)
LOWER = spice.Hbt("XQ1", "Y", "B2", "VSS", 8)
ON = 1.2


def point(**values):
    """One bench point at the top level: inner nets as x1_NET, every net 0 V unless given."""
    found = {"0": 0.0, "a": 0.0, "y": 0.0, "vddb": 1.2, "xq0": 0.0, "xq1": 0.0}
    found.update({f"x1.{net}": 0.0 for net in ("b1", "b2", "n1", "n2", "g1", "g2", "g3")})
    found.update({name.replace("_", "."): value for name, value in values.items()})
    return found


def held(hbt, transistors, values):
    return soa.held(hbt, transistors, values, PORTS, CONNECTIONS)


@pytest.mark.parametrize("drain, source", [(0.0, 0.3), (0.3, 0.0)], ids=["drain lower", "source lower"])
def test_nmos_holds_from_its_threshold(drain, source):
    transistors = [soa.Mos("MN0", "b1", "g1", "y", "n")]
    lower = min(drain, source)
    assert held(UPPER, transistors, point(x1_b1=drain, y=source, x1_g1=lower + soa.HOLD_VGS + 0.001))
    assert not held(UPPER, transistors, point(x1_b1=drain, y=source, x1_g1=lower + soa.HOLD_VGS - 0.001))


@pytest.mark.parametrize("drain, source", [(1.2, 0.9), (0.9, 1.2)], ids=["drain higher", "source higher"])
def test_pmos_holds_from_its_threshold(drain, source):
    transistors = [soa.Mos("MP0", "b1", "g1", "y", "p")]
    higher = max(drain, source)
    assert held(UPPER, transistors, point(x1_b1=drain, y=source, x1_g1=higher - soa.HOLD_VGS - 0.001))
    assert not held(UPPER, transistors, point(x1_b1=drain, y=source, x1_g1=higher - soa.HOLD_VGS + 0.001))


SERIES = [soa.Mos("MN0A", "b1", "g1", "n1", "n"), soa.Mos("MN0B", "n1", "g2", "y", "n")]


@pytest.mark.parametrize("first, second, expected", [(ON, ON, True), (ON, 0.0, False), (0.0, ON, False)],
                         ids=["both on", "second off", "first off"])
def test_two_nmos_in_series_hold(first, second, expected):
    assert held(UPPER, SERIES, point(x1_g1=first, x1_g2=second)) is expected


def test_three_in_series_do_not_hold():
    transistors = [soa.Mos("MN0A", "b1", "g1", "n1", "n"), soa.Mos("MN0B", "n1", "g2", "n2", "n"),
                   soa.Mos("MN0C", "n2", "g3", "y", "n")]
    assert not held(UPPER, transistors, point(x1_g1=ON, x1_g2=ON, x1_g3=ON))
    assert held(UPPER, transistors[:1] + [soa.Mos("MN0D", "n1", "g3", "y", "n")],
                point(x1_g1=ON, x1_g3=ON))


def test_base_to_collector_is_not_held():
    transistors = [soa.Mos("MN0", "b1", "g1", "vddb", "n")]
    assert not held(UPPER, transistors, point(x1_g1=3.3))


def test_lower_hbt_held_to_vss():
    transistors = [soa.Mos("MN2", "b2", "g1", "vss", "n")]
    assert held(LOWER, transistors, point(x1_g1=soa.HOLD_VGS + 0.001))
    assert not held(LOWER, transistors, point(x1_g1=soa.HOLD_VGS - 0.001))


def test_path_through_the_output_is_not_held():
    drive = [soa.Mos("MP2", "b2", "g1", "y", "p"), soa.Mos("MN3", "y", "g2", "vss", "n")]
    assert not held(LOWER, drive, point(y=0.6, x1_b2=0.6, x1_g1=-1.0, x1_g2=ON))
    inner = [soa.Mos("MN2A", "b2", "g1", "n2", "n"), soa.Mos("MN2B", "n2", "g2", "vss", "n")]
    assert held(LOWER, inner, point(x1_g1=ON, x1_g2=ON))


# SOA: the greatest of each figure

# the upper HBT has the greatest VCE (first point) and reverse VBE (second), the lower one the
# greatest VBC and current per emitter (second)
FIRST = point(y=0.05, x1_b1=1.0, xq0=4e-3, xq1=1e-3, x1_g1=ON)
SECOND = point(y=1.1, x1_b1=0.9, x1_b2=-0.1, xq0=0.0, xq1=-16e-3)
EXPECTED = {"vce_v": (1.15, "XQ0"), "vce_unheld_v": (1.15, "XQ0"), "vbe_reverse_v": (0.2, "XQ0"),
            "vbc_v": (1.2, "XQ1"), "ic_peak_ma": (2.0, "XQ1")}


def figures(hbts, points, transistors=()):
    found = soa.figures(points, hbts, list(transistors), PORTS, CONNECTIONS)
    return {figure: (pytest.approx(value), name) for figure, (value, name) in found.items()}


@pytest.mark.parametrize("hbts", [[UPPER, LOWER], [LOWER, UPPER]], ids=["upper first", "lower first"])
@pytest.mark.parametrize("points", [[FIRST, SECOND], [SECOND, FIRST]], ids=["first point first",
                                                                          "second point first"])
def test_figures_take_the_greatest_in_either_order(hbts, points):
    assert figures(hbts, points) == EXPECTED


def test_held_point_leaves_the_unheld_vce():
    found = figures([UPPER, LOWER], [FIRST, SECOND], [soa.Mos("MN0", "b1", "g1", "y", "n")])
    assert found["vce_v"] == (1.15, "XQ0")
    assert found["vce_unheld_v"] == (1.1, "XQ1")


def test_current_is_per_emitter():
    wide = spice.Hbt("XQ1", "Y", "B2", "VSS", 32)
    assert figures([UPPER, wide], [FIRST, SECOND])["ic_peak_ma"] == (1.0, "XQ0")


LOW_RUN = {figure: (1.0, "XQ0") for figure in soa.FIGURES}
HIGH_RUN = {figure: (1.3, "XQ1") for figure in soa.FIGURES}


@pytest.mark.parametrize("results", [{"dc_a": LOW_RUN, "tran_50f": HIGH_RUN},
                                     {"tran_50f": HIGH_RUN, "dc_a": LOW_RUN}], ids=["high last", "high first"])
def test_worst_takes_the_greatest_in_either_order(results):
    assert soa.worst(results) == {figure: (1.3, "XQ1", "tran_50f") for figure in soa.FIGURES}


def test_worst_names_the_run_of_each_figure():
    mixed = dict(LOW_RUN, vbc_v=(2.0, "XQ0"))
    best = soa.worst({"dc_a": mixed, "tran_50f": HIGH_RUN})
    assert best["vbc_v"] == (2.0, "XQ0", "dc_a")
    assert best["vce_v"] == (1.3, "XQ1", "tran_50f")


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError, match="no run gave vce_v"):
        soa.worst({})


def test_worst_of_a_figure_never_found_raises():
    always_held = [soa.Mos("MN0", "b1", "g1", "y", "n"), soa.Mos("MN2", "b2", "g2", "vss", "n")]
    found = soa.figures([point(x1_g1=3.3, x1_g2=3.3)], [UPPER, LOWER], always_held, PORTS, CONNECTIONS)
    assert found["vce_unheld_v"][0] == -math.inf
    with pytest.raises(ValueError, match="no run gave vce_unheld_v$"):
        soa.worst({"dc_a": found})


def test_greatest_skips_figures_never_found():
    runs = {"dc_a": {"vce_v": (1.0, "XQ1"), "vce_unheld_v": (-math.inf, "")},
            "tran_50f": {"vce_v": (1.2, "XQ1"), "vce_unheld_v": (-math.inf, "")}}
    assert soa.greatest(runs) == {"vce_v": (1.2, "tran_50f")}
    assert soa.greatest(dict(reversed(list(runs.items())))) == {"vce_v": (1.2, "tran_50f")}


def test_report_prints_every_hbt_under_each_figure():
    each = {"XQ0": {figure: (1.0, "dc_a") for figure in soa.FIGURES},
            "XQ1": {figure: (1.3, "tran_50f") for figure in soa.FIGURES if figure != "vce_unheld_v"}}
    best = {figure: (1.3, "XQ1", "tran_50f") for figure in soa.FIGURES}
    lines = soa.report(best, each, 0).splitlines()
    printed = [line for line in lines if not line.startswith("#")]
    assert printed.count("vce_v = 1") == 1 and printed.count("vce_v = 1.3") == 1
    assert printed.count("vce_unheld_v = 1") == 1 and not any(l.startswith("vce_unheld_v = 1.3") for l in printed)
    assert printed[-1] == "soa_warnings = 0"
    assert any("XQ1" in line and "vce_unheld_v none" in line for line in lines)


# SOA: ngspice's warnings

def test_warning_pattern_on_a_real_ngspice_line():
    log = read("soa_overdrive_load.out")
    assert "|Vce|=1.84941 has exceeded Vce_max=1.6" in log
    assert soa.WARNING.findall(log) == ["ce"]


def test_warning_pattern_on_every_limit_and_nothing_else():
    lines = ["Instance: q.x1.xq1.qnpn13g2 Model: x1.xq1:npn13g2_nx_vbic |Vbe|=1.7 has exceeded Vbe_max=1.6",
             "Instance: q.x1.xq1.qnpn13g2 Model: x1.xq1:npn13g2_nx_vbic |Vbc|=5.2 has exceeded Vbc_max=5.1",
             "Instance: q.x1.xq1.qnpn13g2 Model: x1.xq1:npn13g2_nx_vbic |Vsub|=9 has exceeded Vsub_max=8",
             "+ vce_max = 1.6", "Warning: vce_max exceeded nowhere", "Vce=2.0 has exceeded Vce_max=1.6"]
    assert soa.WARNING.findall("\n".join(lines)) == ["be", "bc", "sub"]


# SOA: the runs of a block

RUN_NAMES = ["tran_50f", "tran_5000f", *[f"ramp_{supply}_{ramp}ns_{state}" for ramp in (1, 100)
                                         for supply in ("vddb", "vdd") for state in ("low", "high")],
             "load_vss_low", "load_vss_high", "load_vddb_low", "load_vddb_high"]


def block_runs(cell, corner_name=TYPICAL):
    ports, hbts, transistors = soa.devices(spice.schematic(cell), cell)
    connections = ["0" if port == "vss" else port for port in ports]
    columns = soa.vectors(ports, hbts, transistors, connections)
    return soa.runs(cell, ports, connections, columns, spice.corner(corner_name))


def test_columns_of_a_block():
    ports, hbts, transistors = soa.devices(spice.schematic("bicmos_full"), "bicmos_full")
    columns = soa.vectors(ports, hbts, transistors, ["a", "y", "vddb", "0"])
    names = [name for name, _ in columns]
    assert names[-2:] == ["xq0", "xq1"]
    assert columns[-1] == ("xq1", "@q.x1.xq1.qnpn13g2[ic]")
    assert sorted(names[:-2]) == ["a", "vddb", "x1.an", "x1.ap", "x1.b1", "x1.b2", "y"]


def test_runs_of_a_one_input_block():
    found = block_runs("bicmos_full")
    assert sorted(found) == sorted(["dc_a", *RUN_NAMES])
    for name, body in found.items():
        assert "X1 a y vddb 0 bicmos_full" in body, name
        assert body[-2].startswith("wrdata soa.data v(vddb) ") and body[-1] == ".endc", name
    assert "Va a 0 dc 0" in found["dc_a"] and "dc Va 0 3.3 0.01" in found["dc_a"]
    assert "CL y 0 5e-14" in found["tran_50f"] and "tran 0.002n 4.5n" in found["tran_50f"]
    assert "Va a 0 pulse(0 3.3 0.5n 0.02n 0.02n 0.98n 2n)" in found["tran_50f"]
    assert "CL y 0 5e-12" in found["tran_5000f"] and "tran 0.04n 800.5n" in found["tran_5000f"]
    assert found["ramp_vddb_1ns_low"][:2] == ["VDDB vddb 0 pwl(0 0 1n 1.2)", "Va a 0 0"]
    assert "tran 0.002n 3n uic" in found["ramp_vddb_1ns_low"]
    assert found["ramp_vdd_100ns_high"][:2] == ["VDDB vddb 0 1.2", "Va a 0 pwl(0 0 100n 3.3)"]
    assert "tran 0.2n 300n" in found["ramp_vdd_100ns_high"]
    assert "RL y 0 1000" in found["load_vss_high"] and "Va a 0 3.3" in found["load_vss_high"]
    assert "RL y vddb 1000" in found["load_vddb_low"] and "Va a 0 0" in found["load_vddb_low"]
    assert "op" in found["load_vddb_low"]


def test_runs_of_a_two_input_block():
    found = block_runs("bicmos_nand2", SLOW_COLD)
    assert sorted(found) == sorted(["dc_a", "dc_b", "dc_all", *RUN_NAMES])
    assert found["dc_a"][1:3] == ["Va a 0 dc 0", "Vb b 0 dc 3"] and "dc Va 0 3 0.01" in found["dc_a"]
    assert found["dc_b"][1:3] == ["Va a 0 dc 3", "Vb b 0 dc 0"] and "dc Vb 0 3 0.01" in found["dc_b"]
    assert found["dc_all"][1:3] == ["Va a 0 dc 0", "Eb b 0 a 0 1"] and "dc Va 0 3 0.01" in found["dc_all"]
    assert found["tran_50f"][0] == "VDDB vddb 0 1.08"
    assert [line.split()[0] for line in found["tran_50f"] if "pulse" in line] == ["Va", "Vb"]
    assert found["load_vss_high"][1:3] == ["Va a 0 3", "Vb b 0 3"]
    for name, body in found.items():
        assert "X1 a b y vddb 0 bicmos_nand2" in body, name


# path: crossings, delays and levels

VDD = 3.3


def rows(*breakpoints):
    """[[time s, input, y, r]] sampled every 0.5 ns from piecewise-linear (ns, volts) breakpoints of
    the input, the block's output and the receiver's output."""
    def level(points, time):
        for (start, low), (stop, high) in zip(points, points[1:]):
            if start <= time <= stop:
                return low + (high - low) * (time - start) / (stop - start)
        return points[-1][1]

    end = max(time for points in breakpoints for time, _ in points)
    times = [step / 2 for step in range(int(2 * end) + 1)]
    return [[time * 1e-9, *(level(points, time) for points in breakpoints)] for time in times]


def step(*edges, start=0.0):
    """Breakpoints of a waveform that starts at `start` and moves to each (ns, volts) in 1 ns."""
    points = [(0.0, start)]
    for time, value in edges:
        points += [(time, points[-1][1]), (time + 1.0, value)]
    return points


def test_crossings_interpolated():
    assert path.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 0.0], 1.5) == [(1.5, 1), (2.25, -1)]


def test_sample_on_the_level_is_one_crossing():
    assert path.crossings([0.0, 1.0, 2.0], [0.0, 1.5, 3.0], 1.5) == [(1.0, 1)]


def test_no_crossing():
    assert path.crossings([0.0, 1.0], [0.0, 1.4], 1.5) == []


def test_delays_named_by_the_receiver_edge():
    table = rows(step((1, VDD), (101, 0)), step((1, 0), (101, 1.2), start=1.2),
                 step((4, 0), (108, VDD), start=VDD))
    # input crosses at 1.5 and 101.5 ns, the receiver at 4.5 and 108.5 ns
    assert path.delays(table, VDD) == {"fall_ns": pytest.approx(3.0), "rise_ns": pytest.approx(7.0)}


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)], ids=["slower second", "slower first"])
def test_slowest_delay_in_either_order(first, second):
    table = rows(step((1, VDD), (51, 0), (101, VDD), (151, 0)), step(),
                 step((1 + first, 0), (51 + 2, VDD), (101 + second, 0), (151 + 2, VDD), start=VDD))
    assert path.delays(table, VDD) == {"fall_ns": pytest.approx(5.0), "rise_ns": pytest.approx(2.0)}


def test_missing_crossing_gives_no_figure():
    table = rows(step((1, VDD), (101, 0)), step(), step((4, 0), start=VDD))
    assert path.delays(table, VDD) == {"fall_ns": pytest.approx(3.0)}


def test_late_receiver_edge_goes_to_the_next_input_edge():
    # the receiver falls only after the input has fallen again: the rising input gets no delay, and
    # the late fall is taken from the falling input, whatever its direction
    table = rows(step((1, VDD), (101, 0)), step(), step((150, 0), start=VDD))
    assert path.delays(table, VDD) == {"fall_ns": pytest.approx(49.0)}


@pytest.mark.parametrize("found", [[{"rise_ns": 4.0, "fall_ns": 2.0}, {"rise_ns": 3.0, "fall_ns": 6.0}],
                                   [{"rise_ns": 3.0, "fall_ns": 6.0}, {"rise_ns": 4.0, "fall_ns": 2.0}]],
                         ids=["a first", "b first"])
def test_slowest_over_inputs_in_either_order(found):
    assert path.slowest(found) == {"rise_ns": 4.0, "fall_ns": 6.0}


def test_figure_missing_for_one_input_is_missing():
    assert path.slowest([{"rise_ns": 4.0, "fall_ns": 2.0}, {"fall_ns": 6.0}]) == {"fall_ns": 6.0}
    assert path.slowest([{"fall_ns": 6.0}, {"rise_ns": 4.0, "fall_ns": 2.0}]) == {"fall_ns": 6.0}
    assert path.slowest([]) == {}


def test_settled_levels_at_the_end_of_each_half_period():
    # the output ramps by 1 mV a ns, so a point taken one sample early or late reads 0.5 mV off
    table = rows(step(), [(0.0, 0.0), (202.0, 0.202)], step())
    high, low = path.settled(table)
    assert (high, low) == (pytest.approx(0.201), pytest.approx(0.101))


def test_settled_before_the_end_raises():
    table = rows(step(), [(0.0, 0.0), (150.0, 0.15)], step())
    with pytest.raises(ValueError, match="the data end at 150 ns, before 201 ns"):
        path.settled(table)


TABLE = " time v(a) v(y) v(r)\n 0 0 1.2 3.3\n 1e-9 3.3 0 0\n"


def test_table_read():
    assert path.read_table(TABLE, 4) == [[0.0, 0.0, 1.2, 3.3], [1e-9, 3.3, 0.0, 0.0]]


@pytest.mark.parametrize("text, message", [
    (TABLE.replace(" 0 0 1.2 3.3\n", ""), "fewer than two points"),
    (TABLE.replace(" 3.3 0 0", " 3.3 0"), "3 values, not 4"),
    (TABLE.replace("1e-9", "1e-9x"), "cannot read the data line"),
    (TABLE.replace(" v(r)", ""), "3 columns, not 4"),
], ids=["one point", "short line", "garbled", "too few columns"])
def test_garbled_table_raises(text, message):
    with pytest.raises(ValueError, match=message):
        path.read_table(text, 4)


def printed(*points):
    return "".join(f"v(y) = {y}\nv(r) = {r}\ni(vddb) = -1.0e-09\ni(vdd) = -2.0e-09\n" for y, r in points)


def test_levels_read():
    out = "Circuit: * path levels bicmos_full\n" + printed((1.2, 3.3), (1e-8, 0.0))
    assert path.read_levels(out, 2) == [(1.2, 3.3, -1e-9, -2e-9), (1e-8, 0.0, -1e-9, -2e-9)]


@pytest.mark.parametrize("count", [1, 3])
def test_levels_of_another_count_raise(count):
    with pytest.raises(ValueError, match=f"8 printed values, not {4 * count}"):
        path.read_levels(printed((1.2, 3.3), (0.0, 0.0)), count)


def test_levels_out_of_order_raise():
    out = printed((1.2, 3.3), (0.0, 0.0)).replace("v(r) = 3.3", "v(y) = 3.3", 1)
    with pytest.raises(ValueError, match="operating point 0 printed v\\(y\\) v\\(y\\)"):
        path.read_levels(out, 2)


NAND2 = ["A", "B", "Y", "VDDB", "VSS"]
FULL = ["A", "Y", "VDDB", "VSS"]


def levels(*pairs):
    return [(y, r, 0.0, 0.0) for y, r in pairs]


@pytest.mark.parametrize("highs", [(1.1, 1.2, 1.15), (1.2, 1.15, 1.1)], ids=["least first", "least last"])
def test_level_figures_take_the_worst_in_either_order(highs):
    points = levels(*[(y, VDD) for y in highs], (0.02, 0.0))
    assert path.level_figures("bicmos_nand2", NAND2, points, VDD) == {
        "dc_voh_v": 1.1, "dc_vol_v": 0.02, "vectors_wrong": 0}


@pytest.mark.parametrize("receiver, wrong", [
    ((VDD - 0.329, VDD, VDD, 0.0), 0), ((VDD - 0.331, VDD, VDD, 0.0), 1),
    ((VDD, VDD, VDD, 0.329), 0), ((VDD, VDD, VDD, 0.331), 1),
    ((0.0, VDD, 0.0, VDD), 3),
], ids=["high just inside", "high just past", "low just inside", "low just past", "three wrong"])
def test_level_figures_count_the_wrong_vectors(receiver, wrong):
    points = levels(*[(1.2 if index < 3 else 0.0, r) for index, r in enumerate(receiver)])
    assert path.level_figures("bicmos_nand2", NAND2, points, VDD)["vectors_wrong"] == wrong


def test_level_figures_of_an_inverter():
    found = path.level_figures("bicmos_full", FULL, levels((1.19, VDD), (0.01, 3.0)), VDD)
    assert found == {"dc_voh_v": 1.19, "dc_vol_v": 0.01, "vectors_wrong": 1}


@pytest.mark.parametrize("count", [3, 5])
def test_level_figures_of_another_count_raise(count):
    with pytest.raises(ValueError, match=f"{count} operating points for 2 inputs"):
        path.level_figures("bicmos_nand2", NAND2, levels(*[(1.2, VDD)] * count), VDD)


# simulations

def model_card():
    """{vce_max, vbe_max, vbc_max, ic_ma}: the npn13G2 model card's limits, current per emitter."""
    with open(os.path.join(ngspice.pdk_root(), ngspice.KIT, HBT_CARD), encoding="latin-1") as stream:
        text = stream.read()
    card = text[text.index(".model npn13G2_NX_vbic"):]
    found = {name: float(re.search(rf"^\+\s*{name}\s*=\s*(\S+)", card, re.M | re.I)[1])
             for name in ("vce_max", "vbe_max", "vbc_max")}
    found["ic_ma"] = 1000 * float(re.search(r"ic: <\((\S+)\*Nx\) A", text)[1])
    return found


def inputs(tmp_path, corner, cdl):
    header = tmp_path / "header.spice"
    header.write_text(corner.header())
    netlist = tmp_path / "cells.spice"
    with open(cdl) as stream:
        netlist.write_text(spice.from_cdl(stream.read()))
    return str(header), str(netlist)


def test_overdriven_hbt_agrees_with_ngspice(tmp_path, monkeypatch):
    limits = limits_copy(tmp_path, "params = {vddb = 1.2}", "params = {vddb = 2.0}")
    corner = spice.corner(TYPICAL, limits)
    assert corner.vddb == 2.0
    header, netlist = inputs(tmp_path, corner, os.path.join(CASES, "soa_overdrive.cdl"))
    outputs = []
    run = spice.run

    def kept(*args, **kwargs):
        outputs.append(run(*args, **kwargs))
        return outputs[-1]

    monkeypatch.setattr(spice, "run", kept)
    best, each, warnings = soa.measure("soa_overdrive", corner, header, netlist, str(tmp_path / "soa"))
    stated = [float(value) for out in outputs for value in re.findall(r"\|Vce\|=(\S+) has exceeded", out)]
    assert len(outputs) == 15
    assert warnings == sum(out.count(" has exceeded ") for out in outputs) > 0
    assert max(stated) > model_card()["vce_max"]
    assert best["vce_v"][:2] == (pytest.approx(max(stated), rel=0.01), "XQ0")


def test_bicmos_full_typical_inside_the_model_card(tmp_path):
    corner = spice.corner(TYPICAL)
    header, netlist = spice.write_inputs(str(tmp_path), corner, ["bicmos_full"])
    best, each, warnings = soa.measure("bicmos_full", corner, header, netlist, str(tmp_path))
    card = model_card()
    value = {figure: found[0] for figure, found in best.items()}
    assert warnings == 0
    assert 0 < value["vce_unheld_v"] <= value["vce_v"] < card["vce_max"]
    assert value["vbe_reverse_v"] < card["vbe_max"]
    assert 0 < value["vbc_v"] < card["vbc_max"]
    assert 0 < value["ic_peak_ma"] < card["ic_ma"]


def rise_bound():
    with open(CONFIG, "rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["name"] == "bicmos_full_rise"]
    assert len(rows) == 1 and rows[0]["figure"] == "path_bicmos_full.rise_ns"
    return rows[0]["max"]


def rise_at_slow_cold(tmp_path, cdl):
    corner = spice.corner(SLOW_COLD)
    header, netlist = inputs(tmp_path, corner, cdl)
    return path.measure("bicmos_full", corner, header, netlist, str(tmp_path / "path"))["rise_ns"]


def test_discharge_fault_fails_the_rise_row(tmp_path):
    shutil.copytree(os.path.join(ROOT, "bicmos"), tmp_path / "bicmos")
    subprocess.run(["git", "apply", os.path.abspath(FAULT)], cwd=tmp_path, check=True)
    cdl = tmp_path / "bicmos" / "bicmos_full.cdl"
    assert "MN2 " not in cdl.read_text()
    assert rise_at_slow_cold(tmp_path, str(cdl)) > rise_bound()


def test_bicmos_full_meets_the_rise_row(tmp_path):
    assert rise_at_slow_cold(tmp_path, spice.cdl_path("bicmos_full")) <= rise_bound()


# SOA: integration settings tried in turn

def test_stalled_run_tries_the_next_setting(monkeypatch, tmp_path):
    tried = []

    def run(deck, folder, name="bench.sp"):
        setting = re.search(r"^\.option (.*) warn=1", deck, re.M).group(1)
        tried.append(setting)
        if len(tried) < 3:
            raise spice.Stalled("Timestep too small")
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    assert soa.simulate("tran_5000f", ["V1 a 0 0"], "h.spice", "n.spice", str(tmp_path)) == ("ok", soa.SETTINGS[2])
    assert tried == list(soa.SETTINGS[:3])


def test_run_stalled_under_every_setting_raises(monkeypatch, tmp_path):
    def run(deck, folder, name="bench.sp"):
        raise spice.Stalled("Timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(RuntimeError, match="stalled under every setting"):
        soa.simulate("tran_5000f", ["V1 a 0 0"], "h.spice", "n.spice", str(tmp_path))


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    tried = []

    def run(deck, folder, name="bench.sp"):
        tried.append(deck)
        raise RuntimeError("ngspice failed: unknown subckt")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(RuntimeError, match="unknown subckt"):
        soa.simulate("tran_5000f", ["V1 a 0 0"], "h.spice", "n.spice", str(tmp_path))
    assert len(tried) == 1
