#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corner_values.py  the .ami file's front-end values at each corner
# ----------------------------------------------------------------------------
"""Runs the lane's phase decks (CTLE .ac fit, return loss, T&H t_s and bandwidth, CTLE noise)
at each corner named, builds the lane's link model on them, and prints the Model_Specific
values a lane run at that corner would write, the T&H pole on, nominal thresholds; then the
(Corner typ slow fast) form of each for topvane_rx.ami when tt, ss and ff are all given.

    python3 ami/corner_values.py tt ss ff [--dir build/ami_corners]
"""
import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ami_eye  # noqa: E402
import spice  # noqa: E402
import topvane_bench  # noqa: E402

import numpy as np  # noqa: E402
from topvane import channel  # noqa: E402

FRONT_END = ("ctle_dc_gain", "ctle_zeros_ghz", "ctle_poles_ghz", "ctle_delay_ps", "th_bw_ghz",
             "t_s_ps", "sample_instant_ps")


def corner_values(corner, folder):
    spice.standalone_context(folder, corner)
    model, _, res, cpu = topvane_bench.lane_model(folder, 2)
    trips = np.tile((np.arange(1, 8) - 4) * 30.0, (4, 1))
    values = ami_eye.run_values(model.fe, model.best_s, trips, th_pole=True)
    pad = (channel.C_PAD_F + channel.C_WIRE_PAD_F) * model.fe.term.cscale * 1e15
    values["c_comp_ff"] = f"{pad + res['return_loss']['ctle_cin_ff']:.4g}"
    return values, cpu


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("corners", nargs="+")
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "ami_corners"))
    a = ap.parse_args()
    table = {}
    for corner in a.corners:
        table[corner], cpu = corner_values(corner, os.path.abspath(os.path.join(a.dir, corner)))
        for k, v in table[corner].items():
            print(f"{corner} {k} = {v}")
        print(f"{corner} decks_cpu_s = {cpu:.1f}")
    if {"tt", "ss", "ff"} <= set(table):
        for k in FRONT_END:
            print(f"({k} ... (Corner {table['tt'][k]} {table['ss'][k]} {table['ff'][k]}))")


if __name__ == "__main__":
    main()
