"""sslms: bit-exact against models.SsLms (taps, moved, upd_count and err_level every cycle) on
random d/err streams in each gear, saturation at every tap's ends, freeze, load, the enables, the
error slicer's dither, no c0, and a closed loop with models.ffe / models.dfe around the DUT on a
stated channel (the dfe's level is the DUT's err_level, as in rx_core)."""
import random

import numpy as np
import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
import models
from models import SsLms

NAMES = SsLms.NAMES
WIDTH = {"cm1": 6, "cp1": 6, "h1": 8, "level": 10, "offset": 8}
SIGNED = {"cm1": True, "cp1": True, "h1": True, "level": False, "offset": True}


def read_taps(dut):
    out = {}
    for n in NAMES:
        v = int(getattr(dut, n).value)
        w = WIDTH[n]
        out[n] = v - (1 << w) if SIGNED[n] and v >> (w - 1) else v
    return out


def set_inputs(dut, in_valid=0, d=0, err=0, gear=0, en=0, freeze=0, load=0, init=None,
               en_taps=(1, 1, 1, 1, 1)):
    init = init or {}
    dut.in_valid.value = in_valid
    dut.d.value = d
    dut.err.value = err
    dut.gear.value = gear
    dut.en.value = en
    dut.freeze.value = freeze
    dut.load.value = load
    for n in NAMES:
        getattr(dut, n + "_init").value = init.get(n, 0) & ((1 << WIDTH[n]) - 1)
    for n, e in zip(NAMES, en_taps):
        getattr(dut, "en_" + n).value = e


async def reset(dut, start_clock=True):
    """rst_n low for two cycles; returns a fresh model."""
    if start_clock:
        start_core_clock(dut.clk)
    set_inputs(dut)
    dut.rst_n.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    return SsLms()


def check(dut, m, what, en=0, freeze=0):
    """Taps, moved, upd_count and err_level (with this cycle's en, freeze) against the model."""
    got = read_taps(dut)
    assert got == m.taps(), f"{what}: taps {got} != model {m.taps()}"
    el = int(dut.err_level.value)
    assert el == m.err_level(en, freeze), f"{what}: err_level {el} != model {m.err_level(en, freeze)}"
    assert int(dut.moved.value) == m.moved, f"{what}: moved {int(dut.moved.value):05b} != {m.moved:05b}"
    assert int(dut.upd_count.value) == m.count, f"{what}: upd_count {int(dut.upd_count.value)} != {m.count}"


async def cycle(dut, m, what, **inp):
    """Drive one cycle's inputs, clock DUT and model, compare after the edge."""
    set_inputs(dut, **inp)
    m.clock(**inp)
    await FallingEdge(dut.clk)
    check(dut, m, what, inp.get("en", 0), inp.get("freeze", 0))


def biased_word(rng, bias):
    """Random d; err_k equal to d_k with probability 1/2 + bias (|bias| <= 1/2), which pulls the
    level (and through the correlations the other taps) one way."""
    d = rng.getrandbits(32)
    err = 0
    for k in range(32):
        dk = (d >> k) & 1
        same = rng.random() < 0.5 + bias
        err |= (dk if same else 1 - dk) << k
    return d, err


@cocotb.test()
async def test_sslms_random_gears(dut):
    """Each gear: load random taps, 96 cycles of random d/err (90 % in_valid, biased in thirds
    +0.3, -0.3, 0 so that every tap moves), random per-tap enables every 16 cycles; taps, moved
    and upd_count bit-exact with the model every cycle. A reset between gears (history cleared)."""
    rng = random.Random(41)
    first = True
    for gear in range(4):
        m = await reset(dut, start_clock=first)
        first = False
        init = {n: rng.randint(*SsLms.RANGE[n]) // 2 for n in NAMES}
        await cycle(dut, m, f"gear {gear} load", load=1, init=init)
        en_taps = (1, 1, 1, 1, 1)
        moved_seen = 0
        for t in range(96):
            if t % 16 == 15:
                en_taps = tuple(rng.randint(0, 1) for _ in NAMES)
            bias = (0.3, -0.3, 0.0)[t // 32]
            d, err = biased_word(rng, bias)
            await cycle(dut, m, f"gear {gear} cycle {t}", in_valid=int(rng.random() < 0.9),
                        d=d, err=err, gear=gear, en=1, en_taps=en_taps)
            moved_seen |= m.moved
        if gear < 2:
            assert moved_seen == 0x1F, f"gear {gear}: not every tap moved ({moved_seen:05b})"


@cocotb.test()
async def test_sslms_word_edges(dut):
    """The terms that cross a word edge: words whose only non-zero sums come from symbol 0's
    d_{-1}, d_{-2} and symbol 31's d_{+1} (the previous err_31). Bit-exact with the model, and
    the first word after rst_n drops those terms (prev_valid)."""
    rng = random.Random(43)
    m = await reset(dut)
    await cycle(dut, m, "load", load=1, init={"level": 100})
    for t in range(200):
        d, err = rng.getrandbits(32), rng.getrandbits(32)
        if t % 3 == 0:                       # extremes: all ones / zeros / alternating
            d = rng.choice([0, 0xFFFFFFFF, 0x55555555, 0xAAAAAAAA])
            err = rng.choice([0, 0xFFFFFFFF, d, ~d & 0xFFFFFFFF])
        await cycle(dut, m, f"edge word {t}", in_valid=1, d=d, err=err, gear=0, en=1)
        if t % 50 == 49:                     # rst_n: the next word has no predecessor
            m = await reset(dut, start_clock=False)
            await cycle(dut, m, "reload", load=1, init={"level": 100})


@cocotb.test()
async def test_sslms_saturation(dut):
    """d all ones with err all zeros (every sum +32) drives cm1, cp1 to -32 and h1, level,
    offset to their maxima; err all ones (every sum -32) drives them to the other ends. From
    loaded taps 4 LSB inside each end, gear 0 (1/2 LSB a word): 40 words each way; the taps
    stop at the ends exactly and stay, bit-exact with the model."""
    m = await reset(dut)
    near_a = {"cm1": -28, "cp1": -28, "h1": 123, "level": 1019, "offset": 123}
    near_b = {"cm1": 27, "cp1": 27, "h1": -124, "level": 4, "offset": -124}
    ends_a = {"cm1": -32, "cp1": -32, "h1": 127, "level": 1023, "offset": 127}
    ends_b = {"cm1": 31, "cp1": 31, "h1": -128, "level": 0, "offset": -128}
    for near, err, ends in ((near_a, 0, ends_a), (near_b, 0xFFFFFFFF, ends_b)):
        await cycle(dut, m, "load", load=1, init=near)
        for t in range(40):
            await cycle(dut, m, f"saturate word {t}", in_valid=1, d=0xFFFFFFFF, err=err,
                        gear=0, en=1)
            if t >= 9:                       # 4 LSB at 1/2 LSB a word: there after 8 words
                assert read_taps(dut) == ends, f"word {t}: {read_taps(dut)} != {ends}"
                if t > 9:
                    assert int(dut.moved.value) == 0, "a saturated tap moved"
    # and back from the ends reached last (bit-exact with the model)
    for t in range(4):
        await cycle(dut, m, f"leave word {t}", in_valid=1, d=0xFFFFFFFF, err=0, gear=0, en=1)


@cocotb.test()
async def test_sslms_freeze_load(dut):
    """freeze holds every tap and upd_count (history still tracked); en = 0 holds; each en_<tap>
    alone moves only its tap; load copies the *_init inputs with zero fractions (one word of
    sum -2 then takes level one below its init at gear 0), wins over freeze and over a word
    arriving with it, and clears upd_count; rst_n clears all. Bit-exact with the model."""
    rng = random.Random(47)
    m = await reset(dut)
    init = {"cm1": -3, "cp1": 5, "h1": -20, "level": 300, "offset": 7}
    await cycle(dut, m, "load", load=1, init=init)
    assert read_taps(dut) == init
    for t in range(20):                     # adapt
        d, err = biased_word(rng, 0.4)
        await cycle(dut, m, f"adapt {t}", in_valid=1, d=d, err=err, gear=0, en=1)
    held = read_taps(dut)
    count = int(dut.upd_count.value)
    assert held != init and count == 20
    for t in range(20):                     # freeze
        d, err = biased_word(rng, 0.4)
        await cycle(dut, m, f"freeze {t}", in_valid=1, d=d, err=err, gear=0, en=1, freeze=1)
        assert read_taps(dut) == held and int(dut.moved.value) == 0
        assert int(dut.upd_count.value) == count
    for t in range(10):                     # en = 0
        d, err = biased_word(rng, 0.4)
        await cycle(dut, m, f"en 0 {t}", in_valid=1, d=d, err=err, gear=0, en=0)
        assert read_taps(dut) == held
    for i, n in enumerate(NAMES):           # one tap at a time
        en_taps = tuple(int(j == i) for j in range(5))
        before = read_taps(dut)
        for t in range(12):
            d, err = biased_word(rng, 0.4 if t % 2 else -0.4)
            await cycle(dut, m, f"only {n} {t}", in_valid=1, d=d, err=err, gear=0, en=1,
                        en_taps=en_taps)
            assert (int(dut.moved.value) & ~(1 << i)) == 0, f"only {n}: moved {int(dut.moved.value):05b}"
        after = read_taps(dut)
        assert all(after[o] == before[o] for o in NAMES if o != n), f"only {n}: others moved"
    # fractions: leave 7/16 LSB in level's fraction, then load and step down by 1/32 LSB
    await cycle(dut, m, "load 2", load=1, init=init)
    for t in range(7):                      # 14 of 32 e < 0 with d = 1: g_level = +4, 1/16 LSB
        await cycle(dut, m, f"frac {t}", in_valid=1, d=0xFFFFFFFF, err=(1 << 14) - 1,
                    gear=0, en=1, en_taps=(0, 0, 0, 1, 0))
    assert read_taps(dut)["level"] == init["level"]
    await cycle(dut, m, "load over freeze and a word", load=1, init=init, freeze=1, in_valid=1,
                d=0, err=0, gear=0, en=1)
    assert read_taps(dut) == init and int(dut.upd_count.value) == 0
    # one word with g_level = -2 (17 symbols e < 0 with d = 1, 15 e >= 0): -2/64 LSB -> init - 1
    await cycle(dut, m, "step down", in_valid=1, d=0xFFFFFFFF, err=(1 << 17) - 1, gear=0, en=1,
                en_taps=(0, 0, 0, 1, 0))
    assert read_taps(dut)["level"] == init["level"] - 1, "load left a fraction"
    m = await reset(dut, start_clock=False)
    check(dut, m, "after rst_n")
    assert read_taps(dut) == {n: 0 for n in NAMES}


@cocotb.test()
async def test_sslms_dither(dut):
    """err_level, the dfe's error-slicer level: level + u while adapting (en, not freeze), u =
    lfsr[4:0] - 16 of a PRBS15 (x^15 + x^14 + 1, all ones after rst_n) stepped 5 times a valid
    word, so u of word j is the stream's bits 5j + 10 .. 5j + 14 (models.prbs_stream(15, 14),
    its newest bit at u's bit 0); over the first 1024 words u takes all of -16..15 with a mean
    within 1 of the period's -0.5 (-1.3: the seed's run of ones starts it low); it
    holds on a word without in_valid; err_level = level with en = 0 or freeze (the taps held
    by en_<tap> = 0 still take the dither); it saturates at 0 and 1023. Bit-exact with the
    model every cycle (the other tests check err_level too)."""
    m = await reset(dut)
    hold = (0, 0, 0, 0, 0)                  # no tap moves: err_level - level is u alone
    await cycle(dut, m, "load", load=1, init={"level": 500})
    stream = models.prbs_stream(15, 14, 15 + 5 * 1100)
    us = []
    for j in range(1, 1025):
        await cycle(dut, m, f"word {j}", in_valid=1, d=0, err=0, gear=0, en=1, en_taps=hold)
        bits = stream[5 * j + 10: 5 * j + 15][::-1]                # u's bits 0..4, newest first
        want = sum(int(b) << i for i, b in enumerate(bits)) - 16
        u = int(dut.err_level.value) - 500
        assert u == want, f"word {j}: u {u}, PRBS15 run {want}"
        us.append(u)
    assert sorted(set(us)) == list(range(-16, 16)), f"u takes {sorted(set(us))}"
    assert abs(np.mean(us) + 0.5) <= 1.0, f"mean u {np.mean(us):.2f}"
    u_last = us[-1]
    for t in range(4):                      # no in_valid: the LFSR holds
        await cycle(dut, m, f"idle {t}", in_valid=0, gear=0, en=1, en_taps=hold)
        assert int(dut.err_level.value) - 500 == u_last
    await cycle(dut, m, "en 0", in_valid=1, d=0, err=0, gear=0, en=0)
    assert int(dut.err_level.value) == 500
    await cycle(dut, m, "freeze", in_valid=1, d=0, err=0, gear=0, en=1, freeze=1)
    assert int(dut.err_level.value) == 500
    for lvl, rail in ((5, 0), (1020, 1023)):
        await cycle(dut, m, f"load {lvl}", load=1, init={"level": lvl})
        seen = set()
        for t in range(64):
            await cycle(dut, m, f"level {lvl} word {t}", in_valid=1, d=0, err=0, gear=0, en=1,
                        en_taps=hold)
            seen.add(int(dut.err_level.value))
        assert rail in seen and min(seen) >= 0 and max(seen) <= 1023, f"level {lvl}: {sorted(seen)}"


@cocotb.test()
async def test_sslms_no_c0(dut):
    """c0 never adapts (design review R10): sslms has no c0 port, and its tap outputs are
    exactly cm1, cp1, h1, level, offset (ffe.sv holds c0 at +16)."""
    names = {h._name for h in dut}
    assert not any(n.lower().startswith("c0") for n in names), f"a c0 handle: {sorted(names)}"
    for n in NAMES + ("err_level", "moved", "upd_count"):
        assert n in names, f"no output {n}"
    src = open(__import__("pathlib").Path(__file__).resolve().parent.parent / "rtl" / "ffe.sv").read()
    assert "lvl16" in src and "c0 is fixed at +16" in src


# ---- closed loop ----
LSB_MV = 30.0                  # ADC step (models.adc_codes)
AMP = 2.0                      # main cursor h0, in ADC LSB
PULSE = (0.1, 1.0, 0.35, 0.1)  # h-1, h0, h1, h2 relative to h0 (the stated test channel)
PULSE_NO_H2 = (0.1, 1.0, 0.35, 0.0)   # no second post-cursor: zero forcing wants cp1 = 0
DC = 0.3                       # DC offset at the ADC input, LSB
SIGMA = 0.25                   # Gaussian noise at the ADC input, LSB rms (seed 7)
GEARS = [(0, 512), (1, 256), (2, 256), (3, 512)]   # (gear, words)
SETTLE = 1024                  # words after which the taps must sit near their targets
TOL = {"cm1": 1.0, "cp1": 1.5, "h1": 3.0, "offset": 2.0}


def link_stream(nwords, pulse, seed=7):
    """PRBS7 bits and ADC counts: v_k = AMP (p_-1 a_{k+1} + a_k + p_1 a_{k-1} + p_2 a_{k-2})
    + DC + noise (LSB), through the 3-bit flash of models.adc_codes. The noise dithers the
    quantiser, so the codes' linear response is the stated pulse's."""
    nbits = 32 * nwords
    bits = models.prbs_stream(7, 6, nbits)
    v = models.isi_channel(bits, pulse, AMP * LSB_MV) + DC * LSB_MV
    v = v + SIGMA * LSB_MV * np.random.default_rng(seed).standard_normal(nbits)
    counts = [models.thermo_count(c) for c in models.adc_codes(v, LSB_MV)]
    return bits, counts


def zero_forcing(pulse):
    """Zero forcing on the stated pulse in the FFE's units (x = 2c - 7 is 2 per LSB, so
    p = 2 AMP pulse): cm1 nulls the pre-cursor (16 p_-1 + cm1 p_0 = 0), cp1 the second
    post-cursor (16 p_2 + cp1 p_1 = 0), h1 takes the first post-cursor and level the cursor;
    offset = 2 DC (16 + cm1 + cp1)."""
    pm, p0, p1, p2 = (2 * AMP * h for h in pulse)
    cm1 = -16 * pm / p0
    cp1 = -16 * p2 / p1
    return {"cm1": cm1, "cp1": cp1, "h1": cm1 * p2 + 16 * p1 + cp1 * p0,
            "level": cm1 * p1 + 16 * p0 + cp1 * pm, "offset": 2 * DC * (16 + cm1 + cp1)}


class Link:
    """rx_core's data path around the adaptation, one word a cycle: in cycle t the FFE makes
    word t's y with the taps of cycle t, the DFE decides word t-1 with the taps of cycle t-1
    (its thresholds are registered), and word t-2's d, err reach sslms (its taps change at the
    edge ending cycle t)."""

    def __init__(self, counts):
        self.counts = counts
        self.prev = 3              # ffe's reset predecessor (x = -1)
        self.y = None              # word t-1's y
        self.d_last = 0
        self.out = None            # word t-2: (index, d, err, z)
        self.t = 0
        self.taps_prev = None      # the taps of cycle t-1

    def step(self, taps):
        t = self.t
        c = self.counts[32 * t: 32 * t + 33]
        y = models.ffe(c, taps["cm1"], taps["cp1"], prev_last=self.prev)
        self.prev = int(self.counts[32 * t + 31])
        feed = self.out
        self.out = None
        if self.y is not None:
            tq = self.taps_prev
            d, e, z = models.dfe(self.y, tq["h1"], tq["level"], d_init=self.d_last,
                                 offset=tq["offset"], with_z=True)
            self.d_last = int(d[-1])
            self.out = (t - 1, models.bits_to_words(d)[0], models.bits_to_words(e)[0], z)
        self.y = y
        self.taps_prev = dict(taps)
        self.t += 1
        return feed


def model_loop(counts, nwords, cp1_lag):
    """The same loop with the model in place of the DUT; returns the taps after each word."""
    m = SsLms(cp1_lag=cp1_lag)
    link = Link(counts)
    sched = [g for g, n in GEARS for _ in range(n)]
    hist = []
    for t in range(nwords):
        taps = m.taps()
        taps["level"] = m.err_level(en=1)
        feed = link.step(taps)
        if feed:
            m.clock(in_valid=1, d=feed[1], err=feed[2], gear=sched[t], en=1)
        else:
            m.clock()
        hist.append(m.taps())
    return hist


async def closed_loop(dut, pulse):
    """The DUT in the loop from zero taps; checks the settled taps and decisions; returns the
    counts (for the model runs) and the zero-forcing targets."""
    nwords = sum(n for _, n in GEARS)
    bits, counts = link_stream(nwords + 2, pulse)
    zf = zero_forcing(pulse)
    dut._log.info(f"pulse {pulse}, zero forcing: " + ", ".join(f"{k} {v:.2f}" for k, v in zf.items()))
    m = await reset(dut)
    await cycle(dut, m, "load zeros", load=1, init={})
    link = Link(counts)
    sched = [g for g, n in GEARS for _ in range(n)]
    errors, nchecked, zabs, levels, worst = 0, 0, [], [], {n: 0.0 for n in TOL}
    for t in range(nwords):
        taps = read_taps(dut)
        taps["level"] = int(dut.err_level.value)      # the dfe's error slicer takes err_level
        feed = link.step(taps)
        if feed:
            await cycle(dut, m, f"loop word {t}", in_valid=1, d=feed[1], err=feed[2],
                        gear=sched[t], en=1)
            w = feed[0]
            if w >= SETTLE:
                sent = models.bits_to_words(bits[32 * w: 32 * w + 32])[0]
                errors += bin(sent ^ feed[1]).count("1")
                nchecked += 32
                zabs.extend(abs(int(v)) for v in feed[3])
        else:
            await cycle(dut, m, f"loop word {t}")
        if t >= SETTLE:
            tp = read_taps(dut)
            levels.append(tp["level"])
            for n, tol in TOL.items():
                worst[n] = max(worst[n], abs(tp[n] - zf[n]))
                assert abs(tp[n] - zf[n]) <= tol, f"word {t}: {n} {tp[n]} vs zero forcing {zf[n]:.2f}"
        if t % 256 == 255:
            dut._log.info(f"word {t}: {read_taps(dut)}")
    mean_z = float(np.mean(zabs))
    dut._log.info(f"words {SETTLE}..{nwords - 1}: {errors} errors in {nchecked} bits, "
                  f"mean level {np.mean(levels):.2f}, mean |z| {mean_z:.2f}, largest distance "
                  "from zero forcing " + ", ".join(f"{k} {v:.2f}" for k, v in worst.items()))
    assert abs(np.mean(levels) - mean_z) <= 3.0, f"level {np.mean(levels):.2f} vs mean |z| {mean_z:.2f}"
    assert nchecked >= 32 * (nwords - SETTLE - 2) and errors == 0, f"{errors} errors"
    return counts, zf


@cocotb.test()
async def test_sslms_closed_loop(dut):
    """Closed loop from zero taps on PRBS7 through h = (0.1, 1, 0.35, 0.1) x 2 LSB + 0.3 LSB DC +
    0.25 LSB rms noise, 3-bit codes; gears 0/1/2/3 for 512/256/256/512 words. From word 1024 on,
    every word: |cm1 - zf| <= 1, |cp1 - zf| <= 1.5, |h1 - zf| <= 3 (h1 follows the integer cp1:
    a cp1 step moves the first post-cursor by p_0 = 4), |offset - zf| <= 2; the level's mean
    within 3 of the mean |z|; decisions equal the sent bits over words 1024..1535. The model
    follows the DUT bit for bit in the loop. The same loop with cp1's regressor a_{k-1} (the
    failed design, model only) keeps cp1 + h1 at 0 or -1 on every word."""
    counts, _ = await closed_loop(dut, PULSE)
    hist = model_loop(counts, sum(n for _, n in GEARS), cp1_lag=1)
    sums = {h["cp1"] + h["h1"] for h in hist}
    dut._log.info(f"cp1 regressor a_(k-1): cp1 + h1 takes {sorted(sums)}, final {hist[-1]}")
    assert sums <= {0, -1}


@cocotb.test()
async def test_sslms_closed_loop_no_h2(dut):
    """The same loop on h = (0.1, 1, 0.35, 0) x 2 LSB (zero forcing: cp1 = 0, h1 = 22.4), same
    checks on the DUT. The failed regressor a_{k-1} (model only) ends more than 10 from the
    zero-forcing h1, since cp1 + h1 stays 0 or -1 from zero taps."""
    counts, zf = await closed_loop(dut, PULSE_NO_H2)
    hist = model_loop(counts, sum(n for _, n in GEARS), cp1_lag=1)
    dut._log.info(f"cp1 regressor a_(k-1): final {hist[-1]}")
    assert abs(hist[-1]["h1"] - zf["h1"]) > 10 and hist[-1]["cp1"] + hist[-1]["h1"] in (0, -1)
