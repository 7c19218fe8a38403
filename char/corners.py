"""The locked corners of the specification, read from signoff/anvek.limits.toml."""
import os
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "anvek.limits.toml")
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def section(self):
        """The section of the kit's cornerMOShv.lib for this corner's process."""
        return PROCESSES[self.process]


def limits(path=LIMITS):
    """The locked limits file as read; a missing or garbled file raises."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ValueError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def corners(path=LIMITS):
    """[Corner] in the order of the limits file; a missing or garbled file raises."""
    data = limits(path)
    out = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: cannot read corner {entry!r}") from None
        if corner.process not in PROCESSES:
            raise ValueError(f"{path}: corner {corner.name} has process {corner.process!r}")
        out.append(corner)
    if not out:
        raise ValueError(f"{path}: no [[corner]]")
    return out


def corner(name, path=LIMITS):
    """The locked Corner called `name`; a name that is not there raises."""
    found = {entry.name: entry for entry in corners(path)}
    if name not in found:
        raise ValueError(f"corner {name!r} is not in the locked limits ({' '.join(found)})")
    return found[name]


def typical(path=LIMITS):
    """The typical corner at 25 C, which the Verilog's delays and the comparison read."""
    found = [entry for entry in corners(path) if entry.process == "tt" and entry.temp == 25]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} typical corners at 25 C, not one")
    return found[0]
