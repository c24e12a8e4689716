"""The front end from the pads to the ADC input: a pole-zero fit of the measured CTLE.

Measured: ctle_ac.txt of benches/decks/ctle_ac.sp in the same run, three columns (f in Hz, real and
imaginary part of H_m(f) = v(ADC input) / v(pad), differential), the CTLE with its output loads
(front-end wire and two tracking T&Hs), driven at the pads by ideal sources; the pads' own loading
(pad, ESD, wire, the CTLE's input capacitance) is in channel.py's termination.

Fitted:  H(s) = K prod_i (1 + s / w_z,i) / prod_j (1 + s / w_p,j) exp(-s t_d),

real zeros and poles (n_z = 1..2, n_p = n_z + 1..n_z + 2), t_d a small excess delay of the higher
poles the fit leaves out.  The parameters (ln K, ln w, t_d) minimise the relative complex error

    e(f) = |H(f) - H_m(f)| / |H_m(f)|   over FIT_BAND,

from three starts spread over the band (scipy least_squares); orders are tried from the lowest and
the first within ERR_OK everywhere is kept (else the best).  err_max_pct is that worst case.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

FIT_BAND = (1e6, 32e9)     # the signal's band: DC to about twice Nyquist (15 ps edges)
ERR_OK = 0.01              # a fit order within 1 % everywhere in FIT_BAND is kept
ORDERS = ((1, 2), (1, 3), (2, 3), (2, 4))   # (n_z, n_p), lowest first


@dataclass
class Ctle:
    k: float                              # DC gain (V/V)
    fz_ghz: np.ndarray                    # zeros (GHz)
    fp_ghz: np.ndarray                    # poles (GHz)
    td_ps: float = 0.0                    # excess delay (ps)
    err_max_pct: float = float("nan")     # worst relative error of the fit over FIT_BAND
    err_rms_pct: float = float("nan")
    source: str = ""
    meas: tuple = field(default=None, repr=False)   # (f, H_m) of the file

    def h(self, f):
        f = np.asarray(f, dtype=float)
        s = 1j * f / 1e9                                   # j f / 1 GHz
        num = np.prod(1 + s[:, None] / self.fz_ghz[None, :], axis=1)
        den = np.prod(1 + s[:, None] / self.fp_ghz[None, :], axis=1)
        return self.k * num / den * np.exp(-2j * np.pi * f * self.td_ps * 1e-12)

    def peaking_db(self, f=8e9):
        return float(20 * np.log10(abs(self.h(np.array([f]))[0]) / abs(self.k)))

    def describe(self):
        z = ", ".join(f"{x:.3g}" for x in self.fz_ghz)
        p = ", ".join(f"{x:.3g}" for x in self.fp_ghz)
        return (f"K = {self.k:.4g}, zeros {z} GHz, poles {p} GHz, t_d {self.td_ps:.2f} ps; "
                f"error max {self.err_max_pct:.3f} %, rms {self.err_rms_pct:.3f} % over "
                f"{FIT_BAND[0] / 1e6:g} MHz..{FIT_BAND[1] / 1e9:g} GHz")


def read_ac(path):
    """(f, H_m) from a three-column file: Hz, real, imaginary."""
    d = np.loadtxt(path, comments=("#", "*"))
    if d.ndim != 2 or d.shape[1] < 3:
        raise ValueError(f"{path}: expected three columns (Hz, real, imaginary)")
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def _unpack(x, nz, npl):
    return np.exp(x[0]), np.exp(x[1:1 + nz]), np.exp(x[1 + nz:1 + nz + npl]), x[-1]


def _model(x, f_ghz, nz, npl):
    k, z, p, td = _unpack(x, nz, npl)
    s = 1j * f_ghz
    return (k * np.prod(1 + s[:, None] / z, axis=1) / np.prod(1 + s[:, None] / p, axis=1)
            * np.exp(-2j * np.pi * f_ghz * td * 1e-3))


def fit_rational(f, hm, orders=ORDERS):
    """Least-squares pole-zero fit of (f, H_m); returns a Ctle."""
    f = np.asarray(f, dtype=float)
    use = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    fg, hu = f[use] / 1e9, hm[use]
    k0 = abs(hm[np.argmin(f)])

    def resid(x, nz, npl):
        r = (_model(x, fg, nz, npl) - hu) / np.abs(hu)
        return np.concatenate([r.real, r.imag])

    best = None
    for nz, npl in orders:
        for zs, ps in ((1.0, 6.0), (0.3, 12.0), (3.0, 3.0)):
            z0 = zs * np.geomspace(1, 4, nz)
            p0 = ps * np.geomspace(1, 3, npl)
            x0 = np.concatenate([[np.log(k0)], np.log(z0), np.log(p0), [0.0]])
            r = least_squares(resid, x0, args=(nz, npl), method="lm", max_nfev=400)
            e = np.abs(_model(r.x, fg, nz, npl) - hu) / np.abs(hu)
            if best is None or e.max() < best[0]:
                best = (e.max(), np.sqrt(np.mean(e ** 2)), r.x, nz, npl)
        if best[0] < ERR_OK:
            break
    emax, erms, x, nz, npl = best
    k, z, p, td = _unpack(x, nz, npl)
    return Ctle(k, np.sort(z), np.sort(p), td, 100 * emax, 100 * erms, meas=(f, hm))


def from_file(path):
    f, hm = read_ac(path)
    c = fit_rational(f, hm)
    c.source = path
    return c
