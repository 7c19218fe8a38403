"""String parameters of the PCells: "0.45u", "450n", "4.5e-7", "2".

Lengths are returned in micrometres, on the 5 nm grid; counts as int. Every error is a
ValueError that names the parameter.
"""
import math
import re

GRID_NM = 5
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_SCALE = {"u": 1.0, "n": 1e-3}  # to um; no suffix means metres (SPICE style)
_LENGTH = re.compile(rf"^\s*({_NUM})\s*(u|n)?\s*$")


def length(name, text, minimum=None):
    """Parse a length; bare numbers are metres ("4.5e-7"), 'u' and 'n' suffixes as in SPICE.

    minimum (um) is inclusive. Returns um, snapped exactly to the 5 nm grid or refused.
    """
    if text is None:
        raise ValueError(f"{name}: missing value")
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected a string such as '0.45u', got {type(text).__name__}")
    m = _LENGTH.match(text)
    if not m:
        raise ValueError(f"{name}: cannot read {text!r} as a length ('0.45u', '450n', '4.5e-7')")
    value = float(m.group(1))
    unit = m.group(2) or ""
    um = value * 1e6 if unit == "" else value * _SCALE[unit]
    if not math.isfinite(um):
        raise ValueError(f"{name}: {text!r} is not a finite length")
    if not um > 0:
        raise ValueError(f"{name}: {text!r} must be positive")
    nm = um * 1000.0
    if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
        raise ValueError(f"{name}: {text!r} is off the {GRID_NM} nm grid")
    um = round(nm / GRID_NM) * GRID_NM / 1000.0
    if minimum is not None and um < minimum - 1e-9:
        raise ValueError(f"{name}: {text!r} is below the least {minimum:g} um")
    return um


def count(name, text, minimum=1):
    """Parse a whole count such as "2"; "2.5", "", "-1" are errors."""
    if text is None:
        raise ValueError(f"{name}: missing value")
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected a string such as '2', got {type(text).__name__}")
    if not re.match(r"^\s*\d+\s*$", text):
        raise ValueError(f"{name}: {text!r} is not a whole number")
    n = int(text)
    if n < minimum:
        raise ValueError(f"{name}: {text!r} is below the least {minimum}")
    return n


def choice(name, text, options):
    if text not in options:
        raise ValueError(f"{name}: {text!r} is not one of {', '.join(options)}")
    return text
