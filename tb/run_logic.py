#!/usr/bin/env python3
"""Runs every logic test: the cocotb tests of each module (Icarus Verilog) and the lane replay
tests (pytest). Prints one line a testcase, then `logic_cpu_s = N` (its CPU seconds and its
simulators'), `tests = N`, `listed_misses = N`, `failures = N` and, last and alone on its line,
`N passed, N failed`; exits non-zero if any test failed or nothing ran.

Listed misses. A test case that fails and stays in is named in tb/listed_misses (one `unit.test`
a line, with its pending key). Its failure prints as MISS, apart from the others, and is not
counted in `failures`; a listed case that passes, or that did not run in a unit that ran, is a
failure, so that the list stays true.

Counting (design review F9). A unit's tests are the testcases of the results.xml its runner
writes (cocotb's runner for a module, pytest's --junitxml for the lane replay), never names
found in the test file. A testcase with a failure, an error or a skip is a failure. The unit's
totals must equal the runner's own summary (cocotb's `TESTS= PASS= FAIL= SKIP=` line, pytest's
closing line); a mismatch, a missing summary or a missing results.xml is a failure. A test
function declared in the module (found with ast, any decorator arguments) that has no
testcase is a failure too. A unit that does not build fails every declared test.

Builds go to build/logic/<unit>/ in the tree, or under $TOPVANE_BUILD when it is set (the lane
replay's own builds follow it too); never to a shared folder.

Usage: tb/run_logic.py [--tests DIR] [--build DIR] [--listed FILE] [--bench] [unit ...]
       (default: every unit; unit.test runs that one test case of the unit alone)
  --tests DIR  take the test modules test_<unit>.py from DIR instead of tb/ (the helpers
               drive.py, models.py and lane_replay.py still come from tb/)
  --listed FILE  the listed misses (default tb/listed_misses)
  --bench      the sign-off bench `logic` (signoff/topvane.toml): exit 0 once the figures are
               printed, failed tests included (`failures = N` is the figure that the row
               logic_failures judges, so a failed test fails the row, never the run); non-zero
               only when the runner itself fails or nothing ran
"""
import argparse
import ast
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl"

# unit -> the RTL files it needs (one module a file); a unit is its top module unless TOPS says
UNITS = {
    "rx_deser": ["rx_deser_slice", "rx_deser"],
    "thermo_decode": ["thermo_decode"],
    "ffe": ["ffe"],
    "dfe": ["dfe"],
    "sslms": ["sslms"],
    "prbs_gen": ["prbs_gen"],
    "prbs_chk": ["prbs_chk"],
    "regs": ["regs"],
    "offset_cal": ["offset_cal"],
    "eye_scan": ["eye_scan"],
    "rx_core": ["rx_deser_slice", "rx_deser", "thermo_decode", "ffe", "dfe", "sslms",
                "prbs_gen", "prbs_chk", "regs", "seq", "offset_cal", "eye_scan", "rx_core"],
    "seq": ["seq"],
}
UNITS["rx_core_train"] = UNITS["rx_core"]       # rx_core on the link model's stated cases
UNITS["rx_core_reset"] = UNITS["rx_core"]       # rx_core from an all-unknown simulator
# a unit whose top module is not its name (its tests are test_<unit>.py, its build <unit>/)
TOPS = {"rx_core_train": "rx_core", "rx_core_reset": "rx_core"}
PYTEST_UNITS = ("lane_replay",)
LISTED = TB / "listed_misses"

COCOTB_SUMMARY = re.compile(r"TESTS=(\d+) PASS=(\d+) FAIL=(\d+) SKIP=(\d+)")
PYTEST_COUNT = re.compile(r"(\d+) (passed|failed|skipped|errors?|xfailed|xpassed)\b")


def default_build():
    return Path(os.environ.get("TOPVANE_BUILD", str(ROOT / "build" / "logic")))


def _dotted(node):
    if isinstance(node, ast.Call):
        node = node.func
    parts = []
    while isinstance(node, ast.Attribute):
        parts.append(node.attr)
        node = node.value
    if isinstance(node, ast.Name):
        parts.append(node.id)
    return ".".join(reversed(parts))


def declared_tests(path, kind):
    """Test functions declared in a module: for cocotb, functions decorated with cocotb.test
    (with or without arguments); for pytest, top-level functions named test_*."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    out = []
    for node in tree.body:
        if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            continue
        if kind == "cocotb":
            if any(_dotted(d) in ("cocotb.test", "test") for d in node.decorator_list):
                out.append(node.name)
        elif node.name.startswith("test"):
            out.append(node.name)
    return out


def xml_cases(results):
    """[(name, status, message)] for every testcase of a JUnit XML file; status is one of
    pass, failure, error, skipped."""
    cases = []
    for tc in ET.parse(results).getroot().iter("testcase"):
        status, msg = "pass", ""
        for tag in ("failure", "error", "skipped"):
            el = tc.find(tag)
            if el is not None:
                status = tag
                msg = (el.get("message") or el.text or "").strip().splitlines()
                msg = msg[0][:160] if msg else ""
                break
        cases.append((tc.get("name"), status, msg))
    return cases


def judge(unit, cases, summary, declared, where):
    """Rows [(name, ok, note)] of one unit from its testcases, the runner's own totals
    (dict with tests, passed, failed, skipped, or None) and the declared test functions."""
    rows = []
    for name, status, msg in cases:
        note = "" if status == "pass" else ("skipped (a skip is a failure)" if status == "skipped"
                                            else f"{status}: {msg}")
        rows.append((name, status == "pass", note))
    ran = {n for n, _, _ in cases}
    for name in declared:
        if name not in ran and not any(r.startswith(name + "/") or r.startswith(name + "[")
                                       for r in ran):
            rows.append((name, False, "declared, but no testcase in results.xml"))
    mine = dict(tests=len(cases), passed=sum(s == "pass" for _, s, _ in cases),
                failed=sum(s in ("failure", "error") for _, s, _ in cases),
                skipped=sum(s == "skipped" for _, s, _ in cases))
    if summary is None:
        rows.append(("(totals)", False, f"no summary from the runner ({where})"))
    elif summary != mine:
        rows.append(("(totals)", False, f"results.xml {mine} != the runner's summary {summary}"))
    if not rows:
        rows.append(("(no tests)", False, f"no testcase ran ({where})"))
    return rows


def cocotb_summary(log):
    """cocotb's own totals from its log (the last summary line), or None."""
    if not Path(log).exists():
        return None
    m = COCOTB_SUMMARY.findall(Path(log).read_text(errors="replace"))
    if not m:
        return None
    t, p, f, s = (int(v) for v in m[-1])
    return dict(tests=t, passed=p, failed=f, skipped=s)


def pytest_summary(text):
    """pytest's totals from its closing line (`N passed, N failed in ...`), or None."""
    lines = [l for l in text.splitlines() if re.search(r"\b(passed|failed|error|skipped|no tests ran)\b", l)]
    if not lines:
        return None
    got = dict(tests=0, passed=0, failed=0, skipped=0)
    for n, kind in PYTEST_COUNT.findall(lines[-1]):
        n = int(n)
        key = {"passed": "passed", "xpassed": "passed", "xfailed": "passed", "skipped": "skipped"}.get(kind, "failed")
        got[key] += n
        got["tests"] += n
    return got


def fresh_build(module, kind, bdir, outputs):
    """A unit's declared tests (kind "cocotb" or "pytest") and its build folder, with last run's
    outputs removed so that a stale results.xml can never count."""
    names = declared_tests(module, kind)
    bdir.mkdir(parents=True, exist_ok=True)
    for f in outputs:
        if f.exists():
            f.unlink()
    return names


def tests_pythonpath(tests_dir, inherited):
    """PYTHONPATH for a unit's tests: its test folder, tb/, then what the caller had."""
    return os.pathsep.join([str(tests_dir), str(TB)] + ([inherited] if inherited else []))


def all_failed(names, why):
    """A unit that could not run: every declared test is a failure."""
    return [(n, False, why) for n in names] or [("(module)", False, why)]


def one_case(names, case, module):
    """The declared tests to judge: all of them, or the one case asked for (which must be
    declared)."""
    if case is None:
        return names, None
    if case not in names:
        return [], [(case, False, f"no test {case} declared in {module}")]
    return [case], None


def run_cocotb(unit, tests_dir, build_root, case=None):
    """Build and run one unit's cocotb tests (test_<unit>.py on the top module TOPS[unit], or
    the module of its name), or its one test case; returns [(name, ok, note)]. The tests find
    their build folder in $TOPVANE_UNIT_BUILD (for files they write)."""
    from cocotb_tools.runner import get_runner

    top = TOPS.get(unit, unit)
    module = tests_dir / f"test_{unit}.py"
    if not module.exists():
        return [("(module)", False, f"no test module {module}")]
    bdir = build_root / unit
    log = bdir / "run.log"
    results = bdir / "results.xml"
    names = fresh_build(module, "cocotb", bdir, (results, log))
    names, missing = one_case(names, case, module)
    if missing:
        return missing
    path = tests_pythonpath(tests_dir, os.environ.get("PYTHONPATH"))
    try:
        r = get_runner("icarus")
        r.build(sources=[RTL / f"{m}.sv" for m in UNITS[unit]], hdl_toplevel=top, build_dir=bdir,
                timescale=("1ps", "1fs"), always=True, log_file=bdir / "build.log")
        r.test(hdl_toplevel=top, test_module=f"test_{unit}", test_dir=tests_dir, build_dir=bdir,
               results_xml=str(results), seed=12345, log_file=log, testcase=case,
               extra_env={"PYTHONPATH": path, "TOPVANE_UNIT_BUILD": str(bdir)})
    except (Exception, SystemExit) as e:  # cocotb's runner exits on a simulator failure
        # a build or simulator failure: every declared test is a failure
        if not results.exists():
            why = f"could not run: {type(e).__name__}: {str(e).splitlines()[0][:200] if str(e) else ''}"
            return all_failed(names, why)
    if not results.exists():
        return all_failed(names, "no results.xml")
    rows = judge(unit, xml_cases(results), cocotb_summary(log), names, log)
    for i, (n, ok, note) in enumerate(rows):
        if not ok:
            rows[i] = (n, ok, note + f" (log: {log})")
            break
    return rows


def run_pytest(unit, tests_dir, build_root, case=None):
    """A plain pytest module (the lane replay tests), or its one test case, counted from its
    --junitxml file."""
    module = tests_dir / f"test_{unit}.py"
    if not module.exists():
        return [("(module)", False, f"no test module {module}")]
    bdir = build_root / f"{unit}_tests"
    results = bdir / "results.xml"
    names = fresh_build(module, "pytest", bdir, (results,))
    names, missing = one_case(names, case, module)
    if missing:
        return missing
    env = dict(os.environ)
    env["PYTHONPATH"] = tests_pythonpath(tests_dir, env.get("PYTHONPATH"))
    env["TOPVANE_BUILD"] = str(build_root)       # lane_replay builds under the same root
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-o", "addopts=",
           f"--rootdir={tests_dir}", f"--junitxml={results}",
           str(module) + (f"::{case}" if case else "")]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=str(bdir))
    (bdir / "run.log").write_text(p.stdout + p.stderr)
    if not results.exists():
        return all_failed(names, f"pytest wrote no results.xml (exit {p.returncode}; log: "
                                 f"{bdir / 'run.log'})")
    rows = judge(unit, xml_cases(results), pytest_summary(p.stdout), names, bdir / "run.log")
    if p.returncode != 0 and all(ok for _, ok, _ in rows):
        rows.append(("(exit)", False, f"pytest exited {p.returncode} with every test passed"))
    return rows


def read_listed(path):
    """{"unit.test": pending key} from a listed-misses file; a line that does not read fails."""
    listed = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0].count(".") != 1:
            raise ValueError(f"{path}:{n}: want `unit.test pending_key`, got {line!r}")
        listed[parts[0]] = parts[1]
    return listed


def apply_listed(unit, rows, listed, case=None):
    """Rows [(name, status, note)] with status PASS, FAIL or MISS: a listed failure is a MISS;
    a listed case that passed, or that has no row, is a FAIL (of a run of one case, only that
    case)."""
    out = []
    for name, ok, note in rows:
        key = f"{unit}.{name}"
        if key in listed:
            out.append((name, "FAIL", f"listed as a miss ({listed[key]}) but passed: take it "
                                      "off tb/listed_misses") if ok
                       else (name, "MISS", f"{note} [listed: {listed[key]}]"))
        else:
            out.append((name, "PASS" if ok else "FAIL", note))
    names = {n for n, _, _ in rows}
    for key, pending in listed.items():
        u, name = key.split(".")
        if u == unit and name not in names and case in (None, name):
            out.append((name, "FAIL", f"listed as a miss ({pending}) but did not run"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("units", nargs="*", help=f"any of {', '.join(list(UNITS) + list(PYTEST_UNITS))}"
                                             ", or unit.test for one test case")
    ap.add_argument("--tests", type=Path, default=TB, help="folder of the test modules")
    ap.add_argument("--build", type=Path, default=None, help="build root (default build/logic)")
    ap.add_argument("--listed", type=Path, default=LISTED, help="the listed misses")
    ap.add_argument("--bench", action="store_true",
                    help="exit 0 with failed tests (their count is the sign-off figure)")
    a = ap.parse_args(argv)
    tests_dir = a.tests.resolve()
    build_root = (a.build or default_build()).resolve()
    want = a.units or list(UNITS) + list(PYTEST_UNITS)
    try:
        listed = read_listed(a.listed)
    except (OSError, ValueError) as e:
        print(f"FAIL  (listed misses)  {e}")
        print("failures = 1")
        return 1
    tmp = build_root / "tmp"                     # the simulators' scratch files stay here too
    tmp.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(tmp)
    results = []
    # Under pytest (tests/test_run_logic.py) cocotb's runner would judge and exit by itself.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    for item in want:
        unit, _, case = item.partition(".")
        case = case or None
        try:
            if unit in UNITS:
                rows = run_cocotb(unit, tests_dir, build_root, case)
            elif unit in PYTEST_UNITS:
                rows = run_pytest(unit, tests_dir, build_root, case)
            else:
                rows = [("(unit)", False, f"no such unit {unit!r}")]
        except (Exception, SystemExit) as e:
            rows = [("(runner)", False, f"{type(e).__name__}: {e}")]
        rows = apply_listed(unit, rows, listed, case)
        for name, status, note in rows:
            if status != "MISS":
                print(f"{status}  {unit}.{name}" + (f"  {note}" if note else ""), flush=True)
        results += [(unit, name, status, note) for name, status, note in rows]
    for key, pending in listed.items():              # a listed unit that no run knows
        unit, name = key.split(".")
        if unit not in UNITS and unit not in PYTEST_UNITS:
            print(f"FAIL  {key}  listed as a miss ({pending}) in no unit")
            results.append((unit, name, "FAIL", "no such unit"))
    misses = [r for r in results if r[2] == "MISS"]
    if misses:
        print("listed misses (failed, not counted in failures):")
        for unit, name, _, note in misses:
            print(f"MISS  {unit}.{name}  {note}")
    nfail = sum(1 for r in results if r[2] == "FAIL")
    npass = len(results) - nfail - len(misses)
    # the bench's cost (every bench prints its CPU seconds, design review R8): this process and
    # the simulators it waited for
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    print(f"logic_cpu_s = {ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime:.1f}")
    print(f"tests = {len(results)}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {nfail}")
    print(f"{npass} passed, {nfail} failed" + (f", {len(misses)} listed misses" if misses else ""))
    if not results:
        return 1
    return 0 if a.bench else (1 if nfail else 0)


if __name__ == "__main__":
    sys.exit(main())
