"""The coupled channel between the bench transmitters and the receiver's pads.

The line is channel/rlgc.py's coupled RLGC model (its docstring holds the physics), in its SPICE
ladder view (rlgc.ladder_yparams: the same sections, fits and lumps that the transistor lane
simulates), as a 12-port admittance Y_line(w): ports 0..5 the transmitter ends of a1p a1n vp vn
a2p a2n, ports 6..11 the receiver ends.  The terminations close it:

    transmitter end, every conductor:  R_s = 50 ohm from its EMF, C_tx = 150 fF x cscale to ground
    victim's receiver end (the pads):  R_t = 50 ohm x rterm to vtt (an AC ground),
                                       C_rx = (150 fF pad + ESD + 15 fF x wire wire) x cscale + C_in
                                       (C_in: the CTLE's input capacitance a side)
    aggressors' receiver ends:         50 ohm x rterm and 150 fF x cscale to vtt (their receivers)

Nodal equations:  (Y_line + Y_term) V = I,   I_i = E_i / R_s at a driven transmitter port.

A pair driven by E_d (+-E_d/2 a side) gives the victim's differential pad voltage

    H_src(w) = (V_rvp - V_rvn) / E_d,     src in {victim, aggressor 1, aggressor 2},

H_victim the through, H_a1 and H_a2 the far-end crosstalk (FEXT).  For the FEXT sweep each H_a is
scaled by one real factor so that its FEXT level (SDD from the aggressor's transmitter end to the
victim's receiver end, every port in 50 ohm, as channel/README.md defines it) reads L_dB at 8 GHz.

Pulse responses (pulse()) follow by an inverse FFT of H times the transmitter's bit spectrum
(tx.py) and any receiver transfer; the FFT period W is a whole number of PRBS7 periods so that the
victim's response folds exactly onto a repeating PRBS7 (stat.py).
"""
import os
import sys
from dataclasses import dataclass, replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from channel import gen_ladder, rlgc  # noqa: E402

R_S = 50.0                 # bench transmitter source resistance a side (ohm)
C_TX_F = 150e-15           # transmitter pad + ESD a side (F, x cscale)
C_PAD_F = 150e-15          # receiver pad + ESD a side (F, x cscale)
C_WIRE_PAD_F = 15e-15      # pad net wire load a side (F, x wire x cscale): a net spanning the front end
C_CTLE_IN_F = 19e-15       # CTLE input a side at 8 GHz (analog/ctle.sp header), unless measured
F_MAX_HZ = 60e9            # the ladder passes nothing above this (rlgc.pulse_response)
F_FEXT_HZ = 8e9            # the FEXT level is stated at Nyquist


@dataclass
class Termination:
    """The corner's passives at the two ends of the line."""
    rterm: float = 1.0
    cscale: float = 1.0
    wire: float = 1.0
    c_in_f: float = C_CTLE_IN_F

    @classmethod
    def of(cls, corner, c_in_f=C_CTLE_IN_F):
        return cls(corner.get("rterm", 1.0), corner.get("cscale", 1.0), corner.get("wire", 1.0), c_in_f)

    def y_ports(self, f):
        """Diagonal admittance to ground of the 12 ports (nf, 12), complex."""
        jw = 2j * np.pi * np.asarray(f)[:, None]
        g_tx = 1 / R_S + jw * C_TX_F * self.cscale
        g_rx_v = 1 / (50 * self.rterm) + jw * ((C_PAD_F + C_WIRE_PAD_F * self.wire) * self.cscale + self.c_in_f)
        g_rx_a = 1 / (50 * self.rterm) + jw * C_PAD_F * self.cscale
        cols = [g_tx] * 6 + [g_rx_a, g_rx_a, g_rx_v, g_rx_v, g_rx_a, g_rx_a]
        return np.concatenate([np.broadcast_to(c, (len(f), 1)) for c in cols], axis=1)


def line_of(variant):
    """rlgc.Line of a committed variant: "16db" or "20db"."""
    return gen_ladder.variant(f"channel_{variant}")[0]


def ladder_y(line, f):
    """12-port admittance of the SPICE ladder at every f (nf, 12, 12): rlgc.ladder_yparams,
    vectorised over frequency (the same sections, lumps and fits)."""
    f = np.maximum(np.asarray(f, dtype=float), 1e3)
    lay = rlgc.layout(line)
    rk = rlgc.fit_skin(line)[0]
    c_inf, ck = rlgc.fit_diel(line)[:2]
    w = 2 * np.pi * f
    nf, n = len(f), lay.n_sec
    dz = line.length / n
    cg, _ = line.cap_elements()
    jfs = 1j * f[:, None] / rlgc.SKIN_POLES
    zs = line.rdc + (rk * jfs / (1 + jfs)).sum(axis=1)                                # (nf,)
    yd = 1j * w * (ck / (1 + 1j * f[:, None] / rlgc.DIEL_POLES)).sum(axis=1)          # (nf,)
    l_lump, l_plain = rlgc.section_L(line, lay)
    C0 = line.C(cg * c_inf) * dz
    I6 = np.eye(6)
    jw = (1j * w)[:, None, None]

    def shunt(Y):
        m = np.zeros((nf, 12, 12), dtype=complex)
        m[:, :6, :6] = I6
        m[:, 6:, 6:] = I6
        m[:, 6:, :6] = Y
        return m

    def series(Z):
        m = np.zeros((nf, 12, 12), dtype=complex)
        m[:, :6, :6] = I6
        m[:, 6:, 6:] = I6
        m[:, :6, 6:] = Z
        return m

    skin, diel = set(lay.skin_secs), set(lay.diel_planes)
    z_lump = series(jw * l_lump + I6 * (zs * rlgc.K_SKIN * dz)[:, None, None])
    z_plain = series(jw * l_plain)
    y_end, y_mid = shunt(jw * C0 * 0.5), shunt(jw * C0)
    y_diel = shunt(jw * C0 + np.einsum("f,ij->fij", yd, np.diag(cg * rlgc.K_DIEL * dz)))
    M = np.broadcast_to(np.eye(12, dtype=complex), (nf, 12, 12)).copy()
    for j in range(n + 1):
        M = M @ (y_diel if j in diel else (y_end if j in (0, n) else y_mid))
        if j < n:
            M = M @ (z_lump if j in skin else z_plain)
    A, B, C, D = M[:, :6, :6], M[:, :6, 6:], M[:, 6:, :6], M[:, 6:, 6:]
    Bi = np.linalg.inv(B)
    return np.block([[D @ Bi, C - D @ Bi @ A], [-Bi, Bi @ A]])


def _drive(pair):
    e = np.zeros(12)
    e[pair[0]], e[pair[1]] = 0.5, -0.5
    return e


def transfers(line, f, term):
    """(H_victim, H_a1, H_a2): victim differential pad voltage per volt of differential EMF of each
    pair (nf,) complex, with the terminations of `term`."""
    Y = ladder_y(line, f) + np.einsum("fi,ij->fij", term.y_ports(f), np.eye(12))
    I = np.stack([_drive(p) / R_S for p in (rlgc.VICTIM, rlgc.AGGR1, rlgc.AGGR2)], axis=1)
    V = np.linalg.solve(Y, np.broadcast_to(I, (len(f), 12, 3)))
    vd = V[:, 6 + rlgc.VICTIM[0], :] - V[:, 6 + rlgc.VICTIM[1], :]
    return vd[:, 0], vd[:, 1], vd[:, 2]


def fext_db(line, f=F_FEXT_HZ):
    """FEXT level of each aggressor (dB) at f: SDD a -> victim, every port in 50 ohm (README)."""
    f = np.atleast_1d(float(f))
    Y = ladder_y(line, f) + np.eye(12) / 50.0
    out = []
    for p in (rlgc.AGGR1, rlgc.AGGR2):
        v = np.linalg.solve(Y[0], _drive(p) / 50.0)
        out.append(20 * np.log10(abs(2 * (v[6 + rlgc.VICTIM[0]] - v[6 + rlgc.VICTIM[1]]))))
    return np.array(out)


def sdd21_db(line, f=F_FEXT_HZ):
    """Victim SDD21 (dB) at f, every port in 50 ohm: the channel's loss figure."""
    f = np.atleast_1d(float(f))
    Y = ladder_y(line, f) + np.eye(12) / 50.0
    v = np.linalg.solve(Y[0], _drive(rlgc.VICTIM) / 50.0)
    return 20 * np.log10(abs(2 * (v[6 + rlgc.VICTIM[0]] - v[6 + rlgc.VICTIM[1]])))


@dataclass
class Channel:
    """The channel's three transfers to the victim's pads on the FFT's frequency grid."""
    f: np.ndarray
    h_v: np.ndarray
    h_a1: np.ndarray
    h_a2: np.ndarray
    fext_db: np.ndarray          # the aggressors' FEXT levels at 8 GHz as built (dB)
    loss_db: float               # victim SDD21 at 8 GHz (dB)

    def with_fext(self, level_db):
        """The same channel with each aggressor's FEXT scaled to level_db at 8 GHz."""
        k = 10 ** ((level_db - self.fext_db) / 20)
        return replace(self, h_a1=self.h_a1 * k[0], h_a2=self.h_a2 * k[1],
                       fext_db=np.array([level_db, level_db], dtype=float))


def build(variant, term, f):
    """Channel of variant "16db" or "20db" with the corner's terminations on the grid f."""
    line = line_of(variant)
    use = f <= F_MAX_HZ                           # nothing above the ladder's reach
    h = [np.zeros(len(f), dtype=complex) for _ in range(3)]
    for x, hu in zip(h, transfers(line, f[use], term)):
        x[use] = hu
    return Channel(f, *h, fext_db(line), float(sdd21_db(line)))


def network(variant, f):
    """The bare line as a 12-port scikit-rf Network (50 ohm ports; rlgc.network's port order)."""
    return rlgc.network(line_of(variant), f, kind="ladder")
