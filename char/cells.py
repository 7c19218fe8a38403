"""Each cell's function source, cells/CELL/CELL.toml: pins and Boolean functions, read once for the
Liberty, the Verilog and the benches."""
import itertools
import os
import re
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = "VDD"
GROUND = "VSS"
PIN = re.compile(r"^[A-Z][A-Z0-9_]*$")
TOKEN = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9_]*)|([01])|(.))")
KEYS = {"description", "inputs", "outputs", "physical"}


class Function:
    """A Boolean function in Liberty's notation: pins, 0 and 1, !, &, | and parentheses."""

    def __init__(self, text, pins):
        self.text = text
        self.pins = tuple(pins)
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise ValueError(f"function {text!r}: cannot read {self.tokens[self.position][1]!r}")

    def _tokens(self, text):
        out = []
        position = 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                break
            name, constant, other = match.groups()
            position = match.end()
            if name is not None:
                if name not in self.pins:
                    raise ValueError(f"function {text!r}: {name} is not an input ({' '.join(self.pins)})")
                out.append(("pin", name))
            elif constant is not None:
                out.append(("constant", constant))
            elif other is not None and other in "!&|()":
                out.append(("operator", other))
            elif other is not None:
                raise ValueError(f"function {text!r}: cannot read {other!r}")
        if not out:
            raise ValueError(f"function {text!r} is empty")
        return out

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self, kind, value=None):
        token = self._peek()
        if token[0] != kind or (value is not None and token[1] != value):
            found = token[1] if token[1] is not None else "the end"
            raise ValueError(f"function {self.text!r}: {value or kind} expected, {found!r} found")
        self.position += 1
        return token[1]

    def _or(self):
        terms = [self._and()]
        while self._peek() == ("operator", "|"):
            self.position += 1
            terms.append(self._and())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def _and(self):
        factors = [self._not()]
        while self._peek() == ("operator", "&"):
            self.position += 1
            factors.append(self._not())
        return factors[0] if len(factors) == 1 else ("&", factors)

    def _not(self):
        kind, value = self._peek()
        if (kind, value) == ("operator", "!"):
            self.position += 1
            return ("!", self._not())
        if (kind, value) == ("operator", "("):
            self.position += 1
            inner = self._or()
            self._take("operator", ")")
            return inner
        if kind == "pin":
            self.position += 1
            return ("pin", value)
        if kind == "constant":
            self.position += 1
            return ("constant", value == "1")
        found = value if value is not None else "the end"
        raise ValueError(f"function {self.text!r}: a pin, 0, 1, ! or ( expected, {found!r} found")

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        kind, body = node
        if kind == "pin":
            return bool(levels[body])
        if kind == "constant":
            return body
        if kind == "!":
            return not self._value(body, levels)
        values = [self._value(part, levels) for part in body]
        return all(values) if kind == "&" else any(values)

    def verilog(self):
        """The function as a Verilog expression."""
        return self._written(self.tree, "~", ("1'b0", "1'b1"), top=True)

    def liberty(self):
        """The function as Liberty writes it."""
        return self._written(self.tree, "!", ("0", "1"), top=True)

    def _written(self, node, inverse, constants, top=False):
        kind, body = node
        if kind == "pin":
            return body
        if kind == "constant":
            return constants[int(body)]
        if kind == "!":
            return inverse + self._written(body, inverse, constants)
        text = f" {kind} ".join(self._written(part, inverse, constants) for part in body)
        return text if top else f"({text})"


@dataclass(frozen=True)
class Arc:
    """An input that switches an output, with the side inputs held at one state."""
    pin: str
    output: str
    side: tuple
    inverting: bool

    def state(self):
        return " ".join(f"{pin}={level}" for pin, level in self.side) or "none"

    def name(self):
        side = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.pin}_{self.output}{side}"


@dataclass(frozen=True)
class Cell:
    name: str
    description: str
    inputs: tuple
    outputs: dict
    physical: str = ""

    def levels(self):
        """Every input state, as {pin: 0 or 1}, in binary order with the first input most significant."""
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def side_states(self, pin, output):
        """Side states, as ((pin, level), ...), under which `pin` switches `output`."""
        function = self.outputs[output]
        others = [other for other in self.inputs if other != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, bits))
            if function({**dict(side), pin: 0}) != function({**dict(side), pin: 1}):
                states.append(side)
        return states

    def arcs(self, output):
        """Every (pin, side state) that switches `output`; a pin that never does raises."""
        out = []
        for pin in self.inputs:
            states = self.side_states(pin, output)
            if not states:
                raise ValueError(f"{self.name}: {pin} never switches {output}")
            for side in states:
                high = self.outputs[output]({**dict(side), pin: 1})
                out.append(Arc(pin, output, side, not high))
        return out

    def all_arcs(self):
        return [arc for output in self.outputs for arc in self.arcs(output)]

    def ports(self):
        return list(self.inputs) + list(self.outputs) + [SUPPLY, GROUND]


def source_path(name, root=ROOT):
    return os.path.join(root, "cells", name, f"{name}.toml")


def load(name, root=ROOT):
    """The Cell of `name` from its function source; a missing or garbled source raises."""
    path = source_path(name, root)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise ValueError(f"{name}: no function source {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    unknown = set(data) - KEYS
    if unknown:
        raise ValueError(f"{path}: unknown keys {' '.join(sorted(unknown))}")
    for key in ("description", "inputs", "outputs"):
        if key not in data:
            raise ValueError(f"{path}: no {key}")
    inputs = data["inputs"]
    outputs = data["outputs"]
    if not isinstance(inputs, list) or not all(isinstance(pin, str) for pin in inputs):
        raise ValueError(f"{path}: inputs must be a list of pin names")
    if not isinstance(outputs, dict) or not all(isinstance(text, str) for text in outputs.values()):
        raise ValueError(f"{path}: outputs must map each output pin to its function")
    pins = list(inputs) + list(outputs)
    bad = [pin for pin in pins if not PIN.match(pin) or pin in (SUPPLY, GROUND)]
    if bad or len(set(pins)) != len(pins):
        raise ValueError(f"{path}: bad or repeated pin names {' '.join(bad) or ' '.join(pins)}")
    physical = data.get("physical", "")
    if physical and (inputs or outputs):
        raise ValueError(f"{path}: a physical cell ({physical}) has no signal pins")
    if not physical and not outputs:
        raise ValueError(f"{path}: no output")
    functions = {pin: Function(text, inputs) for pin, text in outputs.items()}
    cell = Cell(name, data["description"], tuple(inputs), functions, physical)
    for pin in inputs:
        if not any(cell.side_states(pin, output) for output in functions):
            raise ValueError(f"{path}: input {pin} switches no output")
    return cell
