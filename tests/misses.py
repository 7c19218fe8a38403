"""Listed misses (design review R9): an own test that fails stays in the suite, listed as a
`miss:` row of signoff/pending; exactly the listed tests are marked xfail(strict=True), so a run
stays green while they fail and fails as soon as one of them passes.

A row is `miss:TEST  what fails, by how much`. TEST is a node id ("test_units.py::test_x",
"tests/test_units.py::test_x[a]", matched against the end of the collected node id at a "/")
or a test function's name ("test_x", every case of it). The locked row `miss:*` is the pattern
row of the list and names no test. A miss row that names no collected test, a miss row without a
reason, a row that cannot be read and a missing signoff/pending all stop the run.

tests/conftest.py imports the two hooks below; tests/test_misses.py runs them on small projects.
The list is read before -k/-m deselection, so such runs still see every row's test; a run of
some test files only must name the files of every listed test.
"""
from pathlib import Path

import pytest

PENDING = Path("signoff") / "pending"
PATTERN_ROW = "miss:*"


def read_misses(path):
    """[(test, reason, line number)] of the miss: rows of a pending file."""
    path = Path(path)
    if not path.is_file():
        raise pytest.UsageError(f"misses: {path} not found; the listed misses cannot be read")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        key = parts[0]
        if not key.startswith("miss:"):
            continue
        if len(parts) < 2 or not parts[1].strip():
            raise pytest.UsageError(f"misses: {path}:{n}: row {key} gives no reason (what fails, by how much)")
        if key == PATTERN_ROW:
            continue
        test = key[len("miss:"):]
        if not test:
            raise pytest.UsageError(f"misses: {path}:{n}: row {key!r} names no test")
        rows.append((test, parts[1].strip(), n))
    return rows


def matches(item, test):
    """Whether a miss row's TEST names this collected item."""
    nodeid = item.nodeid
    if "::" in test:
        return nodeid == test or nodeid.endswith("/" + test)
    return item.name == test or getattr(item, "originalname", None) == test


def _pending(config):
    return Path(config.rootpath) / PENDING


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    path = _pending(config)
    unknown = []
    for test, reason, n in read_misses(path):
        hit = [it for it in items if matches(it, test)]
        if not hit:
            unknown.append(f"{path}:{n}: miss:{test} names no collected test")
        for it in hit:
            it.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}"))
    if unknown:
        raise pytest.UsageError("misses:\n  " + "\n  ".join(unknown) + "\n(a run of some test files only"
                                " does not collect every listed test: run the suite whole, narrowed with -k)")


def pytest_report_header(config):
    path = _pending(config)
    try:
        rows = read_misses(path)
    except pytest.UsageError as e:
        return [str(e)]
    if not rows:
        return [f"listed misses ({PENDING}): none"]
    return [f"listed misses ({PENDING}):"] + [f"  miss:{t}  {r}" for t, r, _ in rows]
