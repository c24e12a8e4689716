#!/usr/bin/env python3
"""The lane's step and options against its 1 ps reference window (design review F3, G5).

Reruns the reference window of a finished lane run (its folder holds ref/seg.txt, the 1 ps run)
with other step caps and .options lines, and prints for each: CPU s a simulated UI (the window's
own deck, operating point included), time points a UI, and the reference checks of the lane bench
(CTLE output, held values, codes).  The window, phase and sources are the lane run's own.

    python3 benches/lane_step_scan.py build/lane_tt --corner tt --t-best-ps 290 --t-s-ps 22.42 \
        --phase-ps 92.58 --stream check --variant "2p|.options klu" --variant "1.5p|.options klu"

Used while choosing the lane's STEP and TRAN_OPTIONS (doc/failures.md, "The lane's step").
"""
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import topvane_bench as tb  # noqa: E402


def one(args):
    folder, name, deck_args = args
    stats = tb.run_segment((deck_args, os.path.join(folder, name), "seg"))
    return name, stats


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lane_dir")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--stream", default="check", choices=list(tb.STREAMS))
    ap.add_argument("--t-best-ps", type=float, required=True)
    ap.add_argument("--t-s-ps", type=float, required=True)
    ap.add_argument("--phase-ps", type=float, required=True)
    ap.add_argument("--variant", action="append", required=True,
                    help='"STEP|OPTIONS LINE|CHANNEL STEP" (channel step: default the lane\'s)')
    ap.add_argument("--reference", type=int,
                    help="compare with this variant's run instead of the lane run's ref/seg.txt")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args()
    lane_dir = os.path.abspath(a.lane_dir)
    spice.standalone_context(os.path.join(lane_dir, "scan"), a.corner)
    vdd = tb.corner_vdd()
    n_train, n_total, nseg = tb.STREAMS[a.stream]
    per = tb.stream_rules(n_train, n_total, nseg)
    t_best, t_s = a.t_best_ps * 1e-12, a.t_s_ps * 1e-12
    rseg = min(1, nseg - 1)
    r_lo = rseg * per
    r_i0 = max(0, r_lo - tb.WARM)
    r_stop = tb.hold_times(r_lo + tb.REF_UI, r_i0, t_best, t_s) + 320e-12
    bits = tb.lane_bits(n_total)
    t_r = tb.receiver_start(r_i0, r_lo)
    sim_ui = (r_stop - t_r) / tb.UI
    jobs = []
    parse = lambda v: (v.split("|") + ["", ""])[:3]     # noqa: E731
    for n, v in enumerate(a.variant):
        step, options, ch = parse(v)
        jobs.append((os.path.join(lane_dir, "scan"), f"v{n}",
                     (rseg, r_i0, r_lo + tb.REF_UI, a.phase_ps, r_stop, bits, step, options,
                      ch or tb.CHANNEL_STEP, t_r, tb.ideal_front_end())))
    with ProcessPoolExecutor(a.jobs) as pool:
        results = dict(pool.map(one, jobs))
    ref = tb.read_wrdata(os.path.join(lane_dir, "ref", "seg.txt") if a.reference is None else
                         os.path.join(lane_dir, "scan", f"v{a.reference}", "seg.txt"))
    print("| step | options | channel step | CPU s a UI | channel CPU s a UI | points a UI |"
          " CTLE max (mV) | held max (mV) | code mismatches | excluded |")
    for n, v in enumerate(a.variant):
        step, options, ch = parse(v)
        w = tb.read_wrdata(os.path.join(lane_dir, "scan", f"v{n}", "seg.txt"))
        figs, _ = tb.reference_check(w, ref, r_i0, r_lo, t_best, t_s, vdd)
        cpu = results[f"v{n}"]["cpu_s"] / sim_ui
        chc = results[f"v{n}"]["channel_cpu_s"] / sim_ui
        print(f"| {step} | {options} | {ch or tb.CHANNEL_STEP} | {cpu:.3f} | {chc:.3f} | "
              f"{np.sum(w['time'] >= t_r) / sim_ui:.1f} | "
              f"{figs['ref_ctle_max_mv']:.3f} | {figs['ref_held_max_mv']:.3f} | "
              f"{figs['ref_code_mismatches']} | {figs['ref_excluded_decisions']} |")


if __name__ == "__main__":
    main()
