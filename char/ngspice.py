"""ngspice runs of the project's benches, each in its own folder with the kit's set-up."""
import os
import re
import shutil
import subprocess
import sys

KIT = "ihp-sg13g2"
BOUND_S = 600
USAGE = "usage: python -m char.ngspice FOLDER DECK PATTERN"
ERRORS = re.compile(r"(osdi.*(error|fail|not found|can't|cannot)|could not find a valid modelname|"
                    r"unknown (model|subckt|device)|no such file|error)", re.I)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: it must name the folder that holds " + KIT)
    if not os.path.isdir(os.path.join(root, KIT)):
        raise RuntimeError(f"PDK_ROOT ({root!r}) holds no {KIT}")
    return root


ONE_THREAD = "set num_threads=1"


def run_folder(path):
    """Make `path` a run folder: the kit's .spiceinit copied in, one simulation thread added.
    Returns the path."""
    os.makedirs(path, exist_ok=True)
    source = os.path.join(pdk_root(), KIT, "libs.tech", "ngspice", ".spiceinit")
    target = os.path.join(path, ".spiceinit")
    shutil.copyfile(source, target)
    with open(target, "a") as f:
        f.write(f"\n* one thread a run\n{ONE_THREAD}\n")
    return path


def env():
    environ = dict(os.environ)
    environ["PDK"] = KIT
    environ["PDK_ROOT"] = pdk_root()
    environ["OMP_NUM_THREADS"] = "1"
    return environ


def run(deck_text, folder, name="bench.sp", environ=None, bound_s=BOUND_S):
    """Write the deck into the run folder and run ngspice -b on it there; return its output."""
    run_folder(folder)
    deck = os.path.join(folder, name)
    with open(deck, "w") as stream:
        stream.write(deck_text)
    try:
        process = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environ or env(),
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                 timeout=bound_s)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {bound_s} s on {deck}") from None
    out = process.stdout
    bad = [line for line in out.splitlines() if ERRORS.search(line)]
    if process.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {process.returncode}): " + " | ".join(bad[:5]))
    return out


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    folder, deck, pattern = argv
    try:
        wanted = re.compile(rf"^\s*({pattern})\s", re.I)
    except re.error as error:
        print(f"char.ngspice: cannot read the pattern {pattern!r}: {error}", file=sys.stderr)
        return 2
    try:
        with open(deck) as stream:
            text = stream.read()
        out = run(text, folder, os.path.basename(deck))
    except (OSError, RuntimeError) as error:
        print(f"char.ngspice: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, "run.out"), "w") as stream:
        stream.write(out)
    lines = [line for line in out.splitlines() if wanted.match(line)]
    if not lines:
        print(f"char.ngspice: no line of {deck}'s output matches {pattern!r}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
