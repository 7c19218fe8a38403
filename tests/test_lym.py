"""klayout/anvek.lym registers library Anvek inside the KLayout application, not only the Python
module."""
import os
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

SCRIPT = """
import pya
pya.Macro(%r).run()
lib = pya.Library.library_by_name("Anvek")
print("names", " ".join(sorted(lib.layout().pcell_names())))
layout = pya.Layout()
cell = layout.create_cell("sg13_hv_pmos", "Anvek", {"w": "3.6u", "l": "0.4u", "ng": "2"})
print("bbox", cell.dbbox().width() > 0)
"""


def test_macro_registers_library_in_klayout(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = tmp_path / "run.py"
    script.write_text(SCRIPT % os.path.join(ROOT, "klayout", "anvek.lym"))
    env = dict(os.environ, HOME=str(tmp_path))
    env.pop("ANVEK_ROOT", None)
    process = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert process.returncode == 0, process.stdout
    names = next(line for line in process.stdout.splitlines() if line.startswith("names")).split()[1:]
    for name in ("sg13_hv_nmos", "sg13_hv_pmos", "ptap1_ring", "ntap1_ring", "an_inv_x1", "an_tap"):
        assert name in names, process.stdout
    assert "bbox True" in process.stdout
