"""Run folders and ngspice runs for the project's benches.

The kit's ngspice set-up (.spiceinit) loads its OSDI models from $PDK_ROOT/$PDK; this machine's
and CI's PDK is sky130A, and an empty HOME reads no ~/.spiceinit (design review R2). So every run
gets its own folder with a copy of the kit's .spiceinit, PDK=ihp-sg13g2 in its environment, and
one ngspice thread. A run that prints an OSDI or model error, or exits non-zero, raises.
"""
import os
import re
import shutil
import subprocess

KIT = "ihp-sg13g2"
ERRORS = re.compile(r"(osdi.*(error|fail|not found|can't|cannot)|could not find a valid modelname|"
                    r"unknown (model|subckt|device)|no such file|error)", re.I)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise RuntimeError(f"PDK_ROOT ({root!r}) holds no {KIT}")
    return root


def run_folder(path):
    """Make `path` a run folder: the kit's .spiceinit copied in. Returns the path."""
    os.makedirs(path, exist_ok=True)
    src = os.path.join(pdk_root(), KIT, "libs.tech", "ngspice", ".spiceinit")
    shutil.copyfile(src, os.path.join(path, ".spiceinit"))
    return path


def env():
    e = dict(os.environ)
    e["PDK"] = KIT
    e["PDK_ROOT"] = pdk_root()
    e["OMP_NUM_THREADS"] = "1"
    return e


def run(deck_text, folder, name="bench.sp", environ=None):
    """Write the deck into the run folder and run ngspice -b on it there; return its output."""
    run_folder(folder)
    deck = os.path.join(folder, name)
    with open(deck, "w") as f:
        f.write(deck_text)
    p = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environ or env(),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = p.stdout
    bad = [l for l in out.splitlines() if ERRORS.search(l)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck} (exit {p.returncode}): " + " | ".join(bad[:5]))
    return out
