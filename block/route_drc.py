import re
import sys
from collections import Counter, namedtuple

Violation = namedtuple("Violation", "kind layer box sources comment")

# OpenROAD's marker report: a type line, the sources, an optional comment, then the box
KIND = re.compile(r"^\s*violation type: (\S.*?)\s*$")
SOURCES = re.compile(r"^\s*srcs:(.*)$")
COMMENT = re.compile(r"^\s*comment: (.*?)\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?)"
BOX = re.compile(rf"^\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer (\S+)\s*$")
# violations spelled out after the counts
LISTED = 10


def violations(text):
    """The report's violations in order; a line out of OpenROAD's pattern raises."""
    found = []
    lines = text.splitlines()
    index = 0

    def expect(pattern, what):
        nonlocal index
        line = lines[index] if index < len(lines) else ""
        match = pattern.match(line)
        if not match:
            where = f"line {index + 1}" if index < len(lines) else "the end of the report"
            raise ValueError(f"{where} is no {what}: {line!r}" if line else f"{where} is no {what}")
        index += 1
        return match

    while index < len(lines):
        kind = expect(KIND, "'violation type:' line")
        sources = expect(SOURCES, "'srcs:' line")
        comment = COMMENT.match(lines[index]) if index < len(lines) else None
        if comment:
            index += 1
        box = expect(BOX, "'bbox = (x, y) - (x, y) on Layer NAME' line")
        corners = tuple(float(value) for value in box.groups()[:4])
        # an obstruction is written "obstruction: " with no name, once for each it touches
        names = tuple(dict.fromkeys(source.rstrip(":") for source in sources.group(1).split()))
        found.append(Violation(kind.group(1), box.group(5), corners, names, comment.group(1) if comment else ""))
    return found


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def summary(found):
    """'N violations: n KIND on LAYER, ...', the most frequent first."""
    counts = Counter((violation.kind, violation.layer) for violation in found)
    kinds = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    return f"{plural(len(found), 'violation')}: " + ", ".join(
        f"{count} {kind} on {layer}" for (kind, layer), count in kinds)


def describe(violation):
    x0, y0, x1, y1 = violation.box
    text = f"{violation.kind} on {violation.layer} at ({x0:g}, {y0:g}) - ({x1:g}, {y1:g}) um"
    if violation.sources:
        text += ", " + " ".join(violation.sources)
    if violation.comment:
        text += f" ({violation.comment})"
    return text


def main(argv):
    if len(argv) != 1:
        print("usage: python block/route_drc.py REPORT", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        print(f"route_drc: no {path}: the detailed route wrote no DRC report", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"route_drc: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except UnicodeDecodeError:
        print(f"route_drc: {path} is not text", file=sys.stderr)
        return 1

    try:
        found = violations(text)
    except ValueError as error:
        print(f"route_drc: {path} is not OpenROAD's DRC report: {error}", file=sys.stderr)
        return 1

    if found:
        print(f"route_drc: the detailed route leaves {summary(found)} ({path})", file=sys.stderr)
        for violation in found[:LISTED]:
            print(f"  {describe(violation)}", file=sys.stderr)
        if len(found) > LISTED:
            print(f"  and {len(found) - LISTED} more", file=sys.stderr)
        return 1
    print("route_drc: no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
