"""Shared fixtures, and the listed misses of signoff/pending (tests/misses.py)."""
import pytest

from lay import build_cells
from misses import pytest_collection_modifyitems, pytest_report_header  # noqa: F401


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """{cell: GDS path}: every row cell built by klayout/build_gds.py's build into a tmp dir."""
    from anvek.library import CELLS

    return build_cells("build_gds", CELLS, tmp_path_factory.mktemp("gds"))

