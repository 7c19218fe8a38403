import os
import subprocess
from dataclasses import dataclass

from char import ngspice
from char.corners import limits as read_limits

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "bicmos.limits.toml")
FOLDER = os.path.join(ROOT, "bicmos")
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
HBT = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}
HBT_MODEL = "npn13g2"
BLOCKS = ("bicmos_totem", "bicmos_full", "bicmos_nand2")
RECEIVER = "bicmos_receiver"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    vdd: float
    vddb: float
    temp: float

    def header(self):
        models = os.path.join(ngspice.pdk_root(), ngspice.KIT, "libs.tech", "ngspice", "models")
        return (f"* {self.name}\n"
                f".lib {models}/cornerMOShv.lib {MOS[self.process]}\n"
                f".lib {models}/cornerHBT.lib {HBT[self.hbt]}\n"
                f".temp {self.temp:g}\n"
                f".param vdd={self.vdd:g} vddb={self.vddb:g}\n")


def corners(path=LIMITS):
    """[Corner] of the locked BiCMOS limits, in their order; a missing or garbled file raises."""
    data = read_limits(path)
    if data.get("kit") != ngspice.KIT:
        raise ValueError(f"{path}: kit {data.get('kit')!r}, not {ngspice.KIT}")
    out = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], entry.get("hbt", "typ"),
                            float(entry["vdd"]), float(entry["params"]["vddb"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: cannot read corner {entry!r}") from None
        if corner.process not in MOS or corner.hbt not in HBT:
            raise ValueError(f"{path}: corner {corner.name} has process {corner.process!r}, hbt {corner.hbt!r}")
        if corner.name in [known.name for known in out]:
            raise ValueError(f"{path}: corner {corner.name} is given twice")
        out.append(corner)
    if not out:
        raise ValueError(f"{path}: no [[corner]]")
    return out


def corner(name, path=LIMITS):
    found = {entry.name: entry for entry in corners(path)}
    if name not in found:
        raise ValueError(f"corner {name!r} is not in the locked BiCMOS limits ({' '.join(found)})")
    return found[name]


def signoff_corner(environ=None):
    """The corner that signoff names in SIGNOFF_* variables; a missing or garbled one raises."""
    environ = os.environ if environ is None else environ
    try:
        corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], environ["SIGNOFF_HBT"],
                        float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_VDDB"]),
                        float(environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ValueError(f"signoff did not set {missing.args[0]}") from None
    except ValueError as error:
        raise ValueError(f"cannot read signoff's corner: {error}") from None
    if corner.process not in MOS or corner.hbt not in HBT:
        raise ValueError(f"signoff's corner {corner.name} has process {corner.process!r}, hbt {corner.hbt!r}")
    return corner


def joined_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def from_cdl(text):
    """ngspice text of a CDL file: the kit's MOS and HBT are subcircuits there, so M and Q lines
    become X lines."""
    out = []
    for line in joined_lines(text):
        if line[0] in "MmQq":
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def cdl_path(cell):
    return os.path.join(FOLDER, f"{cell}.cdl")


def schematic(cell):
    with open(cdl_path(cell)) as stream:
        return from_cdl(stream.read())


def subcircuit(text, cell):
    """(ports, body lines) of subcircuit `cell` in netlist text; a missing or unended one raises."""
    inside = None
    body = []
    for line in joined_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = [word for word in words[2:] if "=" not in word]
            continue
        if inside is not None:
            if words[0].lower() == ".ends":
                return inside, body
            body.append(line)
    if inside is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    raise ValueError(f"subcircuit {cell} has no .ends")


@dataclass(frozen=True)
class Hbt:
    name: str
    collector: str
    base: str
    emitter: str
    emitters: int


def hbts(text, cell):
    """Every npn13G2 of subcircuit `cell`, with its emitter count (Nx times m)."""
    ports, body = subcircuit(text, cell)
    found = []
    for line in body:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        models = [word.lower() for word in plain[1:] if word.lower().startswith(HBT_MODEL)]
        if not models:
            continue
        # the limits here are npn13G2's, so a variant or a five-terminal form is refused, not skipped
        if models != [HBT_MODEL] or len(plain) != 6 or plain[5].lower() != HBT_MODEL:
            raise ValueError(f"{line!r} is not a four-terminal {HBT_MODEL}")
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            count = float(params.get("nx", "1")) * float(params.get("m", "1"))
        except ValueError:
            raise ValueError(f"cannot read the emitter count of {line!r}") from None
        if not count.is_integer() or count < 1:
            raise ValueError(f"{line!r} has {count:g} emitters")
        found.append(Hbt(plain[0], plain[1], plain[2], plain[3], int(count)))
    if not found:
        raise ValueError(f"subcircuit {cell} holds no {HBT_MODEL}")
    return ports, found


def probe(net, ports, instance, connections):
    """The top-level vector of `net` of a block instance: a port's top net, else the inner net."""
    lowered = [port.lower() for port in ports]
    if net.lower() in lowered:
        return connections[lowered.index(net.lower())].lower()
    return f"{instance}.{net}".lower()


STALLED = "Timestep too small"


class Stalled(RuntimeError):
    """ngspice stopped a transient because its time step fell to nothing."""


def run(deck, folder, name="bench.sp"):
    """ngspice's output of the deck, run in its own folder; a stalled time step raises Stalled,
    any other failure RuntimeError."""
    try:
        return ngspice.run(deck, folder, name)
    except RuntimeError:
        log = os.path.join(folder, "run.log")
        with open(log, "w") as stream:
            process = subprocess.run(["ngspice", "-b", name], cwd=folder, env=ngspice.env(),
                                     stdout=stream, stderr=subprocess.STDOUT, text=True,
                                     timeout=ngspice.BOUND_S)
        with open(log) as stream:
            stalled = [line.strip() for line in stream if STALLED in line]
        if stalled:
            raise Stalled(f"{os.path.join(folder, name)}: {stalled[0]}") from None
        raise


def bench_inputs(cell, corner_name, out):
    """(corner, header, netlist, folder) of one bench run: signoff's under signoff (SIGNOFF_DIR
    set), else the named locked corner (the typical one by default) and the cell's schematic,
    written under out/CELL/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        return (signoff_corner(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"])
    chosen = corner(corner_name or corners()[0].name)
    folder = os.path.abspath(os.path.join(out, cell, chosen.name))
    header, netlist = write_inputs(folder, chosen, [cell])
    return chosen, header, netlist, folder


def write_inputs(folder, corner, cells):
    """header.spice and cells.spice in `folder`, as signoff writes them for a bench: the corner's
    models and parameters, and the schematics of `cells`. Returns their absolute paths."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.abspath(os.path.join(folder, "header.spice"))
    netlist = os.path.abspath(os.path.join(folder, "cells.spice"))
    with open(header, "w") as stream:
        stream.write(corner.header())
    with open(netlist, "w") as stream:
        stream.write("".join(schematic(cell) for cell in cells))
    return header, netlist
