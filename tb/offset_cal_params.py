#!/usr/bin/env python3
"""Runs tb/test_offset_cal.py (cocotb on Icarus) on rtl/offset_cal.sv built at other parameter
sets than its defaults, to show the search at any trim width. Each set builds under
build/logic/offset_cal_params/<set>/ (or $TOPVANE_BUILD). Prints one line a testcase and, last,
`N passed, N failed`; a set that does not build fails every declared test (the runner's rules,
tb/run_logic.py).

Usage: tb/offset_cal_params.py [TRIM_W,SETTLE,N_AVG ...]     (default: 5,2,4 7,3,2 6,2,1)
"""
import os
import sys
from pathlib import Path

import run_logic as rl


def run_set(trim_w, settle, n_avg, build_root):
    from cocotb_tools.runner import get_runner

    name = f"w{trim_w}_s{settle}_n{n_avg}"
    module = rl.TB / "test_offset_cal.py"
    bdir = build_root / name
    log, results = bdir / "run.log", bdir / "results.xml"
    names = rl.fresh_build(module, "cocotb", bdir, (results, log))
    try:
        r = get_runner("icarus")
        r.build(sources=[rl.RTL / "offset_cal.sv"], hdl_toplevel="offset_cal", build_dir=bdir,
                parameters=dict(TRIM_W=trim_w, SETTLE=settle, N_AVG=n_avg),
                timescale=("1ps", "1fs"), always=True, log_file=bdir / "build.log")
        r.test(hdl_toplevel="offset_cal", test_module="test_offset_cal", test_dir=rl.TB,
               build_dir=bdir, results_xml=str(results), seed=12345, log_file=log,
               extra_env={"PYTHONPATH": rl.tests_pythonpath(rl.TB, os.environ.get("PYTHONPATH"))})
    except (Exception, SystemExit) as e:
        if not results.exists():
            return name, rl.all_failed(names, f"could not run: {type(e).__name__}")
    if not results.exists():
        return name, rl.all_failed(names, "no results.xml")
    return name, rl.judge("offset_cal", rl.xml_cases(results), rl.cocotb_summary(log), names, log)


def main(argv):
    sets = [tuple(int(v) for v in a.split(",")) for a in argv] or [(5, 2, 4), (7, 3, 2), (6, 2, 1)]
    build_root = (rl.default_build() / "offset_cal_params").resolve()
    (build_root / "tmp").mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = str(build_root / "tmp")
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    rows = []
    for s in sets:
        name, r = run_set(*s, build_root)
        for n, ok, note in r:
            print(f"{'PASS' if ok else 'FAIL'}  offset_cal[{name}].{n}" + (f"  {note}" if note else ""),
                  flush=True)
        rows += r
    nfail = sum(1 for _, ok, _ in rows if not ok)
    print(f"{len(rows) - nfail} passed, {nfail} failed")
    return 1 if nfail or not rows else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
