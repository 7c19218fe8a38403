"""Design review R2: the kit's MOS models load in a run folder although the machine's PDK is
sky130A and HOME is empty; a run that can't load them raises."""
import os
import sys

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


def _current(out):
    for line in out.splitlines():
        if line.strip().startswith("-i(vd)"):
            return float(line.split("=")[1])
    raise AssertionError("no -i(vd) line in ngspice's output")


def test_hv_nmos_loads_with_machine_pdk_and_empty_home(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("HOME", "")
    out = ngspice.run(DECK, str(tmp_path / "run"))
    i = _current(out)
    # Saturation current of a W 0.9 / L 0.45 thick-oxide NMOS at 3.3 V: a few hundred uA.
    assert 1e-4 < i < 2e-3, i


def test_run_without_the_kit_models_raises(tmp_path):
    bad = ngspice.env()
    bad["PDK"] = "sky130A"
    with pytest.raises(RuntimeError, match="(?i)osdi|library"):
        ngspice.run(DECK, str(tmp_path / "run"), environ=bad)


def test_missing_kit_root_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="ihp-sg13g2"):
        ngspice.run_folder(str(tmp_path / "run"))
