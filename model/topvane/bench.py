# ----------------------------------------------------------------------------
# bench.py  the link model's entry points for the benches
# ----------------------------------------------------------------------------
"""blocks_figures runs the link model on the blocks bench's figures (the eye-width row, the
crosstalk loss, the 20 dB channel, the FEXT sweep, the vertical budget).  LaneModel is the
lane's model: the sampling instant, the ADC-input eye over the lane's checked symbols (R12) and
the comparator outputs that rx_core trains on.

Missing inputs fail (an exception), never a silent default; stated defaults (nominal thresholds,
the mismatch rule for the CTLE's offset) are printed as notes.

    python3 model/topvane/bench.py RUN_FOLDER ...   (blocks_figures on block figures already run)
"""
import os
import re
import sys
import time

import numpy as np

if __package__ in (None, ""):       # run as a script: model/ on the path, not model/topvane/
    _here = os.path.dirname(os.path.abspath(__file__))
    sys.path[:] = [p for p in sys.path if os.path.abspath(p or ".") != _here]
    sys.path.insert(0, os.path.dirname(_here))
    __package__ = "topvane"
    import topvane  # noqa: F401,E402

from . import adc, budget, channel, ctle, dsp, link, stat, th  # noqa: E402

ROOT = channel.ROOT
T_S = link.T_S
PHASES_UI = np.arange(8) / 8            # the aggressors' phase sweep over one UI
FEXT_SWEEP_DB = (-30, -33, -36, -39)
SIGMA_VT_MV_FIN = 30.0                  # stated mismatch: sigma_Vt = 30 mV / sqrt(nfin x nf)


def _log(msg):
    print(msg, flush=True)


def one_blas_thread(log=_log):
    """Hold numpy's OpenBLAS to one thread (the machine is shared; its small products gain
    nothing from threads, and idle threads spinning on a loaded machine cost CPU seconds)."""
    import ctypes
    with open("/proc/self/maps") as maps:
        libs = {line.split()[-1] for line in maps
                if "openblas" in line.lower() and line.split()[-1].endswith(".so")}
    for lib in sorted(libs):
        dll = ctypes.CDLL(lib)
        for sym in ("scipy_openblas_set_num_threads64_", "scipy_openblas_set_num_threads",
                    "openblas_set_num_threads64_", "openblas_set_num_threads"):
            if hasattr(dll, sym):
                getattr(dll, sym)(1)
                break
        else:
            log(f"# model: no thread setter in {lib}: BLAS keeps its threads")


def _figure(results, name):
    for deck in results.values():
        if name in deck:
            return float(deck[name])
    return None


def _need(results, deck, name):
    v = (results.get(deck) or {}).get(name)
    if v is None:
        raise RuntimeError(f"model: figure {name} of deck {deck} is missing from this run")
    return float(v)


def input_pair_sigma_mv(path=os.path.join(ROOT, "analog/ctle.sp")):
    """Input-referred offset sigma of the CTLE's input pair by the stated rule: the devices whose
    gate is inp or inn in the ctle subcircuit, sigma = sqrt(2) 30 mV / sqrt(nfin nf)."""
    fins = []
    inside = False
    for line in open(path):
        tok = line.split("$")[0].split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1].lower() == "ctle"
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside and tok[0][0] in "Nn" and len(tok) > 3 and tok[2].lower() in ("inp", "inn"):
            kv = dict(re.findall(r"(\w+)=(\S+)", " ".join(tok[5:])))
            fins.append(float(kv.get("nfin", 1)) * float(kv.get("nf", 1)))
    if len(fins) != 2:
        raise RuntimeError(f"model: expected one input pair in {path}, found {len(fins)} devices")
    return float(np.sqrt(2) * SIGMA_VT_MV_FIN / np.sqrt(min(fins)))


class FrontEnd:
    """What the model takes from one run: the CTLE fit, the T&H, thresholds and impairments."""

    def __init__(self, results, folder, corner, log=_log):
        path = os.path.join(folder, "ctle_ac", "ctle_ac.txt")
        if not os.path.exists(path):
            raise RuntimeError(f"model: {path} is missing (ctle_ac.sp writes it)")
        self.ctle = ctle.from_file(path)
        log(f"# model: CTLE fit {self.ctle.describe()}")
        self.th = th.TrackHold(_need(results, "th_ts", "t_s_ps"), _need(results, "th_bw", "th_bw_ghz"))
        self.thr, self.thr_src = adc.thresholds_from(results, log)
        n_sim = _figure(results, "ctle_noise_mv_rms")
        n_hand = _figure(results, "ctle_noise_hand_mv_rms")
        if n_sim is None and n_hand is None:
            raise RuntimeError("model: neither ctle_noise_mv_rms nor ctle_noise_hand_mv_rms in this run")
        cands = [(v, k) for v, k in ((n_sim, "ctle_noise_mv_rms"), (n_hand, "ctle_noise_hand_mv_rms"))
                 if v is not None]
        self.noise_mv, self.noise_src = max(cands)
        log(f"# model: CTLE noise {self.noise_mv:.3f} mV rms from {self.noise_src} (the larger of "
            + ", ".join(f"{k} = {v:.3f}" for v, k in cands) + ")")
        sig = _figure(results, "ctle_offset_sigma_mv")
        if sig is not None:
            self.off_sigma_mv, self.off_src = sig, "ctle_offset_sigma_mv"
        else:
            s_in = input_pair_sigma_mv()
            self.off_sigma_mv = s_in * abs(self.ctle.k)
            self.off_src = (f"stated mismatch rule on the CTLE's input pair ({s_in:.2f} mV input-referred "
                            f"x DC gain {abs(self.ctle.k):.3f}; tails and loads not counted)")
        log(f"# model: CTLE offset sigma {self.off_sigma_mv:.2f} mV at the ADC input from {self.off_src}")
        self.cin_ff = _need(results, "return_loss", "ctle_cin_ff")
        self.ktc_mv = _need(results, "th_bw", "th_ktc_mv")
        log(f"# model: CTLE input {self.cin_ff:.2f} fF a side (return_loss), kT/C "
            f"{self.ktc_mv:.3f} mV rms (th_bw, hold node {_figure(results, 'th_chold_ff')} fF)")
        self.term = channel.Termination.of(corner, self.cin_ff * 1e-15)
        self.imp = stat.Impairments(ctle_noise_mv=self.noise_mv, ktc_mv=self.ktc_mv,
                                    ctle_offset_3sigma_mv=3 * self.off_sigma_mv, case2=True)

    def channel(self, variant):
        """The channel with this run's terminations (built once a variant)."""
        cache = self.__dict__.setdefault("_channels", {})
        if variant not in cache:
            cache[variant] = channel.build(variant, self.term, link.grid()[0])
        return cache[variant]

    def pulses(self, variant="16db", held=True, fext_db=None):
        ch = self.channel(variant)
        if fext_db is not None:
            ch = ch.with_fext(fext_db)
        return link.pulses(ch, self.ctle, self.th if held else None), ch


def taus_around(pk, step_ui, lo_ui=-0.6, hi_ui=0.45):
    return pk + np.arange(lo_ui, hi_ui + 1e-9, step_ui) * T_S


def best_eye(pl, fe, phase, xtalk=True, k_enum=2, start=None, quick=True):
    """Taps by least squares at the pulse peak then the integer search; returns a Bathtub."""
    pk = pl.peak_s()
    e = stat.Eye(pl, fe.thr, fe.imp, phase, xtalk, k_enum)
    grid = taus_around(pk, 1 / 16)
    taps = start or e.start_taps(pk, grid)
    bt = e.search_taps(taps, grid, steps=(4, 2, 1) if start is None else (1,),
                       max_evals=16 if quick else 30)
    return bt


def best_height(eye, taps, tau):
    """Post-equaliser eye height at 1e-9 (no quantiser) at tau, with the best of the row's taps,
    the least squares on the samples and zero forcing (each eye with its own equaliser)."""
    cands = (taps, eye.ls_taps(tau, quantised=False), eye.zf_taps(tau))
    return max(budget.eye_height_1e9(eye, t, tau) for t in cands)


def final_eye(pl, fe, phase, taps, xtalk=True, quantiser=True):
    e = stat.Eye(pl, fe.thr, fe.imp, phase, xtalk, k_enum=3)
    bt = e.bathtub(taps, taus_around(pl.peak_s(), 1 / 40), quantiser)
    return e, bt


def blocks_figures(results, folder, corner):
    one_blas_thread()
    t0 = time.process_time()
    fe = FrontEnd(results, folder, corner)
    figs = {"model_noise_mv_rms": fe.noise_mv, "model_ktc_mv": fe.ktc_mv,
            "model_ctle_cin_ff": fe.cin_ff, "model_ctle_fit_err_pct": fe.ctle.err_max_pct,
            "model_ctle_peaking_db": fe.ctle.peaking_db(),
            "model_ctle_offset_3sigma_mv": fe.imp.ctle_offset_3sigma_mv,
            "model_thresholds_measured": 1.0 if fe.thr_src == "measured" else 0.0}
    pl, ch = fe.pulses("16db")
    figs["model_channel_loss_db"] = ch.loss_db
    figs["model_fext_db"] = float(ch.fext_db.max())
    # 1. the aggressors' phase over one UI: taps chosen at each phase, the worst phase kept
    sweep = []
    for ph in PHASES_UI:
        bt = best_eye(pl, fe, ph)
        sweep.append(bt)
        figs[f"model_eye_width_phase{int(round(ph * 8))}_ui"] = bt.width_ui
    iw = int(np.argmin([b.width_ui for b in sweep]))
    ph_w = float(PHASES_UI[iw])
    figs["model_worst_phase_ui"] = ph_w
    # 2. the row's eye at the worst phase, all crosstalk cursors that matter enumerated
    bt_q = best_eye(pl, fe, ph_w, start=sweep[iw].taps)
    taps = bt_q.taps
    eye_w, bt = final_eye(pl, fe, ph_w, taps)
    figs["eye_width_ui"] = bt.width_ui
    figs["model_best_instant_ps"] = bt.best_s * 1e12
    figs["model_phase_ps"] = fe.th.phase_ps(bt.best_s * 1e12)
    for k in ("cm1", "cp1", "h1"):
        figs[f"model_tap_{k}"] = getattr(taps, k)
    _, bt_lin = final_eye(pl, fe, ph_w, taps, quantiser=False)
    figs["eye_width_linear_ui"] = bt_lin.width_ui          # R6: the same eye without the quantiser
    # 3. crosstalk off: the eye and the height it loses
    bt_n = best_eye(pl, fe, 0.0, xtalk=False)
    eye_n, bt_n = final_eye(pl, fe, 0.0, bt_n.taps, xtalk=False)
    figs["eye_width_noxtalk_ui"] = bt_n.width_ui
    h_on = best_height(eye_w, taps, bt.best_s)
    h_off = best_height(eye_n, bt_n.taps, bt_n.best_s)
    figs["model_eye_height_1e9_mv"] = h_on
    figs["model_eye_height_1e9_noxtalk_mv"] = h_off
    figs["xtalk_eye_loss_pct"] = 100 * (1 - h_on / h_off) if h_off > 0 else 100.0
    # 4. cursors and the vertical budget
    p = pl.cursors(pl.v, [bt.best_s], [-1, 0, 1])[0]
    figs["model_h_m1_mv"], figs["model_h0_mv"], figs["model_h1_mv"] = p[0], p[1], p[2]
    lines, btaps = budget.best_budget(eye_n, taps, bt.best_s, eye_w)
    for k, v in lines.items():
        figs[f"budget_{k}_mv"] = v
    for k in ("cm1", "cp1", "h1"):
        figs[f"budget_tap_{k}"] = getattr(btaps, k)
    # 5. FEXT sweep and the 20 dB channel, at the worst phase
    for lv in FEXT_SWEEP_DB:
        plf, _ = fe.pulses("16db", fext_db=lv)
        figs[f"eye_width_fext{-lv}_ui"] = best_eye(plf, fe, ph_w).width_ui
    pl20, ch20 = fe.pulses("20db")
    figs["model_channel_20db_loss_db"] = ch20.loss_db
    figs["eye_width_20db_ui"] = min(best_eye(pl20, fe, ph).width_ui for ph in sorted({0.0, ph_w}))
    # 6. bit by bit, noise off: the model's taps on other victim patterns (aggressors on)
    pa, _ = fe.pulses("16db", held=True)
    for name in ("prbs7", "prbs31", "nyquist", "64x64"):
        figs[f"model_errors_{name}"], figs[f"model_levels_{name}_mv"] = pattern_check(
            pa, fe, name, bt.best_s, ph_w, taps)
    # 7. plots
    plot_bathtub(os.path.join(folder, "bathtub.png"), bt, bt_lin, bt_n, corner)
    plot_eye(os.path.join(folder, "eye.png"), fe, ph_w, bt.best_s, corner)
    figs["model_cpu_s"] = time.process_time() - t0
    return figs


def pattern_check(pl, fe, name, tau, phase, taps, n=4096, skip=256):
    """Decision errors of rx_core's data path (dsp.chain, bit-exact) on a victim pattern, noise
    off, thresholds as measured (no stated offsets), aggressors PRBS11 and PRBS15 at phase; and
    the largest held level |v| (mV) of the pattern at the ADC input (clipping above V_7 + 15)."""
    vic, a1, a2 = link.lane_streams(n + skip)
    vic = link.pattern(name, n + skip)
    k = np.arange(skip, n + skip)
    v = link.samples(pl, (vic, a1, a2), [tau], phase, True, k)[0]
    d, _ = dsp.chain(adc.counts(v, fe.thr), taps.cm1, taps.cp1, taps.h1, 0)
    sent = vic[k][:len(d)]
    return int((d[16:] != sent[16:]).sum()), float(np.abs(v).max())


# ---- the lane's view ---------------------------------------------------------------------------
class LaneModel:
    """The link model of one lane run, built from that run's block figures (results: {deck:
    figures}, folder/ctle_ac/ctle_ac.txt).  The lane's own comparators stand in for the
    stated offsets (case 2 off) and its die's CTLE offset for the 3-sigma one."""

    def __init__(self, results, folder, corner, log=_log):
        one_blas_thread(log)
        fe = FrontEnd(results, folder, corner, log)
        fe.imp = stat.Impairments(ctle_noise_mv=fe.noise_mv, ktc_mv=fe.ktc_mv, case2=False)
        self.fe = fe
        self.pl_held, _ = fe.pulses("16db", held=True)
        self.pl_input, _ = fe.pulses("16db", held=False)
        bt = best_eye(self.pl_held, fe, 0.0)
        _, bt = final_eye(self.pl_held, fe, 0.0, bt.taps)
        self.best_s, self.eye_width_ui, self.taps = bt.best_s, bt.width_ui, bt.taps.key()

    def figures(self):
        imp = self.fe.imp
        return {"model_best_instant_ps": self.best_s * 1e12,
                "model_ctle_noise_mv": imp.ctle_noise_mv, "model_ktc_mv": imp.ktc_mv,
                "model_cmp_noise_mv": imp.cmp_noise_mv, "model_ctle_cin_ff": self.fe.cin_ff,
                "model_jitter_ps": imp.sigma_j_s * 1e12,
                "model_thresholds_measured": 1.0 if self.fe.thr_src == "measured" else 0.0}

    def eye(self, bits, lead, symbols):
        """The ADC-input eye as the lane measures it (R12): noise off, split by the previous
        sent bit, at the best of 63 instants 1 ps apart; symbols (first, end)."""
        k = np.arange(*symbols)
        taus = self.best_s + np.arange(-31, 32, 1.0) * 1e-12
        v = link.samples(self.pl_input, bits, taus, 0.0, True, lead + k)
        vic = np.asarray(bits[0], dtype=int)
        cur, prev = vic[lead + k], vic[lead + k - 1]
        best = None
        for i in range(len(taus)):
            eyes = []
            for pv in (0, 1):
                m = prev == pv
                v1, v0 = v[i][m & (cur == 1)], v[i][m & (cur == 0)]
                eyes.append((v1.mean() - 3 * v1.std()) - (v0.mean() + 3 * v0.std()))
            if best is None or min(eyes) > best[0]:
                best = (min(eyes), i)
        e, i = best
        sym = 2.0 * vic - 1
        A = np.stack([sym[lead + k + 1], sym[lead + k], sym[lead + k - 1], np.ones(len(k))],
                     axis=1)
        h = np.linalg.lstsq(A, v[i], rcond=None)[0]
        return {"eye_height_mv": float(e), "eye_best_instant_ps": float(taus[i] * 1e12),
                "mean_spread_mv": float(v[i][cur == 1].mean() - v[i][cur == 0].mean()),
                "h_m1_mv": float(h[0]), "h0_mv": float(h[1]), "h1_mv": float(h[2])}

    def codes(self, bits, lead, n, trips_mv, offset_mv, seed):
        """Comparator outputs (n, 7), comparator 1 first, of symbols 0..n-1 (bits[.][lead] is
        symbol 0) held at the best instant, symbol s on slice s mod 4:

            c_sj = [v_s(tau + j_s) + n_s + o + e_sj > V_{s mod 4, j}],

        j_s the transmitter and clock jitter (through the slope), n_s the CTLE noise and kT/C,
        o the die's CTLE offset, e_sj each comparator's own noise, V (4, 7) the trip points
        in mV.  Seeds: seed (n_s), seed + 1 (j_s), seed + 2 (e_sj)."""
        imp = self.fe.imp
        trips = np.asarray(trips_mv, dtype=float)
        if trips.shape != (4, 7) or not np.isfinite(trips).all():
            raise ValueError("trip points: 4 slices x 7 comparators, every one measured")
        k = lead + np.arange(n)
        dt = 1e-12
        v0, vm, vp = link.samples(self.pl_held, bits, [self.best_s, self.best_s - dt,
                                                       self.best_s + dt], 0.0, True, k)
        slope = (vp - vm) / (2 * dt)
        sigma = float(np.hypot(imp.ctle_noise_mv, imp.ktc_mv))
        v = (v0 + slope * imp.sigma_j_s * np.random.default_rng(seed + 1).standard_normal(n)
             + sigma * np.random.default_rng(seed).standard_normal(n) + offset_mv)
        e = imp.cmp_noise_mv * np.random.default_rng(seed + 2).standard_normal((n, 7))
        return (v[:, None] + e > trips[np.arange(n) % 4]).astype(int)


# ---- stated cases: held samples for the logic bench ------------------------------------------------
# The front end at tt as its decks measured it at commit cc5b887 (`benches/spice.py
# benches/decks/DECK.sp --corner tt` for ctle_ac, th_ts, th_bw, ctle_noise and return_loss): the
# CTLE's pole-zero fit (ctle.fit_rational of that run's ctle_ac.txt: error max 0.020 %, rms 0.003 %
# over 1 MHz..32 GHz), t_s_ps, th_bw_ghz, ctle_noise_hand_mv_rms (the larger of the two noise
# figures, 0.839 against 0.773), ctle_offset_sigma_mv and ctle_cin_ff.  Stated, so that the logic
# bench runs no SPICE; a change of the front end restates them from a new run.
STATED_CTLE = ctle.Ctle(k=0.6851, fz_ghz=np.array([1.397]), fp_ghz=np.array([8.953, 23.86, 62.77]),
                        td_ps=0.213, err_max_pct=0.020, err_rms_pct=0.003,
                        source="ctle_ac at tt, commit cc5b887 (stated)")
STATED_T_S_PS = 22.42
STATED_TH_BW_GHZ = 48.93
STATED_CTLE_NOISE_MV = 0.839
STATED_CTLE_OFFSET_SIGMA_MV = 1.802
STATED_CTLE_CIN_FF = 9.66
CASE_LEAD = 600                     # bits sent before symbol 0 (> M_PRE + L_CUR: a full history)


def stated_front_end(gain=1.0, corner=None):
    """The stated front end (above) with a flat gain after the CTLE (gain.py's H_G = G H: the
    cursor, ISI, crosstalk and the CTLE's noise and offset scale; thresholds, kT/C and the
    comparators' noise stay), nominal thresholds, no stated offsets (case2 off: the comparators'
    own offsets belong to the caller's comparator model)."""
    fe = FrontEnd.__new__(FrontEnd)
    fe.ctle = ctle.Ctle(STATED_CTLE.k * gain, STATED_CTLE.fz_ghz, STATED_CTLE.fp_ghz,
                        STATED_CTLE.td_ps, STATED_CTLE.err_max_pct, STATED_CTLE.err_rms_pct,
                        f"{STATED_CTLE.source} x gain {gain:g}")
    fe.th = th.TrackHold(STATED_T_S_PS, STATED_TH_BW_GHZ)
    fe.thr, fe.thr_src = adc.nominal_mv(), "nominal"
    fe.noise_mv, fe.off_sigma_mv = STATED_CTLE_NOISE_MV * gain, STATED_CTLE_OFFSET_SIGMA_MV * gain
    fe.term = channel.Termination.of(corner or {}, STATED_CTLE_CIN_FF * 1e-15)
    fe.imp = stat.Impairments(ctle_noise_mv=fe.noise_mv, case2=False)
    return fe


def case_samples(variant="16db", gain=1.0, n=4096, seed=1):
    """Held samples of a stated case, bit by bit: what the 28 comparators of the four slices see.

    PRBS7 victim (all-ones seed), PRBS11 and PRBS15 aggressors (link.lane_streams, synchronous:
    the model's default phase 0) through the `variant` channel ("16db" or "20db") and the stated
    front end at `gain`; each symbol k = 0..n-1 is held at the model's best post-equaliser instant
    tau (lane_model's: taps searched on the statistical eye, DFE and crosstalk included), after
    CASE_LEAD bits of history:

        v_k = v_k(tau + j_k) + n_k + o,    j_k ~ N(0, sigma_j),  n_k ~ N(0, sigma),

    sigma^2 = sigma_ctle^2 + sigma_kTC^2 (the comparators' own noise is the caller's), sigma_j the
    stated transmitter and clock jitter (through the slope, as stat.py), o = +3 sigma of the
    CTLE's offset at this gain (second review, case 1, as a fixed DC shift).  The seeds are
    seed (noise) and seed + 1 (jitter).

    Returns a dict: bits (n,) uint8 victim bits, v_mv (n,), codes (n,) the counts of v_mv on
    the nominal thresholds (no offsets), best_instant_ps, cursors_mv (h-1, h0, h1, h2 at tau),
    taps (the model's c-1, c+1, h1), eye_width_ui (statistical, 1e-9), sigma_mv, sigma_j_ps,
    offset_mv, loss_db (the channel's SDD21 at 8 GHz).
    """
    one_blas_thread(log=lambda m: None)
    fe = stated_front_end(gain)
    pl, ch = fe.pulses(variant, held=True)
    bt = best_eye(pl, fe, 0.0)
    _, bt = final_eye(pl, fe, 0.0, bt.taps)
    tau = bt.best_s
    bits = link.lane_streams(n + CASE_LEAD)
    k = CASE_LEAD + np.arange(n)
    dt = 1e-12
    v0, vm, vp = link.samples(pl, bits, [tau, tau - dt, tau + dt], 0.0, True, k)
    slope = (vp - vm) / (2 * dt)                                  # mV/s
    sigma = float(np.hypot(fe.imp.ctle_noise_mv, fe.imp.ktc_mv))
    sigma_j = fe.imp.sigma_j_s
    offset = 3 * fe.off_sigma_mv
    v = (v0 + slope * sigma_j * np.random.default_rng(seed + 1).standard_normal(n)
         + sigma * np.random.default_rng(seed).standard_normal(n) + offset)
    cur = pl.cursors(pl.v, [tau], [-1, 0, 1, 2])[0]
    return {"bits": np.asarray(bits[0][k], dtype=np.uint8), "v_mv": v,
            "codes": adc.counts(v, fe.thr), "best_instant_ps": tau * 1e12,
            "cursors_mv": tuple(float(c) for c in cur), "taps": bt.taps.key(),
            "eye_width_ui": float(bt.width_ui), "sigma_mv": sigma, "sigma_j_ps": sigma_j * 1e12,
            "offset_mv": offset, "loss_db": float(ch.loss_db)}


# ---- plots --------------------------------------------------------------------------------------
def plot_bathtub(path, bt, bt_lin, bt_n, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for b, lab, st in ((bt, "aggressors on, 3-bit ADC", "-"), (bt_lin, "aggressors on, no quantiser", "--"),
                       (bt_n, "aggressors off, 3-bit ADC", ":")):
        ax.plot((b.tau_s - bt.best_s) / T_S, b.log10_ber, st, label=f"{lab}: {b.width_ui:.3f} UI")
    ax.axhline(np.log10(stat.BER_TARGET), color="k", lw=0.5)
    ax.set_ylim(-16, 0)
    ax.set_xlabel("sampling instant from the best (UI)")
    ax.set_ylabel("log10 BER")
    ax.set_title(f"Bathtub at the worst aggressor phase, corner {corner.get('name', '')}", fontsize=8)
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_eye(path, fe, phase, best_s, corner, n=400):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pa, _ = fe.pulses("16db", held=False)
    bits = link.lane_streams(n + 600)
    tl = np.linspace(-1, 1, 65) * T_S
    k = np.arange(600, 600 + n)
    v = link.samples(pa, bits, best_s + tl, phase, True, k)     # (len(tl), n)
    prev = bits[0][k - 1]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    for j in range(0, n, 2):
        ax.plot(tl * 1e12, v[:, j], color="C0" if prev[j] else "C1", lw=0.3, alpha=0.3)
    for t in fe.thr:
        ax.axhline(t, color="k", lw=0.3, ls=":")
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the best instant (ps)")
    ax.set_ylabel("ADC input (mV, differential)")
    ax.set_title(f"Model eye at the ADC input, aggressors at {phase:.3g} UI, corner "
                 f"{corner.get('name', '')} (blue: previous bit 1)", fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- standalone: the model on block figures already run ------------------------------------------
def main(folders):
    """python3 model/topvane/bench.py RUN_FOLDER ...: blocks_figures on each folder, whose last
    name part is the corner (e.g. build/blk_tt) and which holds ctle_ac/ctle_ac.txt and one
    DECK.figs a deck (benches/spice.py's `name = number` output)."""
    from topvane import gain
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import spice
    for folder in folders:
        folder = os.path.abspath(folder)
        name = os.path.basename(folder).split("_")[-1]
        process, vdd, temp, params = spice.corner_params(name)
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp, **params}
        for k, v in blocks_figures(gain.read_run(folder), folder, corner).items():
            print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
