import re
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal

from anvek import template
from anvek.primitives import hv_mos
from anvek.rules import GRID

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
# x1 rule: the inverter's widths
X1_LEAST_UM = {NMOS: Decimal("0.65"), PMOS: Decimal("1.84")}
WIDEST_FINGER_UM = {NMOS: Decimal(str(template.WN_MAX)), PMOS: Decimal(str(template.WP_MAX))}
LENGTH_UM = {kind: Decimal(str(hv_mos.L_MIN[kind])) for kind in (NMOS, PMOS)}
MICRO = Decimal("1e-6")
SCALES = {"": Decimal(1), "meg": Decimal("1e6"), "k": Decimal("1e3"), "m": Decimal("1e-3"),
          "u": MICRO, "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15")}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf]?)$", re.I)
MOS_PARAMETERS = ("w", "l", "ng", "m")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: Decimal
    l: Decimal
    ng: int
    m: int


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple


def logical_lines(text, path):
    """[(line number, text)] with '+' lines joined to the line they continue; comments dropped."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError(f"{path}:{number}: a '+' line continues nothing")
            start, head = out[-1]
            out[-1] = (start, head + " " + line[1:].strip())
        else:
            out.append((number, line.strip()))
    return out


def length_um(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{where}: cannot read the length {text!r}")
    value = Decimal(match.group(1)) * SCALES[match.group(2).lower()] / MICRO
    if value <= 0:
        raise ValueError(f"{where}: length {text!r} is not above zero")
    return value


def whole(text, where):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise ValueError(f"{where}: {text!r} is not a whole number of one or more")
    return int(text)


def device(line, where):
    """A MOS line: Mname drain gate source bulk model w=.. l=.. ng=.. m=.."""
    words = line.split()
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise ValueError(f"{where}: cannot read the MOS line {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not value:
            raise ValueError(f"{where}: {name}: cannot read {word!r}")
        if key not in MOS_PARAMETERS:
            raise ValueError(f"{where}: {name}: parameter {key} is not one of {', '.join(MOS_PARAMETERS)}")
        if key in params:
            raise ValueError(f"{where}: {name}: {key} given twice")
        params[key] = value
    missing = [key for key in MOS_PARAMETERS if key not in params]
    if missing:
        raise ValueError(f"{where}: {name}: no {', '.join(missing)}")
    return Device(name, drain, gate, source, bulk, model,
                  w=length_um(params["w"], f"{where}: {name}: w"),
                  l=length_um(params["l"], f"{where}: {name}: l"),
                  ng=whole(params["ng"], f"{where}: {name}: ng"),
                  m=whole(params["m"], f"{where}: {name}: m"))


def read_cdl(path):
    """{name: Subcircuit} of a CDL file holding .SUBCKT blocks of MOS lines only."""
    with open(path) as stream:
        text = stream.read()
    found = {}
    current = None
    for number, line in logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if current is not None:
                raise ValueError(f"{where}: .SUBCKT inside .SUBCKT {current[0]}")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise ValueError(f"{where}: cannot read {line!r}")
            if words[1] in found:
                raise ValueError(f"{where}: .SUBCKT {words[1]} given twice")
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ENDS":
            if current is None:
                raise ValueError(f"{where}: .ENDS outside a .SUBCKT")
            if len(words) > 2 or (len(words) == 2 and words[1] != current[0]):
                raise ValueError(f"{where}: {line!r} does not end .SUBCKT {current[0]}")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif keyword.startswith("M"):
            if current is None:
                raise ValueError(f"{where}: a device outside a .SUBCKT")
            mos = device(line, where)
            if any(other.name == mos.name for other in current[2]):
                raise ValueError(f"{where}: device {mos.name} given twice")
            current[2].append(mos)
        else:
            raise ValueError(f"{where}: cannot read {line!r} (MOS lines only)")
    if current is not None:
        raise ValueError(f"{path}: .SUBCKT {current[0]} has no .ENDS")
    return found


def read_cell(path, name):
    subcircuits = read_cdl(path)
    if name not in subcircuits:
        raise ValueError(f"{path}: no .SUBCKT {name}")
    return subcircuits[name]


def series_devices(subcircuit):
    """Devices of a series stack: two or more of one kind meeting on a net that is no port."""
    by_net = {}
    for mos in subcircuit.devices:
        for net in {mos.drain, mos.source}:
            by_net.setdefault(net, []).append(mos)
    out = []
    for net, devices in by_net.items():
        if net not in subcircuit.ports and len(devices) > 1 and len({mos.model for mos in devices}) == 1:
            out += [mos for mos in devices if mos not in out]
    return out


# cells sized as x1 that carry no _xN in their name
UNSUFFIXED_DRIVE = {"an_tie": 1}


def drive_strength(name):
    if name in UNSUFFIXED_DRIVE:
        return UNSUFFIXED_DRIVE[name]
    match = re.fullmatch(r"an_\w+_x([0-9]+)", name)
    if not match:
        raise ValueError(f"{name}: no drive _xN in the name")
    return int(match.group(1))


def sizing_problems(subcircuit):
    """What breaks the thick-oxide MOS rules: kind, length and m everywhere; in x1 cells the
    least widths, and one finger no wider than the window in each series device."""
    problems = []
    devices = []
    for mos in subcircuit.devices:
        if mos.model not in LENGTH_UM:
            problems.append(f"{mos.name}: {mos.model} is not {NMOS} or {PMOS}")
            continue
        devices.append(mos)
        if mos.l != LENGTH_UM[mos.model]:
            problems.append(f"{mos.name}: l={mos.l:f}u, not {LENGTH_UM[mos.model]:f}u")
        if mos.m != 1:
            problems.append(f"{mos.name}: m={mos.m}, not 1")
    if drive_strength(subcircuit.name) == 1:
        for mos in devices:
            if mos.w < X1_LEAST_UM[mos.model]:
                problems.append(f"{mos.name}: w={mos.w:f}u is below the x1 least {X1_LEAST_UM[mos.model]:f}u")
        for mos in series_devices(subcircuit):
            if mos.model not in WIDEST_FINGER_UM:
                continue
            if mos.ng != 1:
                problems.append(f"{mos.name}: a series device of ng={mos.ng}, not one finger")
            if mos.w > WIDEST_FINGER_UM[mos.model]:
                problems.append(f"{mos.name}: a series device of w={mos.w:f}u, wider than the window's "
                                f"{WIDEST_FINGER_UM[mos.model]:f}u")
    return problems


def output_stage_problems(subcircuit, output):
    """What breaks an xN output stage on `output`: the PMOS in N fingers of the x1 width; the NMOS
    in N or fewer equal fingers no wider than the window, each N x1 widths shared out and rounded
    up to the grid (R13)."""
    stages = drive_strength(subcircuit.name)
    grid = Decimal(str(GRID))
    problems = []
    for kind in (NMOS, PMOS):
        stage = [mos for mos in subcircuit.devices if mos.model == kind and output in (mos.drain, mos.source)]
        fingers = sum(mos.ng for mos in stage)
        width = sum((mos.w for mos in stage), Decimal(0))
        if kind == PMOS and fingers != stages:
            problems.append(f"{kind} on {output}: {fingers} fingers, not {stages}")
            continue
        if kind == NMOS and not 1 <= fingers <= stages:
            problems.append(f"{kind} on {output}: {fingers} fingers, not 1 to {stages}")
            continue
        widest = max(mos.w / mos.ng for mos in stage)
        if widest > WIDEST_FINGER_UM[kind]:
            problems.append(f"{kind} on {output}: a finger of {widest:f}u, wider than the window's "
                            f"{WIDEST_FINGER_UM[kind]:f}u")
            continue
        finger = (stages * X1_LEAST_UM[kind] / fingers / grid).to_integral_value(rounding=ROUND_CEILING) * grid
        if width != fingers * finger:
            problems.append(f"{kind} on {output}: w totals {width.normalize():f}u, not {(fingers * finger).normalize():f}u")
        elif any(mos.w != mos.ng * finger for mos in stage):
            shown = " ".join(f"{(mos.w / mos.ng).normalize():f}u" for mos in stage)
            problems.append(f"{kind} on {output}: fingers of {shown}, not all {finger.normalize():f}u")
    return problems
