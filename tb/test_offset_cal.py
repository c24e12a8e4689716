"""offset_cal: the search against a model of the 28 comparators, cycle by cycle, and bit-exact
against models.OffsetCal at every clk_core edge.

Comparator model (this test's own, not the transistors'): comparator j (1..7) of slice k is
index i = 7k + j - 1, threshold thr_j = (j - 4) x 30 mV; its trip point is
thr_j - off_i + v_i x STEP, with off_i a seeded offset (sigma 20 mV), v_i the signed trim
(ts ? +mag : -mag) and STEP = 2.3 mV a code; each decision adds its own noise (sigma 1 mV).
In calibration (cal = 1) every slice's input is the calibration level thr_(cal_thr); in
mission it is a random level in +-120 mV a symbol. Residual of a comparator after calibration:
off_i - v_i x STEP. The bar: |residual| <= 1 STEP (2.3 mV) for every comparator whose offset is
in range (|off| <= (M - 0.5) STEP); a comparator beyond M + 0.5 steps must be flagged in cal_oor
and end at +-M; one inside M - 0.5 steps must not. test_step_spread draws every step apart.

Latency (rx_deser, architecture "Timing of one slice"): the word the DUT samples at edge n
was put on sym at edge n - 1; its symbol s was held 50 - s UI before edge n - 1. The trim, cal and
cal_thr that a symbol sees are the ones the DUT held ANALOG_UI before its hold instant (analog
settling), so a word taken too soon after a trim change mixes codes: every cycle checks that
each word the search sums was taken wholly at the trial's code and threshold.
"""
import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, Timer

from drive import start_core_clock
from models import OffsetCal

TRIM_W, SETTLE, N_AVG = 6, 2, 4        # the RTL's defaults; setup() reads the DUT's own
M = (1 << (TRIM_W - 1)) - 1
STEP = 2.3            # mV a code
SIGMA_OFF = 20.0      # mV
SIGMA_NOISE = 1.0     # mV a decision
ANALOG_UI = 8         # UI from a trim edge to its effect at the comparator (500 ps)
LATENCY_UI = 50       # hold edge of symbol 0 to the clk_core edge that puts the word on sym
PER_THR = TRIM_W * (SETTLE + 1 + N_AVG)      # cycles a threshold (+ 1: the input stage)
CAL_CYCLES = 7 * PER_THR
THR = np.array([(j - 4) * 30.0 for j in range(1, 8)])     # thr_j, j = 1..7


def setup(dut):
    """The parameters of the DUT as built (so that the tests run at any TRIM_W, SETTLE, N_AVG)."""
    global TRIM_W, SETTLE, N_AVG, M, PER_THR, CAL_CYCLES
    TRIM_W, SETTLE, N_AVG = (int(getattr(dut, p).value) for p in ("TRIM_W", "SETTLE", "N_AVG"))
    M = (1 << (TRIM_W - 1)) - 1
    PER_THR = TRIM_W * (SETTLE + 1 + N_AVG)
    CAL_CYCLES = 7 * PER_THR
    dut._log.info(f"TRIM_W {TRIM_W}, SETTLE {SETTLE}, N_AVG {N_AVG}: range +-{M} codes "
                  f"(+-{M * STEP:.1f} mV), {CAL_CYCLES} cycles a calibration")


def decode(bus):
    """trim bus -> 28 signed values."""
    out = []
    for i in range(28):
        c = (bus >> (TRIM_W * i)) & ((1 << TRIM_W) - 1)
        mag = c & M
        out.append(mag if c >> (TRIM_W - 1) else -mag)
    return out


class Bench:
    """The DUT, its comparator bank and the model, one clk_core cycle a call."""

    def __init__(self, dut, offsets, seed, tmap=None):
        setup(dut)
        self.dut = dut
        self.off = np.asarray(offsets, dtype=float)          # index i = 7k + j - 1
        # tmap[i, v + M]: comparator i's trip-point shift (mV) at signed trim v; uniform steps
        # unless given
        self.tmap = (np.outer(np.ones(28), np.arange(-M, M + 1) * STEP) if tmap is None
                     else np.asarray(tmap, dtype=float))
        self.rng = np.random.default_rng(seed)
        self.model = OffsetCal(TRIM_W, SETTLE, N_AVG)
        self.snap = []        # after edge n: (v[28], cal, cal_thr)
        self.n = 0
        self.pending = None   # (edges seen, valid) of the word in the DUT's input stage
        self.log = []         # per edge: (cal, cal_thr, cal_done)
        self.thr = (1, 7)     # thr_first, thr_last driven every cycle (start samples them)

    async def reset(self):
        start_core_clock(self.dut.clk)
        self.dut.rst_n.value = 0
        self.dut.start.value = 0
        self.dut.sym.value = 0
        self.dut.sym_valid.value = 0
        self.dut.thr_first.value, self.dut.thr_last.value = self.thr
        await Timer(1, unit="ps")
        for _ in range(2):
            await FallingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        self.model.reset()
        self.pending = None

    def state(self):
        d = self.dut
        return dict(trim=int(d.trim.value), cal=int(d.cal.value), busy=int(d.cal_busy.value),
                    thr=int(d.cal_thr.value), done=int(d.cal_done.value), oor=int(d.cal_oor.value))

    def check_model(self):
        s, m = self.state(), self.model
        want = dict(trim=m.trim_bus(), cal=int(m.busy), busy=int(m.busy), thr=m.cal_thr(),
                    done=int(m.done), oor=m.oor_bus())
        assert s == want, f"edge {self.n}: DUT {s} != model {want}"
        return s

    def setting(self, e):
        """(v, cal, cal_thr) held after edge e (reset state before the first edge)."""
        if e < 0 or not self.snap:
            return [0] * 28, 0, 0
        return self.snap[min(e, len(self.snap) - 1)]

    def word(self, n):
        """The word that the DUT samples at edge n (snap[n] is the state after that edge): rx_deser
        put it on sym at edge n - 1, and its symbol s was held LATENCY_UI - s UI before that;
        returns it and the edges whose settings its symbols saw."""
        w, seen = 0, set()
        for s in range(32):
            k = s % 4
            e = (32 * (n - 1) - LATENCY_UI + s - ANALOG_UI) // 32
            seen.add(e)
            v, cal, thr = self.setting(e)
            x = THR[thr - 1] if cal and thr else self.rng.uniform(-120.0, 120.0)
            idx = 7 * k + np.arange(7)
            trip = THR - self.off[idx] + self.tmap[idx, np.asarray(v)[idx] + M]
            dec = (x + self.rng.normal(0.0, SIGMA_NOISE, 7)) > trip
            w |= sum(int(b) << j for j, b in enumerate(dec)) << (7 * s)
        return w, seen

    def check_clean(self, seen, valid):
        """The word in the input stage, which the search takes at the coming edge: if it sums it
        (model before that edge: calibrating, past its SETTLE + 1 words), it must have been taken
        wholly at the trial's code and threshold (rx_deser latency, ANALOG_UI)."""
        m = self.model
        if not (valid and m.busy and m.wcnt >= SETTLE + 1):
            return
        for e in seen:
            v, cal, thr = self.setting(e)
            trial = [m.v[7 * k + m.j - 1] for k in range(4)]
            assert cal and thr == m.j and [v[7 * k + m.j - 1] for k in range(4)] == trial, \
                f"edge {self.n}: a summed word saw edge {e}'s setting {thr} {v}, trial {m.j} {trial}"

    async def cycle(self, start=0, valid=1):
        """Drive one word (and start), let one rising edge pass, check the DUT against the model."""
        if self.pending is not None and not start:
            self.check_clean(*self.pending)
        w, seen = self.word(self.n)
        self.pending = (seen, valid)
        self.dut.sym.value = w
        self.dut.sym_valid.value = valid
        self.dut.start.value = start
        self.dut.thr_first.value, self.dut.thr_last.value = self.thr
        self.model.clock(start, w, valid, *self.thr)
        await FallingEdge(self.dut.clk)
        self.n += 1
        s = self.check_model()
        self.snap.append((decode(s["trim"]), s["cal"], s["thr"]))
        self.log.append((s["cal"], s["thr"], s["done"]))
        self.dut.start.value = 0
        return s

    async def calibrate(self, valid_p=1.0, limit=None, thr=None, scramble=False):
        """A start pulse, then cycles until cal_done; returns the cycles from start to done.
        thr: (thr_first, thr_last) at the start (kept otherwise); scramble: random values on
        thr_first, thr_last in every cycle after the start (start alone samples them)."""
        limit = limit or 4 * CAL_CYCLES
        if thr is not None:
            self.thr = thr
        self.s_start = await self.cycle(start=1)
        self.nvalid = 1       # valid words on sym from the start edge to the one before cal_done
        for c in range(1, limit):
            valid = 1 if valid_p >= 1.0 else int(self.rng.random() < valid_p)
            if scramble:
                self.thr = tuple(int(x) for x in self.rng.integers(0, 8, 2))
            s = await self.cycle(valid=valid)
            if s["done"]:
                return c
            self.nvalid += valid
        raise AssertionError(f"no cal_done within {limit} cycles")

    def residuals(self):
        v = np.array(self.model.v)
        return self.off - self.tmap[np.arange(28), v + M]


def judge(bench, tag):
    """The residual bar and the cal_oor rule; returns the in-range residuals (mV).

    With T(v) = tmap[i, v + M]: in range means T(-M) + s(-M)/2 <= off <= T(M) - s(M)/2 (s the end
    steps); beyond means past T(+-M) by more than half the end step. Bar: |residual| <= the
    comparator's own step from its final code toward the residual's side."""
    r = bench.residuals()
    t = bench.tmap
    v = np.array(bench.model.v)
    oor = np.array(bench.model.oor)
    s_hi, s_lo = t[:, -1] - t[:, -2], t[:, 1] - t[:, 0]
    inr = (bench.off <= t[:, -1] - s_hi / 2) & (bench.off >= t[:, 0] + s_lo / 2)
    far = (bench.off > t[:, -1] + s_hi / 2) | (bench.off < t[:, 0] - s_lo / 2)
    bad = []
    for i in np.where(inr)[0]:
        c = v[i] + M
        local = (t[i, c + 1] - t[i, c]) if r[i] > 0 else (t[i, c] - t[i, c - 1])
        if abs(r[i]) > local:
            bad.append((int(i), round(bench.off[i], 2), int(v[i]), round(r[i], 2), round(local, 2)))
    assert not bad, f"{tag}: residual beyond its step (i, off, v, residual, step): {bad}"
    assert not oor[inr].any(), f"{tag}: cal_oor on in-range comparators {np.where(inr & (oor == 1))[0]}"
    assert oor[far].all(), f"{tag}: out-of-range comparators not flagged {np.where(far & (oor == 0))[0]}"
    assert all(v[i] == M * np.sign(bench.off[i]) for i in np.where(far)[0]), f"{tag}: saturated codes"
    return r[inr]


def report(dut, tag, r):
    a = np.abs(r) / STEP
    edges = [0, 0.25, 0.5, 0.75, 1.0, 1.5]
    hist = np.histogram(a, bins=edges)[0]
    dut._log.info(f"{tag}: {len(r)} comparators in range; residual mean {np.mean(r):+.3f} mV, "
                  f"rms {np.sqrt(np.mean(r ** 2)):.3f} mV, max |r| {np.max(np.abs(r)):.3f} mV "
                  f"({np.max(a):.3f} step); |r|/step in {edges}: {hist.tolist()}; "
                  f"<= 0.5 step: {np.mean(a <= 0.5) * 100:.1f} %")


def thr_runs(log):
    """cal_thr while cal = 1, run-length encoded: [(thr, cycles)]."""
    runs = []
    for cal, thr, _ in log:
        if not cal:
            continue
        if runs and runs[-1][0] == thr:
            runs[-1][1] += 1
        else:
            runs.append([thr, 1])
    return [tuple(x) for x in runs]


@cocotb.test()
async def test_random_offsets(dut):
    """8 seeded banks of 28 comparators (sigma 20 mV): residual bar, cal_oor rule, thresholds
    1..7 in order, TRIM_W (SETTLE + 1 + N_AVG) cycles each, cal low and cal_thr 0 after done."""
    resid = []
    for seed in range(8):
        rng = np.random.default_rng(1000 + seed)
        b = Bench(dut, rng.normal(0.0, SIGMA_OFF, 28), seed)
        await b.reset()
        cycles = await b.calibrate()
        assert cycles == CAL_CYCLES, f"seed {seed}: {cycles} cycles to cal_done, not {CAL_CYCLES}"
        runs = thr_runs(b.log)
        want = [(j, PER_THR) for j in range(1, 8)]
        assert runs == want, f"seed {seed}: cal_thr runs {runs}"
        s = b.state()
        assert (s["cal"], s["busy"], s["thr"], s["done"]) == (0, 0, 0, 1)
        r = judge(b, f"seed {seed}")
        report(dut, f"seed {seed}", r)
        resid.extend(r)
    report(dut, "all 8 seeds", np.array(resid))


@cocotb.test()
async def test_out_of_range(dut):
    """Planted offsets beyond +-M steps get cal_oor and +-M; ones just inside do not."""
    setup(dut)
    rng = np.random.default_rng(77)
    off = np.clip(rng.normal(0.0, SIGMA_OFF, 28), -(M - 2) * STEP, (M - 2) * STEP)
    planted = {0: M + 8.0, 6: -(M + 8.0), 7 * 2 + 3: M + 1.4, 7 * 3 + 1: -(M + 1.6),  # beyond
               7 * 1 + 2: M - 1.4, 7 * 1 + 4: -(M - 1.4)}                         # in range
    for i, o in planted.items():          # in steps (M = 31: 89.7, -89.7, 74.5, -75.0, 68.1, -68.1 mV)
        off[i] = o * STEP
    b = Bench(dut, off, 5)
    await b.reset()
    await b.calibrate()
    judge(b, "planted")
    oor = b.model.oor
    assert [i for i in range(28) if oor[i]] == [0, 6, 17, 22], f"cal_oor {oor}"
    v = b.model.v
    assert (v[0], v[6], v[17], v[22]) == (M, -M, M, -M)
    report(dut, "planted", judge(b, "planted"))


@cocotb.test()
async def test_step_spread(dut):
    """Trim steps that differ code by code (each drawn in 1.6..3.5 mV, the spread comp_trim
    measured at tt: single steps 1.62..3.45 mV), 4 seeded banks: the bar is then each
    comparator's own step next to its final code; the cal_oor rule at its own range ends."""
    setup(dut)
    resid = []
    for seed in range(4):
        rng = np.random.default_rng(2000 + seed)
        steps = rng.uniform(1.6, 3.5, (28, 2 * M))           # the step into each code from 0
        tm = np.zeros((28, 2 * M + 1))
        tm[:, M + 1:] = np.cumsum(steps[:, :M], axis=1)
        tm[:, :M] = -np.cumsum(steps[:, M:], axis=1)[:, ::-1]
        b = Bench(dut, rng.normal(0.0, SIGMA_OFF, 28), 20 + seed, tmap=tm)
        await b.reset()
        await b.calibrate()
        resid.extend(judge(b, f"step spread {seed}"))
    report(dut, "step spread, 4 seeds", np.array(resid))


@cocotb.test()
async def test_mission_hold(dut):
    """After cal_done: 400 cycles of mission data (sym_valid random) leave every trim, cal_oor
    and cal_done as they were; cal and cal_thr stay 0."""
    rng = np.random.default_rng(31)
    b = Bench(dut, rng.normal(0.0, SIGMA_OFF, 28), 31)
    await b.reset()
    await b.calibrate()
    s0 = b.state()
    assert s0["trim"] != 0
    for c in range(400):
        s = await b.cycle(valid=int(rng.random() < 0.7))
        assert s == s0, f"mission cycle {c}: {s} != {s0}"


@cocotb.test()
async def test_restart(dut):
    """A start in the middle of threshold 4 restarts at threshold 1 with cal_oor cleared; the
    run then takes the full count and meets the bar. A start after cal_done drops cal_done."""
    setup(dut)
    rng = np.random.default_rng(41)
    off = rng.normal(0.0, SIGMA_OFF, 28)
    off[7 * 2 + 1] = (M + 6) * STEP                       # so that cal_oor has a bit to clear
    b = Bench(dut, off, 41)
    await b.reset()
    await b.cycle(start=1)
    for _ in range(3 * PER_THR + 10):
        s = await b.cycle()
    assert s["thr"] == 4 and (s["oor"] >> 15) & 1, s
    cycles = await b.calibrate()
    assert cycles == CAL_CYCLES
    assert thr_runs(b.log)[-7:] == [(j, PER_THR) for j in range(1, 8)]
    i_restart = 3 * PER_THR + 11       # log index of the restart edge
    cal, thr, done = b.log[i_restart]
    assert (cal, thr, done) == (1, 1, 0)
    assert b.model.oor[15] == 1
    report(dut, "after restart", judge(b, "after restart"))
    s = await b.cycle(start=1)
    assert (s["done"], s["cal"], s["thr"], s["oor"]) == (0, 1, 1, 0), s


@cocotb.test()
async def test_reset_mid_cal(dut):
    """rst_n low in threshold 5 clears at once: trims to code 0, cal and cal_thr 0, cal_done and
    cal_oor 0; released, the block stays idle until start, then calibrates in full."""
    rng = np.random.default_rng(51)
    b = Bench(dut, rng.normal(0.0, SIGMA_OFF, 28), 51)
    await b.reset()
    await b.cycle(start=1)
    for _ in range(4 * PER_THR + 3):
        await b.cycle()
    assert b.state()["thr"] == 5 and b.state()["trim"] != 0
    await Timer(300, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    s = b.state()
    assert s == dict(trim=0, cal=0, busy=0, thr=0, done=0, oor=0), s
    b.model.reset()
    b.pending = None
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    b.snap.append((decode(0), 0, 0))
    b.n += 1
    for _ in range(20):
        s = await b.cycle()
        assert (s["cal"], s["trim"], s["done"]) == (0, 0, 0)
    assert await b.calibrate() == CAL_CYCLES
    judge(b, "after reset")


@cocotb.test()
async def test_valid_gaps(dut):
    """sym_valid low in about 30 % of the cycles: only valid words count (7 TRIM_W (SETTLE + 1 +
    N_AVG) of them), bit-exact with the model, the bar met."""
    rng = np.random.default_rng(61)
    b = Bench(dut, rng.normal(0.0, SIGMA_OFF, 28), 61)
    await b.reset()
    cycles = await b.calibrate(valid_p=0.7)
    assert b.nvalid == CAL_CYCLES and cycles > CAL_CYCLES + 50, (b.nvalid, cycles)
    dut._log.info(f"valid gaps: {cycles} cycles, {b.nvalid} valid words to cal_done")
    report(dut, "valid gaps", judge(b, "valid gaps"))


@cocotb.test()
async def test_dead_front_end(dut):
    """A dead front end (every comparator stuck at 0, then at 1) cannot pass as calibrated
    (design review R5's lesson): cal_done rises, but all 28 cal_oor bits are set and every code
    sits at -M (stuck at 0: never trips low enough) or +M (stuck at 1)."""
    for stuck, off in ((0, -1e3), (1, 1e3)):     # trip point thr - off: +-1 V away
        b = Bench(dut, np.full(28, off), 70 + stuck)
        await b.reset()
        assert await b.calibrate() == CAL_CYCLES
        s = b.state()
        assert s["oor"] == (1 << 28) - 1, f"stuck at {stuck}: cal_oor {s['oor']:07x}"
        want = -M if stuck == 0 else M
        assert decode(s["trim"]) == [want] * 28, f"stuck at {stuck}: {decode(s['trim'])}"


def thr_of(i):
    """Threshold j (1..7) of comparator index i = 7k + j - 1."""
    return i % 7 + 1


async def recal_range(dut, b, thr, want, tag, off_new=None, scramble=False):
    """From a calibrated bench: (optionally) new offsets, a start with thr = (thr_first,
    thr_last), and the checks of a calibration of thresholds want = (j_first, j_last): cal_oor
    of the range cleared at the start edge and the others kept, cal_thr j_first..j_last with
    PER_THR cycles each, cal_done (with cal, cal_busy, cal_thr falling) at the edge that ends
    j_last and not before, every trim and cal_oor bit of a threshold outside the range as it was,
    the bar on all 28 comparators. Returns the set of comparators in the range."""
    jf, jl = want
    inr = {i for i in range(28) if jf <= thr_of(i) <= jl}
    keep = sum(1 << i for i in range(28) if i not in inr)
    s0 = b.state()
    v0, oor0 = list(b.model.v), list(b.model.oor)
    if off_new is not None:
        b.off = np.asarray(off_new, dtype=float)
    b.log = []
    cycles = await b.calibrate(thr=thr, scramble=scramble)
    st = b.s_start
    assert (st["cal"], st["busy"], st["thr"], st["done"]) == (1, 1, jf, 0), \
        f"{tag}: start edge {st}"
    assert st["oor"] == s0["oor"] & keep, f"{tag}: cal_oor at the start edge {st['oor']:07x}, " \
        f"before {s0['oor']:07x}, keep {keep:07x}"
    n_thr = jl - jf + 1
    assert cycles == n_thr * PER_THR, f"{tag}: {cycles} cycles to cal_done, not {n_thr} x {PER_THR}"
    assert [d for _, _, d in b.log[:-1]] == [0] * (len(b.log) - 1), f"{tag}: cal_done early"
    assert thr_runs(b.log) == [(j, PER_THR) for j in range(jf, jl + 1)], \
        f"{tag}: cal_thr runs {thr_runs(b.log)}"
    s = b.state()
    assert (s["cal"], s["busy"], s["thr"], s["done"]) == (0, 0, 0, 1), f"{tag}: after done {s}"
    v1 = decode(s["trim"])
    out = [i for i in range(28) if i not in inr]
    assert [v1[i] for i in out] == [v0[i] for i in out], f"{tag}: a trim outside the range moved"
    assert s["oor"] & keep == s0["oor"] & keep, f"{tag}: a cal_oor bit outside the range moved"
    assert [b.model.oor[i] for i in out] == [oor0[i] for i in out]
    report(dut, tag, judge(b, tag))
    return inr


async def calibrated_bench(dut, seed, planted):
    """A bank (offsets seeded, planted {i: offset in steps}) calibrated over the whole range."""
    setup(dut)
    rng = np.random.default_rng(seed)
    off = np.clip(rng.normal(0.0, SIGMA_OFF, 28), -(M - 2) * STEP, (M - 2) * STEP)
    for i, o in planted.items():
        off[i] = o * STEP
    b = Bench(dut, off, seed)
    await b.reset()
    assert await b.calibrate() == CAL_CYCLES
    judge(b, f"seed {seed} full range")
    return b, rng


def redraw(b, rng, inr, planted=None):
    """New offsets for the comparators in inr (the others as they were), planted ones set."""
    off = b.off.copy()
    for i in inr:
        off[i] = np.clip(rng.normal(0.0, SIGMA_OFF), -(M - 2) * STEP, (M - 2) * STEP)
    for i, o in (planted or {}).items():
        off[i] = o * STEP
    return off


@cocotb.test()
async def test_range_one_threshold(dut):
    """Range 3..3 after a full calibration whose comparators then drift (threshold 3's redrawn):
    only threshold 3's four trims and cal_oor bits change (comparator 2, beyond range before,
    comes back in range and loses its flag; comparator 12 at threshold 6 keeps its flag and
    +M); one threshold's PER_THR cycles to cal_done. Then 7..7 and 1..1, the range's ends."""
    planted = {2: M + 6.0, 12: M + 8.0, 7 * 3 + 2: -(M + 7.0)}       # thresholds 3, 6, 3
    b, rng = await calibrated_bench(dut, 81, planted)
    assert [i for i in range(28) if b.model.oor[i]] == [2, 12, 23]
    inr = {i for i in range(28) if thr_of(i) == 3}
    off = redraw(b, rng, inr, {23: -(M + 7.0)})                    # 23 stays beyond -M
    await recal_range(dut, b, (3, 3), (3, 3), "range 3..3", off)
    assert [i for i in range(28) if b.model.oor[i]] == [12, 23]
    assert b.model.v[12] == M and b.model.v[23] == -M
    for thr in ((7, 7), (1, 1)):
        inr = {i for i in range(28) if thr_of(i) == thr[0]}
        await recal_range(dut, b, thr, thr, f"range {thr[0]}..{thr[1]}", redraw(b, rng, inr))


@cocotb.test()
async def test_range_middle(dut):
    """Range 2..5 (thresholds 2..5 redrawn, a planted out-of-range comparator at 4; flags at 1
    and 7 before): thresholds 2..5 in order, 4 PER_THR cycles, 1, 6, 7 untouched; thr_first and
    thr_last scrambled after the start edge change nothing (start alone samples them); then the
    same with sym_valid low in about 30 % of the cycles."""
    planted = {0: -(M + 6.0), 7 * 2 + 6: M + 6.0}                  # thresholds 1, 7
    b, rng = await calibrated_bench(dut, 82, planted)
    inr = {i for i in range(28) if 2 <= thr_of(i) <= 5}
    off = redraw(b, rng, inr, {7 * 1 + 3: M + 9.0})               # slice 1, threshold 4
    await recal_range(dut, b, (2, 5), (2, 5), "range 2..5", off, scramble=True)
    assert [i for i in range(28) if b.model.oor[i]] == [0, 10, 20]
    b.thr = (2, 5)
    off = redraw(b, rng, inr)
    b.off = off
    b.log = []
    cycles = await b.calibrate(valid_p=0.7)
    assert b.nvalid == 4 * PER_THR and cycles > 4 * PER_THR + 20, (b.nvalid, cycles)
    assert thr_runs(b.log)[0][0] == 2 and thr_runs(b.log)[-1][0] == 5
    assert [i for i in range(28) if b.model.oor[i]] == [0, 20]
    report(dut, "range 2..5, valid gaps", judge(b, "range 2..5, valid gaps"))


@cocotb.test()
async def test_range_invalid_is_whole(dut):
    """thr_first/thr_last of 0/0, 5/2 (reversed), 0/4 and 3/0 each calibrate the whole range
    1..7 (7 PER_THR cycles, every cal_oor bit cleared at the start edge, every threshold
    searched again), as 1/7 does."""
    planted = {5: M + 6.0, 7 * 3 + 1: -(M + 6.0)}                   # thresholds 6, 2
    b, rng = await calibrated_bench(dut, 83, planted)
    for n, thr in enumerate(((0, 0), (5, 2), (0, 4), (3, 0))):
        off = redraw(b, rng, set(range(28)), planted if n % 2 else None)
        inr = await recal_range(dut, b, thr, (1, 7), f"thr {thr[0]}/{thr[1]}", off)
        assert inr == set(range(28))
        want = [5, 22] if n % 2 else []
        assert [i for i in range(28) if b.model.oor[i]] == want, f"thr {thr}: {b.model.oor}"


@cocotb.test()
async def test_range_restart(dut):
    """A start with range 6..7 in the middle of threshold 4 of a full run: the run goes on at 6
    and ends after 7 (2 PER_THR cycles); thresholds 1..3 keep the codes and flags the first run
    gave them, 5 its code from before, 4 the trial codes it had when interrupted (the header's
    rule), the cal_oor bits of 6 and 7 cleared at the start edge; a full run afterwards
    calibrates all 28 again."""
    planted = {7 * 1 + 1: M + 6.0, 7 * 2 + 6: -(M + 6.0)}           # thresholds 2, 7
    b, rng = await calibrated_bench(dut, 84, planted)
    b.off = redraw(b, rng, set(range(28)), planted)
    await b.cycle(start=1)
    for _ in range(3 * PER_THR + 10):
        s = await b.cycle()
    assert s["thr"] == 4 and (s["oor"] >> 8) & 1 and (s["oor"] >> 20) & 1 == 0, s
    v_mid, oor_mid = decode(s["trim"]), s["oor"]
    b.thr = (6, 7)
    b.log = []
    cycles = await b.calibrate()
    assert cycles == 2 * PER_THR and thr_runs(b.log) == [(6, PER_THR), (7, PER_THR)]
    assert b.s_start["oor"] == oor_mid & ~(0x60 * 0x204081) & ((1 << 28) - 1)
    v = b.model.v
    out = [i for i in range(28) if thr_of(i) <= 5]
    assert [v[i] for i in out] == [v_mid[i] for i in out]
    assert [i for i in range(28) if b.model.oor[i]] == [8, 20]
    b.thr = (1, 7)
    assert await b.calibrate() == CAL_CYCLES
    report(dut, "after a range restart", judge(b, "after a range restart"))
