import json
import os
import re

import pytest

from char import cells, characterise, load_sweep, ngspice, transfer, vtc

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases", "vtc")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
FIGURES = ("nml_v", "nmh_v", "vp_v", "nml_of_vdd", "nmh_of_vdd")
VDD = 3.3
# second simulation: half the span of the secant around a knee, and the bounds it is held to
KNEE_OFFSET_V = 0.005
SLOPE_TOLERANCE = 0.10
VP_TOLERANCE_V = 0.005
RAIL_TOLERANCE_V = 0.001


def extracted(name):
    path = os.path.join(EXTRACTED, f"{name}.spice")
    assert os.path.isfile(path), f"{path} is missing: make writes it before the tests"
    return path


def signoff_environment(tmp_path, netlist, section="mos_tt", temp=25, vdd=VDD):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.lib cornerMOShv.lib {section}\n.temp {temp}\n.param vdd={vdd}\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": os.path.abspath(netlist),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": "typ_3p3V_25C",
            **{key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}}


def printed_figures(text):
    out = []
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            out.append((match.group(1), float(match.group(2))))
        else:
            assert line.startswith("# ") and "=" not in line, f"line {line!r} is neither a figure nor a label"
    return out


# the bench under signoff

def test_bench_prints_five_figures_for_every_sweep(tmp_path):
    environ = signoff_environment(tmp_path, extracted("an_aoi21_x1"))
    figures = printed_figures(transfer.bench("an_aoi21_x1", environ))
    assert [name for name, _ in figures] == list(FIGURES) * 5
    for name, value in figures:
        assert 0 < value < VDD, f"{name} = {value}"
    labels = [line for line in transfer.bench("an_inv_x1", signoff_environment(tmp_path, extracted("an_inv_x1")))
              .splitlines() if line.startswith("#")]
    assert labels and "A -> Y, no side input" in labels[0]


def test_bench_outside_signoff_fails(capsys, monkeypatch):
    for key in transfer.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    assert transfer.main(["bench", "an_inv_x1"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_refuses_a_garbled_supply(tmp_path):
    environ = signoff_environment(tmp_path, extracted("an_inv_x1"))
    environ["SIGNOFF_VDD"] = "3.3V"
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        transfer.bench("an_inv_x1", environ)


def test_bench_refuses_a_cell_without_logic(tmp_path):
    with pytest.raises(ValueError, match="no logic"):
        transfer.bench("an_tap", signoff_environment(tmp_path, extracted("an_inv_x1")))


def test_failed_sweep_fails_the_bench(tmp_path, monkeypatch, capsys):
    environ = signoff_environment(tmp_path, os.path.join(CASES, "inv_unknown_model.spice"))
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    assert transfer.main(["bench", "an_inv_x1"]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_missing_netlist_fails_the_bench(tmp_path, monkeypatch, capsys):
    environ = signoff_environment(tmp_path, str(tmp_path / "none.spice"))
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    assert transfer.main(["bench", "an_inv_x1"]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_sweep_is_one_thread(tmp_path):
    cell = cells.load("an_inv_x1")
    (arc,) = cell.all_arcs()
    folder = tmp_path / "sweep"
    transfer.sweep(cell, arc, "typ_3p3V_25C", ".lib cornerMOShv.lib mos_tt\n.temp 25", extracted("an_inv_x1"),
                   VDD, str(folder))
    assert ngspice.ONE_THREAD in (folder / ".spiceinit").read_text()
    assert f"dc Vpin_a 0 {VDD} {vtc.STEP_V:g}" in (folder / transfer.DECK).read_text()


# second simulation: operating points at the knees and at VP, written apart from the bench

def operating_points(netlist, cell, pin, side, levels, section, temp, folder):
    """Output voltage at each input level of `pin`, the side inputs held at `side`."""
    ports = characterise.subcircuit_ports(netlist, cell)
    sources = "\n".join(f"V{name} {name.lower()} 0 {level * VDD}" for name, level in side.items())
    nodes = " ".join(port.lower() for port in ports)
    output = [port for port in ports if port.upper() in ("Y", "X")][0].lower()
    lines = []
    for index, level in enumerate(levels):
        lines += [f"alter Vin dc={level:.6f}", "op", f"let out_{index} = v({output})", f"print out_{index}"]
    deck = "\n".join([
        f"* {cell}: output at set input levels (second simulation)",
        f".lib cornerMOShv.lib {section}", f".include {os.path.abspath(netlist)}", f".temp {temp}",
        f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Vin {pin.lower()} 0 0", sources, f"X1 {nodes} {cell}",
        ".control", *lines, ".endc", ".end", ""])
    out = ngspice.run(deck, str(folder), "points.sp")
    return [float(re.search(rf"^out_{index}\s*=\s*(\S+)", out, re.M).group(1)) for index in range(len(levels))]


@pytest.mark.parametrize("name, pin, side, corner, section, temp", [
    ("an_inv_x1", "A", {}, "typ_3p3V_25C", "mos_tt", 25),
    ("an_aoi21_x1", "B1", {"A1": 0, "A2": 1}, "typ_3p3V_m40C", "mos_tt", -40),
])
def test_knees_and_switching_point_against_operating_points(tmp_path, name, pin, side, corner, section, temp):
    cell = cells.load(name)
    (arc,) = [arc for arc in cell.all_arcs() if arc.pin == pin and dict(arc.side) == side]
    netlist = extracted(name)
    margins = transfer.sweep(cell, arc, corner, f".lib cornerMOShv.lib {section}\n.temp {temp}", netlist, VDD,
                             str(tmp_path / "sweep"))
    levels = [margins.vil - KNEE_OFFSET_V, margins.vil + KNEE_OFFSET_V, margins.vih - KNEE_OFFSET_V,
              margins.vih + KNEE_OFFSET_V, margins.vp, 0.0, VDD]
    out = operating_points(netlist, name, pin, side, levels, section, temp, tmp_path / "points")
    low_slope = (out[1] - out[0]) / (2 * KNEE_OFFSET_V)
    high_slope = (out[3] - out[2]) / (2 * KNEE_OFFSET_V)
    assert low_slope == pytest.approx(-1, rel=SLOPE_TOLERANCE)
    assert high_slope == pytest.approx(-1, rel=SLOPE_TOLERANCE)
    # VIL is the knee with the output still high
    assert out[0] > margins.vp > out[3]
    assert abs(out[4] - margins.vp) < VP_TOLERANCE_V
    assert abs(out[5] - margins.voh) < RAIL_TOLERANCE_V
    assert abs(out[6] - margins.vol) < RAIL_TOLERANCE_V
    assert margins.nml == pytest.approx(margins.vil - out[6], abs=RAIL_TOLERANCE_V)
    assert margins.nmh == pytest.approx(out[5] - margins.vih, abs=RAIL_TOLERANCE_V)


# make vtc's results

def test_sweep_results_name_their_worst(tmp_path):
    (path,) = transfer.run(["an_aoi21_x1"], ["typ_3p3V_m40C"], str(tmp_path), EXTRACTED, 2, log=lambda _: None)
    with open(path) as stream:
        result = json.load(stream)
    least = min(result["sweeps"], key=lambda sweep: sweep["nml_of_vdd"])
    assert result["worst"]["nml"]["of_vdd"] == least["nml_of_vdd"]
    assert (result["worst"]["nml"]["pin"], result["worst"]["nml"]["side"]) == (least["pin"], least["side"])
    assert len(result["sweeps"]) == 5
    assert all(os.path.isfile(sweep["curve"]) for sweep in result["sweeps"])


def test_sweep_at_the_fast_corner_supply(tmp_path):
    (path,) = transfer.run(["an_inv_x1"], ["fast_3p6V_m40C"], str(tmp_path), EXTRACTED, 1, log=lambda _: None)
    with open(path) as stream:
        result = json.load(stream)
    assert result["vdd"] == 3.6
    assert result["sweeps"][0]["voh"] == pytest.approx(3.6, abs=RAIL_TOLERANCE_V)


def test_sweep_of_a_corner_not_locked_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit_3p3V_25C"):
        transfer.run(["an_inv_x1"], ["nokit_3p3V_25C"], str(tmp_path), EXTRACTED, 1)


# delay against load

def test_swept_loads_are_the_grid_and_its_middles():
    # middles of 1, 4 and 16 fF by hand
    assert load_sweep.sweep_loads([0.001, 0.004, 0.016]) == [0.001, 0.002, 0.004, 0.008, 0.016]


def test_swept_loads_of_the_built_axis():
    grid = characterise.load_axis(0.2495)
    loads = load_sweep.sweep_loads(grid)
    assert loads[::2] == grid and len(loads) == 2 * len(grid) - 1
    for low, middle, high in zip(loads[0::2], loads[1::2], loads[2::2]):
        assert middle == pytest.approx((low * high) ** 0.5, rel=1e-4)


@pytest.mark.parametrize("grid", [[0.004, 0.001], [0.001, 0.001, 0.002], [0.001], [0.0, 0.001]])
def test_swept_loads_of_a_grid_that_does_not_rise_fail(grid):
    with pytest.raises(ValueError, match="grid load axis"):
        load_sweep.sweep_loads(grid)


def test_sweep_without_its_characterisation_fails(tmp_path):
    with pytest.raises(ValueError, match="make char"):
        load_sweep.run(["an_inv_x1"], ["typ_3p3V_25C"], str(tmp_path), EXTRACTED, str(tmp_path / "none"), 1)


def test_sweep_of_a_characterisation_of_another_corner_fails(tmp_path):
    source = os.path.join(ROOT, "build", "char", "an_inv_x1", "typ_3p3V_m40C.json")
    assert os.path.isfile(source), f"{source} is missing: make writes it before the tests"
    folder = tmp_path / "char" / "an_inv_x1"
    folder.mkdir(parents=True)
    (folder / "typ_3p3V_25C.json").write_text(open(source).read())
    with pytest.raises(ValueError, match="holds an_inv_x1 at typ_3p3V_m40C"):
        load_sweep.run(["an_inv_x1"], ["typ_3p3V_25C"], str(tmp_path), EXTRACTED, str(tmp_path / "char"), 1)


def arc_tables(rise, fall):
    rows = len(characterise.SLEWS_NS)
    return {"tables": {"rise_transition": [rise] * rows, "fall_transition": [fall] * rows}}


@pytest.mark.parametrize("order", [1, -1])
def test_transition_estimate_takes_the_slowest_edge_of_every_arc(order):
    arcs = [arc_tables([0.1, 0.3], [0.2, 0.2]), arc_tables([0.2, 0.25], [0.15, 0.1])][::order]
    estimate = load_sweep.transition_estimate({"loads": [0.0, 1.0], "arcs": arcs})
    assert estimate(0.0) == pytest.approx(0.2)
    assert estimate(0.5) == pytest.approx(0.25)
    assert estimate(1.0) == pytest.approx(0.3)


def fake_values(grid, settled_rise=VDD, settled_fall=0.0):
    values = {}
    for index, point in enumerate(grid):
        values[f"delay_rise_{point.tag}"] = (index + 1) * 1e-10
        values[f"delay_fall_{point.tag}"] = (index + 1) * 2e-10
        values[f"settled_rise_{point.tag}"] = settled_rise
        values[f"settled_fall_{point.tag}"] = settled_fall
    return values


def test_delays_keep_each_edge_apart():
    from char import corners
    corner = corners.corner("typ_3p3V_25C")
    (arc,) = cells.load("an_inv_x1").all_arcs()
    grid = characterise.points([0.01, 0.02], lambda load: 0.1, (load_sweep.SLEW_NS,))
    out = load_sweep.delays(arc, corner, grid, fake_values(grid))
    assert out == {"rise_ns": pytest.approx([0.1, 0.2]), "fall_ns": pytest.approx([0.2, 0.4])}
    with pytest.raises(ValueError, match="output rise ends"):
        load_sweep.delays(arc, corner, grid, fake_values(grid, settled_rise=VDD * 0.99))
    with pytest.raises(ValueError, match="output fall ends"):
        load_sweep.delays(arc, corner, grid, fake_values(grid, settled_fall=VDD * 0.01))
