#!/usr/bin/env python3
# ==============================================================================
# flow_bench.py  figures of the routed logic
# ==============================================================================
"""Runs flow/run.sh on rx_core and prints the routed logic's figures from the flow's reports.

With --stage finish (the default): the whole flow, then flow/report.tcl on the final database
once for each corner (slow, fast, typical), each with its own extraction. It prints
setup_slack_ns (slow corner), hold_slack_ns (fast corner), router_violations (the router's count
after its last iteration), core_area_um2, cell_area_um2 and power_mw (typical corner,
comparator outputs toggling at 16 Gb/s). drc_violations, the router's count plus the platform's
KLayout DRC (make drc), is printed only with --klayout-drc; that deck is left out by default
because it had not got through a third of its rules after 19 minutes on this block.

With --stage grt: the flow up to global routing and its metrics there, then
grt_hold_slack_ns (the worst hold slack over both corners). A negative figure is a miss, printed
with the line `flow: hold slack negative after global route` and exit 1.

Every figure is read from a report; a missing report or an unread line exits 1, never 0.
Prints flow_cpu_s (CPU seconds of the flow's processes) and flow_wall_min.

Usage: benches/flow_bench.py [--work DIR] [--stage finish|grt] [--klayout-drc]
       (default build/flow; needs $FLOW_HOME)
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("asap7") / "rx_core" / "base"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def field(text, pattern, path):
    m = re.search(pattern, text, flags=re.M)
    if not m:
        raise ReportError(f"no line matching '{pattern}' in {path}")
    try:
        return float(m.group(1))
    except ValueError:
        raise ReportError(f"unreadable value '{m.group(1)}' in {path}") from None


def run(cmd, log):
    # A parent make's -j and jobserver (make test runs the sign-off run under make -j2) would
    # reach the flow's make, whose floorplan steps race under -j.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT, env=env).returncode


def make_in_flow(work, *args):
    """A make call with the flow's own configuration (for ORFS targets after the run)."""
    return ["make", "-C", str(work), "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", *args]


# ---- Figures -----------------------------------------------------------------
def final_figures(work, klayout_drc):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    fig = {}

    for corner, key, name in (("slow", "max", "setup_slack_ns"), ("fast", "min", "hold_slack_ns"),
                              ("fast", "max", "setup_slack_fast_ns"),
                              ("slow", "min", "hold_slack_slow_ns")):
        path = reports / f"topvane_6_final_{corner}.rpt"
        fig[name] = field(read(path), rf"^worst_slack_{key}_ps (\S+)$", path) / 1000.0
    path = reports / "topvane_6_final_typical.rpt"
    fig["power_mw"] = field(read(path), r"^power_w (\S+)$", path) * 1000.0

    # the router's count after its last iteration
    path = logs / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)", read(path))
    if not counts:
        raise ReportError(f"no violation count in {path}")
    fig["router_violations"] = int(counts[-1])

    # drc_violations only with the final DRC: the router's count alone is half the row
    if klayout_drc:
        path = reports / "6_drc_count.rpt"
        text = read(path).strip()
        if not re.fullmatch(r"\d+", text):
            raise ReportError(f"unreadable DRC count '{text[:40]}' in {path}")
        fig["drc_final_violations"] = int(text)
        fig["drc_violations"] = fig["router_violations"] + fig["drc_final_violations"]
    else:
        print("# flow: drc_violations not printed, the final DRC did not run (--klayout-drc)",
              file=sys.stderr)

    path = logs / "6_report.json"
    try:
        metrics = json.loads(read(path))
        fig["core_area_um2"] = float(metrics["finish__design__core__area"])
        fig["cell_area_um2"] = float(metrics["finish__design__instance__area__stdcell"])
        fig["cells"] = int(metrics["finish__design__instance__count__stdcell"])
    except (KeyError, ValueError, TypeError) as e:
        raise ReportError(f"{path}: {e}") from None
    return fig


def grt_figures(work):
    path = work / "logs" / DESIGN / "5_1_grt.json"
    try:
        metrics = json.loads(read(path))
        return {"grt_hold_slack_ns": float(metrics["globalroute__timing__hold__ws"]) / 1000.0,
                "grt_setup_slack_ns": float(metrics["globalroute__timing__setup__ws"]) / 1000.0}
    except (KeyError, ValueError, TypeError) as e:
        raise ReportError(f"{path}: {e}") from None


# ---- Main --------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    ap.add_argument("--stage", choices=("finish", "grt"), default="finish")
    ap.add_argument("--klayout-drc", action="store_true", help="also run the platform's DRC deck")
    a = ap.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("flow: $FLOW_HOME is not set (OpenROAD-flow-scripts)", file=sys.stderr)
        return 1
    work = a.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    t0 = time.time()

    steps = [(["bash", str(ROOT / "flow" / "run.sh"), str(work), a.stage], "run.log")]
    if a.stage == "finish":
        if a.klayout_drc:
            steps.append((make_in_flow(work, "drc"), "drc.log"))
        for corner in ("slow", "fast", "typical"):
            steps.append((make_in_flow(work, "run", f"RUN_SCRIPT={ROOT / 'flow' / 'report.tcl'}",
                                       "TOPVANE_STAGE=6_final", f"TOPVANE_CORNER={corner}"),
                          f"report_{corner}.log"))
    for cmd, log in steps:
        rc = run(cmd, work / log)
        if rc != 0:
            print(f"flow: '{' '.join(cmd[:3])} ...' failed (exit {rc}, log {work / log})",
                  file=sys.stderr)
            return 1

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        fig = final_figures(work, a.klayout_drc) if a.stage == "finish" else grt_figures(work)
    except ReportError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"flow_wall_min = {(time.time() - t0) / 60.0:.1f}")

    if a.stage == "grt" and fig["grt_hold_slack_ns"] < 0:
        print("flow: hold slack negative after global route")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
