"""Fails unless OpenROAD's antenna check, in the log named, reports its net and pin counts once
each, and both are zero."""
import re
import sys

COUNTS = {"net": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."),
          "pin": re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")}


def violations(text):
    """{"net": n, "pin": n}; a count missing or given twice raises."""
    found = {}
    for kind, pattern in COUNTS.items():
        counts = pattern.findall(text)
        if len(counts) != 1:
            raise ValueError(f"the antenna check reports its {kind} violations {len(counts)} times, not once")
        found[kind] = int(counts[0])
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python block/antennas.py LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            found = violations(stream.read())
    except OSError as error:
        print(f"antennas: cannot read {argv[0]}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"antennas: {argv[0]}: {error}", file=sys.stderr)
        return 1
    if found["net"] or found["pin"]:
        print(f"antennas: {found['net']} net and {found['pin']} pin violations (the library has no "
              f"antenna diode cell, so none is repaired)", file=sys.stderr)
        return 1
    print("antennas: no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
