"""The link bit by bit: pulse responses at the ADC input and the samples of any bit streams.

Time: tau is measured from a transmitter bit's start (the 50 % crossing of its EMF edge,
benches/stimulus.py) to an instant at the ADC input.  One bit's response there is

    p(tau) = F^-1[ P_tx(f) H_src(f) H_ctle(f) H_rx(f) ](tau),

P_tx the bit's EMF spectrum (tx.py), H_src the channel from the victim or an aggressor to the
victim's pads (channel.py), H_ctle the fitted front end (ctle.py), H_rx = 1 at the ADC input or
H_th for the value the T&H holds (th.py).  The inverse FFT runs over a period W = N_W x 127 T on a
grid of T / 128, so p is the W-periodic sum of the response (the victim's folds exactly onto a
repeating PRBS7; stat.py), W long enough (31.75 ns) for the skin-effect tail.

Streams: victim a_j = 2 b_j - 1 (bit j starting at j T), aggressors b'_j starting at (j + phi) T;
the sample of symbol k at instant tau is

    v_k(tau) = sum_j a_j p_v(tau + (k - j) T) + sum_i sum_j b'_i,j p_ai(tau - phi T + (k - j) T),

a convolution of each stream with its cursors p(tau + m T), m = -M_PRE .. L - 1.  Before the
first element of a stream its EMF sits at 0 V, the mean of a balanced pattern.

Patterns (benches/stimulus.py's sequences and seeds): PRBS7 victim, PRBS11 and PRBS15 aggressors,
PRBS31, the Nyquist clock, 64 ones + 64 zeros.
"""
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import tx

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimulus  # noqa: E402

T_S = tx.UI_S
N_W = 4                      # FFT period in PRBS7 periods
P7 = 127
OS = 128                     # grid points a UI
M_PRE = 8                    # pre-cursors carried in a bit-by-bit convolution
L_CUR = 480                  # post-cursors carried (the rest of the 508 UI period is tail)
SEEDS = {"victim": 0x7F, "agg1": 0x7FF, "agg2": 0x7FFF}   # all ones, as the lane


def grid():
    """(f, dt, n): the FFT's frequencies, time step and length."""
    n = N_W * P7 * OS
    dt = T_S / OS
    return np.fft.rfftfreq(n, dt), dt, n


@dataclass
class Pulses:
    """One bit's response (mV) of the victim and of each aggressor, W-periodic on the grid."""
    dt: float
    v: np.ndarray
    a1: np.ndarray
    a2: np.ndarray

    @property
    def n(self):
        return len(self.v)

    def at(self, p, tau_s):
        """p(tau) for an array of instants (s), circular, linear interpolation on the grid."""
        x = np.asarray(tau_s) / self.dt
        i = np.floor(x).astype(int)
        w = x - i
        return (1 - w) * p[i % self.n] + w * p[(i + 1) % self.n]

    def cursors(self, p, tau_s, m):
        """p(tau + m T) (len(tau), len(m))."""
        return self.at(p, np.asarray(tau_s)[:, None] + np.asarray(m)[None, :] * T_S)

    def peak_s(self):
        """The instant of the victim's pulse peak (s)."""
        return float(np.argmax(self.v) * self.dt)


def pulses(ch, ctle, rx=None):
    """Pulses at the ADC input (rx None) or of the held value (rx a th.TrackHold)."""
    f, dt, n = grid()
    h = ctle.h(f) * (rx.h(f) if rx is not None else 1.0) * tx.bit_spectrum(f) / dt
    out = [np.fft.irfft(hs * h, n) * 1e3 for hs in (ch.h_v, ch.h_a1, ch.h_a2)]
    return Pulses(dt, *out)


# ---- streams ------------------------------------------------------------------------------------
def pattern(name, n, seed=None):
    """n bits of a named pattern: prbs7/11/15/31 (all-ones seed unless given), nyquist, 64x64."""
    name = name.lower()
    if name.startswith("prbs"):
        return stimulus.prbs(int(name[4:]), n, seed)
    return stimulus.pattern(name, n)


def lane_streams(n):
    """The lane's three streams: PRBS7 victim, PRBS11 and PRBS15 aggressors."""
    return (stimulus.prbs(7, n, SEEDS["victim"]), stimulus.prbs(11, n, SEEDS["agg1"]),
            stimulus.prbs(15, n, SEEDS["agg2"]))


def samples(pl, bits, tau_s, phase_ui=0.0, aggressors=True, symbols=None):
    """v_k(tau) (mV) for the symbols k (default all), at each instant tau: (len(tau), len(k)).

    bits: (victim, aggressor 1, aggressor 2) uint8 arrays, element 0 the first bit sent.
    """
    tau_s = np.atleast_1d(np.asarray(tau_s, dtype=float))
    n = len(bits[0])
    k = np.arange(n) if symbols is None else np.asarray(symbols)
    m = np.arange(-M_PRE, L_CUR)
    out = np.zeros((len(tau_s), len(k)))
    srcs = [(pl.v, bits[0], 0.0)]
    if aggressors:
        srcs += [(pl.a1, bits[1], phase_ui), (pl.a2, bits[2], phase_ui)]
    for p, b, ph in srcs:
        a = 2.0 * np.asarray(b[:n], dtype=float) - 1.0
        cur = pl.cursors(p, tau_s - ph * T_S, m)            # (nt, len(m))
        for i in range(len(tau_s)):
            full = np.convolve(a, cur[i])                   # index j + (m + M_PRE)
            out[i] += full[k + M_PRE]
    return out
