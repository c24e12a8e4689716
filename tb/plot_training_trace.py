#!/usr/bin/env python3
"""docs/training_trace.png: sslms's taps c-1 (cm1), c+1 (cp1), h1, level and offset against the
clk_core cycle in rx_core's bring-up on the link model's stated cases, from the tap traces that
tb/test_rx_core_train.py writes (trace_<case>.csv in its build folder, one row a cycle).

    .venv/bin/python tb/run_logic.py rx_core_train       (writes the traces)
    .venv/bin/python tb/plot_training_trace.py [--build DIR] [--out PNG] [CASE ...]

One panel a case (default: 16db_gain_1_0 and 20db_gain_1_0); the cycle axis starts at TRAIN's
first cycle; dotted lines mark GEAR_FAST's end, TRAIN's end (LOCK) and MISSION. A trace that is
missing or holds no TRAIN cycle is an error.
"""
import argparse
import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
S_TRAIN, S_LOCK, S_MISSION = 2, 3, 4
TAPS = (("cm1", "c-1"), ("cp1", "c+1"), ("h1", "h1"), ("level", "level"), ("offset", "offset"))


def read_trace(path):
    title = ""
    with open(path) as f:
        first = f.readline()
        if first.startswith("#"):
            title = first[1:].strip()
    lines = [l for l in open(path) if not l.startswith("#")]
    cols = lines[0].strip().split(",")
    a = np.loadtxt(lines[1:], delimiter=",", dtype=int, ndmin=2)
    d = {c: a[:, i] for i, c in enumerate(cols)}
    if a.size == 0 or not np.any(d["state"] == S_TRAIN):
        raise SystemExit(f"{path}: no TRAIN cycle in the trace")
    return title, d


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cases", nargs="*", default=["16db_gain_1_0", "20db_gain_1_0"])
    ap.add_argument("--build", type=Path, default=Path(os.environ.get(
        "TOPVANE_BUILD", ROOT / "build" / "logic")) / "rx_core_train")
    ap.add_argument("--out", type=Path, default=ROOT / "docs" / "training_trace.png")
    a = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(a.cases), 1, figsize=(6.4, 2.3 * len(a.cases)), dpi=90,
                             sharex=True, squeeze=False)
    for ax, case in zip(axes[:, 0], a.cases):
        path = a.build / f"trace_{case}.csv"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run tb/run_logic.py rx_core_train first")
        title, d = read_trace(path)
        t0 = int(d["cycle"][np.argmax(d["state"] == S_TRAIN)])
        x = d["cycle"] - t0
        for name, label in TAPS:
            ax.plot(x, d[name], lw=0.9, label=label)
        n_train = int(np.sum(d["state"] == S_TRAIN))
        marks = [(n_train // 2, "GEAR_SLOW")]
        for st, lab in ((S_LOCK, "LOCK"), (S_MISSION, "MISSION")):
            if np.any(d["state"] == st):
                marks.append((int(d["cycle"][np.argmax(d["state"] == st)]) - t0, lab))
        prev = None
        for xm, lab in marks:
            ax.axvline(xm, color="k", lw=0.5, ls=":")
            near = prev is not None and xm - prev < 150          # MISSION a few cycles on
            lo, hi = ax.get_ylim()
            ax.text(xm, hi - (0.1 * (hi - lo) if near else 0), " " + lab, fontsize=6,
                    ha="left", va="top")
            prev = xm
        ax.set_title(title.split(", comparator seed")[0], fontsize=7)
        ax.set_ylabel("tap (LSB)", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.grid(lw=0.3)
    axes[0, 0].legend(fontsize=6, ncol=5, loc="center right")
    axes[-1, 0].set_xlabel("clk_core cycle from the start of TRAIN (CAL before 0)", fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
