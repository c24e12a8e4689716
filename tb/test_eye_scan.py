"""eye_scan: counts bit-exact against models.eye_scan on random z and d and on d = (z >= 0),
both rails, voff positive, negative and zero, the exact stop at n_bits, restart, the slice
mask; and a scan of a seeded Gaussian eye against the Gaussian tail."""
import math
import random

import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
from models import eye_scan as eye_scan_model

ALL = 0xFFFFFFFF
LATENCY = 3                           # a word counts LATENCY cycles after it is presented


def pack12(zs):
    return sum((int(v) & 0xFFF) << (12 * i) for i, v in enumerate(zs))


def pack_bits(bs):
    return sum(int(b) << i for i, b in enumerate(bs))


async def reset(dut):
    start_core_clock(dut.clk)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.voff.value = 0
    dut.side.value = 0
    dut.n_bits.value = 0
    dut.mask.value = ALL
    dut.in_valid.value = 0
    dut.z.value = 0
    dut.d.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


def state(dut):
    return (int(dut.bits.value), int(dut.mismatches.value), int(dut.busy.value),
            int(dut.done.value))


async def start(dut, voff, side, n_bits, mask=ALL):
    """One start pulse; the parameters then change to garbage (they are loaded by start)."""
    dut.voff.value = voff & 0xFFF
    dut.side.value = side
    dut.n_bits.value = n_bits
    dut.mask.value = mask
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    dut.voff.value = (voff + 77) & 0xFFF
    dut.side.value = 1 - side
    dut.n_bits.value = n_bits + 5
    dut.mask.value = ~mask & ALL


async def scan(dut, z, d, voff, side, n_bits, mask=ALL, gaps=None, check_each=True):
    """Start a scan and feed the words of z, d (len a multiple of 32), with in_valid low in the
    cycles listed in gaps; after every cycle, compare bits, mismatches, busy and done with the
    model on the words presented LATENCY cycles earlier and before. Returns the final state."""
    await start(dut, voff, side, n_bits, mask)
    nw = len(z) // 32
    gaps = set(gaps or ())
    sched = []                        # word presented in each cycle (None: in_valid low)
    while len(sched) - sum(1 for w in sched if w is None) < nw:
        sched.append(None if len(sched) in gaps else len(sched) - sum(1 for w in sched if w is None))
    sched += [None] * LATENCY         # cycles to flush the pipeline
    for cyc, w in enumerate(sched, start=1):
        if w is not None:
            dut.z.value = pack12(z[32 * w: 32 * w + 32])
            dut.d.value = pack_bits(d[32 * w: 32 * w + 32])
            dut.in_valid.value = 1
        else:
            dut.z.value = pack12([random.randint(-2048, 2047) for _ in range(32)])
            dut.d.value = random.getrandbits(32)
            dut.in_valid.value = 0
        await FallingEdge(dut.clk)
        if check_each or cyc == len(sched):
            taken = [x for x in sched[:max(0, cyc - LATENCY + 1)] if x is not None]
            k = 32 * len(taken)
            mb, mm = eye_scan_model(z[:k], d[:k], voff, side, n_bits, mask)
            finished = mb == n_bits
            exp = (mb, mm, int(not finished), int(finished))
            got = state(dut)
            assert got == exp, f"cycle {cyc}: rtl {got} != model {exp} (voff {voff} side {side})"
    dut.in_valid.value = 0
    return state(dut)


def rand_words(rng, nw, lo=-2048, hi=2047):
    return [rng.randint(lo, hi) for _ in range(32 * nw)]


@cocotb.test()
async def test_random_z_and_d(dut):
    """Random z over the full 12 b range and random d (not tied to z), both rails,
    voff positive, negative and zero: bit-exact after every cycle, 12 scans of 6 words."""
    await reset(dut)
    rng = random.Random(11)
    random.seed(12)
    for trial in range(12):
        side = trial % 2
        voff = (0, 300, -300, rng.randint(-2048, 2047), 2047, -2048)[trial // 2]
        z = rand_words(rng, 6)
        d = [rng.randint(0, 1) for _ in z]
        await scan(dut, z, d, voff, side, 10_000)


@cocotb.test()
async def test_dfe_decisions(dut):
    """d = (z >= 0) as the DFE gives: voff = 0 gives 0 mismatches on both rails; voff > 0
    finds mismatches on the ones' rail only, voff < 0 on the zeros' rail only; bit-exact."""
    await reset(dut)
    rng = random.Random(21)
    random.seed(22)
    z = rand_words(rng, 8, -200, 200)
    d = [int(v >= 0) for v in z]
    ones = sum(d)
    for side in (0, 1):
        got = await scan(dut, z, d, 0, side, 100_000)
        assert got[1] == 0 and got[0] == (ones if side == 0 else len(z) - ones), got
    got = await scan(dut, z, d, 50, 0, 100_000)
    assert got[1] == sum(1 for v in z if 0 <= v < 50) > 0, got
    got = await scan(dut, z, d, 50, 1, 100_000)
    assert got[1] == 0, got
    got = await scan(dut, z, d, -50, 1, 100_000)
    assert got[1] == sum(1 for v in z if -50 <= v < 0) > 0, got
    got = await scan(dut, z, d, -50, 0, 100_000)
    assert got[1] == 0, got


@cocotb.test()
async def test_exact_stop(dut):
    """n_bits not a multiple of 32 (and 1, 31, 32, 33): the count stops exactly at n_bits in a
    partial word, busy falls and done rises with it, and later words change nothing."""
    await reset(dut)
    rng = random.Random(31)
    random.seed(32)
    z = rand_words(rng, 10, -100, 100)
    d = [rng.randint(0, 1) for _ in z]
    for side, n_bits in ((0, 1), (1, 31), (0, 32), (1, 33), (0, 77), (1, 129), (0, 150)):
        got = await scan(dut, z, d, 20 if side == 0 else -20, side, n_bits)
        assert got[0] == n_bits and got[2:] == (0, 1), (n_bits, got)
    # all-eligible words: the stop falls at bit n_bits mod 32 of a word
    d1 = [1] * len(z)
    for n_bits in (45, 64, 95):
        got = await scan(dut, z, d1, 10, 0, n_bits)
        assert got[0] == n_bits and got[1] == sum(1 for v in z[:n_bits] if v < 10), got


@cocotb.test()
async def test_gaps_and_zero_count(dut):
    """in_valid low in some cycles: those cycles count nothing; n_bits = 0 is done at once."""
    await reset(dut)
    rng = random.Random(41)
    random.seed(42)
    z = rand_words(rng, 6, -300, 300)
    d = [rng.randint(0, 1) for _ in z]
    await scan(dut, z, d, 40, 0, 80, gaps=[0, 2, 3, 7])
    await start(dut, 0, 0, 0)
    assert state(dut) == (0, 0, 0, 1)
    for _ in range(3):
        dut.z.value = pack12(z[:32])
        dut.d.value = pack_bits(d[:32])
        dut.in_valid.value = 1
        await FallingEdge(dut.clk)
        assert state(dut) == (0, 0, 0, 1)
    dut.in_valid.value = 0


@cocotb.test()
async def test_restart_clears(dut):
    """A start mid-scan (busy) and a start after done both clear the counts and done; words
    in the pipeline at the restart are not counted in the new scan."""
    await reset(dut)
    rng = random.Random(51)
    random.seed(52)
    z = rand_words(rng, 8, -150, 150)
    d = [rng.randint(0, 1) for _ in z]
    # mid-scan: feed 5 words of a long scan, restart while words are in the pipeline
    await start(dut, 30, 0, 100_000)
    for n in range(5):
        dut.z.value = pack12(z[32 * n: 32 * n + 32])
        dut.d.value = pack_bits(d[32 * n: 32 * n + 32])
        dut.in_valid.value = 1
        await FallingEdge(dut.clk)
    assert state(dut)[0] > 0 and state(dut)[2] == 1
    dut.in_valid.value = 1                # the word in the start cycle is not counted either
    await start(dut, -30, 1, 50)
    assert state(dut) == (0, 0, 1, 0)
    dut.in_valid.value = 0
    await FallingEdge(dut.clk)
    assert state(dut) == (0, 0, 1, 0)
    await scan(dut, z, d, -30, 1, 50)
    assert state(dut)[3] == 1
    # after done: a new start clears done and counts
    dut.in_valid.value = 0
    await start(dut, 0, 0, 40)
    assert state(dut) == (0, 0, 1, 0)
    await scan(dut, z, d, 0, 0, 40)


@cocotb.test()
async def test_slice_mask(dut):
    """mask 0x11111111 (slice 0), 0x88888888 (slice 3) and a random mask: only those symbol
    positions count; bit-exact, with the stop inside a word."""
    await reset(dut)
    rng = random.Random(61)
    random.seed(62)
    z = rand_words(rng, 8, -100, 100)
    d = [rng.randint(0, 1) for _ in z]
    for mask, side, n_bits in ((0x11111111, 0, 1000), (0x88888888, 1, 1000),
                               (rng.getrandbits(32), 0, 37), (0, 1, 10)):
        got = await scan(dut, z, d, 15 if side == 0 else -15, side, n_bits, mask=mask)
        if mask == 0:
            assert got == (0, 0, 1, 0), got        # nothing eligible: still busy


def phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


@cocotb.test()
async def test_gaussian_eye_scan(dut):
    """A seeded Gaussian eye in z units: ones at +MU, zeros at -MU, sigma SIG, rounded to
    integers, d = (z >= 0). voff is swept over each rail; the mismatch ratio must lie within
    4 binomial sigmas (+ 0.002) of the Gaussian tail, at points where both the expected
    mismatches and matches are at least 20 of the N bits; every point is also bit-exact
    against the model. With F the CDF of the unrounded sample x (both rails, equal priors) the
    tail for side 0 (ones) is P(x < voff - 0.5 | x >= -0.5) = (F(voff - 0.5) - F(-0.5)) /
    (1 - F(-0.5)), for side 1 (zeros) P(x >= voff - 0.5 | x < -0.5)."""
    MU, SIG, N = 120.0, 40.0, 4096
    await reset(dut)
    rng = random.Random(71)
    random.seed(72)
    nw = 2 * N // 32 + 16                 # both rails mixed: about N of each, plus margin
    bits = [rng.randint(0, 1) for _ in range(32 * nw)]
    z = [max(-2048, min(2047, round(rng.gauss(MU if b else -MU, SIG)))) for b in bits]
    d = [int(v >= 0) for v in z]
    def cdf(x):                           # both rails, equal priors
        return 0.5 * phi((x - MU) / SIG) + 0.5 * phi((x + MU) / SIG)

    checked = 0
    lines = []
    for side in (0, 1):
        for step in range(-1, 8):
            v = 30 * step if side == 0 else -30 * step
            got = await scan(dut, z, d, v, side, N, check_each=False)
            assert got[0] == N and got[3] == 1, got
            ratio = got[1] / N
            if side == 0:
                p = max(0.0, cdf(v - 0.5) - cdf(-0.5)) / (1.0 - cdf(-0.5))
            else:
                p = max(0.0, cdf(-0.5) - cdf(v - 0.5)) / cdf(-0.5)
            tol = 4.0 * math.sqrt(p * (1.0 - p) / N) + 0.002
            used = N * p >= 20 and N * (1 - p) >= 20
            lines.append(f"side {side} voff {v:5d}: {got[1]:5d}/{N} = {ratio:.4f}, tail {p:.4f}"
                         f" +- {tol:.4f}{'' if used else ' (not judged)'}")
            if used:
                checked += 1
                assert abs(ratio - p) <= tol, lines[-1]
            elif N * p < 20:
                assert got[1] <= 40, lines[-1]      # deep in the tail: few or none
    for ln in lines:
        dut._log.info(ln)
    assert checked >= 8, f"only {checked} points judged"
