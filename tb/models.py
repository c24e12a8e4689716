"""Bit-exact Python models of the Topvane logic (rtl/), used by the cocotb tests and the lane replay.

Each function reads like the equations in the header of its RTL module.
"""
import numpy as np

# ITU-T O.150 polynomials x^n + x^m + 1, indexed like the RTL's sel input.
POLYS = {0: (7, 6), 1: (9, 5), 2: (11, 9), 3: (15, 14), 4: (23, 18), 5: (31, 28)}
NAMES = {0: "PRBS7", 1: "PRBS9", 2: "PRBS11", 3: "PRBS15", 4: "PRBS23", 5: "PRBS31",
         6: "NYQUIST", 7: "64/64"}


def prbs_stream(n, m, nbits):
    """Fibonacci LFSR seeded with all ones: the first n bits are ones, then b[t] = b[t-n] ^ b[t-m]."""
    b = np.ones(nbits + n, dtype=np.uint8)
    for t in range(n, nbits):
        b[t] = b[t - n] ^ b[t - m]
    return b[:nbits]


def pattern_stream(sel, nbits):
    """The stream of prbs_gen for one sel (0..7)."""
    if sel in POLYS:
        return prbs_stream(*POLYS[sel], nbits)
    if sel == 6:
        return np.array([(t + 1) % 2 for t in range(nbits)], dtype=np.uint8)
    return np.array([1 if (t // 64) % 2 == 0 else 0 for t in range(nbits)], dtype=np.uint8)


def bits_to_words(bits):
    """Word w holds bits 32w .. 32w+31 at bit 0 .. 31 (bit 0 the earliest)."""
    bits = np.asarray(bits, dtype=np.uint64)
    nw = len(bits) // 32
    w = bits[: 32 * nw].reshape(nw, 32)
    return [int(sum(int(v) << i for i, v in enumerate(row))) for row in w]


def words_to_bits(words):
    return np.array([(w >> i) & 1 for w in words for i in range(32)], dtype=np.uint8)


class PrbsChecker:
    """The word rules of rtl/prbs_chk.sv (see its header)."""

    def __init__(self, sel):
        self.sel = sel
        self.clear()

    def clear(self):
        self.locked = False
        self.hist = [0] * 32
        self.win_half = 0
        self.win_err = 0
        self.errors = 0
        self.bits = 0
        self.relocks = 0

    def select(self, sel):
        """A change of sel while enabled: lock and window clear, counts stay; returns True if
        sel changed (the word of that cycle is then neither checked nor used to lock)."""
        if sel == self.sel:
            return False
        self.sel = sel
        self.locked = False
        self.win_half = 0
        self.win_err = 0
        return True

    def push(self, word, sel=None):
        if sel is not None and self.select(sel):
            return
        rx = [(word >> i) & 1 for i in range(32)]
        if self.sel not in POLYS:
            return
        n, m = POLYS[self.sel]
        if not self.locked:
            if any(rx[32 - n:]):
                self.hist = rx
                self.locked = True
                self.win_half = 0
                self.win_err = 0
            return
        s = list(self.hist)
        for j in range(32, 64):
            s.append(s[j - n] ^ s[j - m])
        exp = s[32:]
        nerr = sum(a != b for a, b in zip(exp, rx))
        self.hist = exp
        self.bits = min(self.bits + 32, 2**32 - 1)
        if self.win_err + nerr >= 8:
            self.errors += 7 - self.win_err
            self.relocks += 1
            self.locked = False
        else:
            self.errors += nerr
            self.win_err = 0 if self.win_half else self.win_err + nerr
            self.win_half ^= 1


def thermo_count(t7):
    """Count of ones of a 7-bit thermometer word."""
    return bin(t7 & 0x7F).count("1")


def ffe(counts, cm1, cp1, prev_last=None):
    """y_k = 16 x_k + cm1 x_{k+1} + cp1 x_{k-1}, x = 2c - 7, over a symbol stream.

    counts: the stream of counts c; the first symbol's predecessor is prev_last (a count) and
    the last symbol's successor does not exist, so y has len(counts) - 1 entries.
    """
    x = 2 * np.asarray(counts, dtype=np.int64) - 7
    xp = np.concatenate([[2 * prev_last - 7 if prev_last is not None else 0], x[:-1]])
    y = 16 * x[:-1] + cm1 * x[1:] + cp1 * xp[:-1]
    return y


def dfe(y, h1, level, d_init=0):
    """d_k = (y_k - h1 (2 d_{k-1} - 1) >= 0); err_k = 1 when z_k - level (2 d_k - 1) < 0."""
    d = np.zeros(len(y), dtype=np.uint8)
    e = np.zeros(len(y), dtype=np.uint8)
    p = d_init
    for k, yk in enumerate(y):
        z = int(yk) - h1 * (2 * p - 1)
        d[k] = 1 if z >= 0 else 0
        e[k] = 1 if z - level * (2 * int(d[k]) - 1) < 0 else 0
        p = int(d[k])
    return d, e


def adc_codes(v, lsb=30.0):
    """3-bit flash transfer: comparator j (1..7) fires when v > (j - 4) * lsb; returns 7-bit words."""
    v = np.asarray(v, dtype=float)
    th = (np.arange(1, 8) - 4) * lsb
    fired = (v[:, None] > th[None, :]).astype(np.int64)
    return (fired << np.arange(7)[None, :]).sum(axis=1)


def isi_channel(bits, taps, amp):
    """Sampled NRZ through a short ISI channel: v_k = amp * sum_i taps[i] a_{k - i + pre}, a = 2b - 1.

    taps is (pre-cursor, main, post-cursor, ...): taps[0] multiplies the next symbol.
    """
    a = 2.0 * np.asarray(bits, dtype=float) - 1.0
    v = np.zeros(len(a))
    for i, h in enumerate(taps):
        sh = i - 1
        if sh < 0:
            v[:sh] += h * a[-sh:]
        elif sh == 0:
            v += h * a
        else:
            v[sh:] += h * a[:-sh]
    return amp * v


def chain(codes, cm1, cp1, h1, level):
    """rx_core's data path on a symbol stream of 7-bit codes: decisions and error signs.

    Symbol 0's predecessor is the FFE's reset value (count 3, x = -1) and the DFE starts from
    d = 0; the last symbol has no successor, so the result has len(codes) - 1 entries.
    """
    counts = [thermo_count(c) for c in codes]
    y = ffe(counts, cm1, cp1, prev_last=3)
    return dfe(y, h1, level, d_init=0)


def fit_taps(codes, bits):
    """Least-squares taps for rx_core from a training window (codes and the sent bits, aligned).

    Solves 16 x_k = -cm1 x_{k+1} - cp1 x_{k-1} + h1 a_{k-1} + level a_k (a = 2b - 1) so that
    z_k = y_k - h1 a_{k-1} sits at level a_k; rounds and clips to the port widths.
    Returns dict(cm1, cp1, h1, level).
    """
    x = 2.0 * np.array([thermo_count(c) for c in codes]) - 7.0
    a = 2.0 * np.asarray(bits, dtype=float) - 1.0
    k = np.arange(1, len(x) - 1)
    A = np.stack([-x[k + 1], -x[k - 1], a[k - 1], a[k]], axis=1)
    sol, *_ = np.linalg.lstsq(A, 16.0 * x[k], rcond=None)
    cm1, cp1, h1, level = (int(round(v)) for v in sol)
    return dict(cm1=int(np.clip(cm1, -32, 31)), cp1=int(np.clip(cp1, -32, 31)),
                h1=int(np.clip(h1, -128, 127)), level=int(np.clip(level, 0, 1023)))


def eye_scan(z, d, voff, side, n_bits, mask=0xFFFFFFFF):
    """rtl/eye_scan.sv over a symbol stream from its start: s_k = (z_k >= voff); symbol k is
    taken when mask[k mod 32] = 1 and d_k != side (side 0 the ones' rail, 1 the zeros'),
    in time order until n_bits are taken; a taken symbol with s_k != d_k is a mismatch.
    Returns (bits, mismatches)."""
    bits = mismatches = 0
    for k, (zk, dk) in enumerate(zip(z, d)):
        if bits == n_bits:
            break
        if (mask >> (k % 32)) & 1 and int(dk) != side:
            s = 1 if int(zk) >= voff else 0
            bits += 1
            mismatches += int(s != int(dk))
    return bits, mismatches
