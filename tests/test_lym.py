"""klayout/anvek.lym registers library Anvek inside the KLayout application (not the Python
module): run the macro in `klayout -zz`, then place a primitive by library and name."""
import os
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

SCRIPT = """
import pya
pya.Macro(%r).run()
lib = pya.Library.library_by_name("Anvek")
print("names", " ".join(sorted(lib.layout().pcell_names())))
ly = pya.Layout()
c = ly.create_cell("sg13_hv_pmos", "Anvek", {"w": "3.6u", "l": "0.4u", "ng": "2"})
print("bbox", c.dbbox().width() > 0)
"""


def test_macro_registers_library_in_klayout(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = tmp_path / "run.py"
    script.write_text(SCRIPT % os.path.join(ROOT, "klayout", "anvek.lym"))
    env = dict(os.environ, HOME=str(tmp_path))
    env.pop("ANVEK_ROOT", None)
    p = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    names = next(l for l in p.stdout.splitlines() if l.startswith("names")).split()[1:]
    for n in ("sg13_hv_nmos", "sg13_hv_pmos", "ptap1_ring", "ntap1_ring", "an_inv_x1", "an_tap"):
        assert n in names, p.stdout
    assert "bbox True" in p.stdout
