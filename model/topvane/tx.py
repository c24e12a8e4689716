"""The bench transmitter (benches/stimulus.py's convention).

Each side's EMF swings +-V_pp,d / 2 about the common mode, so the differential EMF of bit k is

    E_k = a_k E,   a_k = 2 b_k - 1,   E = V_pp,d = 400 mV   (400 mVppd into a matched 100 ohm load),

held from k T to (k + 1) T, T = 62.5 ps, with linear edges of t_r / 0.8 (0-100 %), t_r = 15 ps
(10-90 %), centred on the bit boundaries (the 50 % crossings fall on k T).  The NRZ wave is then the
sum of one trapezoid a bit,

    E(t) = sum_k a_k E p_tx(t - k T),   p_tx = box(T) * box(t_r / 0.8) / (t_r / 0.8)  (50 % width T),

whose spectrum, for the bit starting at t = 0, is

    P_tx(f) = E T sinc(f T) sinc(f t_r / 0.8) exp(-j 2 pi f T / 2).

The source is 50 ohm with 150 fF x cscale a side; both sit in channel.py's terminations.
"""
import numpy as np

UI_S = 62.5e-12            # T: one unit interval at 16 GBd
VPPD_V = 0.4               # E: differential EMF of one bit (400 mVppd into 100 ohm)
TR_S = 15e-12              # t_r: 10-90 % edge


def bit_spectrum(f, vppd=VPPD_V, tr=TR_S, ui=UI_S):
    """P_tx(f): spectrum (V s) of one bit's differential EMF, the bit starting (50 %) at t = 0."""
    f = np.asarray(f, dtype=float)
    ramp = tr / 0.8
    return vppd * ui * np.sinc(f * ui) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * ui)


def emf(bits, t, vppd=VPPD_V, tr=TR_S, ui=UI_S):
    """E(t) (V, differential) of a bit stream, bit 0 starting at t = 0; before it, 0 V (the mean)."""
    a = 2.0 * np.asarray(bits, dtype=float) - 1.0
    ramp = tr / 0.8
    t = np.asarray(t, dtype=float)
    k = np.floor(t / ui).astype(int)
    out = np.zeros_like(t)
    for d in (-1, 0, 1):                       # each instant sees at most two trapezoids
        j = k + d
        ok = (j >= 0) & (j < len(a))
        x = t - j * ui                         # time inside bit j's trapezoid
        w = np.clip((x + ramp / 2) / ramp, 0, 1) * np.clip((ui + ramp / 2 - x) / ramp, 0, 1)
        out += np.where(ok, a[np.clip(j, 0, len(a) - 1)] * w, 0.0)
    return vppd * out
