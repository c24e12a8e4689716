"""The FFE and DFE of rtl/ffe.sv and rtl/dfe.sv, bit-exact and vectorised over symbols.

    x_k = 2 c_k - 7                                      (c the thermometer count 0..7)
    y_k = 16 x_k + c_m1 x_{k+1} + c_p1 x_{k-1}           (c0 = +16 fixed; c_m1, c_p1 in -32..31)
    z_k = y_k - h1 (2 d_{k-1} - 1)                       (h1 in -128..127)
    d_k = (z_k >= 0)
    e_k = 1 when z_k - level (2 d_k - 1) < 0             (level in 0..1023; 1 = negative error)

y is in units of 16 x, so one unit of y is 15 / 16 mV at the ADC input when the ADC's step is
30 mV.  The stream's first predecessor is the FFE's reset count 3 (x = -1) and the DFE starts from
d = 0, as rx_core (tb/models.py chain); the last symbol has no successor, so y, d and e have one
entry less than the codes.

The DFE's recursion d_k = f_k(d_{k-1}) is a chain of maps of {0, 1} onto itself (f_k(0) from
z_k = y_k + h1, f_k(1) from z_k = y_k - h1); their running composition is a prefix scan that
doubles its reach each step (log2 N steps of array operations).

Taps for the model (choose_taps, the model's own fit; the lane trains through sslms): least
squares on the training levels and the sent symbols b (+-1),

    16 x_k + c_m1 x_{k+1} + c_p1 x_{k-1} - h1 b_{k-1} = level b_k,

rounded and clipped to the ports' widths; stat.py then searches integers around it.
"""
import numpy as np

CM1_RANGE = (-32, 31)
CP1_RANGE = (-32, 31)
H1_RANGE = (-128, 127)
LEVEL_RANGE = (0, 1023)
Y_UNIT_MV = 30.0 / 32.0          # one unit of y at the ADC input: 16 x per 15 mV


def ffe(counts, cm1, cp1, prev_last=3):
    """y_k for k = 0 .. N - 2 (int64)."""
    x = 2 * np.asarray(counts, dtype=np.int64) - 7
    xp = np.concatenate([[2 * prev_last - 7], x[:-2]])
    return 16 * x[:-1] + cm1 * x[1:] + cp1 * xp


def _scan(f0, f1):
    """Prefix composition: (g0, g1) with g_k(d) = f_k(f_{k-1}(... f_0(d)))."""
    g0, g1 = f0.copy(), f1.copy()
    n, step = len(g0), 1
    while step < n:
        p0, p1 = g0[:-step], g1[:-step]                  # earlier prefix, applied first
        c0, c1 = g0[step:], g1[step:]
        n0 = np.where(p0 == 1, c1, c0)
        n1 = np.where(p1 == 1, c1, c0)
        g0 = np.concatenate([g0[:step], n0])
        g1 = np.concatenate([g1[:step], n1])
        step *= 2
    return g0, g1


def dfe(y, h1, level, d_init=0):
    """(d, e) as uint8 arrays, bit-exact with rtl/dfe.sv."""
    y = np.asarray(y, dtype=np.int64)
    z0, z1 = y + h1, y - h1                              # d_{k-1} = 0, 1
    f0, f1 = (z0 >= 0).astype(np.uint8), (z1 >= 0).astype(np.uint8)
    g0, g1 = _scan(f0, f1)
    d = g1 if d_init else g0
    dprev = np.concatenate([[d_init], d[:-1]])
    z = np.where(dprev == 1, z1, z0)
    e = ((z - level * (2 * d.astype(np.int64) - 1)) < 0).astype(np.uint8)
    return d.astype(np.uint8), e


def chain(counts, cm1, cp1, h1, level):
    """rx_core's data path on a stream of counts: (d, e)."""
    return dfe(ffe(counts, cm1, cp1, prev_last=3), h1, level, d_init=0)


def clamp(v, lo_hi):
    return int(min(lo_hi[1], max(lo_hi[0], round(float(v)))))


def choose_taps(x, b):
    """Least-squares (c_m1, c_p1, h1, level) from levels x (odd -7..7) and sent symbols b (+-1)."""
    x = np.asarray(x, dtype=float)
    b = np.asarray(b, dtype=float)
    k = np.arange(1, len(x) - 1)
    A = np.stack([x[k + 1], x[k - 1], -b[k - 1], -b[k]], axis=1)
    cm1, cp1, h1, level = np.linalg.lstsq(A, -16.0 * x[k], rcond=None)[0]
    return (clamp(cm1, CM1_RANGE), clamp(cp1, CP1_RANGE), clamp(h1, H1_RANGE),
            clamp(level, LEVEL_RANGE))
