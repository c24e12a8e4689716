#!/usr/bin/env python3
"""Topvane's one bench script: the command benches `blocks` and `lane` (signoff/topvane.toml).

Each mode measures what it needs in its own run (benches share no results and keep no cache),
prints every figure as `name = number`, prints the CPU seconds it used (design review R8), and
exits non-zero when a simulation fails or a rule of the run is broken.

    blocks  the block decks of benches/decks at the corner: CTLE peaking (.ac), return loss at
            the pad (.ac), comparator resolve time (every threshold, both signs; thresholds 1 and
            7 at the largest trim code, q on its wire: R9), the T&H's sampling instant t_s (R4)
            and track bandwidth, the CTLE's noise, and the common modes of R1.
    lane    the whole transistor deck (channel with both aggressors, rx_afe, trims at code 0),
            cut into parallel time segments, then the logic on the comparator outputs: see lane.py.

Under `signoff` the corner comes from $SIGNOFF_HEADER / $SIGNOFF_NETLIST / $SIGNOFF_DIR; standalone,
`--corner` and `--wire` write an equal header (benches/spice.py).
"""
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = spice.ROOT
LEVELS = ["analog/adc_slice.sp", "analog/rx_afe.sp"]

# deck, levels it needs, figures it must print (a missing one is a failed run)
BLOCK_DECKS = [
    ("ctle_ac", False, ["ctle_peaking_db"]),
    ("return_loss", False, ["return_loss_db"]),
    ("comp_resolve", False, ["resolve_ps"]),
    ("th_ts", False, ["t_s_ps"]),
    ("th_bw", False, []),
    ("ctle_noise", False, []),
    ("slice_r1", True, ["r1_buf_cm_diff_mv"]),
    ("adc_thresholds", True, ["adc_threshold_error_mv"]),
    ("slice_resolve", True, ["slice_resolve_ps"]),
]


def workers():
    return max(1, min(len(os.sched_getaffinity(0)), 8))


def run_deck(args):
    deck, levels, folder = args
    t0 = time.time()
    figs = spice.run(f"benches/decks/{deck}.sp", os.path.join(folder, deck), deck,
                     LEVELS if levels else ())
    return deck, figs, time.time() - t0


def blocks(folder):
    jobs = [(d, lv, folder) for d, lv, _ in BLOCK_DECKS]
    failed = []
    with ProcessPoolExecutor(workers()) as pool:
        results = {}
        for (d, lv, _), fut in zip(jobs, [pool.submit(run_deck, j) for j in jobs]):
            try:
                results[d] = fut.result()[1]
            except Exception as e:  # a failed deck fails the bench, after the others finish
                failed.append(d)
                print(f"# deck {d} failed: {e}", file=sys.stderr)
    # resolve_ps (row comparator_resolve) is the worst of the comparators on ideal sources
    # (comp_resolve) and inside the assembled slice behind its T&H (slice_resolve)
    if "comp_resolve" in results and "slice_resolve" in results:
        comp = results["comp_resolve"]
        if "resolve_ps" in comp and "slice_resolve_ps" in results["slice_resolve"]:
            comp["comp_resolve_ps"] = comp["resolve_ps"]
            comp["resolve_ps"] = max(comp["resolve_ps"], results["slice_resolve"]["slice_resolve_ps"])
    seen = set()
    for d, _, need in BLOCK_DECKS:
        if d not in results:
            continue
        for k, v in results[d].items():
            # a name another deck printed already keeps its first meaning; this one is prefixed
            print(f"{k if k not in seen else d + '_' + k} = {v:.6g}")
            seen.add(k)
        for k in need:
            if k not in results[d]:
                failed.append(f"{d}:{k}")
                print(f"# deck {d} printed no {k}", file=sys.stderr)
    return failed


# ---- lane ---------------------------------------------------------------------------------
import numpy as np  # noqa: E402
import stimulus  # noqa: E402

UI = stimulus.UI
# The full stream runs at the typical corner with the stated wire loads: 1024 symbols of training
# (>= 1016 UI), never checked, then 2112 checked bits (99 words: 32 x (99 - 32 - 1)).  A whole
# lane costs about 5 CPU s a UI with eight segments at once, so CI (120 minutes on 8 cores) holds
# one full stream: at ss, ff and doubled wire loads the lane runs the short stream, 512 symbols of
# training and 224 checked bits, below the prbs7_bits row, which stays pending there (R8).
STREAMS = {"full": (1024, 3168, 8), "short": (512, 768, 4)}   # training, symbols, segments
N_TRAIN, N_TOTAL, _ = STREAMS["full"]
WARM = 64               # UI of warm-up history before each segment's own symbols (R11)
SEAM_UI = 16            # UI before a seam over which two segments' CTLE outputs are compared
TAU0 = 200e-12          # segment-local time of the first transmitted bit
SAMPLE_AFTER = 200e-12  # comparator outputs are read this long after their slice's hold edge
WINDOW = (120e-12, 260e-12)   # and must agree at both ends of this part of the valid window
SEED = {"victim": 0x7F, "agg1": 0x7FF, "agg2": 0x7FFF}   # fixed PRBS seeds (all ones)
LEAD = 1024             # bits each transmitter sent before symbol 0: every segment, the first
                        # too, starts from the mean of the 1024 bits before it (R11)


def lane_bits():
    """The three transmitters' bits; symbol s of the lane is element LEAD + s."""
    n = LEAD + N_TOTAL + 64
    return (stimulus.prbs(7, n, SEED["victim"]), stimulus.prbs(11, n, SEED["agg1"]),
            stimulus.prbs(15, n, SEED["agg2"]))


def bench_common(phase_ps):
    """Supply, bench bias current, the four phases, cal off, trims at code 0, vtt replica."""
    # the supply node is vsup, not vdd: on rx_afe's 206-node instance line ngspice took a node
    # named like the parameter vdd for the parameter itself (docs/failures.md)
    lines = ["Vdd vsup 0 {vdd}", "Vddr vddr 0 {vdd}", "Vcal cal 0 0"]
    lines += stimulus.bias_lines("ibias", "vsup")
    lines += stimulus.clock_lines(phase_ps)
    # a second termination, pads open, powered apart: its vtt is the corner's vtt, which the
    # bench transmitters take as their common mode without loading the receiver's own
    lines.append("Xvttref vrp vrn vttref vddr 0 rx_term")
    return lines


def far_end_loads(p, n, name):
    """The neighbouring lanes' receivers: 50 ohm (x rterm) and 150 fF (x cscale) per side to vtt."""
    return [f"R{name}p {p} vttref {{50*rterm}}", f"R{name}n {n} vttref {{50*rterm}}",
            f"C{name}p {p} 0 {{150f*cscale}}", f"C{name}n {n} 0 {{150f*cscale}}"]


def pulse_deck():
    """Victim pulse through the channel into rx_term + CTLE with the T&H load (phase, R4)."""
    bits = stimulus.pulse_bits(8, 200)
    quiet = np.zeros_like(bits)
    lines = ["* lane phase: victim single-UI pulse, channel, rx_term, ctle"]
    lines += bench_common(0.0)
    lines += stimulus.tx_lines("tv", bits, "tvp", "tvn", vcm="vttref", t0=TAU0)
    lines += stimulus.tx_lines("ta", quiet, "ta1p", "ta1n", vcm="vttref", t0=TAU0)
    lines += stimulus.tx_lines("tb", quiet, "ta2p", "ta2n", vcm="vttref", t0=TAU0)
    lines += ["Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n padp padn ra2p ra2n 0 channel_16db"]
    lines += far_end_loads("ra1p", "ra1n", "fa") + far_end_loads("ra2p", "ra2n", "fb")
    lines += ["Xterm padp padn vtt vsup 0 rx_term",
              "Xctle padp padn cop con nb_ctle vsup 0 ctle",
              "Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vsup 0 bias",
              "* the four T&Hs' load when two track (hold caps and switches) and the front-end wire",
              "Cthp cop 0 {50f*cscale}", "Cthn con 0 {50f*cscale}",
              "Cwp cop 0 {15f*wire*cscale}", "Cwn con 0 {15f*wire*cscale}",
              "Cwpp padp 0 {15f*wire*cscale}", "Cwpn padn 0 {15f*wire*cscale}"]
    tstop = TAU0 + len(bits) * UI
    lines += [".control", f"tran 0.5p {tstop:.6g} 0 1p", "let vd = v(cop)-v(con)",
              "let vin = v(tvp)-v(tvn)", "set wr_singlescale", "wrdata pulse.txt vd vin",
              "echo DONE", ".endc"]
    return "\n".join(lines), bits


def segment_deck(seg, i0, s_hi, phase_ps, tstop, bits, step="3p"):
    vic, a1, a2 = bits
    lines = [f"* lane segment {seg}: symbols {i0}..{s_hi - 1}, bit {i0} at {TAU0 * 1e12:g} ps"]
    lines += bench_common(phase_ps)
    for nm, b, p, n in (("tv", vic, "tvp", "tvn"), ("ta", a1, "ta1p", "ta1n"),
                        ("tb", a2, "ta2p", "ta2n")):
        lines += stimulus.tx_lines(nm, b, p, n, vcm="vttref", t0=TAU0, i0=LEAD + i0, tstop=tstop)
    lines += ["Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n padp padn ra2p ra2n 0 channel_16db"]
    lines += far_end_loads("ra1p", "ra1n", "fa") + far_end_loads("ra2p", "ra2n", "fb")
    trims = " ".join(["0"] * 168)
    qs = " ".join(f"q{i}" for i in range(28))
    lines += [f"Xafe padp padn ck0 ck90 ck180 ck270 ibias cal {trims} {qs} vsup 0 rx_afe"]
    vecs = " ".join(f"v(q{i})" for i in range(28))
    lines += [".csparam vddv={vdd}", ".control",
              f"save {vecs} v(xafe.cop) v(xafe.con) i(vdd) " + " ".join(
                  f"i(v{p}) v({p})" for p in stimulus.PHASES),
              f"tran {step} {tstop:.6g}",   # the print step is also the step cap (docs/failures.md)
              "let vd = v(xafe.cop)-v(xafe.con)",
              "let pclk = " + " + ".join(f"(-v({p})*i(v{p}))" for p in stimulus.PHASES),
              "let pvdd = -vddv*i(vdd)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata seg.txt vd pvdd pclk {vecs}",
              "echo DONE", ".endc"]
    return "\n".join(lines)


def run_body(args):
    body, folder, name, tstop = args
    figs = spice.run(body, folder, name, LEVELS + ["channel/channel_16db.sp"])
    return figs


def run_segment(args):
    """A segment at the 3 ps step cap; one that ngspice cannot carry there ("timestep too small",
    a device evaluation gone bad at one instant) runs once more at 1 ps.  Returns 1 if rerun."""
    deck_args, folder, name, tstop = args
    try:
        run_body((segment_deck(*deck_args), folder, name, tstop))
        return 0
    except RuntimeError as e:
        if "timestep too small" not in str(e).lower():
            raise
    run_body((segment_deck(*deck_args, step="1p"), folder, name, tstop))
    return 1


def corner_vdd():
    """The corner's supply, from the run's header (.param vdd=...)."""
    header, _ = spice.context()
    for line in open(header):
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise RuntimeError(f"no .param vdd in {header}")


def read_wrdata(path):
    """A wrdata table (wr_singlescale; a first line of vector names, if any, is skipped)."""
    with open(path) as f:
        named = f.readline().strip()[:1].isalpha()
    return np.loadtxt(path, skiprows=1 if named else 0)


def lane(folder, segments=None, stream="full"):
    global N_TRAIN, N_TOTAL
    N_TRAIN, N_TOTAL, nseg = STREAMS[stream]
    segments = segments or nseg
    print(f"lane_symbols = {N_TOTAL}")
    print(f"lane_training_symbols = {N_TRAIN}")
    failed = []
    bits = lane_bits()
    vic = bits[0][LEAD:].astype(int)       # the victim's symbols, symbol 0 first
    # 1. this corner's own pulse (best instant) and t_s (R4), in parallel
    pdeck, pbits = pulse_deck()
    with ProcessPoolExecutor(workers()) as pool:
        fp = pool.submit(run_body, (pdeck, os.path.join(folder, "pulse"), "pulse", 0))
        ft = pool.submit(run_deck, ("th_ts", False, folder))
        fp.result()
        ts_figs = ft.result()[1]
    t_s = ts_figs["t_s_ps"] * 1e-12
    pw = np.loadtxt(os.path.join(folder, "pulse", "pulse.txt"))
    t, vd = pw[:, 0], pw[:, 1]
    base = np.median(vd[t < TAU0 + 4 * UI])
    t_peak = t[np.argmax(vd - base)]
    bit_start = TAU0 + 8 * UI                 # the pulse bit's start at the transmitter
    t_best = t_peak - bit_start               # transmitter bit start -> best instant, CTLE output
    # slice 0 samples symbols 4m: its bench phase falls t_s before the best instant
    phase_ps = ((TAU0 + t_best - t_s - 125e-12) % 250e-12) * 1e12
    print(f"lane_t_best_ps = {t_best * 1e12:.2f}")
    print(f"lane_t_s_ps = {t_s * 1e12:.2f}")
    print(f"lane_phase_ps = {phase_ps:.2f}")
    print(f"lane_pulse_peak_mv = {(vd.max() - base) * 1e3:.2f}")

    # 2. the segments: each simulates WARM UI of history, then its own symbols
    per = N_TOTAL // segments
    # every segment starts on slice 0 (a multiple of 4 symbols)
    assert per * segments == N_TOTAL and per % 4 == 0 and WARM % 4 == 0
    segs = []
    for j in range(segments):
        s_lo, s_hi = j * per, (j + 1) * per
        i0 = max(0, s_lo - WARM)
        tstop = TAU0 + (s_hi - i0) * UI + t_best - t_s + 320e-12
        segs.append((j, i0, s_lo, s_hi, tstop))
    jobs = [((j, i0, s_hi, phase_ps, tstop, bits), os.path.join(folder, f"seg{j}"), f"seg{j}",
             tstop) for j, i0, s_lo, s_hi, tstop in segs]
    with ProcessPoolExecutor(workers()) as pool:
        rerun = sum(pool.map(run_segment, jobs))
    print(f"lane_segments_rerun_at_1ps = {rerun}")

    # 3. sample: comparator outputs after each hold edge; CTLE output; energy
    codes = np.zeros((N_TOTAL, 7), dtype=int)
    window_bad = 0
    e_total = t_total = 0.0
    ctle = {}        # segment -> (global time axis of its waveform, vd)
    for j, i0, s_lo, s_hi, tstop in segs:
        d = read_wrdata(os.path.join(folder, f"seg{j}", "seg.txt"))
        tt_, vdiff, pv, pc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
        q = d[:, 4:32]
        if tt_[-1] < tstop * 0.999:
            raise RuntimeError(f"segment {j} ended at {tt_[-1]:.4g} s before {tstop:.4g} s")
        vdd = corner_vdd()
        k = np.arange(s_lo, s_hi)
        hold = TAU0 + (k - i0) * UI + t_best - t_s
        for which, at in (("mid", SAMPLE_AFTER), ("lo", WINDOW[0]), ("hi", WINDOW[1])):
            tq = hold + at
            vals = np.stack([np.interp(tq, tt_, q[:, 7 * (kk % 4) + c]) for kk in range(4)
                             for c in range(7)]).reshape(4, 7, -1)
            bitsq = np.zeros((len(k), 7), dtype=int)
            for kk in range(4):
                sel = (k % 4) == kk
                bitsq[sel] = (vals[kk][:, sel].T > vdd / 2)
            if which == "mid":
                codes[s_lo:s_hi] = bitsq
                ref = bitsq
            else:
                window_bad += int((bitsq != ref).any(axis=1).sum())
        # energy over this segment's own symbols (the warm-up excluded)
        ta, tb = TAU0 + (s_lo - i0) * UI, TAU0 + (s_hi - i0) * UI
        sel = (tt_ >= ta) & (tt_ <= tb)
        e_total += np.trapezoid(pv[sel] + pc[sel], tt_[sel])
        t_total += tt_[sel][-1] - tt_[sel][0]
        ctle[j] = (tt_ - TAU0 - (0 - i0) * UI, vdiff)    # time axis: symbol 0 starts at 0
    print(f"lane_q_window_disagreements = {window_bad}")

    # seams (R11): overlapping segments' CTLE outputs over the SEAM_UI before each seam
    seam = 0.0
    for j in range(1, segments):
        s = segs[j][2]
        tg = np.linspace((s - SEAM_UI) * UI, s * UI, SEAM_UI * 16)
        a = np.interp(tg, *ctle[j - 1])
        b = np.interp(tg, *ctle[j])
        seam = max(seam, float(np.abs(a - b).max()))
    print(f"seam_mv = {seam * 1e3:.3f}")
    if seam > 2e-3:
        failed.append("seam_mv over 2 mV (R11)")

    # eye at the ADC input (R12): noise off, split by the previous sent bit, best instant
    kk = np.arange(N_TRAIN, N_TOTAL)
    best = None
    for dps in np.arange(-31, 32, 1.0):
        tk = kk * UI + t_best + dps * 1e-12
        v = np.empty(len(kk))
        for j, i0, s_lo, s_hi, _ in segs:
            sel = (kk >= s_lo) & (kk < s_hi)
            v[sel] = np.interp(tk[sel], *ctle[j])
        eyes = []
        for prev in (0, 1):
            m = vic[kk - 1] == prev
            v1, v0 = v[m & (vic[kk] == 1)], v[m & (vic[kk] == 0)]
            eyes.append((v1.mean() - 3 * v1.std()) - (v0.mean() + 3 * v0.std()))
        e = min(eyes)
        if best is None or e > best[0]:
            best = (e, dps, v.copy())
    eye, dbest, vbest = best
    sym = 2 * vic - 1
    A = np.stack([sym[kk + 1], sym[kk], sym[kk - 1], np.ones(len(kk))], axis=1)
    h = np.linalg.lstsq(A, vbest, rcond=None)[0]
    spread = vbest[vic[kk] == 1].mean() - vbest[vic[kk] == 0].mean()
    print(f"eye_height_mv = {eye * 1e3:.2f}")
    print(f"eye_best_instant_ps = {(t_best * 1e12 + dbest):.2f}")
    print(f"eye_mean_spread_mv = {spread * 1e3:.2f}")
    print(f"lane_h_m1_mv = {h[0] * 1e3:.2f}")
    print(f"lane_h0_mv = {h[1] * 1e3:.2f}")
    print(f"lane_h1_mv = {h[2] * 1e3:.2f}")
    if eye < 0.1 * spread:
        failed.append("eye under 10 % of mean1 - mean0: unjudgeable (R12)")
    try:
        plot_eye(folder, kk, ctle, segs, t_best + dbest * 1e-12, vic)
    except Exception as e:   # the plot is an aid, not a figure
        print(f"# eye plot not written: {e}", file=sys.stderr)

    # 4. energy: vdd (bias current included) and the bench phases into the clock buffers
    p_avg = e_total / t_total
    print(f"front_end_power_mw = {p_avg * 1e3:.3f}")
    print(f"energy_pj_per_bit = {p_avg * UI * 1e12:.4f}")

    # 5. the logic on the comparator outputs
    failed += logic_on_codes(folder, codes, vic)
    return failed


def fit_taps(x, b):
    """First-cut taps: least squares on the training window's ADC levels x (odd -7..7) and the
    sent symbols b (+-1): 16 x_k + cm1 x_{k+1} + cp1 x_{k-1} - h1 b_{k-1} = level b_k."""
    k = np.arange(1, len(x) - 1)
    A = np.stack([x[k + 1], x[k - 1], -b[k - 1], -b[k]], axis=1)
    sol = np.linalg.lstsq(A, -16.0 * x[k], rcond=None)[0]
    cm1, cp1, h1, level = sol
    clamp = lambda v, lo, hi: int(min(hi, max(lo, round(v))))   # noqa: E731
    return clamp(cm1, -32, 31), clamp(cp1, -32, 31), clamp(h1, -128, 127), clamp(level, 0, 1023)


def logic_on_codes(folder, codes, vic):
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    os.environ["TOPVANE_BUILD"] = os.path.join(folder, "logic")   # this run's own build
    import lane_replay
    failed = []
    x = 2 * codes.sum(axis=1) - 7
    b = 2 * vic[:N_TOTAL] - 1
    cm1, cp1, h1, level = fit_taps(x[:N_TRAIN].astype(float), b[:N_TRAIN].astype(float))
    os.makedirs(os.path.join(folder, "logic"), exist_ok=True)
    qfile = os.path.join(folder, "logic", "codes.txt")
    with open(qfile, "w") as f:
        f.write("# comparator outputs, one line per symbol, comparator 1 first\n")
        for row in codes:
            f.write("".join(str(int(v)) for v in row) + "\n")
    print(f"lane_tap_cm1 = {cm1}")
    print(f"lane_tap_cp1 = {cp1}")
    print(f"lane_tap_h1 = {h1}")
    print(f"lane_tap_level = {level}")
    res = lane_replay.replay(qfile, cm1=cm1, cp1=cp1, h1=h1, level=level, check_from=N_TRAIN,
                             decisions=os.path.join(folder, "logic", "decisions.txt"))
    errors, nbits = res["errors"], res["bits_checked"]
    print(f"errors = {errors}")
    print(f"bits_checked = {nbits}")
    print(f"lane_locked_throughout = {res['locked_throughout']}")
    print(f"lane_relocks = {res['relocks']}")
    direct = direct_errors(res["bits"], vic, 0, N_TRAIN)
    print(f"lane_errors_direct = {direct}")
    if not res["locked_throughout"] or res["relocks"]:
        failed.append("the PRBS checker was not locked throughout, or relocked (R5)")
    if direct != errors:
        failed.append(f"the checker's {errors} errors disagree with the direct comparison's {direct} (R5)")
    return failed


def direct_errors(decisions, sent, latency, first):
    """Errors of the decision stream against the sent symbols over the checked symbols.

    decisions[i] is the decision on symbol i - latency; symbols before `first` are training.
    A stream that is stuck, dead or out of step disagrees everywhere it should not.
    """
    d = np.asarray(decisions, dtype=int)
    idx = np.arange(first + latency, len(d))
    idx = idx[idx - latency < len(sent)]
    return int((d[idx] != sent[idx - latency]).sum())


def plot_eye(folder, kk, ctle, segs, t_best, vic):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    tl = np.linspace(-UI, UI, 129)
    for k in kk[::2][:600]:
        for j, i0, s_lo, s_hi, _ in segs:
            if s_lo <= k < s_hi:
                v = np.interp(k * UI + t_best + tl, *ctle[j])
                ax.plot(tl * 1e12, v * 1e3, color="C0" if vic[k - 1] else "C1", lw=0.3, alpha=0.3)
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the best instant (ps)")
    ax.set_ylabel("CTLE output (mV, differential)")
    ax.set_title("Eye at the ADC input, by previous bit (blue 1, orange 0)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "eye.png"))


def main():
    ap = argparse.ArgumentParser(description="Topvane benches")
    ap.add_argument("mode", choices=["blocks", "lane"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--wire", type=float)
    ap.add_argument("--dir", help="run folder when standalone (default build/bench/MODE_CORNER)")
    ap.add_argument("--segments", type=int, help="lane: number of time segments")
    ap.add_argument("--stream", choices=["full", "short"],
                    help="lane: the full stream (default at tt with wire = 1) or the short one "
                         "(default at every other corner and wire load)")
    a = ap.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = a.dir or os.path.join(ROOT, "build/bench", f"{a.mode}_{a.corner}"
                                       + (f"_wire{a.wire:g}" if a.wire else ""))
        spice.standalone_context(folder, a.corner, a.wire)
    os.makedirs(folder, exist_ok=True)
    t0 = time.time()
    if a.mode == "blocks":
        failed = blocks(folder)
    else:
        wire = float(os.environ.get("SIGNOFF_WIRE", a.wire or 1))
        stream = a.stream or ("full" if a.corner == "tt" and wire == 1 else "short")
        failed = lane(folder, segments=a.segments, stream=stream)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    cpu = ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime
    print(f"{a.mode}_cpu_s = {cpu:.1f}")
    print(f"{a.mode}_wall_s = {time.time() - t0:.1f}")
    if failed:
        print(f"# {a.mode}: failed: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
