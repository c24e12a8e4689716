#!/usr/bin/env python3
"""Runs every logic test: the cocotb tests of each module (Icarus Verilog) and the lane replay
tests. Prints one line a test, then `tests = N` and `failures = N` as its last lines; exits
non-zero if any test failed or could not run (a module that does not build counts all its tests
as failed). Builds go to $TOPVANE_BUILD/cocotb (default /tmp/logic/cocotb), outside the tree.

Usage: python3 tb/run_logic.py [module ...]     (default: all)
"""
import os
import re
import sys
import traceback
import xml.etree.ElementTree as ET
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
RTL = ROOT / "rtl"
BUILD = Path(os.environ.get("TOPVANE_BUILD", "/tmp/logic")) / "cocotb"
sys.path.insert(0, str(TB))

# top module -> the RTL files it needs (one module a file)
UNITS = {
    "rx_deser": ["rx_deser_slice", "rx_deser"],
    "thermo_decode": ["thermo_decode"],
    "ffe": ["ffe"],
    "dfe": ["dfe"],
    "prbs_gen": ["prbs_gen"],
    "prbs_chk": ["prbs_chk"],
    "rx_core": ["rx_deser_slice", "rx_deser", "thermo_decode", "ffe", "dfe", "prbs_chk", "rx_core"],
}


def declared_tests(path, pattern):
    return re.findall(pattern, path.read_text(), flags=re.M)


def cocotb_names(top):
    src = (TB / f"test_{top}.py").read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", src)


def run_cocotb(top):
    """Build and run one module's cocotb tests; returns [(name, ok, note)]."""
    from cocotb_tools.runner import get_runner

    names = cocotb_names(top)
    bdir = BUILD / top
    bdir.mkdir(parents=True, exist_ok=True)
    log = bdir / "run.log"
    results = bdir / "results.xml"
    if results.exists():
        results.unlink()
    try:
        r = get_runner("icarus")
        r.build(sources=[RTL / f"{m}.sv" for m in UNITS[top]], hdl_toplevel=top, build_dir=bdir,
                timescale=("1ps", "1fs"), always=True, log_file=bdir / "build.log")
        r.test(hdl_toplevel=top, test_module=f"test_{top}", test_dir=TB, build_dir=bdir,
               results_xml=str(results), seed=12345, log_file=log,
               extra_env={"PYTHONPATH": str(TB) + os.pathsep + os.environ.get("PYTHONPATH", "")})
    except Exception as e:  # build or simulator failure: every declared test is a failure
        if not results.exists():
            return [(n, False, f"could not run: {type(e).__name__}: {e}") for n in names]
    if not results.exists():
        return [(n, False, "no results") for n in names]
    seen = {}
    for tc in ET.parse(results).getroot().iter("testcase"):
        bad = tc.find("failure") is not None or tc.find("error") is not None
        note = ""
        if bad:
            el = tc.find("failure") if tc.find("failure") is not None else tc.find("error")
            note = (el.get("message") or "").splitlines()[0][:160] if el is not None else ""
        seen[tc.get("name")] = (not bad, note)
    out = [(n, *seen.get(n, (False, "did not run"))) for n in names]
    for i, (n, ok, note) in enumerate(out):
        if not ok:
            out[i] = (n, ok, note + f" (log: {log})")
            break
    return out


def run_replay():
    """The lane replay tests: plain functions in tb/test_lane_replay.py."""
    names = declared_tests(TB / "test_lane_replay.py", r"^def (test_\w+)\(")
    try:
        import test_lane_replay as t
    except Exception as e:
        return [(n, False, f"could not import: {e}") for n in names]
    out = []
    for n in names:
        try:
            getattr(t, n)()
            out.append((n, True, ""))
        except Exception as e:
            tb = traceback.format_exception_only(type(e), e)[-1].strip()
            out.append((n, False, tb[:300]))
    return out


def main(argv):
    want = argv or list(UNITS) + ["lane_replay"]
    results = []
    for unit in want:
        rows = run_replay() if unit == "lane_replay" else run_cocotb(unit)
        for name, ok, note in rows:
            print(f"{'PASS' if ok else 'FAIL'}  {unit}.{name}" + (f"  {note}" if note else ""),
                  flush=True)
        results += rows
    nfail = sum(1 for _, ok, _ in results if not ok)
    print(f"{len(results) - nfail} passed, {nfail} failed")
    print(f"tests = {len(results)}")
    print(f"failures = {nfail}")
    return 1 if nfail or not results else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
