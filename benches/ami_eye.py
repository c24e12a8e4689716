# ----------------------------------------------------------------------------
# ami_eye.py  the lane's eye through the IBIS-AMI model
# ----------------------------------------------------------------------------
"""The library is built from ami/ into the run's own folder, loaded through PyIBIS-AMI with a
.ami file written from this run's figures, and its AMI_Init is handed the channel's impulse
matrix on the link model's grid: the victim's through response and both aggressors' far-end
crosstalk at the victim's pads per volt of differential EMF, the transmitter's edge included.
The pulse of one bit is then the returned column integrated over one UI times the bit's EMF.
"""
import os
import re
import subprocess
import sys
from ctypes import c_double

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMI_DIR = os.path.join(ROOT, "ami")
AMI_FILE = os.path.join(AMI_DIR, "topvane_rx.ami")
REFUSED = "topvane_rx: AMI_Init refused"
OS_UI = 128                 # impulse samples a UI (the link model's grid)
PRE_UI = 8                  # pre-cursors carried in the convolution


class AmiError(RuntimeError):
    pass


def build(folder):
    """make -C ami into folder; returns the library's path."""
    out = subprocess.run(["make", "-s", "-C", AMI_DIR, f"BUILD={os.path.abspath(folder)}"],
                         capture_output=True, text=True)
    if out.returncode:
        raise AmiError(f"make -C ami failed: {out.stderr.strip() or out.stdout.strip()}")
    return os.path.join(os.path.abspath(folder), "topvane_rx.so")


def run_values(fe, best_s, trips_mv, th_pole=False):
    """The Model_Specific values that a lane run sets (the rest keep the .ami file's)."""
    c = fe.ctle
    trips = np.asarray(trips_mv, dtype=float).ravel()
    return {"ctle_dc_gain": f"{c.k:.6g}",
            "ctle_zeros_ghz": '"' + " ".join(f"{z:.6g}" for z in c.fz_ghz) + '"',
            "ctle_poles_ghz": '"' + " ".join(f"{p:.6g}" for p in c.fp_ghz) + '"',
            "ctle_delay_ps": f"{c.td_ps:.6g}",
            "th_pole": "True" if th_pole else "False",
            "th_bw_ghz": f"{fe.th.bw_ghz:.6g}",
            "t_s_ps": f"{fe.th.t_s_ps:.6g}",
            "sample_instant_ps": f"{best_s * 1e12:.6g}",
            "thresholds_mv": '"' + " ".join(f"{t:.4g}" for t in trips) + '"'}


def write_ami(path, values, template=AMI_FILE):
    """A copy of the .ami file with each named In parameter set to one Value (a Corner
    parameter's three values give way to this run's)."""
    text = open(template).read()
    for name, value in values.items():
        pat = re.compile(r"(\(" + re.escape(name) + r"\s+\(Usage In\)\s+\(Type \w+\)\s+)"
                         r"\((?:Value|Corner)(?:\s+(?:\"[^\"]*\"|[^()\s\"]+))+\)")
        text, n = pat.subn(lambda m: m.group(1) + f"(Value {value})", text)
        if n != 1:
            raise AmiError(f"{template}: no In parameter {name} of format Value or Corner")
    with open(path, "w") as f:
        f.write(text)
    return path


def columns(fe, variant="16db"):
    """(impulse matrix (3, n) in V/s per volt of EMF, dt): victim, aggressor 1, aggressor 2 at
    the victim's pads, the transmitter's 15 ps edges included (tx.py)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    from topvane import link, tx
    f, dt, n = link.grid()
    ch = fe.channel(variant)
    edge = np.sinc(f * tx.TR_S / 0.8)
    cols = [np.fft.irfft(h * edge, n) / dt for h in (ch.h_v, ch.h_a1, ch.h_a2)]
    return np.stack(cols), dt


def init(lib, ami_path, cols, dt, ui):
    """AMI_Init through PyIBIS-AMI; returns (returned columns, message).  A refused init
    raises AmiError with the library's message."""
    from pyibisami.ami.configurator import AMIParamConfigurator
    from pyibisami.ami.model import AMIModel, AMIModelInitializer
    conf = AMIParamConfigurator(open(ami_path).read())
    rows = cols.shape[1]
    flat = np.ascontiguousarray(cols, dtype=float).ravel()
    ini = AMIModelInitializer(conf.input_ami_params, info_params=conf.info_ami_params,
                              channel_response=(c_double * flat.size)(*flat), row_size=rows,
                              num_aggressors=cols.shape[0] - 1, sample_interval=c_double(dt),
                              bit_time=c_double(ui))
    model = AMIModel(lib)
    model.initialize(ini)
    msg = (model.msg or b"").decode()
    # PyIBIS-AMI drops AMI_Init's return value, so the library's message tells a refusal
    if not msg or msg.startswith(REFUSED):
        raise AmiError(msg or "AMI_Init returned no message")
    return np.array(model.initOut).reshape(cols.shape), msg


def pulses(out, dt, ui, vppd):
    """One bit's response (V) of each column: vppd times the column integrated over one UI."""
    k = int(round(ui / dt))
    s = np.concatenate([np.zeros((out.shape[0], 1)),
                        np.cumsum((out[:, 1:] + out[:, :-1]) * dt / 2, axis=1)], axis=1)
    p = s.copy()
    p[:, k:] -= s[:, :-k]
    return vppd * p


def samples(p, dt, ui, bits, taus, symbols, phase_ui=0.0):
    """v_k(tau) (V) for symbols k at instants tau (s from a bit's start): (len(taus), len(k)).
    bits: (victim, aggressor 1, aggressor 2), element 0 the first bit sent; the aggressors'
    bits start phase_ui later."""
    k = np.asarray(symbols)
    n_cur = p.shape[1] * dt / ui
    m = np.arange(-PRE_UI, int(n_cur))
    t_grid = np.arange(p.shape[1]) * dt
    out = np.zeros((len(taus), len(k)))
    for col, b, ph in ((p[0], bits[0], 0.0), (p[1], bits[1], phase_ui), (p[2], bits[2], phase_ui)):
        a = 2.0 * np.asarray(b, dtype=float) - 1.0
        for i, tau in enumerate(taus):
            cur = np.interp(tau - ph * ui + m * ui, t_grid, col, left=0.0, right=0.0)
            out[i] += np.convolve(a, cur)[k + PRE_UI]
    return out


def error_pct(ami_eye, lane_eye):
    """The row's figure: the AMI eye against the transistor lane's, as a share of the latter."""
    return 100.0 * abs(ami_eye - lane_eye) / lane_eye
