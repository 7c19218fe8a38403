"""klayout/build_gds.py: one flat top cell a GDS, and no GDS when a cell cannot be drawn."""
import subprocess
import sys

import klayout.db as db
import pytest

from anvek import library
from anvek.library import CELLS
from lay import ROOT, load_script, read_gds

SCRIPT = ROOT / "klayout" / "build_gds.py"
SCRATCH_LIBRARY = "AnvekBuildGdsTest"
RAISING = "an_raising_x1"
FAILURE = "drawing failed on purpose"


class Raising(db.PCellDeclarationHelper):
    def produce_impl(self):
        raise ValueError(FAILURE)


class Drawn(db.PCellDeclarationHelper):
    def produce_impl(self):
        self.cell.shapes(self.layout.layer(1, 0)).insert(db.Box(0, 0, 480, 6720))


class ScratchLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "build_gds tests only"
        self.layout().register_pcell(RAISING, Raising())
        self.layout().register_pcell("an_drawn_x1", Drawn())
        self.register(SCRATCH_LIBRARY)


@pytest.fixture(scope="module")
def build_gds():
    return load_script("build_gds")


@pytest.fixture
def scratch_library(monkeypatch):
    # build() reads library.LIBRARY_NAME when it runs
    registered = ScratchLibrary()
    monkeypatch.setattr(library, "LIBRARY_NAME", SCRATCH_LIBRARY)
    yield registered
    registered.unregister()


def test_unknown_cell_fails(build_gds, tmp_path):
    out = tmp_path / "an_nope_x1.gds"
    with pytest.raises(SystemExit, match=r"^build_gds: no cell 'an_nope_x1' in library Anvek$"):
        build_gds.build("an_nope_x1", str(out))
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell_fails_the_command(tmp_path):
    out = tmp_path / "an_nope_x1.gds"
    result = subprocess.run([sys.executable, str(SCRIPT), "an_nope_x1", str(out)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "build_gds: no cell 'an_nope_x1' in library Anvek" in result.stderr, result.stderr
    assert list(tmp_path.iterdir()) == []


def test_usage(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "an_inv_x1"], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0 and "Usage: python klayout/build_gds.py CELL OUT.gds" in result.stderr


def test_drawing_that_raises_writes_no_gds(build_gds, scratch_library, tmp_path):
    out = tmp_path / "gds" / f"{RAISING}.gds"
    with pytest.raises(SystemExit, match=rf"^build_gds: {RAISING} was not drawn: ValueError: {FAILURE}"):
        build_gds.build(RAISING, str(out))
    assert list(tmp_path.iterdir()) == []


def test_scratch_cell_is_written(build_gds, scratch_library, tmp_path):
    # the same route with a drawing that does not raise
    out = tmp_path / "an_drawn_x1.gds"
    build_gds.build("an_drawn_x1", str(out))
    layout, cell = read_gds(out, "an_drawn_x1")
    assert [other.name for other in layout.each_cell()] == ["an_drawn_x1"]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_one_flat_cell(built, name):
    layout, cell = read_gds(built[name], name)
    assert [other.name for other in layout.each_cell()] == [name]
    assert cell.child_cells() == 0
    assert not (built[name].parent / f"{name}.gds.tmp").exists()
