import os

import numpy
import pytest
from numpy.polynomial import Polynomial

from char import vtc
from char.vtc import CurveError

CASES = os.path.join(os.path.dirname(__file__), "cases", "vtc")
INVERTER = os.path.join(CASES, "inv_x1_typ_25C.txt")
VDD = 3.3
KNEE_TOLERANCE_V = 0.002

# quintic smoothstep, flat to its second derivative at both ends
T = Polynomial([0, 1])
SMOOTHSTEP = 6 * T**5 - 15 * T**4 + 10 * T**3


def sweep(vdd=VDD):
    return numpy.linspace(0, vdd, round(vdd / vtc.STEP_V) + 1)


def logistic(vin, height, steepness, middle, inverting=True):
    sign = 1 if inverting else -1
    return height / (1 + numpy.exp(sign * steepness * (vin - middle)))


def logistic_knees(height, steepness, middle):
    # unity where height * steepness * p * (1 - p) = 1, that is 4 cosh(u / 2)^2 = height * steepness
    offset = 2 / steepness * numpy.arccosh(numpy.sqrt(height * steepness) / 2)
    return middle - offset, middle + offset


def step(vin, start, width):
    return SMOOTHSTEP(numpy.clip((vin - start) / width, 0, 1))


def flat_rails(inverting=True):
    rising = VDD * step(sweep(), 1.0, 1.3)
    return VDD - rising if inverting else rising


def figures(nml, nmh, vdd=VDD):
    return vtc.Margins(vdd=vdd, inverting=True, voh=vdd, vol=0.0, vil=nml, vih=vdd - nmh,
                       vp=vdd / 2, nml=nml, nmh=nmh, unity_points=2)


# reference inverter

def bicmos_curve():
    # Digital Electronics, 14. BiCMOS Technology: BiCMOS circuits, section "Static transfer
    # characteristic of inverter (b), and its levels and noise margins": VDD 5 V, VOH 4.64 V,
    # VOL 0.05 V, VIL 1.89 V, VIH 3.6 V, VP 2.34 V, NML 1.84 V, NMH 1.04 V.
    # The figure is not in the text, so the curve is built as the text describes it: a main fall
    # and a second fall near 3.5 V. The first fall has covered 60 % of its height at VP.
    vdd, voh, vol, vil, vih, vp = 5.0, 4.64, 0.05, 1.89, 3.6, 2.34
    phase = 0.6
    first_height = (voh - vp) / SMOOTHSTEP(phase)
    roots = (first_height * SMOOTHSTEP.deriv() * (phase - T) - (vp - vil)).roots()
    knee = min(root.real for root in roots if abs(root.imag) < 1e-12 and 0 < root.real < 0.5)
    first_width = (vp - vil) / (phase - knee)
    first_start = vil - first_width * knee

    # second step of 0.5 V width, its right knee at VIH
    second_height = voh - vol - first_height
    second_width = 0.5
    second_knee = (1 + numpy.sqrt(1 - 4 * numpy.sqrt(second_width / (30 * second_height)))) / 2
    second_start = vih - second_width * second_knee
    assert first_start > 0 and first_start + first_width < second_start

    vin = sweep(vdd)
    first = first_height * step(vin, first_start, first_width)
    second = second_height * step(vin, second_start, second_width)
    return vin, voh - first - second


def test_reference_bicmos_inverter():
    found = vtc.margins(*bicmos_curve(), 5.0)
    assert found.voh == pytest.approx(4.64, abs=1e-9)
    assert found.vol == pytest.approx(0.05, abs=1e-9)
    assert found.vil == pytest.approx(1.89, abs=KNEE_TOLERANCE_V)
    assert found.vih == pytest.approx(3.6, abs=KNEE_TOLERANCE_V)
    assert found.vp == pytest.approx(2.34, abs=KNEE_TOLERANCE_V)
    assert found.nml == pytest.approx(1.84, abs=KNEE_TOLERANCE_V)
    assert found.nmh == pytest.approx(1.04, abs=KNEE_TOLERANCE_V)
    assert found.unity_points == 4
    assert found.nml_of_vdd == pytest.approx(1.84 / 5.0, abs=KNEE_TOLERANCE_V / 5.0)


# analytic knees

@pytest.mark.parametrize("inverting", [True, False])
def test_logistic_knees(inverting):
    height, steepness, middle = VDD, 12.0, 1.5
    vin = sweep()
    vout = logistic(vin, height, steepness, middle, inverting)
    found = vtc.margins(vin, vout, VDD, inverting)
    low, high = logistic_knees(height, steepness, middle)
    assert found.vil == pytest.approx(low, abs=KNEE_TOLERANCE_V)
    assert found.vih == pytest.approx(high, abs=KNEE_TOLERANCE_V)
    assert found.unity_points == 2
    assert found.inverting is inverting

    # rails at the input that gives them
    high_rail, low_rail = (vout[0], vout[-1]) if inverting else (vout[-1], vout[0])
    assert (found.voh, found.vol) == (high_rail, low_rail)
    assert found.nml == pytest.approx(found.vil - low_rail)
    assert found.nmh == pytest.approx(high_rail - found.vih)

    # VP: Vout = Vin when inverting, VDD / 2 otherwise
    target = found.vp if inverting else VDD / 2
    assert logistic(found.vp, height, steepness, middle, inverting) == pytest.approx(target, abs=1e-5)
    if not inverting:
        assert found.vp == pytest.approx(middle, abs=1e-6)


def test_two_knees_each_side_takes_the_outermost():
    height, steepness = VDD / 2, 20.0
    vin = sweep()
    vout = VDD - logistic(vin, height, steepness, 1.0, False) - logistic(vin, height, steepness, 2.3, False)
    found = vtc.margins(vin, vout, VDD)
    assert found.unity_points == 4
    assert found.vil == pytest.approx(logistic_knees(height, steepness, 1.0)[0], abs=KNEE_TOLERANCE_V)
    assert found.vih == pytest.approx(logistic_knees(height, steepness, 2.3)[1], abs=KNEE_TOLERANCE_V)
    assert found.vp == pytest.approx(VDD / 2, abs=KNEE_TOLERANCE_V)


@pytest.mark.parametrize("gain, passes", [(0.99, False), (1.01, True)])
def test_steepest_slope_near_one(gain, passes):
    # a logistic's steepest slope is height * steepness / 4
    steepness = 4 * gain / VDD
    vin = sweep()
    vout = logistic(vin, VDD, steepness, VDD / 2)
    if not passes:
        with pytest.raises(CurveError, match="0 unity-gain points"):
            vtc.margins(vin, vout, VDD)
        return
    found = vtc.margins(vin, vout, VDD)
    low, high = logistic_knees(VDD, steepness, VDD / 2)
    assert found.unity_points == 2
    assert found.vil == pytest.approx(low, abs=KNEE_TOLERANCE_V)
    assert found.vih == pytest.approx(high, abs=KNEE_TOLERANCE_V)


def test_gain_above_one_at_the_sweep_end():
    vin = sweep()
    with pytest.raises(CurveError, match="end of the sweep"):
        vtc.margins(vin, logistic(vin, VDD, 20.0, 0.05), VDD)


# monotonicity

def test_leakage_rises_near_the_rails_pass():
    vout = flat_rails()
    vin = sweep()
    # 2e-13 V a step near both rails, as gate-induced drain leakage gives
    vout[1:100] += 2e-13 * numpy.arange(1, 100)
    vout[-300:] += 2e-13 * numpy.arange(1, 301)
    assert numpy.diff(vout).max() > 0
    vtc.margins(vin, vout, VDD)


@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_single_reversal(inverting, share, passes):
    vout = flat_rails(inverting)
    # a rise on the low rail, or a fall on the high one
    index = 3000 if inverting else 3100
    vout[index] += share * vtc.MONOTONIC_TOLERANCE_V if inverting else -share * vtc.MONOTONIC_TOLERANCE_V
    if passes:
        vtc.margins(sweep(), vout, VDD, inverting)
    else:
        with pytest.raises(CurveError, match="not monotonic"):
            vtc.margins(sweep(), vout, VDD, inverting)


@pytest.mark.parametrize("name, inverting", [("inv_x1_typ_m40C.txt", True), ("buf_x4_slow_m40C.txt", False)])
def test_real_curves_with_leakage_reversals(name, inverting):
    vin, vout = vtc.read_curve(os.path.join(CASES, name))
    steps = numpy.diff(vout)
    assert (steps > 0).sum() if inverting else (steps < 0).sum()
    found = vtc.margins(vin, vout, VDD, inverting)
    assert found.unity_points == 2

    # one point moved just past the tolerance against its sense, where the curve is flat
    index = len(vout) - 10 if inverting else 10
    extreme = vout[:index].min() if inverting else vout[:index].max()
    shift = 1.1 * vtc.MONOTONIC_TOLERANCE_V
    vout[index] = extreme + shift if inverting else extreme - shift
    with pytest.raises(CurveError, match="not monotonic"):
        vtc.margins(vin, vout, VDD, inverting)


def test_small_rises_that_add_up():
    vout = flat_rails()
    vout[3000:3200] += 1e-8 * numpy.arange(1, 201)
    assert numpy.diff(vout).max() < vtc.MONOTONIC_TOLERANCE_V
    with pytest.raises(CurveError, match="not monotonic"):
        vtc.margins(sweep(), vout, VDD)


def test_wrong_sense():
    with pytest.raises(CurveError, match="not monotonic"):
        vtc.margins(sweep(), flat_rails(inverting=False), VDD, inverting=True)
    with pytest.raises(CurveError, match="not monotonic"):
        vtc.margins(sweep(), flat_rails(inverting=True), VDD, inverting=False)


# worst over inputs

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_from_different_inputs(reverse):
    results = [(("A1", (("B1", 0),)), figures(1.2, 1.4)), (("B1", (("A1", 1),)), figures(1.3, 1.1))]
    if reverse:
        results.reverse()
    found = vtc.worst(results)
    assert found["nml"] == results[1 if reverse else 0]
    assert found["nmh"] == results[0 if reverse else 1]
    assert found["nml"][0][0] == "A1"
    assert found["nmh"][0][0] == "B1"


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_from_one_input(reverse):
    results = [("A", figures(1.0, 1.0)), ("B", figures(1.3, 1.3))]
    if reverse:
        results.reverse()
    found = vtc.worst(results)
    assert found["nml"][0] == "A"
    assert found["nmh"][0] == "A"


def test_worst_compares_fractions_of_vdd():
    # 1.2 of 5 V is the smaller share though the larger voltage
    results = [("low", figures(1.0, 1.0, vdd=3.3)), ("high", figures(1.2, 1.2, vdd=5.0))]
    assert vtc.worst(results)["nml"][0] == "high"
    assert vtc.worst(results[::-1])["nmh"][0] == "high"


def test_worst_ties_keep_the_first():
    results = [("first", figures(1.0, 1.0)), ("second", figures(1.0, 1.0))]
    assert vtc.worst(results)["nml"][0] == "first"
    assert vtc.worst(results)["nmh"][0] == "first"


def test_worst_of_nothing():
    with pytest.raises(CurveError):
        vtc.worst([])


# refusals

def test_truncated_sweep():
    vin, vout = vtc.read_curve(INVERTER)
    end = int(numpy.argmin(numpy.abs(vin - 3.0))) + 1
    with pytest.raises(CurveError, match="truncated"):
        vtc.margins(vin[:end], vout[:end], VDD)


@pytest.mark.parametrize("offset, passes", [(0.0004, True), (0.0006, False)])
def test_sweep_ends_within_half_a_step(offset, passes):
    vin = sweep()
    vout = logistic(vin, VDD, 12.0, VDD / 2)
    # the last point short of VDD, then the first one past 0
    for shift, vdd in ((0.0, VDD + offset), (offset, VDD + offset)):
        if passes:
            vtc.margins(vin + shift, vout, vdd)
        else:
            with pytest.raises(CurveError, match="truncated"):
                vtc.margins(vin + shift, vout, vdd)


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_step_tolerance(share, passes):
    vin = sweep()
    vout = logistic(vin, VDD, 12.0, VDD / 2)
    vin[1000:] += share * vtc.STEP_TOLERANCE_V
    if passes:
        vtc.margins(vin, vout, VDD)
    else:
        with pytest.raises(CurveError, match="step"):
            vtc.margins(vin, vout, VDD)


def test_missing_row():
    vin = sweep()
    vout = logistic(vin, VDD, 12.0, VDD / 2)
    with pytest.raises(CurveError, match="step"):
        vtc.margins(numpy.delete(vin, 1500), numpy.delete(vout, 1500), VDD)


@pytest.mark.parametrize("bad", [numpy.nan, numpy.inf])
def test_not_finite(bad):
    vin = sweep()
    vout = logistic(vin, VDD, 12.0, VDD / 2)
    vout[2000] = bad
    with pytest.raises(CurveError, match="NaN or inf"):
        vtc.margins(vin, vout, VDD)
    vin[10] = bad
    with pytest.raises(CurveError, match="NaN or inf"):
        vtc.margins(vin, logistic(sweep(), VDD, 12.0, VDD / 2), VDD)


def test_unequal_lengths():
    vin = sweep()
    with pytest.raises(CurveError, match="points"):
        vtc.margins(vin, logistic(vin, VDD, 12.0, VDD / 2)[:-1], VDD)


def test_input_not_rising():
    vin = sweep()
    vout = logistic(vin, VDD, 12.0, VDD / 2)
    vin[[1200, 1201]] = vin[[1201, 1200]]
    with pytest.raises(CurveError, match="does not rise"):
        vtc.margins(vin, vout, VDD)


@pytest.mark.parametrize("vdd", [0.0, -VDD, numpy.nan])
def test_vdd_not_positive(vdd):
    vin = sweep()
    with pytest.raises(CurveError, match="not positive"):
        vtc.margins(vin, logistic(vin, VDD, 12.0, VDD / 2), vdd)


def test_output_never_reaches_the_switching_point():
    vin = sweep()
    # steep, but tops out at 1.5 V, under VDD / 2
    with pytest.raises(CurveError, match="switching point"):
        vtc.margins(vin, logistic(vin, 1.5, 20.0, VDD / 2, inverting=False), VDD, inverting=False)
    with pytest.raises(CurveError, match="switching point"):
        vtc.margins(vin, logistic(vin, VDD, 20.0, VDD / 2) - VDD - 0.5, VDD)


# sweep files

@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "0 rows"),
    ("one_row.txt", "1 rows"),
    ("one_name_header.txt", "header"),
    ("no_header.txt", "header"),
    ("three_columns.txt", "not two numbers"),
    ("cut_short.txt", "not two numbers"),
    ("nan_row.txt", "not two numbers"),
])
def test_bad_files(name, message):
    with pytest.raises(CurveError, match=message):
        vtc.read_curve(os.path.join(CASES, name))


def test_missing_file(tmp_path):
    with pytest.raises(CurveError, match="cannot read"):
        vtc.read_curve(str(tmp_path / "nothing.txt"))
    with pytest.raises(CurveError, match="cannot read"):
        vtc.read_curve(str(tmp_path))


def test_real_inverter():
    vin, vout = vtc.read_curve(INVERTER)
    assert len(vin) == 3301
    assert (vin[0], vin[-1]) == (0.0, VDD)
    found = vtc.margins(vin, vout, VDD)
    assert found.vp == pytest.approx(VDD / 2, abs=0.1)
    assert found.unity_points == 2
    assert found.vol < found.vil < found.vp < found.vih < found.voh
    assert 0.3 < found.nml_of_vdd < 0.5
    assert 0.3 < found.nmh_of_vdd < 0.5
