"""Bench sources of the Topvane lane: bit patterns, the bench transmitter, the four sampling phases
and the bias current, written as SPICE lines.

Units: seconds, volts, amperes, ohms, farads (SI) unless a name ends in _ps.

Bit patterns (numpy uint8 arrays of 0/1, element k is bit k, bit 0 sent first):

    prbs(order, n, seed=None, invert=False)   order 7, 9, 11, 15, 23 or 31
    nyquist(n)                                1, 0, 1, 0, ...
    ones_zeros(n, run=64)                     64 ones, 64 zeros, ...
    pattern(name, n)                          "prbs7" .. "prbs31", "nyquist", "64x64"
    pulse_bits(n_before=8, n_after=200)       one 1 among zeros (pulse response)

PRBS: a Fibonacci shift register of `order` stages, polynomial x^n + x^m + 1 (the ITU-T O.150
taps for PRBS9, 11, 15, 23 and 31; x^7 + x^6 + 1 for PRBS7, as the specification names it):

    b[k] = b[k - n] XOR b[k - m],   b[0] .. b[n-1] = the seed (all ones unless given).

Equivalently: stage 1 takes the feedback (stage n XOR stage m), stage n is the output, and the
first n bits out are the seed, stage n first.  O.150 inverts the 2^15-1, 2^23-1 and 2^31-1
sequences on the line; this module sends them NOT inverted unless invert=True.  The RTL's
prbs_gen/prbs_chk and the link model are to use the same, non-inverted, sequences and seed.

Time convention of the bench transmitter (tx_lines): bit k of `bits` (k >= i0) is driven by the
source EMF from t0 + (k - i0) UI to t0 + (k - i0 + 1) UI, its edges' 50 % crossings falling on those
bit boundaries; edges are linear ramps of tr / 0.8 (0-100 %), so tr is the 10-90 % time.  Before t0
the EMF sits at the mean level of the `history` bits before i0 (1024 by default) and steps to bit
i0's level at t0 (an edge centred on t0); with no bits before i0 it holds bit i0's level.  The
channel's skin-effect tail is long (a step still lacks 6 % of its final value 96 UI later), so a
segment that held bit i0's level instead would carry its wrong history into its output: for PRBS7
after 96 UI of warm-up that is 11 mV at the channel output, against 0.4 mV with the mean level.  At the transmitter pad the edge is further filtered by the 50 ohm
source and the pad capacitance (with a matched line, tau = 25 ohm x 150 fF = 3.75 ps per side),
so the pad's 50 % crossings trail the EMF's by about 2.6 ps.  Differential voltage is p minus n;
bit 1 drives p high.  A time segment of a lane run that starts at bit i0 keeps slice k on symbols
4m + k with the same phase_ps only if i0 is a multiple of 4 (and t0 the same in every segment).

Sampling phases (clock_lines): ck0 rises (50 %) at phase_ps, falls at phase_ps + 125 ps, period
250 ps (4 GHz), 0..vdd, 10 ps 0-100 % edges; ck90, ck180, ck270 lag ck0 by 62.5, 125, 187.5 ps.
Before its first falling edge a phase is high.  The edges are those of the source's EMF (node
<name>_emf), which drives the phase's node through the stated driver impedance, DRIVER_OHM in
series (R<name>): at the clock buffer the edge is slower by the RC of that and its load.

Breakpoint-free forms (smooth=True in tx_lines and clock_lines), for the lane's long transients:
ngspice cuts its step to a tenth and drops to first order at every corner of a PWL or PULSE source
(68 time points a UI in the lane), but registers no breakpoint for a B source.
  - transmitter: the same EMF points, as B sources V = pwl(time, t1, v1, ...): the waveform is
    the PWL one exactly.
  - phase: V = vdd / 2 x (1 + tanh(A sin(2 pi f (t - t_rise)))), the same 50 % crossings as the
    PULSE form; near a crossing v = vdd / 2 x (1 + tanh(A w dt)), so the 10-90 % time is
    2 atanh(0.8) / (A w): A = 10.93 gives 8 ps (SMOOTH_EDGE).  Until the middle of the high half
    before its first falling edge the phase is held at vdd (the operating point sees every T&H
    tracking, as with the PULSE form); there the two expressions differ by vdd x 1e-9.  A series
    0 V source (V<name>, between the node <name> and the driver resistor's node <name>_s) carries
    each phase's current, so the clock drive stays measurable.
"""
import numpy as np

UI = 62.5e-12               # 16 GBd
TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18, 31: 28}    # order n -> m of x^n + x^m + 1
CK_PERIOD = 250e-12
CK_EDGE = 10e-12
DRIVER_OHM = 50             # the bench phases' source impedance
SMOOTH_EDGE = 8e-12         # 10-90 % of a breakpoint-free phase
PHASES = ("ck0", "ck90", "ck180", "ck270")


# ---- bit patterns ---------------------------------------------------------------------------
def prbs(order, n, seed=None, invert=False):
    """n bits of PRBS`order` (see the module text); seed: n-bit int, bit n-1 = first bit out."""
    m = TAPS[order]
    b = np.empty(n + order, dtype=np.uint8)
    if seed is None:
        b[:order] = 1
    else:
        if not 0 < seed < (1 << order):
            raise ValueError("seed must be a non-zero order-bit integer")
        b[:order] = [(seed >> (order - 1 - i)) & 1 for i in range(order)]
    for k in range(order, n + order):
        b[k] = b[k - order] ^ b[k - m]
    out = b[:n]
    return (1 - out).astype(np.uint8) if invert else out.copy()


def nyquist(n):
    """The Nyquist clock pattern 1, 0, 1, 0, ... (8 GHz at 16 GBd)."""
    return (1 - np.arange(n) % 2).astype(np.uint8)


def ones_zeros(n, run=64):
    """Runs of `run` ones then `run` zeros (low-frequency stress)."""
    return ((np.arange(n) // run) % 2 == 0).astype(np.uint8)


def pattern(name, n):
    name = name.lower()
    if name.startswith("prbs"):
        return prbs(int(name[4:]), n)
    if name == "nyquist":
        return nyquist(n)
    if name in ("64x64", "ones_zeros"):
        return ones_zeros(n)
    raise ValueError(f"unknown pattern {name}")


# ---- SPICE lines ----------------------------------------------------------------------------
def _pwl(points, per_line=6):
    """PWL(...) text for [(t, v), ...], wrapped over continuation lines."""
    items = [f"{t:.10g} {v:.6g}" for t, v in points]   # 10 digits: 0.01 ps at 200 ns
    rows = [" ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def nrz_points(bits, amp, t0=0.0, i0=0, tstop=None, ui=UI, tr=15e-12, history=1024):
    """PWL points of +-amp NRZ (bit 1 -> +amp) following the module's time convention.

    bits[i0] starts at t0; the waveform runs to tstop (default: the end of bits).  Before t0 the
    level is the mean of bits[i0 - history:i0] (bit i0's level if there are none).
    """
    bits = np.asarray(bits)
    ramp = tr / 0.8
    if ramp >= ui:
        raise ValueError("edge longer than a UI")
    last = len(bits) if tstop is None else min(len(bits), i0 + int(np.ceil((tstop - t0) / ui)) + 1)
    lev = lambda b: amp if b else -amp     # noqa: E731
    past = bits[max(0, i0 - history):i0] if history > 0 else bits[:0]
    pre = amp * (2 * past.mean() - 1) if len(past) else lev(bits[i0])
    pts = [(0.0, pre)]
    if pre != lev(bits[i0]):
        if t0 - ramp / 2 <= 0:
            raise ValueError("the step from the history level needs t0 > tr / 1.6")
        pts += [(t0 - ramp / 2, pre), (t0 + ramp / 2, lev(bits[i0]))]
    for k in range(i0 + 1, last):
        if bits[k] != bits[k - 1]:
            tb = t0 + (k - i0) * ui
            pts.append((tb - ramp / 2, lev(bits[k - 1])))
            pts.append((tb + ramp / 2, lev(bits[k])))
    if pts[1:] and pts[1][0] <= 0:
        raise ValueError("first edge before t = 0: raise t0")
    return pts


def _bpwl(points, per_line=6):
    """pwl(time, ...) text of a B source for [(t, v), ...], held flat after the last point."""
    pts = list(points) + [(points[-1][0] + 1.0, points[-1][1])]   # flat for 1 s after the end
    items = [f"{t:.10g}, {v:.6g}" for t, v in pts]
    rows = [", ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "pwl(time, " + ",\n+ ".join(rows) + ")"


def tx_lines(name, bits, outp, outn, vcm="vtt", t0=0.0, i0=0, tstop=None, vppd=0.4,
             tr=15e-12, ui=UI, rs=50.0, cpad="{150e-15*cscale}", ref="0", history=1024,
             smooth=False):
    """SPICE lines of one bench transmitter pair driving nodes outp / outn.

    vppd: differential peak-to-peak swing into a matched 100 ohm load (the EMF swings 2 x vppd).
    vcm: a node name (the common mode is copied from it by an E source) or a number (volts).
    rs, cpad: source resistance and pad + ESD capacitance per side (numbers or SPICE expressions);
    the bench source is an ideal 50 ohm, its pad capacitance follows the corner's cscale.
    bits[i0] starts at t0; before t0 the level is the mean of the `history` bits before i0
    (0: hold bit i0's level), see the module.  smooth: the EMFs as breakpoint-free B sources
    (the same waveform).  Returns a list of SPICE lines.
    """
    amp = vppd / 2          # each side's EMF swings +-vppd/2 about vcm: 2 x vppd differential
    pts = nrz_points(bits, amp, t0, i0, tstop, ui, tr, history)
    cm = f"{name}_cm"
    fmt = lambda x: f"{x:.6g}" if isinstance(x, (int, float)) else str(x)   # noqa: E731
    lines = [f"* bench transmitter {name}: {vppd * 1e3:g} mVppd into 100 ohm, {tr * 1e12:g} ps 10-90 %,"
             f" bit {i0} at {t0 * 1e12:g} ps"]
    if isinstance(vcm, str):
        lines.append(f"E{name}cm {cm} {ref} {vcm} {ref} 1")
    else:
        lines.append(f"V{name}cm {cm} {ref} {vcm:.6g}")
    if smooth:
        lines.append(f"B{name}p {name}_ep {cm} V = " + _bpwl(pts))
        lines.append(f"B{name}n {name}_en {cm} V = " + _bpwl([(t, -v) for t, v in pts]))
    else:
        lines.append(f"V{name}p {name}_ep {cm} " + _pwl(pts))
        lines.append(f"V{name}n {name}_en {cm} " + _pwl([(t, -v) for t, v in pts]))
    lines.append(f"R{name}p {name}_ep {outp} {fmt(rs)}")
    lines.append(f"R{name}n {name}_en {outn} {fmt(rs)}")
    lines.append(f"C{name}p {outp} {ref} {fmt(cpad)}")
    lines.append(f"C{name}n {outn} {ref} {fmt(cpad)}")
    return lines


def pulse_bits(n_before=8, n_after=200):
    """A single 1 among zeros: the pulse-response pattern (bit n_before is the 1)."""
    b = np.zeros(n_before + 1 + n_after, dtype=np.uint8)
    b[n_before] = 1
    return b


def clock_lines(phase_ps=0.0, vdd="{vdd}", ref="0", names=PHASES, edge=CK_EDGE, smooth=False):
    """The four bench sampling phases (see the module text); phase_ps shifts all four.
    smooth: breakpoint-free B sources with SMOOTH_EDGE 10-90 % (see the module text).

    Each phase is written as its low pulse (PULSE from vdd to 0), so that before its first
    falling edge it sits at vdd: at the operating point every T&H tracks and no hold capacitor
    floats.  From its first falling edge on, the waveform is the one of the module text.
    """
    if smooth:
        return _smooth_clock_lines(phase_ps, vdd, ref, names)
    out = []
    for k, nm in enumerate(names):
        fall = (phase_ps * 1e-12 + k * UI + CK_PERIOD / 2) % CK_PERIOD
        td = fall - edge / 2
        if td < 0:
            td += CK_PERIOD
        out.append(f"V{nm} {nm}_emf {ref} PULSE({vdd} 0 {td:.6g} {edge:.6g} {edge:.6g} "
                   f"{CK_PERIOD / 2 - edge:.6g} {CK_PERIOD:.6g})")
        out.append(f"R{nm} {nm}_emf {nm} {DRIVER_OHM}")
    return out


def _smooth_clock_lines(phase_ps, vdd, ref, names, edge=SMOOTH_EDGE):
    w = 2 * np.pi / CK_PERIOD
    a = 2 * np.arctanh(0.8) / (w * edge)      # 10-90 % = edge at the 50 % crossing
    vd = vdd if isinstance(vdd, str) else f"{vdd:.6g}"
    out = []
    for k, nm in enumerate(names):
        rise = (phase_ps * 1e-12 + k * UI) % CK_PERIOD
        fall = (rise + CK_PERIOD / 2) % CK_PERIOD
        if fall < CK_PERIOD / 4 + edge:            # no full half-plateau before it: the next one
            fall += CK_PERIOD
        hold = fall - CK_PERIOD / 4                 # middle of the high half before the first fall
        out.append(f"B{nm} {nm}_emf {ref} V = time < {hold:.6g} ? {vd} : "
                   f"{vd} / 2 * (1 + tanh({a:.6g} * sin({w:.10g} * (time - {rise:.6g}))))")
        out.append(f"R{nm} {nm}_emf {nm}_s {DRIVER_OHM}")
        out.append(f"V{nm} {nm} {nm}_s 0")
    return out


def bias_lines(node="ibias", vdd="vdd", i=50e-6, name="Ibench"):
    """The bench bias current: i (A) DC from vdd into node."""
    return [f"{name} {vdd} {node} DC {i:.6g}"]
