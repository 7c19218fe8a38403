import math

import pytest

from bicmos import size

CELL = "bicmos_full"
NETLIST = """\
* a short block
.SUBCKT bicmos_full A Y VDDB VSS
MN2 B2 AN VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
MP1 Y AP VDDB VDDB sg13_hv_pmos
+ w=7.36u l=0.4u ng=4 m=1
Q1 Y B2 VSS VSS npn13G2 Nx=8
.ENDS
"""


def line_of(text, device):
    found = [line for line in text.splitlines() if line.split()[:1] == [device]]
    assert len(found) == 1
    return found[0]


# variants

def test_width_replaced_with_fingers_of_the_same_width():
    text = size.resized(NETLIST, CELL, "MN2", 1.3)
    assert line_of(text, "MN2") == "MN2 B2 AN VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1"
    assert line_of(text, "Q1") == line_of(NETLIST, "Q1")


def test_width_below_one_finger_keeps_one_finger():
    text = size.resized(NETLIST, CELL, "MN2", 0.3)
    assert line_of(text, "MN2") == "MN2 B2 AN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1"


def test_width_of_a_continued_line_replaced():
    text = size.resized(NETLIST, CELL, "MP1", 11.04)
    assert line_of(text, "MP1") == "MP1 Y AP VDDB VDDB sg13_hv_pmos w=11.04u l=0.4u ng=6 m=1"
    assert not any(line.startswith("+") for line in text.splitlines())


def test_device_removed():
    text = size.removed(NETLIST, CELL, "MN2")
    assert "MN2" not in text
    assert line_of(text, "Q1") == line_of(NETLIST, "Q1")
    assert text.count("\n") == NETLIST.count("\n") - 1


def test_continued_device_removed_whole():
    text = size.removed(NETLIST, CELL, "MP1")
    assert "MP1" not in text and "7.36u" not in text


def test_emitters_replaced():
    text = size.with_emitters(NETLIST, CELL, "Q1", 4)
    assert line_of(text, "Q1") == "Q1 Y B2 VSS VSS npn13G2 Nx=4"
    assert line_of(text, "MN2") == line_of(NETLIST, "MN2")


@pytest.mark.parametrize("change", [
    lambda: size.resized(NETLIST, CELL, "MN9", 1.3),
    lambda: size.removed(NETLIST, CELL, "MN9"),
    lambda: size.with_emitters(NETLIST, CELL, "Q9", 4),
])
def test_device_not_in_the_netlist_raises(change):
    with pytest.raises(ValueError, match="holds no device"):
        change()


def test_cell_not_in_the_netlist_raises():
    with pytest.raises(ValueError, match="no subcircuit bicmos_nand2"):
        size.removed(NETLIST, "bicmos_nand2", "MN2")


def test_device_outside_the_cell_raises():
    text = NETLIST + ".SUBCKT other A Y\nMN7 Y A 0 0 sg13_hv_nmos w=1u l=0.45u\n.ENDS\n"
    with pytest.raises(ValueError, match="holds no device MN7"):
        size.removed(text, CELL, "MN7")


@pytest.mark.parametrize("change, message", [
    (lambda: size.resized(NETLIST, CELL, "MN2", 0), "a width of 0"),
    (lambda: size.resized(NETLIST, CELL, "Q1", 1.3), "no MOS"),
    (lambda: size.resized(NETLIST.replace("w=0.65u", "w=wide"), CELL, "MN2", 1.3), "cannot read"),
    (lambda: size.with_emitters(NETLIST, CELL, "MN2", 4), "no npn13g2"),
    (lambda: size.with_emitters(NETLIST, CELL, "Q1", 0), "emitter count"),
])
def test_garbled_change_raises(change, message):
    with pytest.raises(ValueError, match=message):
        change()


# sweeps

def test_committed_size_is_a_row_and_removal_comes_first():
    sweep = size.Sweep("t", "t", "MN2", "width", (1.3, None, 0.3), (("rise_ns", size.TYPICAL),))
    rows = [(variant.kind, variant.value, committed) for variant, committed in sweep.variants(NETLIST, CELL)]
    assert rows == [("removed", None, False), ("width", 0.3, False), ("width", 0.65, True),
                    ("width", 1.3, False)]


def test_committed_netlist_measured_once_for_every_sweep():
    first = size.Sweep("a", "a", "MN2", "width", (0.65, 1.3), (("rise_ns", size.TYPICAL),), "",
                       (size.TYPICAL,))
    second = size.Sweep("b", "b", "Q1", "emitters", (4, 8), (("ic_peak_ma", size.FAST_COLD),),
                        size.FAST_COLD, (size.TYPICAL,))
    found = size.jobs((first, second), NETLIST, CELL)
    assert found.count((size.COMMITTED, size.TYPICAL, "path")) == 1
    assert (size.COMMITTED, size.FAST_COLD, "soa") in found
    assert len(found) == len(set(found)) == 5


# bounds

def spec_file(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text("".join(f'[[spec]]\nfigure = "{figure}"\n{key} = {value}\n\n' for figure, key, value in rows))
    return str(path)


@pytest.mark.parametrize("order", [(1.6, 1.4), (1.4, 1.6)])
def test_tightest_greatest_kept_in_either_order(tmp_path, order):
    files = [spec_file(tmp_path, f"{index}.toml", [("soa_bicmos_full.vce_v", "max", value)])
             for index, value in enumerate(order)]
    assert size.bounds(CELL, files)["soa.vce_v"] == (-math.inf, 1.4)


@pytest.mark.parametrize("order", [(0.8, 0.9), (0.9, 0.8)])
def test_tightest_least_kept_in_either_order(tmp_path, order):
    files = [spec_file(tmp_path, f"{index}.toml", [("path_bicmos_full.swing_share", "min", value)])
             for index, value in enumerate(order)]
    assert size.bounds(CELL, files)["path.swing_share"] == (0.9, math.inf)


def test_other_cells_rows_left_out(tmp_path):
    files = [spec_file(tmp_path, "a.toml", [("path_bicmos_nand2.rise_ns", "max", 40),
                                            ("path_bicmos_full.rise_ns", "max", 25)])]
    assert size.bounds(CELL, files) == {"path.rise_ns": (-math.inf, 25.0)}


def test_missing_or_garbled_spec_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no limits file"):
        size.bounds(CELL, [str(tmp_path / "none.toml")])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\n")
    with pytest.raises(ValueError, match="garbled.toml"):
        size.bounds(CELL, [str(garbled)])
    no_figure = tmp_path / "no_figure.toml"
    no_figure.write_text("[[spec]]\nmax = 1\n")
    with pytest.raises(ValueError, match="cannot read spec"):
        size.bounds(CELL, [str(no_figure)])
    with pytest.raises(ValueError, match="no spec row names"):
        size.bounds(CELL, [spec_file(tmp_path, "b.toml", [("path_bicmos_nand2.rise_ns", "max", 40)])])


LIMITS = {"path.rise_ns": (-math.inf, 25.0), "path.swing_share": (0.9, math.inf),
          "soa.vce_unheld_v": (-math.inf, 1.4)}


def test_figures_at_their_bounds_are_inside():
    figures = {"path.rise_ns": 25.0, "path.swing_share": 0.9}
    assert size.outside(figures, LIMITS, ("path",)) == []


def test_figures_just_past_their_bounds_are_outside():
    figures = {"path.rise_ns": 25.001, "path.swing_share": 0.899, "soa.vce_unheld_v": 1.401}
    assert size.outside(figures, LIMITS, ("path",)) == ["rise_ns", "swing_share"]
    assert size.outside(figures, LIMITS, ("soa",)) == ["vce_unheld_v"]


def test_missing_figure_is_outside():
    assert size.outside({"path.swing_share": 1.0}, LIMITS, ("path",)) == ["rise_ns"]
