"""Readers of the PCells' string parameters, such as "0.45u", "450n", "4.5e-7" or "2".

Every error is a ValueError that names the parameter.
"""
import math
import re

from .rules import GRID

GRID_NM = round(GRID * 1000)
_NUM = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_SCALE = {"u": 1.0, "n": 1e-3}  # to um; no suffix means metres (SPICE style)
_LENGTH = re.compile(rf"^\s*({_NUM})\s*(u|n)?\s*$")


def length(name, text, minimum=None):
    """A length in um, exactly on the grid or refused; minimum (um) is inclusive."""
    if text is None:
        raise ValueError(f"{name}: missing value")
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected a string such as '0.45u', got {type(text).__name__}")
    found = _LENGTH.match(text)
    if not found:
        raise ValueError(f"{name}: cannot read {text!r} as a length ('0.45u', '450n', '4.5e-7')")
    value = float(found.group(1))
    unit = found.group(2) or ""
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
    """A whole count such as "2"; "2.5", "" and "-1" are refused."""
    if text is None:
        raise ValueError(f"{name}: missing value")
    if not isinstance(text, str):
        raise ValueError(f"{name}: expected a string such as '2', got {type(text).__name__}")
    if not re.match(r"^\s*\d+\s*$", text):
        raise ValueError(f"{name}: {text!r} is not a whole number")
    value = int(text)
    if value < minimum:
        raise ValueError(f"{name}: {text!r} is below the least {minimum}")
    return value


def choice(name, text, options):
    if text not in options:
        raise ValueError(f"{name}: {text!r} is not one of {', '.join(options)}")
    return text
