"""Listed misses: the own tests that fail, named by `miss:` rows of signoff/pending, run as
xfail(strict=True)."""
from pathlib import Path

import pytest

PENDING = Path("signoff") / "pending"
PATTERN_ROW = "miss:*"


def read_misses(path):
    """[(test, reason, line number)] of the `miss:TEST  reason` rows of a pending file; TEST is a
    node id or a test function's name, and `miss:*` names none."""
    path = Path(path)
    if not path.is_file():
        raise pytest.UsageError(f"misses: {path} not found; the listed misses cannot be read")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        key = parts[0]
        if not key.startswith("miss:"):
            continue
        if len(parts) < 2 or not parts[1].strip():
            raise pytest.UsageError(f"misses: {path}:{number}: row {key} gives no reason (what fails, by how much)")
        if key == PATTERN_ROW:
            continue
        test = key[len("miss:"):]
        if not test:
            raise pytest.UsageError(f"misses: {path}:{number}: row {key!r} names no test")
        rows.append((test, parts[1].strip(), number))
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
    for test, reason, number in read_misses(path):
        hit = [item for item in items if matches(item, test)]
        if not hit:
            unknown.append(f"{path}:{number}: miss:{test} names no collected test")
        for item in hit:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}"))
    if unknown:
        raise pytest.UsageError("misses:\n  " + "\n  ".join(unknown) + "\n(a run of some test files only"
                                " does not collect every listed test: run the suite whole, narrowed with -k)")


def pytest_report_header(config):
    path = _pending(config)
    try:
        rows = read_misses(path)
    except pytest.UsageError as error:
        return [str(error)]
    if not rows:
        return [f"listed misses ({PENDING}): none"]
    return [f"listed misses ({PENDING}):"] + [f"  miss:{test}  {reason}" for test, reason, _ in rows]
