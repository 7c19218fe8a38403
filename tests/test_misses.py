"""The listed misses (tests/misses.py), run by pytest in a subprocess on small projects that
each have their own signoff/pending."""
import os
import subprocess
import sys
import textwrap

import pytest

from lay import ROOT

TESTS = {
    "test_a.py": """
        import pytest

        def test_pass():
            pass

        def test_fail():
            assert 1 == 2

        @pytest.mark.parametrize("n", [1, 2])
        def test_p(n):
            assert n == 1
    """,
}
HEAD = "# pending of a small project\nanvek:liberty   not built yet\nmiss:*   own test cases that fail, listed one by one\n"


def run_project(tmp_path, pending, tests=TESTS):
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    (tmp_path / "conftest.py").write_text(
        f"import sys\nsys.path.insert(0, {str(ROOT / 'tests')!r})\n"
        "from misses import pytest_collection_modifyitems, pytest_report_header  # noqa: F401\n")
    for name, text in tests.items():
        (tmp_path / name).write_text(textwrap.dedent(text))
    if pending is not None:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff" / "pending").write_text(HEAD + pending)
    env = {key: value for key, value in os.environ.items() if not key.startswith("PYTEST")}
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rxX", "-p", "no:cacheprovider"],
                            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


ALL_FAILING = "miss:test_fail   fails by 1\nmiss:test_p[2]   n is 2\n"


@pytest.mark.parametrize("pending", [
    ALL_FAILING,
    "miss:test_a.py::test_fail   fails by 1\nmiss:test_a.py::test_p[2]   n is 2\n",
    "miss:test_fail   fails by 1\nmiss:test_a.py::test_p[2]   n is 2\n",
], ids=["names", "node_ids", "both"])
def test_listed_failures_xfail(tmp_path, pending):
    status, out = run_project(tmp_path, pending)
    assert status == 0, out
    assert "2 passed, 2 xfailed" in out
    assert "listed miss: fails by 1" in out


def test_listed_test_that_passes_fails_the_run(tmp_path):
    status, out = run_project(tmp_path, ALL_FAILING + "miss:test_pass   said to fail\n")
    assert status == 1, out
    assert "XPASS(strict)" in out and "1 failed, 1 passed, 2 xfailed" in out


def test_function_name_marks_every_case(tmp_path):
    # test_p[1] passes
    status, out = run_project(tmp_path, "miss:test_fail   fails by 1\nmiss:test_p   n is 2\n")
    assert status == 1, out
    assert "1 failed, 1 passed, 2 xfailed" in out


@pytest.mark.parametrize("row", ["miss:test_nothere   no such test", "miss:test_b.py::test_fail   wrong file"])
def test_listed_name_with_no_test_fails_the_run(tmp_path, row):
    status, out = run_project(tmp_path, ALL_FAILING + row + "\n")
    assert status != 0, out
    assert "names no collected test" in out and row.split()[0] in out


def test_unlisted_failure_fails_the_run(tmp_path):
    status, out = run_project(tmp_path, "miss:test_p[2]   n is 2\n")
    assert status == 1, out
    assert "1 failed, 2 passed, 1 xfailed" in out


def test_pattern_row_alone(tmp_path):
    status, out = run_project(tmp_path, "", tests={"test_a.py": "def test_pass():\n    pass\n"})
    assert status == 0, out
    assert "1 passed" in out


@pytest.mark.parametrize("pending, message", [
    (None, "not found"),
    ("miss:test_fail\n", "gives no reason"),
    ("miss:   nothing named\n", "names no test"),
])
def test_unreadable_list_fails_the_run(tmp_path, pending, message):
    status, out = run_project(tmp_path, pending)
    assert status != 0, out
    assert message in out, out
