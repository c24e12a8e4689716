"""Statistical eye through the quantiser: ISI, crosstalk, Gaussian noise and jitter; bathtub; width.

For a sampling instant tau and each symbol k of one PRBS7 period (the victim's ISI exact: its pulse
folded onto 127 UI, link.py), the three samples s = -1, 0, +1 that the FFE reads have means

    mu_s = sum_m a_{k+s-m} P_127(tau + m T)  +  X_s  -  a_k o_ctle,

X_s the crosstalk: the K largest cursors of each aggressor enumerated (2^2K equally likely sign
patterns, their effect on all three samples exact), the rest a Gaussian of variance
sum g_a(tau - phi T + (m + s) T)^2 (the aggressors' bits independent, phase phi); o_ctle the
CTLE's 3-sigma offset (case 1) against the sent symbol.  Each sample's noise is Gaussian,

    sigma_s^2 = sigma_n^2 + sigma_rest,s^2 + (mu_s' sigma_j)^2,
    sigma_n^2 = sigma_ctle^2 + sigma_kTC^2 + sigma_cmp^2,   sigma_j^2 = sigma_RJ,tx^2 + sigma_RJ,ck^2,

(jitter through the slope mu_s' of the victim's waveform), independent from sample to sample.
The ADC turns each sample into code probabilities (adc.py),

    F_s(n) = Phi((V_n + a_k d_s - mu_s) / sigma_s),   n = 1..7,  F(0) = 0, F(8) = 1,
    P_s(c) = F_s(c + 1) - F_s(c),

d_s the case-2 threshold shift in the direction that closes the eye (the main sample's thresholds
towards the sent symbol, a neighbour's by the sign of its tap).  The DFE (previous decision
correct) decides d_k = (16 x_0 + c_m1 x_+1 + c_p1 x_-1 - h1 a_{k-1} >= 0), so with
R = h1 a_{k-1} - c_m1 x_+1 - c_p1 x_-1 and n(R) = #{c : 16 (2 c - 7) < R}

    P(error | a_k = +1) = sum_{c+, c-} P_+1(c+) P_-1(c-) F_0(n(R)),
    P(error | a_k = -1) = 1 - (the same sum),

averaged over the symbols and the crosstalk patterns: BER(tau).  Without the quantiser (R6) the
decision is linear, z = mu_0 + (c_m1 mu_+1 + c_p1 mu_-1) / 16 - h1 (15/16 mV) a_{k-1},
BER = mean Phi(-a_k z / sigma_z).  The eye width is the span of tau with BER <= 1e-9 (Q = 6.0)
around the best instant (the middle of that span), log10 BER interpolated linearly in tau.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.special import ndtr

from . import adc, dsp, link

T_S = link.T_S
BER_TARGET = 1e-9
Q_TARGET = 6.0


@dataclass
class Impairments:
    """Stated noise, jitter and offsets (architecture, "Stated noise, jitter and mismatch")."""
    ctle_noise_mv: float = 0.0        # CTLE noise at the ADC input (rms)
    ktc_mv: float = 0.81              # kT/C, differential (rms)
    cmp_noise_mv: float = 1.5         # comparator noise (rms)
    rj_tx_ps: float = 0.3
    rj_ck_ps: float = 0.5
    ctle_offset_3sigma_mv: float = 0.0   # case 1
    case2: bool = True                # thresholds moved by the offset row and the ladder tolerance

    @property
    def sigma_n_mv(self):
        return float(np.sqrt(self.ctle_noise_mv ** 2 + self.ktc_mv ** 2 + self.cmp_noise_mv ** 2))

    @property
    def sigma_j_s(self):
        return float(np.hypot(self.rj_tx_ps, self.rj_ck_ps)) * 1e-12


@dataclass
class Taps:
    cm1: int
    cp1: int
    h1: int
    level: int = 0

    def key(self):
        return (self.cm1, self.cp1, self.h1)


@dataclass
class Bathtub:
    tau_s: np.ndarray
    log10_ber: np.ndarray
    width_ui: float
    best_s: float
    taps: Taps
    extra: dict = field(default_factory=dict)


def victim_bits():
    return link.pattern("prbs7", link.P7, link.SEEDS["victim"])


class Eye:
    """The statistical eye of one front end, channel and aggressor phase."""

    def __init__(self, pl, thr_mv, imp, phase_ui=0.0, xtalk=True, k_enum=3):
        self.pl, self.thr, self.imp = pl, np.asarray(thr_mv, float), imp
        self.phase, self.xtalk, self.k_enum = phase_ui, xtalk, k_enum
        b = victim_bits()
        self.a = 2.0 * b - 1.0                                        # one PRBS7 period
        idx = (np.arange(link.P7)[:, None] - np.arange(link.P7)[None, :]) % link.P7
        self.circ = self.a[idx]                                       # circ[k, m] = a_{k-m}
        self._ctx = {}
        self._codes = {}

    # ---- means ----------------------------------------------------------------------------------
    def victim_means(self, tau_s):
        """mu_k(tau) (len(tau), 127): the victim's own samples over one PRBS7 period."""
        m = np.arange(link.P7)[None, :] + link.P7 * np.arange(link.N_W)[:, None]   # (N_W, 127)
        fold = sum(self.pl.cursors(self.pl.v, tau_s, m[i]) for i in range(link.N_W))
        return fold @ self.circ.T

    def xtalk_cursors(self, tau_s, shift):
        """Aggressor cursors g(tau - phi T + (m + shift) T), m = -M_PRE..L-1, both aggressors."""
        m = np.arange(-link.M_PRE, link.L_CUR) + shift
        t = np.asarray(tau_s) - self.phase * T_S
        return [self.pl.cursors(p, t, m) for p in (self.pl.a1, self.pl.a2)]

    def contexts(self, tau):
        """Per symbol and crosstalk pattern at one instant: means (3, 127, C), sigmas (3, 127, C)
        and the patterns' weights (C,).  The enumerated cursors are each aggressor's K largest by
        |g_0| + (|g_-1| + |g_+1|) / 4 (a side tap of about a quarter of c0); cached by instant."""
        key = round(float(tau) * 1e15)
        if key in self._ctx:
            return self._ctx[key]
        tau_a = np.array([tau])
        dt = 0.5e-12
        mu = np.stack([np.roll(self.victim_means(tau_a)[0], -s) for s in (-1, 0, 1)])     # (3, 127)
        slope = (self.victim_means(tau_a + dt)[0] - self.victim_means(tau_a - dt)[0]) / (2 * dt)
        slope = np.stack([np.roll(slope, -s) for s in (-1, 0, 1)])
        sig2 = self.imp.sigma_n_mv ** 2 + (slope * self.imp.sigma_j_s) ** 2             # (3, 127)
        if not self.xtalk:
            out = mu[:, :, None], np.sqrt(sig2)[:, :, None], np.ones(1)
            self._ctx[key] = out
            return out
        g = [np.stack([c[0] for c in self.xtalk_cursors(tau_a, s)]) for s in (-1, 0, 1)]
        g = np.stack(g)                                                 # (3 samples, 2 aggr, M)
        score = np.einsum("s,sam->am", np.array([0.25, 1.0, 0.25]), np.abs(g))
        X = np.zeros((3, 1))
        rest2 = np.zeros(3)
        signs = 1 - 2 * ((np.arange(2 ** self.k_enum)[:, None] >> np.arange(self.k_enum)) & 1)
        for a in range(2):
            order = np.argsort(score[a])[::-1]
            top, rest = order[:self.k_enum], order[self.k_enum:]
            rest2 += (g[:, a, rest] ** 2).sum(axis=1)
            xa = g[:, a, top] @ signs.T                                  # (3, 2^K)
            X = (X[:, :, None] + xa[:, None, :]).reshape(3, -1)
        mu = mu[:, :, None] + X[:, None, :]
        sig = np.sqrt(sig2 + rest2[:, None])[:, :, None] * np.ones_like(mu)
        out = mu, sig, np.full(X.shape[1], 1.0 / X.shape[1])
        self._ctx[key] = out
        return out

    # ---- error probability ---------------------------------------------------------------------
    def ber_at(self, tau, taps, quantiser=True):
        return float(self.ber_many([tau], taps, quantiser)[0])

    def ber_many(self, taus, taps, quantiser=True):
        """BER at each instant of taus (the module's sums, all instants at once)."""
        ctx = [self.contexts(t) for t in taus]
        mu = np.stack([c[0] for c in ctx])                               # (T, 3, 127, C)
        sig = np.stack([c[1] for c in ctx])
        wgt = ctx[0][2]
        a = self.a[:, None]                                              # a_k
        aprev = np.roll(self.a, 1)[:, None]                              # a_{k-1}
        mu = mu - a[None, None] * self.imp.ctle_offset_3sigma_mv
        if not quantiser:
            z = mu[:, 1] + (taps.cm1 * mu[:, 2] + taps.cp1 * mu[:, 0]) / 16 - taps.h1 * dsp.Y_UNIT_MV * aprev
            sz = np.sqrt(sig[:, 1] ** 2 + (taps.cm1 / 16 * sig[:, 2]) ** 2 + (taps.cp1 / 16 * sig[:, 0]) ** 2)
            return (ndtr(-a * z / sz) * wgt).sum(axis=-1).mean(axis=-1)
        dirs = (np.sign(taps.cp1), 1.0, np.sign(taps.cm1))              # s = -1, 0, +1
        key = (tuple(np.round(np.asarray(taus) * 1e15).astype(int)), dirs)
        codes = self._codes.get(key)
        if codes is None:
            codes = self.code_probabilities(mu, sig, dirs)
            if mu.size * 64 < 4e6:                  # kept for the next taps if small (search grid)
                self._codes[key] = codes
        F0, pp = codes
        x = 2 * np.arange(8) - 7
        lv = 16 * x
        err = np.zeros(mu[:, 0].shape)                                   # (T, 127, C)
        for ap in (-1, 1):
            R = taps.h1 * ap - taps.cm1 * x[:, None] - taps.cp1 * x[None, :]   # [c+, c-]
            n = (lv[None, None, :] < R[:, :, None]).sum(axis=2)                 # (8, 8)
            onehot = (n.reshape(64, 1) == np.arange(9)[None, :]).astype(float)  # (64, 9)
            sel = aprev[:, 0] == ap
            wn = (pp[ap] @ onehot).reshape(F0[ap].shape)                 # P(n(R) = n)
            s_ = (wn * F0[ap]).sum(axis=3)
            err[:, sel] = np.where(a[sel] > 0, s_, 1 - s_)
        return (err * wgt).sum(axis=-1).mean(axis=-1)

    def code_probabilities(self, mu, sig, dirs):
        """F_0 and the neighbours' joint code probabilities P_+1(c+) P_-1(c-), split by a_{k-1}:
        ({a_{k-1}: F_0 (T, n, C, 9)}, {a_{k-1}: P P (T n C, 64)}); dirs: the case-2 directions."""
        a = self.a[:, None]
        aprev = np.roll(self.a, 1)
        d = adc.case2_shift_mv() if self.imp.case2 else np.zeros(7)
        F = []
        for s in range(3):
            thr = self.thr[None, None, :] + (a * dirs[s])[:, :, None] * d[None, None, :]   # (127, 1, 7)
            f = ndtr((thr[None] - mu[:, s][..., None]) / sig[:, s][..., None])             # (T, 127, C, 7)
            F.append(np.concatenate([np.zeros(f.shape[:3] + (1,)), f, np.ones(f.shape[:3] + (1,))],
                                    axis=3))                                           # (T, 127, C, 9)
        P = [np.diff(F[s], axis=3) for s in (0, 2)]                      # P_-1, P_+1 (T, 127, C, 8)
        F0, pp = {}, {}
        for ap in (-1, 1):
            sel = aprev == ap
            F0[ap] = F[1][:, sel]
            pp[ap] = (P[1][:, sel][..., :, None] * P[0][:, sel][..., None, :]).reshape(-1, 64)
        return F0, pp

    def bathtub(self, taps, taus, quantiser=True, chunk=8):
        taus = np.asarray(taus)
        ber = np.concatenate([self.ber_many(taus[i:i + chunk], taps, quantiser)
                              for i in range(0, len(taus), chunk)])
        lb = np.log10(np.maximum(ber, 1e-30))
        w, best = width(taus, lb)
        return Bathtub(taus, lb, w, best, taps)

    # ---- taps ------------------------------------------------------------------------------------
    def ls_taps(self, tau, n=2048, quantised=True):
        """The lane's least-squares taps at instant tau (noise off, the lane's streams), on the
        codes' levels x (quantised) or on the samples themselves in the same units, v / 15 mV."""
        bits = link.lane_streams(n + 64)
        v = link.samples(self.pl, bits, [tau], self.phase, self.xtalk, np.arange(64, n + 64))[0]
        x = adc.levels(v, self.thr) if quantised else v / (adc.LSB_MV / 2)
        b = 2.0 * bits[0][64:n + 64] - 1
        return Taps(*dsp.choose_taps(x, b))

    def zf_taps(self, tau):
        """Zero-forcing taps from the victim's cursors p_-1, p_0, p_1 at tau: c_m1 = -16 p_-1 / p_0,
        c_p1 = 0, h1 = p_1 / (15/16 mV)."""
        pm, p0, pp = self.pl.cursors(self.pl.v, [tau], [-1, 0, 1])[0]
        return Taps(dsp.clamp(-16 * pm / p0, dsp.CM1_RANGE), 0,
                    dsp.clamp(pp / dsp.Y_UNIT_MV, dsp.H1_RANGE))

    def start_taps(self, tau, taus):
        """The best start by the eye it gives: least squares on the codes (as the lane) or on the
        samples, zero forcing, or no taps (c_p1 and h1 both cancel the first post-cursor, so the
        least squares can trade one for the other and land far from the widest eye)."""
        cands = {t.key(): t for t in (self.ls_taps(tau), self.ls_taps(tau, quantised=False),
                                      self.zf_taps(tau), Taps(0, 0, 0))}
        return max(cands.values(), key=lambda t: score_of(self.bathtub(t, taus)))

    def search_taps(self, taps, taus, steps=(8, 4, 2, 1), max_evals=40):
        """Integer pattern search around taps for the widest eye at 1e-9 (then the lowest least
        and mean log10 BER): moves of 8, 4, 2, then 1 on c_m1, c_p1 and h1 while one improves the eye."""
        seen = {}

        def score(t):
            if t.key() not in seen:
                bt = self.bathtub(t, taus)
                seen[t.key()] = score_of(bt) + (bt,)
            return seen[t.key()]

        lim = (dsp.CM1_RANGE, dsp.CP1_RANGE, dsp.H1_RANGE)
        cur = taps
        for step in steps:
            improved = True
            while improved and len(seen) < max_evals:
                improved = False
                for dim in range(3):
                    for sgn in (1, -1):
                        k = list(cur.key())
                        k[dim] = int(np.clip(k[dim] + sgn * step, *lim[dim]))
                        cand = Taps(*k, cur.level)
                        if score(cand)[:3] > score(cur)[:3]:
                            cur, improved = cand, True
        return score(cur)[3]


def score_of(bt):
    """How good an eye is: its width at 1e-9, then its lowest and its mean log10 BER."""
    return (bt.width_ui, -float(np.min(bt.log10_ber)), -float(np.mean(bt.log10_ber)))


def width(taus, log10_ber, target=np.log10(BER_TARGET)):
    """(width in UI, best instant): the widest span with log10 BER <= target, interpolated."""
    taus, lb = np.asarray(taus), np.asarray(log10_ber)
    ok = lb <= target
    if not ok.any():
        return 0.0, float(taus[np.argmin(lb)])
    best = (0.0, float(taus[np.argmin(lb)]))
    i = 0
    while i < len(ok):
        if not ok[i]:
            i += 1
            continue
        j = i
        while j + 1 < len(ok) and ok[j + 1]:
            j += 1
        lo = taus[i] if i == 0 else np.interp(target, [lb[i], lb[i - 1]], [taus[i], taus[i - 1]])
        hi = taus[j] if j == len(ok) - 1 else np.interp(target, [lb[j], lb[j + 1]], [taus[j], taus[j + 1]])
        if (hi - lo) / T_S > best[0]:
            best = ((hi - lo) / T_S, float((lo + hi) / 2))
        i = j + 1
    return best
