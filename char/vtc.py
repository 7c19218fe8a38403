from dataclasses import dataclass

import numpy

STEP_V = 0.001
# ngspice prints the swept input to nine digits
STEP_TOLERANCE_V = 1e-6
# gate-induced drain leakage lifts real curves by a few 1e-13 V near the rails
MONOTONIC_TOLERANCE_V = 1e-6


class CurveError(ValueError):
    pass


@dataclass(frozen=True)
class Margins:
    vdd: float
    inverting: bool
    voh: float
    vol: float
    vil: float
    vih: float
    vp: float
    nml: float
    nmh: float
    unity_points: int

    @property
    def nml_of_vdd(self):
        return self.nml / self.vdd

    @property
    def nmh_of_vdd(self):
        return self.nmh / self.vdd


def read_curve(path):
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise CurveError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise CurveError(f"{path}: empty")

    names = lines[0].split()
    if len(names) != 2 or any(is_number(name) for name in names):
        raise CurveError(f"{path}: header {lines[0].strip()!r} is not two vector names")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2 or not all(is_number(word) for word in words):
            raise CurveError(f"{path}:{number}: {line.strip()!r} is not two numbers")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} rows, a sweep needs at least two")

    table = numpy.array(rows)
    return table[:, 0], table[:, 1]


def is_number(word):
    try:
        return bool(numpy.isfinite(float(word)))
    except ValueError:
        return False


def margins(vin, vout, vdd, inverting=True):
    vin = numpy.asarray(vin, dtype=float)
    vout = numpy.asarray(vout, dtype=float)
    check_sweep(vin, vout, vdd)
    check_sense(vout, inverting)

    # gain between successive points, placed at their midpoints
    slope = numpy.diff(vout) / numpy.diff(vin)
    middle = (vin[:-1] + vin[1:]) / 2
    excess = numpy.abs(slope) - 1
    if excess[0] >= 0 or excess[-1] >= 0:
        raise CurveError("gain of 1 or more at an end of the sweep, so its knees lie outside it")
    unity = crossings(middle, excess)
    if len(unity) < 2:
        raise CurveError(f"{len(unity)} unity-gain points, steepest slope {numpy.abs(slope).max():.4g}")

    if inverting:
        voh, vol = vout[0], vout[-1]
        vp = crossings(vin, vout - vin)
    else:
        vol, voh = vout[0], vout[-1]
        vp = crossings(vin, vout - vdd / 2)
    if len(vp) == 0:
        raise CurveError("output does not cross the switching point within the sweep")

    vil, vih = unity[0], unity[-1]
    return Margins(vdd=float(vdd), inverting=inverting, voh=float(voh), vol=float(vol),
                   vil=float(vil), vih=float(vih), vp=float(vp[0]),
                   nml=float(vil - vol), nmh=float(voh - vih), unity_points=len(unity))


def check_sweep(vin, vout, vdd):
    if not numpy.isfinite(vdd) or vdd <= 0:
        raise CurveError(f"vdd {vdd} is not positive")
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise CurveError(f"vin has {vin.size} points and vout {vout.size}")
    if vin.size < 2:
        raise CurveError(f"{vin.size} points, a sweep needs at least two")
    if not (numpy.all(numpy.isfinite(vin)) and numpy.all(numpy.isfinite(vout))):
        raise CurveError("NaN or inf in the sweep")

    steps = numpy.diff(vin)
    if numpy.any(steps <= 0):
        raise CurveError(f"vin does not rise at {vin[1:][steps <= 0][0]:.6g} V")
    if abs(vin[0]) > STEP_V / 2 or abs(vin[-1] - vdd) > STEP_V / 2:
        raise CurveError(f"truncated sweep from {vin[0]:.6g} V to {vin[-1]:.6g} V, not 0 to {vdd:.6g} V")
    wrong = numpy.abs(steps - STEP_V) > STEP_TOLERANCE_V
    if numpy.any(wrong):
        raise CurveError(f"step of {steps[wrong][0]:.6g} V after {vin[:-1][wrong][0]:.6g} V, not {STEP_V} V")


def check_sense(vout, inverting):
    # against the running extreme, so that many small reversals add up
    if inverting:
        reversal = vout - numpy.minimum.accumulate(vout)
        sense = "rises"
    else:
        reversal = numpy.maximum.accumulate(vout) - vout
        sense = "falls"
    if reversal.max() > MONOTONIC_TOLERANCE_V:
        index = int(numpy.argmax(reversal > MONOTONIC_TOLERANCE_V))
        raise CurveError(f"not monotonic: output {sense} by {reversal[index]:.3g} V at point {index}")


def crossings(x, y):
    """Where y changes sign, by linear interpolation in x, lowest first."""
    below = y < 0
    index = numpy.nonzero(below[:-1] != below[1:])[0]
    return x[index] + y[index] * (x[index + 1] - x[index]) / (y[index] - y[index + 1])


def worst(results):
    results = list(results)
    if not results:
        raise CurveError("no results to take the worst of")
    return {"nml": min(results, key=lambda result: result[1].nml_of_vdd),
            "nmh": min(results, key=lambda result: result[1].nmh_of_vdd)}
