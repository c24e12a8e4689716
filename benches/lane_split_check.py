#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane_split_check.py  the lane's two-transient split against one transient
# ----------------------------------------------------------------------------
"""A 64-UI window of the lane run both ways at one corner: the channel's transient, then the
receiver driven from e = v + 50 ohm x i (as every lane segment runs), and the channel with the
whole receiver in one transient.  Every transient takes the reference step (1 ps), so the
split is the only difference; the receiver of both starts at the channel's time 0 from the same
operating point.  The front end has no mismatch and its trims sit at code 0.

    .venv/bin/python benches/lane_split_check.py --corner tt --dir build/lane_split_tt
"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import stimulus  # noqa: E402
import topvane_bench as tb  # noqa: E402

WINDOW_UI = 64
STEP = "1p"
HELD_MV = 1.0            # held values, split against one transient


def channel_part(i0, tstop, bits):
    """The transmitters, the channel and the aggressors' far-end loads, the victim's far end
    on the pads through current sensors (as channel_deck, without the receiver's stand-in)."""
    vic, a1, a2 = bits
    lines = ["Vddr vddr 0 {vdd}", "Xvttref vrp vrn vttref vddr 0 rx_term"]
    for name, b, p, n in (("tv", vic, "tvp", "tvn"), ("ta", a1, "ta1p", "ta1n"),
                          ("tb", a2, "ta2p", "ta2n")):
        lines += stimulus.tx_lines(name, b, p, n, vcm="vttref", t0=tb.TAU0, i0=tb.LEAD + i0,
                                   tstop=tstop, smooth=True)
    lines += ["Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n chp chn ra2p ra2n 0 channel_16db"]
    lines += tb.far_end_loads("ra1p", "ra1n", "fa") + tb.far_end_loads("ra2p", "ra2n", "fb")
    lines += ["Vmp chp padp 0", "Vmn chn padn 0"]
    return lines


def one_transient_deck(i0, s_hi, phase_ps, tstop, bits, fe, options):
    """The receiver's segment deck with the channel in place of its pad drive."""
    flat = {"time": np.array([0.0, tstop]), "ep": np.zeros(2), "en": np.zeros(2)}
    text = tb.segment_deck(0, i0, s_hi, phase_ps, tstop, flat, STEP, options, 0.0, fe)
    body, drive = [], False
    for line in text.splitlines():
        if line.startswith(("Bch", "Rch")):
            drive = True
            continue
        if drive and line.startswith("+"):
            continue
        drive = False
        body.append(line)
    return "\n".join(body[:1] + channel_part(i0, tstop, bits) + body[1:])


def compare(split, one, i0, s_lo, t_best, t_s, vdd):
    """Largest differences over the window: CTLE output and held values (mV), codes."""
    k = np.arange(s_lo, s_lo + WINDOW_UI)
    ta, tb_ = tb.TAU0 + (s_lo - i0) * tb.UI, tb.TAU0 + (s_lo + WINDOW_UI - i0) * tb.UI
    t = one["time"]
    sel = (t >= ta) & (t <= tb_)
    ctle = np.abs(np.interp(t[sel], split["time"], split["vd"]) - one["vd"][sel]).max()
    h_one = tb.held_values(one, k, tb.decision_times(one, k, i0, t_best, t_s, vdd))
    h_split = tb.held_values(split, k, tb.decision_times(split, k, i0, t_best, t_s, vdd))
    codes = int((tb.sample_codes(one, k, i0, t_best, t_s, vdd)
                 != tb.sample_codes(split, k, i0, t_best, t_s, vdd)).sum())
    return {"split_ctle_max_mv": ctle * 1e3,
            "split_held_max_mv": float(np.abs(h_split - h_one).max()) * 1e3,
            "split_held_rms_mv": float(np.sqrt(np.mean((h_split - h_one) ** 2))) * 1e3,
            "split_code_mismatches": codes}


def main():
    ap = argparse.ArgumentParser(description="the lane's split against one transient")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--dir", required=True)
    a = ap.parse_args()
    folder = os.path.abspath(a.dir)
    spice.standalone_context(folder, a.corner)

    model, t_s, figs, _ = tb.lane_model(folder, None)
    t_best = model.best_s
    phase_ps = ((tb.TAU0 + t_best - t_s - 125e-12) % 250e-12) * 1e12
    cin = f"{figs['return_loss']['ctle_cin_ff']:.4g}f"
    vdd = tb.corner_vdd()

    # ---- one window, both ways ----
    i0, s_lo = 0, tb.WARM
    s_hi = s_lo + WINDOW_UI
    bits = tb.lane_bits(s_hi + 64)
    tstop = tb.hold_times(s_hi, i0, t_best, t_s) + 320e-12
    fe = tb.ideal_front_end()
    options = tb.OPTIONS[tb.corner_process()]
    with ThreadPoolExecutor(2) as pool:
        split_job = pool.submit(tb.run_segment, ((0, i0, s_hi, phase_ps, tstop, bits, STEP,
                                                  options, STEP, 0.0, fe, cin),
                                                 os.path.join(folder, "split"), "split"))
        one_job = pool.submit(tb.run_body, (one_transient_deck(i0, s_hi, phase_ps, tstop, bits,
                                                               fe, options),
                                            os.path.join(folder, "one"), "one"))
        split_stats, one_stats = split_job.result(), one_job.result()
    split = tb.read_wrdata(os.path.join(folder, "split", "seg.txt"))
    one = tb.read_wrdata(os.path.join(folder, "one", "seg.txt"))

    # ---- figures ----
    out = compare(split, one, i0, s_lo, t_best, t_s, vdd)
    out["split_window_ui"] = WINDOW_UI
    out["split_cpu_s"] = split_stats["cpu_s"]
    out["split_one_transient_cpu_s"] = one_stats["cpu_s"]
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    if out["split_held_max_mv"] > HELD_MV:
        print(f"# split: held values {out['split_held_max_mv']:.3f} mV off one transient "
              f"(limit {HELD_MV} mV)", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
