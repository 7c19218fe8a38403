"""char/ngspice.py's runs and its command line."""
import os
import shutil
import subprocess
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from char import ngspice  # noqa: E402

DECK = """* one thick-oxide NMOS operating point
.lib cornerMOShv.lib mos_tt
XM1 d g 0 0 sg13_hv_nmos w=0.9u l=0.45u ng=1
Vd d 0 3.3
Vg g 0 3.3
.control
op
print -i(vd)
.endc
.end
"""


def drain_current(out):
    for line in out.splitlines():
        if line.strip().startswith("-i(vd)"):
            return float(line.split("=")[1])
    raise AssertionError("no -i(vd) line in ngspice's output")


def test_hv_nmos_loads_with_machine_pdk_and_empty_home(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("HOME", "")
    out = ngspice.run(DECK, str(tmp_path / "run"))
    current = drain_current(out)
    # a few hundred uA
    assert 1e-4 < current < 2e-3, current


def test_run_without_the_kit_models_raises(tmp_path):
    bad = ngspice.env()
    bad["PDK"] = "sky130A"
    with pytest.raises(RuntimeError, match="(?i)osdi|library"):
        ngspice.run(DECK, str(tmp_path / "run"), environ=bad)


def test_missing_kit_root_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="ihp-sg13g2"):
        ngspice.run_folder(str(tmp_path / "run"))


ROOT = os.path.join(os.path.dirname(__file__), "..")
BAD_MODEL_DECK = DECK.replace("sg13_hv_nmos", "sg13_hv_nofet")
# endless control loop
ENDLESS_DECK = """* endless control loop
V1 a 0 1
R1 a 0 1k
.control
let n = 0
while n >= 0
  let n = n + 1
end
.endc
.end
"""
SHORT_BOUND_S = 2


def cli(tmp_path, deck_text, pattern, environ=None):
    deck = tmp_path / "bench.sp"
    deck.write_text(deck_text)
    return subprocess.run([sys.executable, "-m", "char.ngspice", str(tmp_path / "run"), str(deck), pattern],
                          cwd=ROOT, env=environ or dict(os.environ), capture_output=True, text=True, timeout=120)


def test_cli_prints_the_matching_lines(tmp_path):
    result = cli(tmp_path, DECK, r"-i\(vd\)")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().startswith("-i(vd)") and len(result.stdout.splitlines()) == 1
    assert (tmp_path / "run" / "run.out").read_text().count("-i(vd)") == 1


def test_cli_no_matching_line_fails(tmp_path):
    result = cli(tmp_path, DECK, "vp")
    assert result.returncode != 0
    assert "char.ngspice: no line of" in result.stderr and "matches 'vp'" in result.stderr
    assert result.stdout == ""


def test_cli_deck_error_fails(tmp_path):
    result = cli(tmp_path, BAD_MODEL_DECK, r"-i\(vd\)")
    assert result.returncode != 0
    assert "char.ngspice: ngspice failed" in result.stderr and "sg13_hv_nofet" in result.stderr
    assert result.stdout == ""


def test_cli_without_pdk_root_fails(tmp_path):
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = cli(tmp_path, DECK, r"-i\(vd\)", environ)
    assert result.returncode != 0
    assert "char.ngspice: PDK_ROOT is not set" in result.stderr


def test_cli_wrong_kit_root_fails(tmp_path):
    result = cli(tmp_path, DECK, r"-i\(vd\)", dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "char.ngspice: PDK_ROOT" in result.stderr and "holds no ihp-sg13g2" in result.stderr


def test_cli_missing_deck_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char.ngspice", str(tmp_path / "run"), str(tmp_path / "none.sp"),
                             "vp"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "char.ngspice: " in result.stderr and "none.sp" in result.stderr


def test_cli_garbled_pattern_fails(tmp_path):
    # unbalanced group
    result = cli(tmp_path, DECK, "v(y")
    assert result.returncode != 0
    assert result.stderr.startswith("char.ngspice: ") and "Traceback" not in result.stderr, result.stderr


def test_cli_usage(tmp_path):
    result = subprocess.run([sys.executable, "-m", "char.ngspice", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "usage" in result.stderr


def test_run_past_bound_raises(tmp_path):
    with pytest.raises(RuntimeError, match=rf"ngspice ran past {SHORT_BOUND_S} s"):
        ngspice.run(ENDLESS_DECK, str(tmp_path / "run"), bound_s=SHORT_BOUND_S)


# a transient of some seconds
LONG_DECK = """* inverter transient, long enough to watch its threads
.lib cornerMOShv.lib mos_tt
VDD vdd 0 3.3
VIN a 0 pulse(0 3.3 0 1n 1n 50n 100n)
XN y a 0 0 sg13_hv_nmos w=0.65u l=0.45u ng=1
XP y a vdd vdd sg13_hv_pmos w=1.84u l=0.4u ng=1
C1 y 0 10f
.control
tran 1p 1500n
.endc
.end
"""


def most_threads(folder):
    """Most threads seen in an ngspice run of LONG_DECK in `folder`, sampled while it runs."""
    with open(os.path.join(folder, "long.sp"), "w") as f:
        f.write(LONG_DECK)
    process = subprocess.Popen(["ngspice", "-b", "long.sp"], cwd=folder, env=ngspice.env(),
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    most, samples = 0, 0
    try:
        while process.poll() is None and samples < 400:
            try:
                most = max(most, len(os.listdir(f"/proc/{process.pid}/task")))
            except FileNotFoundError:
                break
            samples += 1
            time.sleep(0.01)
    finally:
        process.kill()
        process.wait()
    assert samples > 20, "the run ended before its threads could be seen"
    return most


def test_run_folder_gives_one_thread(tmp_path):
    folder = ngspice.run_folder(str(tmp_path / "run"))
    assert open(os.path.join(folder, ".spiceinit")).read().rstrip().endswith(ngspice.ONE_THREAD)
    assert most_threads(folder) == 1


def test_kit_setup_alone_runs_more_threads(tmp_path):
    folder = str(tmp_path / "kit")
    os.makedirs(folder)
    source = os.path.join(ngspice.pdk_root(), ngspice.KIT, "libs.tech", "ngspice", ".spiceinit")
    shutil.copyfile(source, os.path.join(folder, ".spiceinit"))
    assert most_threads(folder) > 1
