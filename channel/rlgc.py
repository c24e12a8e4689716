"""Coupled RLGC model of the Topvane channel.

Three differential pairs side by side over a ground plane: aggressor 1 (a1p a1n), the victim
(vp vn) and aggressor 2 (a2p a2n), six conductors in that order across the board.  Per metre:

    dV/dz = -Z(w) I,   Z(w) = R(w) + jw L           (6 x 6)
    dI/dz = -Y(w) V,   Y(w) = jw C(w)                (6 x 6)

Inductance: thin wires of radius r at height h over a perfect plane, by image theory,

    L_ii = mu0/(2 pi) ln(2h/r),    L_ij = mu0/(4 pi) ln(1 + (2h/d_ij)^2).

Capacitance: the air capacitance C_air = mu0 eps0 L^-1 split into each conductor's capacitance to
the plane (the row sums) and the mutual capacitances between conductors (minus the off-diagonal
terms; the small negative ones of the thin-wire inverse set to zero).  The field to the plane
runs in the substrate (er_g); the field between neighbours runs partly in air (er_m < er_g), as in
microstrip.  So the capacitive coupling is weaker than the
inductive coupling and far-end crosstalk does not cancel (FEXT ~ (L_m/L - C_m/C) d/dt).

Skin loss, the same in every conductor (diagonal):   R(w) = R_dc + (1 + j) R_s sqrt(f / 1 GHz).
(The j term is the internal inductance that causality requires of a sqrt(f) resistance.)

Dielectric loss, in the field to the plane (diagonal), as a causal wideband Debye
(Djordjevic-Sarkar) permittivity with a flat loss tangent tan_d between f1 and f2:

    c_g(w) = c_g [1 + (2 tan_d / pi) (D(w) - Re D(w_ref))],   D(w) = ln((w2 + jw) / (w1 + jw)),

so that G(w) = Re(jw c_g(w)) ~ w c_g tan_d between f1 and f2 (G ~ f).  c_g is the plane
capacitance at f_ref = 1 GHz.

The SPICE ladder realises R(w) as R_dc in series with parallel R-L branches (sum of
R_k (jw/w_k)/(1 + jw/w_k), a least-squares fit with fixed poles w_k) and c_g(w) as a capacitor in
parallel with series R-C branches (C_k/(1 + jw tau_k)), fitted the same way; the loss is lumped
every few sections (layout()).  The analytic line below uses the equations above, not the fits,
so the ladder's check against it (tests/test_channel.py) covers both the fits and the lumping.

The line is an electrical model at a short delay (a few hundred ps) so that the lane simulates it
cheaply; its loss per metre is set for the target loss at 8 GHz at that length, so the loss tangent
is an effective figure, not a board laminate's.
"""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12
NAMES = ["a1p", "a1n", "vp", "vn", "a2p", "a2n"]
VICTIM = (2, 3)
AGGR1 = (0, 1)
AGGR2 = (4, 5)


@dataclass
class Line:
    h: float = 150e-6        # height of the conductors over the plane (m)
    r: float = 47.86e-6      # equivalent wire radius (m): sets Zdiff (ladder, open/short) = 100 ohm at 8 GHz
    s: float = 150e-6        # centre spacing inside a pair (m): loosely coupled pairs (s = h)
    p: float = 316.8e-6      # pitch from pair to pair (m): sets FEXT; the gap between pairs
                             # (167 um) is just wider than the gap inside a pair
    er_g: float = 4.0        # permittivity of the field to the plane (the substrate)
    er_m: float = 1.6        # effective permittivity of the field between neighbours, mostly in air
    rdc: float = 150.0       # DC resistance per conductor (ohm/m): about 0.6 dB at DC
    rs: float = 1130.6       # skin resistance per conductor at 1 GHz (ohm/m): 85 % of the 8 GHz loss
    tan_d: float = 0.05318   # effective loss tangent of the field to the plane: 15 % of that loss
    f1: float = 10e6         # lower and upper corner of the Debye band (Hz)
    f2: float = 1e12
    f_ref: float = 1e9       # frequency at which c_g is the geometric value
    length: float = 45.198e-3 # m: victim delay 254 ps (a short electrical model, see above)

    # ---- per-metre matrices ----------------------------------------------------------------
    def x(self):
        """Conductor positions across the board (m), in NAMES order."""
        return np.array([0.0, self.s, self.p, self.p + self.s, 2 * self.p, 2 * self.p + self.s])

    def L(self):
        x = self.x()
        d = np.abs(x[:, None] - x[None, :])
        np.fill_diagonal(d, 1.0)
        Lm = MU0 / (4 * np.pi) * np.log(1 + (2 * self.h / d) ** 2)
        np.fill_diagonal(Lm, MU0 / (2 * np.pi) * np.log(2 * self.h / self.r))
        return Lm

    def cap_elements(self):
        """(c_g, c_m): capacitance of each conductor to the plane (6,) and mutual (6, 6), F/m."""
        ca = MU0 * EPS0 * np.linalg.inv(self.L())
        cg = ca.sum(axis=1) * self.er_g
        cm = -ca * self.er_m
        np.fill_diagonal(cm, 0.0)
        # The thin-wire inverse gives small negative second-neighbour terms (the shielding of the
        # conductor between them); a Maxwell matrix has none, so they are set to zero.
        cm = np.maximum(cm, 0.0)
        return cg, cm

    def C(self, cg=None):
        """Maxwell capacitance matrix from the plane and mutual capacitances."""
        g0, cm = self.cap_elements()
        cg = g0 if cg is None else cg
        return np.diag(cg + cm.sum(axis=1)) - cm

    # ---- frequency dependence ----------------------------------------------------------------
    def z_skin(self, f):
        """Series resistance and internal inductance per conductor (ohm/m), complex."""
        return self.rdc + (1 + 1j) * self.rs * np.sqrt(np.asarray(f) / 1e9)

    def debye(self, f):
        w, w1, w2 = 2 * np.pi * np.asarray(f, dtype=complex), 2 * np.pi * self.f1, 2 * np.pi * self.f2
        return np.log((w2 + 1j * w) / (w1 + 1j * w))

    def cg_factor(self, f):
        """c_g(w) / c_g: the causal wideband-Debye plane capacitance (complex)."""
        return 1 + 2 * self.tan_d / np.pi * (self.debye(f) - self.debye(self.f_ref).real)

    def ZY(self, f):
        """Z(w), Y(w) per metre at one frequency (6 x 6 complex)."""
        w = 2 * np.pi * f
        cg, _ = self.cap_elements()
        Z = 1j * w * self.L() + np.eye(6) * self.z_skin(f)
        Y = 1j * w * self.C(cg * self.cg_factor(f))
        return Z, Y

    # ---- the distributed line ------------------------------------------------------------------
    def yparams(self, f):
        """12-port admittance matrix of the line (ports: 6 near ends, then 6 far ends).

        Modes: Z Y = T G^2 T^-1.  With Yw = Z^-1 T G,
        Y11 = Y22 = Yw coth(G l) T^-1,   Y12 = Y21 = -Yw csch(G l) T^-1   (stable at any loss).
        """
        Z, Y = self.ZY(f)
        lam, T = np.linalg.eig(Z @ Y)
        g = np.sqrt(lam)
        g = np.where(g.real < 0, -g, g)
        gl = g * self.length
        Ti = np.linalg.inv(T)
        Yw = np.linalg.solve(Z, T * g)
        coth = 1 / np.tanh(gl)
        csch = 2 * np.exp(-gl) / (1 - np.exp(-2 * gl))
        y11 = (Yw * coth) @ Ti
        y12 = -(Yw * csch) @ Ti
        return np.block([[y11, y12], [y12, y11]])

    def zdiff(self, f, pair=VICTIM):
        """Differential characteristic impedance of one pair, the others matched by the modes."""
        Z, Y = self.ZY(f)
        lam, T = np.linalg.eig(Z @ Y)
        g = np.sqrt(lam)
        g = np.where(g.real < 0, -g, g)
        Yc = np.linalg.solve(Z, T * g) @ np.linalg.inv(T)
        e = np.zeros(6)
        e[pair[0]], e[pair[1]] = 1, -1
        return e @ np.linalg.solve(Yc, e)

    def delay(self, f=8e9):
        """Phase delay (s) at f of the mode that the victim's differential signal excites most."""
        Z, Y = self.ZY(f)
        lam, T = np.linalg.eig(Z @ Y)
        g = np.sqrt(lam)
        e = np.zeros(6)
        e[VICTIM[0]], e[VICTIM[1]] = 1, -1
        k = np.argmax(np.abs(np.linalg.solve(T, e)))   # the mode the victim's diff excites most
        return g[k].imag * self.length / (2 * np.pi * f)


def terminated(ysys, drive, rt=50.0):
    """Node voltages of the 12-port with every port to ground through rt; drive = EMF vector (12,)."""
    G = np.eye(12) / rt
    return np.linalg.solve(ysys + G, np.asarray(drive) / rt)


def sdd(line, f, src=VICTIM, dst=VICTIM, rt=50.0):
    """Mixed-mode SDD from pair src at the near end to pair dst at the far end (complex).

    Every port is terminated in rt; src is driven by +-1/2 V EMF (1 V differential).
    SDD = 2 Vd_out / Es_d, which is 1 for a matched lossless line.
    """
    f = np.atleast_1d(f)
    out = np.empty(len(f), dtype=complex)
    e = np.zeros(12)
    e[src[0]], e[src[1]] = 0.5, -0.5
    for i, fi in enumerate(f):
        if fi == 0:
            fi = 1.0
        v = terminated(line.yparams(fi), e, rt)
        out[i] = 2 * (v[6 + dst[0]] - v[6 + dst[1]])
    return out


# ---- the fits that the SPICE ladder realises --------------------------------------------------
# Pole positions minimise the worst fit error over FIT_BAND (a Nelder-Mead search over log poles):
# 5 skin poles give 1.6 % of |R_dc + Z_skin|, 4 dielectric poles 3 % of G.
SKIN_POLES = np.array([0.0099e9, 0.1204e9, 0.9607e9, 7.3136e9, 82.226e9])   # w_k / 2 pi, R-L branches
DIEL_POLES = np.array([0.0434e9, 0.3316e9, 2.4943e9, 21.166e9])   # 1 / (2 pi tau_k), R-C branches
FIT_BAND = (30e6, 25e9)                       # the band the ladder must follow (the 15 ps edge's reach)


def fit_skin(line, poles=None, band=FIT_BAND, n=200):
    """R_k (ohm/m) of sum R_k (jw/w_k)/(1 + jw/w_k) ~ (1 + j) R_s sqrt(f/1 GHz); returns (R_k, err)."""
    poles = SKIN_POLES if poles is None else poles
    f = np.geomspace(*band, n)
    target = (1 + 1j) * line.rs * np.sqrt(f / 1e9)
    basis = (1j * f[:, None] / poles) / (1 + 1j * f[:, None] / poles)
    wgt = 1 / (line.rdc + np.abs(target))
    A = np.vstack([(basis * wgt[:, None]).real, (basis * wgt[:, None]).imag])
    b = np.concatenate([(target * wgt).real, (target * wgt).imag])
    rk, _ = nnls(A, b)
    err = np.max(np.abs(basis @ rk - target) / (line.rdc + np.abs(target)))
    return rk, err


def fit_diel(line, poles=None, band=FIT_BAND, n=200):
    """(c_inf, c_k) as fractions of c_g: c_inf + sum c_k/(1 + jw tau_k) ~ c_g(w)/c_g; returns err too.

    The error is relative to the dielectric conductance G, the part the branches carry.
    """
    poles = DIEL_POLES if poles is None else poles
    f = np.geomspace(*band, n)
    target = line.cg_factor(f)
    basis = np.hstack([np.ones((len(f), 1)), 1 / (1 + 1j * f[:, None] / poles)])
    scale = np.maximum(np.abs(target.imag), 1e-3)
    A = np.vstack([basis.real, basis.imag / scale[:, None]])
    b = np.concatenate([target.real, target.imag / scale])
    ck, _ = nnls(A, b)
    got = basis @ ck
    err = np.max(np.abs(got.imag - target.imag) / np.abs(target.imag))
    return ck[0], ck[1:], err


# ---- the ladder's layout, shared by gen_ladder.py and ladder_yparams -------------------------
T_SEC = 4e-12      # section delay: about a quarter of the 15 ps edge; LC cut-off 1/(pi T_SEC) = 80 GHz
K_SKIN = 4         # sections of skin loss carried by each series lump
K_DIEL = 8         # sections of dielectric loss carried by each shunt lump
F_COMP = 25e9      # the lumps' internal inductance at this frequency moves into the plain sections


@dataclass
class Layout:
    n_sec: int
    skin_secs: list          # sections whose series path carries a skin lump
    diel_planes: list        # node planes carrying a dielectric lump
    dl: float                # inductance (H) moved from each lump section to the plain sections


def layout(line, n_sec=None):
    """Where the ladder's lumps sit.

    Skin lumps: one for every K_SKIN sections, spaced alternately 3 and 5 sections apart, so that
    the lumps do not form a regular grating (whose stop band would sit at 1/(2 x 16 ps) = 31 GHz).
    A lump is a large local series impedance (about 0.2 Zdiff at 8 GHz); its internal inductance
    Im Z(F_COMP)/w is moved out of the lump section's L into the other sections (the total L is
    unchanged), which leaves the lump mostly resistive and the ladder within a few tenths of a dB of
    the distributed line to 25 GHz.  Dielectric lumps: every K_DIEL sections, mid-group.
    """
    if n_sec is None:
        n_sec = int(np.ceil(line.delay() / T_SEC / K_DIEL)) * K_DIEL
    assert n_sec % K_DIEL == 0 and n_sec % 8 == 0
    skin = [8 * (i // 2) + (1 if i % 2 == 0 else 4) for i in range(n_sec // K_SKIN)]
    diel = [K_DIEL * g + K_DIEL // 2 for g in range(n_sec // K_DIEL)]
    dz = line.length / n_sec
    rk, _ = fit_skin(line)
    zc = line.rdc + np.sum(rk * (1j * F_COMP / SKIN_POLES) / (1 + 1j * F_COMP / SKIN_POLES))
    dl = zc.imag / (2 * np.pi * F_COMP) * K_SKIN * dz
    lmin = np.linalg.eigvalsh(line.L() * dz - dl * np.eye(6)).min()
    assert lmin > 0.05 * np.linalg.eigvalsh(line.L() * dz).min(), "lump section L not positive definite"
    return Layout(n_sec, skin, diel, dl)


def section_L(line, lay):
    """(L of a lump section, L of a plain section), 6 x 6 matrices in H."""
    dz = line.length / lay.n_sec
    n_l = len(lay.skin_secs)
    add = lay.dl * n_l / (lay.n_sec - n_l)
    return line.L() * dz - lay.dl * np.eye(6), line.L() * dz + add * np.eye(6)


def ladder_yparams(line, f, lay=None, fits=None):
    """12-port admittance of the lumped ladder that gen_ladder.py writes (same sections, fits,
    lumps and layout), by chain matrices; it agrees with ngspice's .ac of the netlist.
    fits: (R_k, c_inf, c_k) to reuse over many frequencies (see ladder_sdd)."""
    lay = layout(line) if lay is None else lay
    n_sec = lay.n_sec
    w = 2 * np.pi * f
    dz = line.length / n_sec
    if fits is None:
        fits = (fit_skin(line)[0],) + fit_diel(line)[:2]
    rk, c_inf, ck = fits
    cg, _ = line.cap_elements()
    zs = line.rdc + np.sum(rk * (1j * f / SKIN_POLES) / (1 + 1j * f / SKIN_POLES))
    yd = 1j * w * np.sum(ck / (1 + 1j * f / DIEL_POLES))          # per unit c_g, branches only
    I, O = np.eye(6), np.zeros((6, 6))
    l_lump, l_plain = section_L(line, lay)
    C0 = line.C(cg * c_inf) * dz
    skin, diel = set(lay.skin_secs), set(lay.diel_planes)
    M = np.eye(12, dtype=complex)
    for j in range(n_sec + 1):
        wgt = 0.5 if j in (0, n_sec) else 1.0
        Ysh = 1j * w * C0 * wgt
        if j in diel:
            Ysh = Ysh + np.diag(cg * yd * K_DIEL * dz)
        M = M @ np.block([[I, O], [Ysh, I]])
        if j < n_sec:
            Zm = 1j * w * l_lump + I * zs * K_SKIN * dz if j in skin else 1j * w * l_plain
            M = M @ np.block([[I, Zm], [O, I]])
    A, B, C, D = M[:6, :6], M[:6, 6:], M[6:, :6], M[6:, 6:]
    Bi = np.linalg.inv(B)
    return np.block([[D @ Bi, C - D @ Bi @ A], [-Bi, Bi @ A]])


def ladder_sdd(line, f, src=VICTIM, dst=VICTIM, lay=None, rt=50.0):
    """Mixed-mode SDD of the SPICE ladder (what the transistor lane simulates) at frequencies f,
    every port in rt; the counterpart of sdd() for the analytic line."""
    lay = layout(line) if lay is None else lay
    fits = (fit_skin(line)[0],) + fit_diel(line)[:2]
    f = np.atleast_1d(f)
    return np.array([sdd_of(ladder_yparams(line, max(fi, 1e3), lay, fits), src, dst, rt) for fi in f])


def sdd_of(ysys, src=VICTIM, dst=VICTIM, rt=50.0):
    """SDD from a 12-port admittance, every port in rt (as sdd())."""
    e = np.zeros(12)
    e[src[0]], e[src[1]] = 0.5, -0.5
    v = terminated(ysys, e, rt)
    return 2 * (v[6 + dst[0]] - v[6 + dst[1]])


def zdiff_open_short(ysys, rt=50.0):
    """The victim's differential input impedance sqrt(Zopen Zshort), the others in rt."""
    out = []
    for rfar in (1e12, 1e-6):
        G = np.diag([1 / rt] * 12)
        G[2, 2] = G[3, 3] = 0.0
        G[8, 8] = G[9, 9] = 1 / rfar
        i = np.zeros(12)
        i[2], i[3] = 1.0, -1.0
        v = np.linalg.solve(ysys + G, i)
        out.append(v[2] - v[3])
    return np.sqrt(out[0] * out[1])


def trapezoid_spectrum(f, width, ramp, t_start):
    """Fourier transform of a unit trapezoid pulse: linear ramps of `ramp` (0-100 %), 50 % width
    `width`, first ramp starting at t_start; the convolution of a box of `width` with a box of
    `ramp` (normalised), delayed."""
    f = np.asarray(f, dtype=float)
    centre = t_start + ramp / 2 + width / 2
    return width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * centre)


def pulse_response(line, t, width=62.5e-12, tr=15e-12, t_edge=50e-12, f_max=200e9,
                   src=VICTIM, dst=VICTIM, window=20e-9, kind="analytic"):
    """Differential far-end voltage for a 1 V differential EMF pulse (every port in 50 ohm),
    by an inverse FFT of the analytic transfer SDD/2 times the pulse's spectrum; sampled at t.

    width: 50 % width, tr: 10-90 % time of the linear edges, t_edge: first edge's 50 % crossing.
    The window (FFT period) is long enough for the tail to die out; above f_max H is set to 0.
    kind: "analytic" (the distributed line, sdd) or "ladder" (the SPICE ladder, ladder_sdd).
    """
    ramp = tr / 0.8
    dt = 0.25e-12
    n = int(round(window / dt))
    f = np.fft.rfftfreq(n, dt)
    if kind == "ladder":            # above its 80 GHz cut-off the ladder passes nothing (< -70 dB
        f_max = min(f_max, 60e9)    # at 60 GHz) and its chain matrix loses all precision
    use = f <= f_max
    H = np.zeros(len(f), dtype=complex)
    fu = f[use].copy()
    fu[0] = 1e3                                 # DC: a low frequency stands for it
    H[use] = (sdd if kind == "analytic" else ladder_sdd)(line, fu, src=src, dst=dst) / 2
    X = trapezoid_spectrum(f, width, ramp, t_edge - ramp / 2) / dt
    y = np.fft.irfft(H * X, n)
    return np.interp(t, np.arange(n) * dt, y)


def network(line, f, kind="analytic", z0=50.0):
    """The line as a 12-port scikit-rf Network (ports 0..5 = ta1p ta1n tvp tvn ta2p ta2n,
    6..11 = ra1p .. ra2n; z0 a port): kind "analytic" (the distributed line) or "ladder" (the
    SPICE ladder).  S = (I - z0 Y)(I + z0 Y)^-1."""
    import skrf

    f = np.atleast_1d(np.asarray(f, dtype=float))
    lay = layout(line) if kind == "ladder" else None
    fits = (fit_skin(line)[0],) + fit_diel(line)[:2] if kind == "ladder" else None
    s = np.empty((len(f), 12, 12), dtype=complex)
    eye = np.eye(12)
    for i, fi in enumerate(f):
        fi = max(fi, 1e3)
        y = ladder_yparams(line, fi, lay, fits) if kind == "ladder" else line.yparams(fi)
        s[i] = (eye - z0 * y) @ np.linalg.inv(eye + z0 * y)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=z0,
                        name=f"topvane_channel_{kind}")
