#!/usr/bin/env python3
"""Plot of the lane's step error: |CTLE output - the 1 ps reference| over the reference window,
folded on the 62.5 ps between phase edges, for finished lane runs (check stream, same tree).

    python3 benches/plot_step_error.py OUT.png --phase-ps 92.58 DIR:LABEL [DIR:LABEL ...]

Each DIR is a lane run's folder (seg1/seg.txt and ref/seg.txt).  Made doc/plots/lane_step_error.png.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import topvane_bench as tb  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--phase-ps", type=float, required=True)
    ap.add_argument("--stream", default="check", choices=list(tb.STREAMS))
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n_train, n_total, nseg = tb.STREAMS[a.stream]
    per = tb.stream_rules(n_train, n_total, nseg)
    rseg = min(1, nseg - 1)
    s_lo = rseg * per
    i0 = max(0, s_lo - tb.WARM)
    ta, tb_ = tb.TAU0 + (s_lo - i0) * tb.UI, tb.TAU0 + (s_lo + tb.REF_UI - i0) * tb.UI
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    bins = np.arange(0, 63.5, 1.0)
    for spec in a.runs:
        d, label = spec.split(":", 1)
        prod = tb.read_wrdata(os.path.join(d, f"seg{rseg}", "seg.txt"))
        ref = tb.read_wrdata(os.path.join(d, "ref", "seg.txt"))
        t = ref["time"]
        sel = (t >= ta) & (t <= tb_)
        err = np.abs(np.interp(t[sel], prod["time"], prod["vd"]) - ref["vd"][sel]) * 1e3
        ph = ((t[sel] - a.phase_ps * 1e-12) % tb.UI) * 1e12
        worst = [err[(ph >= b) & (ph < b + 1)].max() for b in bins[:-1]]
        ax.step(bins[:-1], worst, where="post", label=label)
    ax.axhline(tb.REF_CTLE_MV, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time after a bench phase's edge (ps)")
    ax.set_ylabel("worst |CTLE - 1 ps run| (mV)")
    ax.set_title("Lane step error over the 64-UI reference window (tt)", fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out)


if __name__ == "__main__":
    main()
