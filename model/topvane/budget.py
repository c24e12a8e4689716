"""The vertical budget at the ADC input (architecture, "Budgets"; design review R6, G4).

At the instants tau_b = best +- 0.15 UI (the worse of the two is reported), with the model's taps,
the post-equaliser sample referred to the ADC input is

    u_k = v_k + (c_m1 v_{k+1} + c_p1 v_{k-1}) / 16 - h1 (15/16 mV) a_{k-1},

and its half opening is spent on (all in mV at the ADC input):

    h0          the equalised cursor p_0 + (c_m1 p_+1 + c_p1 p_-1) / 16 of the victim's pulse
    isi         residual ISI after FFE and DFE: h0 - min_k a_k u_k over a PRBS7 period (linear)
    clipping    what the end codes take: the same minimum with v clipped to [V_1 - 15, V_7 + 15] mV
    quantisation  what the 3-bit levels take beyond that: u_k from the levels 15 x_k mV
    crosstalk   the 1e-9 quantile of the equalised crosstalk sum_m b_m e_m at the worst phase,
                e_m = g(m) + (c_m1 g(m+1) + c_p1 g(m-1)) / 16 (both aggressors, bits independent)
    offset      the offset row's 12 mV plus the ladder's |j - 4| 1.5 mV at the threshold nearest
                the DFE's slicing level (case 2)
    ctle        the CTLE's 3-sigma offset through the FFE's DC gain (16 + c_m1 + c_p1) / 16 (case 1)
    noise       6 sigma_u, sigma_u^2 = sigma_0^2 + (c_m1 sigma_+1 / 16)^2 + (c_p1 sigma_-1 / 16)^2
                (stated noise and the jitter through the waveform's slope)

    margin = h0 - isi - clipping - quantisation - crosstalk - offset - ctle - noise   (>= 10 mV)
"""
import numpy as np
from scipy.special import ndtr

from . import adc, dsp, link, stat

T_S = link.T_S
OFF_UI = 0.15


def xtalk_quantile_mv(e_mv, p=stat.BER_TARGET, step=0.05, floor=0.005):
    """Quantile at p of the upper tail of sum_m b_m e_m, b = +-1 independent (by convolution)."""
    e = np.abs(np.asarray(e_mv).ravel())
    e = e[e > floor]              # cursors under 5 uV each: their rms sum is far under the step
    span = e.sum()
    n = int(np.ceil(2 * span / step)) + 3
    pdf = np.zeros(n)
    c = n // 2
    pdf[c] = 1.0
    for ei in e:
        s = int(round(ei / step))
        if s == 0:
            continue
        pdf = 0.5 * (np.roll(pdf, s) + np.roll(pdf, -s))
    tail = np.cumsum(pdf[::-1])[::-1]              # P(X >= x)
    x = (np.arange(n) - c) * step
    return float(x[np.argmax(tail <= p)]) if (tail <= p).any() else float(span)


def lines_at(eye, taps, tau, eye_x):
    """The budget lines (dict, mV) at one instant; eye_x is the Eye at the worst phase (crosstalk)."""
    pl, thr = eye.pl, eye.thr
    a = eye.a
    aprev = np.roll(a, 1)
    mu = eye.victim_means(np.array([tau]))[0]
    vp, v0, vm = np.roll(mu, -1), mu, np.roll(mu, 1)
    yu = dsp.Y_UNIT_MV

    def u(vm_, v0_, vp_):
        return v0_ + (taps.cm1 * vp_ + taps.cp1 * vm_) / 16 - taps.h1 * yu * aprev

    p = pl.cursors(pl.v, [tau], [-1, 0, 1])[0]
    h0 = p[1] + (taps.cm1 * p[2] + taps.cp1 * p[0]) / 16
    lin = (a * u(vm, v0, vp)).min()
    lo, hi = thr[0] - adc.LSB_MV / 2, thr[-1] + adc.LSB_MV / 2
    cl = (a * u(*(np.clip(x, lo, hi) for x in (vm, v0, vp)))).min()
    q = (a * u(*(15.0 * adc.levels(x, thr) for x in (vm, v0, vp)))).min()
    # crosstalk, equalised, at the worst phase
    g = [np.stack([c[0] for c in eye_x.xtalk_cursors(np.array([tau]), s)]) for s in (-1, 0, 1)]
    e = g[1] + (taps.cm1 * g[2] + taps.cp1 * g[0]) / 16
    xt = xtalk_quantile_mv(e)
    # offsets
    slice_mv = abs(taps.h1) * yu
    j = int(np.argmin(np.abs(adc.nominal_mv() - slice_mv))) + 1
    off = adc.OFFSET_ROW_MV + abs(j - 4) * adc.LSB_MV * adc.LADDER_TOL
    ctle = eye.imp.ctle_offset_3sigma_mv * abs(16 + taps.cm1 + taps.cp1) / 16
    # noise (stated noise + jitter through the slope), rms over the symbols
    _, sig, _ = eye.contexts(tau)
    s = sig[:, :, 0]
    su = np.sqrt(np.mean(s[1] ** 2 + (taps.cm1 * s[2] / 16) ** 2 + (taps.cp1 * s[0] / 16) ** 2))
    out = {"h0": h0, "isi": h0 - lin, "clipping": lin - cl, "quantisation": cl - q,
           "crosstalk": xt, "offset": off, "ctle_offset": ctle, "noise": stat.Q_TARGET * su}
    out["margin"] = h0 - sum(v for k, v in out.items() if k != "h0")
    return out


def budget(eye, taps, best_s, eye_x):
    """The budget at best +- 0.15 UI: the lines of the instant with the smaller margin."""
    cands = [lines_at(eye, taps, best_s + d * OFF_UI * T_S, eye_x) for d in (-1, 1)]
    return min(cands, key=lambda c: c["margin"])


def best_budget(eye, taps, best_s, eye_x):
    """The budget with the DSP's share chosen for it: of the eye-width taps, zero forcing and the
    samples' least squares at the best instant, and steps of 2 on h1 and c_p1 around each, the
    taps whose budget has the largest margin.  Returns (lines, taps)."""
    starts = {t.key(): t for t in (taps, eye.zf_taps(best_s), eye.ls_taps(best_s, quantised=False))}
    cands = dict(starts)
    for t in starts.values():
        for dh in (-4, -2, 2, 4):
            for dp in (-2, 0, 2):
                c = stat.Taps(t.cm1, t.cp1 + dp, t.h1 + dh)
                cands[c.key()] = c
    best = max(((budget(eye, t, best_s, eye_x), t) for t in cands.values()),
               key=lambda lt: lt[0]["margin"])
    return best


def eye_height_1e9(eye, taps, tau):
    """Post-equaliser vertical opening (mV at the ADC input) at 1e-9 without the quantiser:
    2 L with mean_k,c Phi((a_k u - L) / sigma_u) ... the level L below which a_k u_k falls
    with probability 1e-9 (crosstalk patterns, noise and jitter included)."""
    mu, sig, wgt = eye.contexts(tau)
    a = eye.a[:, None]
    aprev = np.roll(eye.a, 1)[:, None]
    mu = mu - a[None] * eye.imp.ctle_offset_3sigma_mv
    z = a * (mu[1] + (taps.cm1 * mu[2] + taps.cp1 * mu[0]) / 16 - taps.h1 * dsp.Y_UNIT_MV * aprev)
    sz = np.sqrt(sig[1] ** 2 + (taps.cm1 / 16 * sig[2]) ** 2 + (taps.cp1 / 16 * sig[0]) ** 2)

    def p_below(level):
        return float((ndtr((level - z) / sz) * wgt).sum(axis=1).mean())

    lo, hi = -200.0, 200.0
    for _ in range(60):
        mid = (lo + hi) / 2
        if p_below(mid) > stat.BER_TARGET:
            hi = mid
        else:
            lo = mid
    return 2 * lo
