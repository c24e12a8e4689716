"""tb/run_logic.py counts what cocotb ran (design review F9).

The failing case of the review: a test with decorator arguments and `assert False`, and a
skipped test, gave "3 passed, 0 failed" and exit 0. Here both are planted in a copy of a real
test module (tb/test_prbs_chk.py) in a folder under build/, the runner runs that copy, and both
must count as failures with a non-zero exit. The runner's cross-check of its totals against
the runner's own summary is tested on made-up files.
"""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import run_logic  # noqa: E402

PLANT_HEAD = '''# DELIBERATE TEST BUG: this file is a copy of tb/test_prbs_chk.py written by
# tests/test_run_logic.py. Its last two tests fail and skip on purpose, to check that
# tb/run_logic.py counts each of them as a failure. It is never part of the logic's tests.
'''

PLANT_TAIL = '''

@cocotb.test(timeout_time=5, timeout_unit="us")
async def test_planted_failure(dut):
    """Deliberate test bug: fails, with decorator arguments."""
    assert False, "planted failure"


@cocotb.test(skip=True)
async def test_planted_skip(dut):
    """Deliberate test bug: skipped."""
    assert False
'''


def scratch():
    base = ROOT / "build" / "test_run_logic"
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="plant_", dir=base))


@pytest.fixture(scope="module")
def planted():
    d = scratch()
    tests = d / "tests"
    tests.mkdir()
    src = (ROOT / "tb" / "test_prbs_chk.py").read_text()
    (tests / "test_prbs_chk.py").write_text(PLANT_HEAD + src + PLANT_TAIL)
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--tests", str(tests),
                        "--build", str(d / "build"), "prbs_chk"],
                       capture_output=True, text=True, cwd=str(ROOT))
    return r, len(run_logic.declared_tests(ROOT / "tb" / "test_prbs_chk.py", "cocotb")), tests


def test_planted_file_says_it_is_a_deliberate_bug(planted):
    head = (planted[2] / "test_prbs_chk.py").read_text().splitlines()[0]
    assert head.startswith("# DELIBERATE TEST BUG")


def test_failure_with_decorator_arguments_and_skip_both_fail(planted):
    r, n_real, _ = planted
    out = r.stdout
    assert re.search(r"^FAIL  prbs_chk\.test_planted_failure\b", out, re.M), out + r.stderr
    assert re.search(r"^FAIL  prbs_chk\.test_planted_skip\b.*skip", out, re.M), out
    assert r.returncode != 0
    lines = out.strip().splitlines()
    assert lines[-1] == f"{n_real} passed, 2 failed", lines[-3:]
    assert f"tests = {n_real + 2}" in lines and "failures = 2" in lines
    assert len(re.findall(r"^PASS  ", out, re.M)) == n_real


def test_clean_copy_passes_and_exits_zero():
    """The same copy without the planted tests: every test passes, exit 0 (the runner is not
    failing everything)."""
    d = scratch()
    (d / "tests").mkdir()
    (d / "tests" / "test_prbs_chk.py").write_text((ROOT / "tb" / "test_prbs_chk.py").read_text())
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--tests",
                        str(d / "tests"), "--build", str(d / "build"), "prbs_chk"],
                       capture_output=True, text=True, cwd=str(ROOT))
    n = len(run_logic.declared_tests(ROOT / "tb" / "test_prbs_chk.py", "cocotb"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert r.stdout.strip().splitlines()[-1] == f"{n} passed, 0 failed"


CASE = '<testcase classname="m" name="{}" time="0.1">{}</testcase>'


def xml(tmp, cases):
    body = "".join(CASE.format(n, extra) for n, extra in cases)
    p = tmp / "results.xml"
    p.write_text(f'<testsuites><testsuite name="m">{body}</testsuite></testsuites>')
    return p


def test_totals_must_equal_the_runners_summary():
    d = scratch()
    res = xml(d, [("test_a", ""), ("test_b", "")])
    log = d / "run.log"
    # cocotb says 3 tests ran and one failed; results.xml holds two passes
    log.write_text("** TESTS=3 PASS=2 FAIL=1 SKIP=0 **\n")
    rows = run_logic.judge("m", run_logic.xml_cases(res), run_logic.cocotb_summary(log),
                           ["test_a", "test_b"], log)
    assert [r for r in rows if not r[1]], rows
    # agreeing totals pass
    log.write_text("** TESTS=2 PASS=2 FAIL=0 SKIP=0 **\n")
    rows = run_logic.judge("m", run_logic.xml_cases(res), run_logic.cocotb_summary(log),
                           ["test_a", "test_b"], log)
    assert all(ok for _, ok, _ in rows) and len(rows) == 2
    # no summary at all fails
    log.write_text("simulator crashed\n")
    rows = run_logic.judge("m", run_logic.xml_cases(res), run_logic.cocotb_summary(log),
                           ["test_a", "test_b"], log)
    assert not all(ok for _, ok, _ in rows)


def test_skip_error_and_missing_testcase_are_failures():
    d = scratch()
    res = xml(d, [("test_a", ""), ("test_b", '<skipped message="x"/>'),
                  ("test_c", '<error message="boom"/>')])
    summary = dict(tests=3, passed=1, failed=1, skipped=1)
    rows = run_logic.judge("m", run_logic.xml_cases(res), summary,
                           ["test_a", "test_b", "test_c", "test_d"], "log")
    bad = sorted(n for n, ok, _ in rows if not ok)
    assert bad == ["test_b", "test_c", "test_d"], rows


def test_pytest_summary_parsing():
    assert run_logic.pytest_summary("....\n4 passed in 3.2s\n") == dict(tests=4, passed=4,
                                                                         failed=0, skipped=0)
    assert run_logic.pytest_summary("F.s\n1 failed, 1 passed, 1 skipped in 1.0s\n") == \
        dict(tests=3, passed=1, failed=1, skipped=1)
    assert run_logic.pytest_summary("") is None


def test_module_that_cannot_run_fails_every_declared_test():
    """A copy of tb/test_ffe.py that cannot import (deliberate test bug, first line): no
    results.xml, so each declared test is a failure and the exit code is non-zero."""
    d = scratch()
    (d / "tests").mkdir()
    src = (ROOT / "tb" / "test_ffe.py").read_text()
    (d / "tests" / "test_ffe.py").write_text(
        "import no_such_module_here  # DELIBERATE TEST BUG: planted by tests/test_run_logic.py\n"
        + src)
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--tests",
                        str(d / "tests"), "--build", str(d / "build"), "ffe"],
                       capture_output=True, text=True, cwd=str(ROOT))
    n = len(run_logic.declared_tests(ROOT / "tb" / "test_ffe.py", "cocotb"))
    assert n >= 1 and r.returncode != 0
    assert r.stdout.strip().splitlines()[-1] == f"0 passed, {n} failed", r.stdout


def test_bench_mode_counts_the_planted_failures_and_exits_zero(planted):
    """--bench (the sign-off bench `logic`): the same planted copy prints the same counts, and
    the exit is 0 so that the sign-off run reads the figures (failures = 2 is then a missed
    row, not a bench that did not run)."""
    _, n_real, tests = planted
    d = scratch()
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--bench", "--tests",
                        str(tests), "--build", str(d / "build"), "prbs_chk"],
                       capture_output=True, text=True, cwd=str(ROOT))
    lines = r.stdout.strip().splitlines()
    assert r.returncode == 0, r.stdout + r.stderr
    assert f"tests = {n_real + 2}" in lines and "failures = 2" in lines


def test_bench_mode_with_nothing_run_fails():
    """--bench with no test run (a unit that does not exist counts one failure; an empty run
    exits non-zero): a bench that ran nothing is never a pass."""
    d = scratch()
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--bench", "--build",
                        str(d / "build"), "nosuchunit"],
                       capture_output=True, text=True, cwd=str(ROOT))
    assert "failures = 1" in r.stdout.splitlines(), r.stdout


# ---- listed misses ----
def listed_file(d, lines):
    p = d / "listed"
    p.write_text("".join(l + "\n" for l in lines))
    return p


def run_listed(tests, listed, *extra):
    d = scratch()
    return subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), *extra, "--tests",
                           str(tests), "--build", str(d / "build"), "--listed", str(listed),
                           "prbs_chk"], capture_output=True, text=True, cwd=str(ROOT))


def test_listed_failure_prints_apart_and_the_others_still_count(planted):
    """The planted failure listed: it prints as MISS after the others and leaves failures; the
    planted skip, not listed, still fails the run."""
    _, n_real, tests = planted
    listed = listed_file(scratch(), ["prbs_chk.test_planted_failure  some_key"])
    r = run_listed(tests, listed)
    lines = r.stdout.strip().splitlines()
    assert re.search(r"^MISS  prbs_chk\.test_planted_failure\b.*some_key", r.stdout, re.M), r.stdout
    assert not re.search(r"^FAIL  prbs_chk\.test_planted_failure\b", r.stdout, re.M)
    assert lines.index("listed misses (failed, not counted in failures):") > max(
        i for i, l in enumerate(lines) if l.startswith(("PASS  ", "FAIL  ")))
    assert "listed_misses = 1" in lines and "failures = 1" in lines
    assert f"tests = {n_real + 2}" in lines
    assert lines[-1] == f"{n_real} passed, 1 failed, 1 listed misses"
    assert r.returncode != 0


def test_only_listed_failures_exit_zero(planted):
    _, n_real, tests = planted
    listed = listed_file(scratch(), ["prbs_chk.test_planted_failure  k1",
                                     "prbs_chk.test_planted_skip  k2"])
    r = run_listed(tests, listed)
    lines = r.stdout.strip().splitlines()
    assert r.returncode == 0, r.stdout + r.stderr
    assert "failures = 0" in lines and "listed_misses = 2" in lines
    assert lines[-1] == f"{n_real} passed, 0 failed, 2 listed misses"


def test_listed_case_that_passes_or_does_not_run_is_a_failure(planted):
    _, n_real, tests = planted
    passing = run_logic.declared_tests(ROOT / "tb" / "test_prbs_chk.py", "cocotb")[0]
    listed = listed_file(scratch(), [f"prbs_chk.{passing}  k1", "prbs_chk.test_gone  k2",
                                     "other_unit.test_x  k3", "ffe.test_not_run_here  k4"])
    r = run_listed(tests, listed, "--bench")
    lines = r.stdout.strip().splitlines()
    assert re.search(rf"^FAIL  prbs_chk\.{passing}\b.*but passed", r.stdout, re.M), r.stdout
    assert re.search(r"^FAIL  prbs_chk\.test_gone\b.*did not run", r.stdout, re.M), r.stdout
    assert "test_not_run_here" not in r.stdout           # a known unit not run is not judged
    assert re.search(r"^FAIL  other_unit\.test_x\b.*in no unit", r.stdout, re.M), r.stdout
    # the planted failure and skip, the listed pass, the listed case that never ran and the
    # listed unit that does not exist
    assert "failures = 5" in lines and "listed_misses = 0" in lines
    assert r.returncode == 0


def test_garbled_listed_file_fails():
    d = scratch()
    listed = listed_file(d, ["prbs_chk test_planted_failure"])
    r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--bench", "--build",
                        str(d / "build"), "--listed", str(listed), "prbs_chk"],
                       capture_output=True, text=True, cwd=str(ROOT))
    assert r.returncode != 0 and "failures = 1" in r.stdout.splitlines(), r.stdout
    missing = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--bench",
                              "--build", str(d / "build"), "--listed", str(d / "nofile"),
                              "prbs_chk"], capture_output=True, text=True, cwd=str(ROOT))
    assert missing.returncode != 0


def test_every_listed_miss_stands_on_the_pending_list():
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    keys = {l.split()[0] for l in pending if l.strip() and not l.startswith("#")}
    for case, key in run_logic.read_listed(run_logic.LISTED).items():
        assert key in keys, f"{case}: no row {key} in signoff/pending"
        assert ":" not in key


def test_one_case_runs_alone(planted):
    """unit.test runs that case alone: the other declared tests are not judged, a failing case
    fails the run, and a case that is not declared is a failure."""
    _, _, tests = planted
    d = scratch()
    for case, ok in (("test_zeros_never_lock", True), ("test_planted_failure", False),
                     ("test_not_declared", False)):
        r = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--tests", str(tests),
                            "--build", str(d / case), f"prbs_chk.{case}"],
                           capture_output=True, text=True, cwd=str(ROOT))
        lines = r.stdout.strip().splitlines()
        assert "tests = 1" in lines, r.stdout
        assert lines[-1] == ("1 passed, 0 failed" if ok else "0 passed, 1 failed"), r.stdout
        assert re.search(rf"^{'PASS' if ok else 'FAIL'}  prbs_chk\.{case}\b", r.stdout, re.M)
        assert (r.returncode == 0) == ok
