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

    def push(self, word, sel=None, hold=False):
        """One valid word. hold: the word is skipped (neither checked nor used to lock); a
        locked checker steps its prediction over it, counts and window unchanged."""
        if sel is not None and self.select(sel):
            return
        rx = [(word >> i) & 1 for i in range(32)]
        if self.sel not in POLYS:
            return
        n, m = POLYS[self.sel]
        if hold:
            if self.locked:
                s = list(self.hist)
                for j in range(32, 64):
                    s.append(s[j - n] ^ s[j - m])
                self.hist = s[32:]
            return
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


def dfe(y, h1, level, d_init=0, offset=0, with_z=False):
    """z_k = y_k - offset - h1 (2 d_{k-1} - 1); d_k = (z_k >= 0);
    err_k = 1 when z_k - level (2 d_k - 1) < 0. Returns (d, err), or (d, err, z) with with_z."""
    d = np.zeros(len(y), dtype=np.uint8)
    e = np.zeros(len(y), dtype=np.uint8)
    z = np.zeros(len(y), dtype=np.int64)
    p = d_init
    for k, yk in enumerate(y):
        z[k] = int(yk) - offset - h1 * (2 * p - 1)
        d[k] = 1 if z[k] >= 0 else 0
        e[k] = 1 if z[k] - level * (2 * int(d[k]) - 1) < 0 else 0
        p = int(d[k])
    return (d, e, z) if with_z else (d, e)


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


class RegsMap:
    """rtl/regs.sv's register map and its APB behaviour, bit-exact.

    MAP: address -> (name, access, fields); access is "RW" (read/write), "RO" (read-only, a
    write is pslverr) or "WP" (write pulse: each field high one cycle after its write, reads 0).
    fields: name -> (lsb, width, reset, port, port_lsb): the field sits at word bits
    [lsb+width-1:lsb]; port is the DUT port it drives (RW, WP) or reads (RO), port_lsb the
    field's first bit in that port (only the trim readback is a slice); port None is a constant
    (the ID word). Signed fields are their two's-complement bits. An address not in MAP
    (paddr[1:0] != 0 included) is unmapped: pslverr on a read or a write, and reads 0.
    """
    MAP = {
        0x00: ("ID", "RO", {"id": (0, 32, 0x54560102, None, 0)}),
        0x04: ("SCRATCH", "RW", {"scratch": (0, 32, 0, None, 0)}),
        0x08: ("CMD", "WP", {"soft_rst": (0, 1, 0, "soft_rst", 0),
                             "tap_load": (1, 1, 0, "tap_load", 0),
                             "cal_start": (2, 1, 0, "cal_start", 0),
                             "scan_start": (3, 1, 0, "scan_start", 0),
                             "gen_inj_err": (4, 1, 0, "gen_inj_err", 0),
                             "seq_start": (5, 1, 0, "seq_start", 0)}),
        0x0C: ("SEQ_CTRL", "RW", {"seq_auto": (0, 1, 1, "seq_auto", 0)}),
        0x10: ("TO_CAL", "RW", {"to_cal": (0, 24, 0x001000, "to_cal", 0)}),
        0x14: ("TO_TRAIN", "RW", {"to_train": (0, 24, 0x000800, "to_train", 0)}),
        0x18: ("TO_LOCK", "RW", {"to_lock": (0, 24, 0x000100, "to_lock", 0)}),
        0x1C: ("TAP_INIT0", "RW", {"cm1_init": (0, 6, 0, "cm1_init", 0),
                                   "cp1_init": (8, 6, 0, "cp1_init", 0),
                                   "h1_init": (16, 8, 0, "h1_init", 0)}),
        0x20: ("TAP_INIT1", "RW", {"level_init": (0, 10, 64, "level_init", 0),
                                   "offset_init": (16, 8, 0, "offset_init", 0)}),
        0x24: ("LMS_CTRL", "RW", {"lms_en": (0, 1, 1, "lms_en", 0),
                                  "lms_freeze": (1, 1, 0, "lms_freeze", 0),
                                  "lms_gear": (4, 2, 0, "lms_gear", 0),
                                  "en_cm1": (8, 1, 1, "en_cm1", 0),
                                  "en_cp1": (9, 1, 0, "en_cp1", 0),
                                  "en_h1": (10, 1, 1, "en_h1", 0),
                                  "en_level": (11, 1, 1, "en_level", 0),
                                  "en_offset": (12, 1, 1, "en_offset", 0)}),
        0x28: ("PRBS_CTRL", "RW", {"chk_en": (0, 1, 1, "chk_en", 0),
                                   "chk_sel": (4, 3, 0, "chk_sel", 0),
                                   "gen_en": (8, 1, 0, "gen_en", 0),
                                   "gen_sel": (12, 3, 0, "gen_sel", 0),
                                   "lpbk_en": (16, 1, 0, "lpbk_en", 0)}),
        0x2C: ("SCAN_CTRL", "RW", {"scan_voff": (0, 12, 0, "scan_voff", 0),
                                   "scan_side": (16, 1, 0, "scan_side", 0)}),
        0x30: ("SCAN_NBITS", "RW", {"scan_n_bits": (0, 32, 0x100000, "scan_n_bits", 0)}),
        0x34: ("CAL_CTRL", "RW", {"thr_first": (0, 3, 1, "thr_first", 0),
                                  "thr_last": (8, 3, 7, "thr_last", 0)}),
        0x38: ("TO_WAIT", "RW", {"to_wait": (0, 24, 100000, "to_wait", 0)}),
        0x40: ("TAPS0", "RO", {"cm1": (0, 6, 0, "cm1", 0), "cp1": (8, 6, 0, "cp1", 0),
                               "h1": (16, 8, 0, "h1", 0)}),
        0x44: ("TAPS1", "RO", {"level": (0, 10, 0, "level", 0),
                               "offset": (16, 8, 0, "offset", 0)}),
        0x48: ("CAL_STATUS", "RO", {"cal_busy": (0, 1, 0, "cal_busy", 0),
                                    "cal_done": (1, 1, 0, "cal_done", 0)}),
        0x4C: ("CAL_OOR", "RO", {"cal_oor": (0, 28, 0, "cal_oor", 0)}),
        0x50: ("SCAN_STATUS", "RO", {"scan_busy": (0, 1, 0, "scan_busy", 0),
                                     "scan_done": (1, 1, 0, "scan_done", 0)}),
        0x54: ("SCAN_BITS", "RO", {"scan_bits": (0, 32, 0, "scan_bits", 0)}),
        0x58: ("SCAN_MISM", "RO", {"scan_mismatches": (0, 32, 0, "scan_mismatches", 0)}),
        0x5C: ("CHK_STATUS", "RO", {"chk_locked": (0, 1, 0, "chk_locked", 0)}),
        0x60: ("CHK_ERRORS", "RO", {"chk_errors": (0, 32, 0, "chk_errors", 0)}),
        0x64: ("CHK_BITS", "RO", {"chk_bits": (0, 32, 0, "chk_bits", 0)}),
        0x68: ("CHK_RELOCKS", "RO", {"chk_relocks": (0, 16, 0, "chk_relocks", 0)}),
        0x6C: ("SEQ_STATUS", "RO", {"seq_state": (0, 3, 0, "seq_state", 0),
                                    "flag_to_cal": (8, 1, 0, "flag_to_cal", 0),
                                    "flag_to_train": (9, 1, 0, "flag_to_train", 0),
                                    "flag_to_lock": (10, 1, 0, "flag_to_lock", 0),
                                    "flag_cal_oor": (11, 1, 0, "flag_cal_oor", 0),
                                    "flag_done": (12, 1, 0, "flag_done", 0)}),
        **{0x80 + 4 * w: (f"TRIM{w}", "RO",
                          {f"trim{w}": (0, 8 if w == 5 else 32, 0, "trim", 32 * w)})
           for w in range(6)},
    }
    ID = 0x54560102

    def __init__(self):
        """The state after presetn: every RW field at its reset value."""
        self.fields = {f: spec[2] for _, acc, fs in self.MAP.values() if acc == "RW"
                       for f, spec in fs.items()}

    @classmethod
    def mask(cls, addr):
        """The word bits that hold a field at addr."""
        return sum(((1 << w) - 1) << lsb for lsb, w, *_ in cls.MAP[addr][2].values())

    def write(self, addr, data):
        """A write access: (pslverr, pulses) with pulses {port: 1} of the fields set (WP).
        Errored (unmapped or RO): nothing changes."""
        if addr not in self.MAP or self.MAP[addr][1] == "RO":
            return 1, {}
        _, acc, fs = self.MAP[addr]
        pulses = {}
        for f, (lsb, w, *_r) in fs.items():
            v = (data >> lsb) & ((1 << w) - 1)
            if acc == "RW":
                self.fields[f] = v
            elif v:
                pulses[f] = 1
        return 0, pulses

    def read(self, addr, status):
        """A read access: (pslverr, prdata); status maps each RO port to its value (ints)."""
        if addr not in self.MAP:
            return 1, 0
        _, acc, fs = self.MAP[addr]
        word = 0
        for f, (lsb, w, reset, port, plsb) in fs.items():
            if acc == "RW":
                v = self.fields[f]
            elif acc == "WP":
                v = 0
            elif port is None:
                v = reset
            else:
                v = status[port] >> plsb
            word |= (v & ((1 << w) - 1)) << lsb
        return 0, word

    def controls(self):
        """Each level control port's value (RW fields with a port)."""
        return {spec[3]: self.fields[f] for _, acc, fs in self.MAP.values() if acc == "RW"
                for f, spec in fs.items() if spec[3] is not None}
class Seq:
    """rtl/seq.sv cycle by cycle: call step() once a clk_core edge with that cycle's inputs; it
    returns the outputs of the next cycle (all of seq's outputs are registered).

    States RESET 0, CAL 1, TRAIN 2, LOCK 3, MISSION 4, FAIL 5, WAIT 6. n counts the cycles
    already spent in a step (0 in its first); r the cycles of chk_locked in a row in LOCK before
    this one.
      RESET    auto -> WAIT (to_wait = 0: CAL)
      WAIT     n + 1 >= to_wait -> CAL
      CAL      cal_done with n >= 1 -> TRAIN (cal_oor_any then sets flag_cal_oor);
               else n + 1 >= to_cal -> FAIL, flag_to_cal
      TRAIN    n + 1 >= to_train -> LOCK; gear FAST for n < to_train // 2, then SLOW
      LOCK     chk_locked and r + 1 >= lock_hold -> MISSION; else n + 1 >= to_lock -> FAIL,
               flag_to_lock
      MISSION  not chk_locked -> LOCK, flag_lol
      hold     in TRAIN, LOCK, MISSION: state, n, r and the outputs stay
      start    from RESET or WAIT -> WAIT (to_wait = 0: CAL), from any other state -> CAL;
               flags and chk_en cleared
    """
    RESET, CAL, TRAIN, LOCK, MISSION, FAIL, WAIT = range(7)
    FLAGS = ("flag_to_cal", "flag_cal_oor", "flag_to_train", "flag_to_lock", "flag_lol",
             "flag_done")

    def __init__(self, gear_fast=0, gear_slow=2, gear_mission=3, lock_hold=8):
        self.gear_fast, self.gear_slow, self.gear_mission = gear_fast, gear_slow, gear_mission
        self.lock_hold = lock_hold
        self.reset()

    def reset(self):
        self.state, self.n, self.r = self.RESET, 0, 0
        self.out = dict(state=self.RESET, cal_start=0, load_taps=0, adapt_en=0, freeze=1,
                        gear=self.gear_fast, mission=0, chk_en=0,
                        **{f: 0 for f in self.FLAGS})
        return dict(self.out)

    def step(self, start=0, auto=0, to_cal=0, to_train=0, to_lock=0, cal_done=0, cal_oor_any=0,
             chk_locked=0, to_wait=0, hold=0):
        s, n, r = self.state, self.n, self.r
        held = bool(hold) and s in (self.TRAIN, self.LOCK, self.MISSION)
        ns = s
        if s == self.RESET:
            if auto:
                ns = self.WAIT if to_wait else self.CAL
        elif s == self.WAIT:
            if n + 1 >= to_wait:
                ns = self.CAL
        elif s == self.CAL:
            if cal_done and n >= 1:
                ns = self.TRAIN
            elif n + 1 >= to_cal:
                ns = self.FAIL
        elif s == self.TRAIN:
            if n + 1 >= to_train:
                ns = self.LOCK
        elif s == self.LOCK:
            if chk_locked and r + 1 >= self.lock_hold:
                ns = self.MISSION
            elif n + 1 >= to_lock:
                ns = self.FAIL
        elif s == self.MISSION:
            if not chk_locked:
                ns = self.LOCK
        else:
            ns = self.FAIL
        if held:
            ns = s
        if start:
            ns = self.WAIT if s in (self.RESET, self.WAIT) and to_wait else self.CAL
        enter = bool(start) or ns != s
        if held and not start:
            nn, nr = n, r
        else:
            nn = 0 if enter or ns not in (self.WAIT, self.CAL, self.TRAIN, self.LOCK) else n + 1
            nr = r + 1 if (not enter and ns == self.LOCK and chk_locked) else 0
        active = ns in (self.TRAIN, self.LOCK, self.MISSION)
        o = self.out
        o["state"] = ns
        o["cal_start"] = int(enter and ns == self.CAL)
        o["load_taps"] = int(enter and ns == self.TRAIN)
        o["adapt_en"], o["freeze"] = int(active), int(not active)
        if ns == self.TRAIN:
            o["gear"] = self.gear_fast if nn < to_train // 2 else self.gear_slow
        elif ns in (self.LOCK, self.MISSION):
            o["gear"] = self.gear_mission
        else:
            o["gear"] = self.gear_fast
        o["mission"] = int(ns == self.MISSION)
        if enter and ns in (self.WAIT, self.CAL):
            o["chk_en"] = 0
            for f in self.FLAGS:
                o[f] = 0
        else:
            if ns == self.LOCK:
                o["chk_en"] = 1
            if s == self.CAL and ns == self.FAIL:
                o["flag_to_cal"] = 1
            if s == self.CAL and ns == self.TRAIN and cal_oor_any:
                o["flag_cal_oor"] = 1
            if s == self.LOCK and ns == self.FAIL:
                o["flag_to_lock"] = 1
            if s == self.MISSION and ns == self.LOCK:
                o["flag_lol"] = 1
            if ns == self.MISSION:
                o["flag_done"] = 1
        self.state, self.n, self.r = ns, nn, nr
        return dict(o)


class OffsetCal:
    """rtl/offset_cal.sv, one clk_core edge a call (the search, not the comparators).

    Comparator j (1..7) of slice k is index i = 7k + j - 1; trims are kept as signed values
    v = (ts ? +mag : -mag) in self.v[i] (self.codes() gives the {ts, mag} codes). The input
    stage registers each word's counts (comparator j's ones a slice) and sym_valid; the search
    takes them one edge later. A trial at threshold j, for each slice k: mid = floor((lo + hi) /
    2); SETTLE + 1 valid words of the input stage discarded (the one it takes at the edge that
    changes the trim, then SETTLE more); ones = the sum of the next N_AVG (NDEC = 8 N_AVG);
    ones > NDEC/2 -> lo = mid, ones_lo = ones, else hi = mid, ones_hi = ones. After TRIM_W trials
    (hi = lo + 1): lo = -(M+1) -> -M, oor; hi = M+1 -> +M, oor; else ones_lo + ones_hi <= NDEC ->
    lo, else hi.
    Range: start takes (j_first, j_last) = (thr_first, thr_last) if 1 <= thr_first <= thr_last
    <= 7, else (1, 7); it clears the oor flags of thresholds j_first..j_last only, sets j =
    j_first, and the search over j_last ends the run.
    """

    def __init__(self, trim_w=6, settle=2, n_avg=4):
        self.trim_w, self.settle, self.n_avg = trim_w, settle, n_avg
        self.m = (1 << (trim_w - 1)) - 1
        self.ndec = 8 * n_avg
        self.reset()

    def reset(self):
        self.pc_q, self.v_q = [0] * 4, 0
        self.busy, self.j, self.wcnt, self.step = False, 0, 0, 0
        self.j_last = 7
        self.v = [0] * 28
        self.done = False
        self.oor = [0] * 28
        self._new_search()

    def _new_search(self):
        self.lo, self.hi = [-(self.m + 1)] * 4, [self.m + 1] * 4
        self.acc, self.olo, self.ohi = [0] * 4, [0] * 4, [0] * 4

    def code(self, v):
        """Signed value -> sign-magnitude code {ts, mag} (v = 0 -> 0)."""
        return ((1 if v > 0 else 0) << (self.trim_w - 1)) | abs(v)

    def codes(self):
        return [self.code(v) for v in self.v]

    def trim_bus(self):
        return sum(c << (self.trim_w * i) for i, c in enumerate(self.codes()))

    def cal_thr(self):
        return self.j

    def oor_bus(self):
        return sum(b << i for i, b in enumerate(self.oor))

    @staticmethod
    def thr_range(thr_first, thr_last):
        """(j_first, j_last) that a start takes from thr_first, thr_last."""
        if 1 <= thr_first <= thr_last <= 7:
            return thr_first, thr_last
        return 1, 7

    def clock(self, start, sym, sym_valid, thr_first=1, thr_last=7):
        """One rising edge with these inputs."""
        jb = max(self.j, 1) - 1
        pc = [sum((sym >> (7 * (4 * r + k) + jb)) & 1 for r in range(8)) for k in range(4)]
        pc_q, v_q = self.pc_q, self.v_q
        self.pc_q, self.v_q = pc, int(bool(sym_valid))
        self._search(start, pc_q, v_q, thr_first, thr_last)

    def _search(self, start, pc_q, v_q, thr_first=1, thr_last=7):
        if start:
            jf, jl = self.thr_range(thr_first, thr_last)
            self.busy, self.j, self.wcnt, self.step, self.done = True, jf, 0, 0, False
            self.j_last = jl
            for i in range(28):
                if jf <= i % 7 + 1 <= jl:
                    self.oor[i] = 0
            self._new_search()
            for k in range(4):
                self.v[7 * k + jf - 1] = 0
            return
        if not (self.busy and v_q):
            return
        j = self.j
        ones = [self.acc[k] + pc_q[k] for k in range(4)]
        if self.wcnt < self.settle + 1:
            self.wcnt += 1
            return
        if self.wcnt < self.settle + self.n_avg:
            self.wcnt += 1
            self.acc = ones
            return
        self.wcnt = 0
        self.acc = [0] * 4
        for k in range(4):
            mid = (self.lo[k] + self.hi[k]) >> 1
            if ones[k] > self.ndec // 2:
                self.lo[k], self.olo[k] = mid, ones[k]
            else:
                self.hi[k], self.ohi[k] = mid, ones[k]
        if self.step < self.trim_w - 1:
            self.step += 1
            for k in range(4):
                self.v[7 * k + j - 1] = (self.lo[k] + self.hi[k]) >> 1
            return
        for k in range(4):
            i = 7 * k + j - 1
            if self.lo[k] == -(self.m + 1):
                self.v[i], self.oor[i] = self.hi[k], 1
            elif self.hi[k] == self.m + 1:
                self.v[i], self.oor[i] = self.lo[k], 1
            else:
                self.v[i] = self.lo[k] if self.olo[k] + self.ohi[k] <= self.ndec else self.hi[k]
                self.oor[i] = 0
        self.step = 0
        self._new_search()
        if j == self.j_last:
            self.busy, self.j, self.done = False, 0, True
        else:
            self.j = j + 1
            for k in range(4):
                self.v[7 * k + j] = 0
class SsLms:
    """rtl/sslms.sv, one clk_core edge a call to clock(): sign-sign LMS of cm1, cp1, h1, level
    and offset from a word of decisions d and error signs err (1 = negative).

    With a_k = 2 d_k - 1 and s_k = 1 - 2 err_k (the sign of e_k, 0 counted as +), a word sums
        g_cm1 = sum s_k a_{k+1}   g_cp1 = sum s_k a_{k-2}   g_h1 = sum s_k a_{k-1}
        g_level = sum s_k a_k     g_offset = sum s_k
    over its 32 symbols; a term whose neighbour lies in a word not yet seen counts 0, and
    symbol 31's g_cm1 term waits for the next word's d_0 (it is summed with that word). Each
    tap is an accumulator acc with FRAC fractional bits, tap = floor(acc / 2^FRAC):
        acc_cm1 -= g_cm1 << sh;  acc_cp1 -= g_cp1 << sh;  acc_h1 += g_h1 << sh;
        acc_level += g_level << sh;  acc_offset += g_offset << sh;  sh = FRAC - 6 - 2 gear,
    each saturated to [min << FRAC, (max << FRAC) + 2^FRAC - 1]. cp1_lag = 1 gives the
    regressor a_{k-1} for cp1 (the design that failed: see rtl/sslms.sv's header).

    Dither of the error slicer (dither=True, the RTL's DITHER = 1): a PRBS15 (x^15 + x^14 + 1,
    all ones after rst_n) steps 5 times on every in_valid word; while the block adapts (en and
    not freeze) err_level = clamp(level + u, 0, 1023) with u = lfsr[4:0] - 16 (-16..15 in z
    units, one ADC code), else err_level = level. err_level(en, freeze) is the port value in
    the cycle before clock() (the dfe's error slicer takes it).
    """
    FRAC = 12
    NAMES = ("cm1", "cp1", "h1", "level", "offset")
    RANGE = {"cm1": (-32, 31), "cp1": (-32, 31), "h1": (-128, 127), "level": (0, 1023),
             "offset": (-128, 127)}
    SIGN = {"cm1": -1, "cp1": -1, "h1": 1, "level": 1, "offset": 1}
    LFSR_SEED = 0x7FFF
    DITHER_STEPS = 5          # LFSR steps a word: u of successive words are disjoint bit runs

    def __init__(self, cp1_lag=2, dither=True):
        self.cp1_lag = cp1_lag
        self.dither_on = dither
        self.lfsr = self.LFSR_SEED
        self.acc = {n: 0 for n in self.NAMES}
        self.prev_valid = False
        self.pd = 0           # d_30 (bit 0) and d_31 (bit 1) of the previous word
        self.perr = 0         # err_31 of the previous word
        self.count = 0        # upd_count
        self.moved = 0        # moved[4:0], bit i = NAMES[i]

    def taps(self):
        return {n: self.acc[n] >> self.FRAC for n in self.NAMES}

    def dither(self, en=0, freeze=0):
        """u in this cycle: lfsr[4:0] - 16 while adapting (en, not freeze), else 0."""
        if not (self.dither_on and en and not freeze):
            return 0
        return (self.lfsr & 0x1F) - 16

    def err_level(self, en=0, freeze=0):
        """The error slicer's level in this cycle (the err_level port)."""
        return min(max(self.taps()["level"] + self.dither(en, freeze), 0), 1023)

    def sums(self, d, err):
        a = [2 * ((d >> k) & 1) - 1 for k in range(32)]
        s = [1 - 2 * ((err >> k) & 1) for k in range(32)]
        pv = self.prev_valid
        ap = [2 * ((self.pd >> i) & 1) - 1 if pv else 0 for i in range(2)]   # a_{-2}, a_{-1}
        ext = ap + a                                                          # a_{k} at ext[k+2]
        g = {"level": sum(s[k] * a[k] for k in range(32)),
             "offset": sum(s),
             "h1": sum(s[k] * ext[k + 1] for k in range(32)),
             "cp1": sum(s[k] * ext[k + 2 - self.cp1_lag] for k in range(32)),
             "cm1": sum(s[k] * a[k + 1] for k in range(31))
                    + ((1 - 2 * self.perr) * a[0] if pv else 0)}
        return g

    def clock(self, in_valid=0, d=0, err=0, gear=0, en=0, freeze=0, load=0, init=None,
              en_taps=(1, 1, 1, 1, 1)):
        """One rising edge; init: dict of the *_init inputs (used when load = 1)."""
        self.moved = 0
        if load:
            for n in self.NAMES:
                self.acc[n] = (init or {}).get(n, 0) << self.FRAC
            self.count = 0
        elif in_valid and en and not freeze:
            g = self.sums(d, err)
            sh = self.FRAC - 6 - 2 * gear
            old = self.taps()
            for i, n in enumerate(self.NAMES):
                if not en_taps[i]:
                    continue
                lo, hi = self.RANGE[n]
                v = self.acc[n] + self.SIGN[n] * (g[n] << sh)
                self.acc[n] = min(max(v, lo << self.FRAC), (hi << self.FRAC) + (1 << self.FRAC) - 1)
            new = self.taps()
            self.moved = sum(1 << i for i, n in enumerate(self.NAMES) if new[n] != old[n])
            self.count = min(self.count + 1, 0xFFFF)
        if in_valid:
            self.prev_valid = True
            self.pd = (d >> 30) & 3
            self.perr = (err >> 31) & 1
            for _ in range(self.DITHER_STEPS):
                self.lfsr = ((self.lfsr << 1) | (((self.lfsr >> 14) ^ (self.lfsr >> 13)) & 1)) & 0x7FFF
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


def cal_search(decide, trim_w=6):
    """offset_cal's search (rtl/offset_cal.sv, OffsetCal) on one comparator at one decision a
    trial, noise-free: the record that the lane's bench-rate cal transient makes (N_AVG = 1).

    decide(v) -> 0/1 is the comparator's decision at signed trim v (1 = more ones). Trials at
    mid = floor((lo + hi) / 2) from lo = -(M+1), hi = M+1, trim_w of them; the final trim is lo
    (with every decision equal, ones_lo + ones_hi = NDEC), or -M / +M when no trial had ones /
    zeros. Returns ({v: decision} in trial order, final v).
    """
    m = (1 << (trim_w - 1)) - 1
    lo, hi, tried = -(m + 1), m + 1, {}
    for _ in range(trim_w):
        mid = (lo + hi) >> 1
        tried[mid] = int(decide(mid))
        if tried[mid]:
            lo = mid
        else:
            hi = mid
    final = hi if lo == -(m + 1) else lo
    return tried, final


class Comparators:
    """The 28 comparators of the flash ADC with offsets and trims (as test_rx_core's FrontEnd):
    comparator j (1..7) of slice k, index i = 7k + j - 1, decides 1 when its input plus its own
    noise exceeds thr_j - off_i + v_i step (v_i the signed trim; ts = 1 raises the trip point).
    thr_mv: the seven nominal thresholds; off_mv: 28 offsets; step_mv: the trim step."""

    def __init__(self, off_mv, step_mv=2.3, thr_mv=None, noise_mv=0.0, seed=0):
        self.off = np.asarray(off_mv, dtype=float)
        self.step = step_mv
        self.thr = np.asarray(thr_mv if thr_mv is not None else (np.arange(1, 8) - 4) * 30.0)
        self.noise_mv = noise_mv
        self.rng = np.random.default_rng(seed)
        self.v = np.zeros(28, dtype=int)

    def cal_record(self, trim_w=6):
        """Each comparator's search at its own threshold, noise-free: ([{v: d}] * 28, [v] * 28);
        the trims are set to the finals."""
        tried, final = [], []
        for i in range(28):
            t, f = cal_search(lambda v, i=i: self.off[i] - v * self.step > 0, trim_w)
            tried.append(t)
            final.append(f)
        self.v = np.array(final)
        return tried, final

    def codes(self, v_mv):
        """7-bit words (bit j-1 = comparator j) for samples v_mv, symbol s taken by slice s % 4."""
        v = np.asarray(v_mv, dtype=float)
        k = np.arange(len(v)) % 4
        idx = 7 * k[:, None] + np.arange(7)[None, :]
        trip = self.thr[None, :] - self.off[idx] + self.v[idx] * self.step
        x = v[:, None] + (self.rng.normal(0.0, self.noise_mv, (len(v), 7)) if self.noise_mv > 0
                          else 0.0)
        fired = (x > trip).astype(np.int64)
        return (fired << np.arange(7)[None, :]).sum(axis=1)
