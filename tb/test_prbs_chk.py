"""prbs_chk: lock on each polynomial, exact error counts, relock on the 8th error in a window,
never a lock on all zeros (R5), hold (words skipped, the prediction stepped over them); every
cycle against the word rules of models.PrbsChecker."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
from models import POLYS, PrbsChecker, bits_to_words, prbs_stream


async def reset(dut):
    start_core_clock(dut.clk)
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.in_valid.value = 0
    dut.hold.value = 0
    dut.din.value = 0
    dut.sel.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


def state(dut):
    return (int(dut.locked.value), int(dut.err_count.value), int(dut.bit_count.value),
            int(dut.relock_count.value))


async def feed(dut, sel, words, model=None, holds=()):
    """Clear, enable and feed words (hold = 1 with the words whose index is in holds); compare
    with the model after every word. Returns the model."""
    dut.sel.value = sel
    dut.en.value = 0
    await FallingEdge(dut.clk)
    dut.en.value = 1
    model = model or PrbsChecker(sel)
    trace = []
    for n, w in enumerate(words):
        dut.din.value = w
        dut.in_valid.value = 1
        dut.hold.value = int(n in holds)
        await FallingEdge(dut.clk)
        model.push(w, hold=n in holds)
        got = state(dut)
        exp = (int(model.locked), model.errors, model.bits, model.relocks)
        assert got == exp, f"word {n}: rtl {got} != model {exp}"
        trace.append(got)
    dut.in_valid.value = 0
    dut.hold.value = 0
    return model, trace


def stream_words(sel, nwords, start):
    n, m = POLYS[sel]
    b = prbs_stream(n, m, 32 * nwords + start)[start:]
    return bits_to_words(b)


@cocotb.test()
async def test_lock_each_polynomial(dut):
    """PRBS7/9/11/15/23/31 from a random point: locked on the first word, then 0 errors."""
    await reset(dut)
    rng = random.Random(3)
    for sel in POLYS:
        words = stream_words(sel, 130, rng.randint(0, 3000))
        model, trace = await feed(dut, sel, words)
        assert trace[0][0] == 1 and all(t[0] == 1 for t in trace)
        assert model.errors == 0 and model.relocks == 0 and model.bits == 32 * 129


@cocotb.test()
async def test_counts_injected_errors(dut):
    """Isolated flipped bits (at most one a window) on each polynomial: each counted once."""
    await reset(dut)
    rng = random.Random(5)
    for sel in POLYS:
        words = stream_words(sel, 200, rng.randint(0, 3000))
        flips = 0
        for n in range(3, 200, 3):
            words[n] ^= 1 << rng.randint(0, 31)
            flips += 1
        model, trace = await feed(dut, sel, words)
        assert model.errors == flips, (sel, model.errors, flips)
        assert model.relocks == 0 and trace[-1][0] == 1


@cocotb.test()
async def test_relock_on_8th_error(dut):
    """7 errors in a window are counted; 8 drop lock (7 counted), and the next word relocks."""
    await reset(dut)
    words = stream_words(3, 40, 100)
    words[10] ^= 0x7F                     # 7 errors in word 10's window: kept locked
    words[20] ^= 0xFF                     # 8 errors: relock
    model, trace = await feed(dut, 3, words)
    assert trace[10] == (1, 7, 32 * 10, 0)
    assert trace[20][0] == 0 and trace[20][3] == 1 and trace[20][1] == 14
    assert trace[21][0] == 1 and trace[-1][0] == 1 and model.errors == 14 and model.relocks == 1


@cocotb.test()
async def test_errors_split_across_window(dut):
    """4 + 4 errors in the two words of one window relock; 4 + 4 across two windows do not."""
    await reset(dut)
    words = stream_words(2, 40, 7)
    words[3] ^= 0xF                       # window {1,2},{3,4}: words 3 and 4 share one
    words[4] ^= 0xF0
    words[11] ^= 0xF                      # relock word 5, windows {6,7} .. {10,11}, {12,13}:
    words[12] ^= 0xF0                     # words 11 and 12 sit in different windows
    model, trace = await feed(dut, 2, words)
    assert trace[4][0] == 0 and trace[4][3] == 1
    assert model.relocks == 1 and trace[12][0] == 1 and model.errors == 7 + 8


@cocotb.test()
async def test_zeros_never_lock(dut):
    """R5: 4,000 zeros (125 words) leave it unlocked with 0 bits checked, on every polynomial."""
    await reset(dut)
    for sel in POLYS:
        model, trace = await feed(dut, sel, [0] * 125)
        assert all(t == (0, 0, 0, 0) for t in trace), (sel, trace[-1])


@cocotb.test()
async def test_dead_after_lock(dut):
    """A receiver that dies after lock (all zeros) ends unlocked, not error-free."""
    await reset(dut)
    words = stream_words(0, 20, 0) + [0] * 20
    model, trace = await feed(dut, 0, words)
    assert trace[-1][0] == 0 and trace[-1][3] >= 1


@cocotb.test()
async def test_slip_relocks(dut):
    """A bit slip in a PRBS31 stream relocks once and then counts nothing more."""
    await reset(dut)
    n, m = POLYS[5]
    b = list(prbs_stream(n, m, 32 * 60 + 1))
    del b[32 * 20 + 5]                    # one bit lost
    words = bits_to_words(b[:32 * 60])
    model, trace = await feed(dut, 5, words)
    assert model.relocks == 1 and trace[-1][0] == 1
    assert trace[-1][1] == trace[30][1]


@cocotb.test()
async def test_random_errors_vs_model(dut):
    """Random error bursts on PRBS7 and PRBS15, every cycle against the model."""
    await reset(dut)
    rng = random.Random(17)
    for sel in (0, 3):
        words = stream_words(sel, 300, rng.randint(0, 999))
        for n in range(300):
            if rng.random() < 0.15:
                for _ in range(rng.choice([1, 2, 3, 5, 9])):
                    words[n] ^= 1 << rng.randint(0, 31)
        await feed(dut, sel, words)


@cocotb.test()
async def test_enable_clears(dut):
    """en = 0 clears lock and counts."""
    await reset(dut)
    words = stream_words(0, 10, 0)
    words[5] ^= 1
    await feed(dut, 0, words)
    dut.en.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert state(dut) == (0, 0, 0, 0)


@cocotb.test()
async def test_sel_change_clears_lock(dut):
    """A change of sel while enabled clears the lock without counting an error or a relock; the
    checker then locks on the new polynomial. Checked with a word in the change cycle and with
    none, every cycle against the model."""
    await reset(dut)
    model, _ = await feed(dut, 0, stream_words(0, 12, 40))          # locked on PRBS7
    assert model.locked and model.errors == 0
    bits0 = model.bits
    trace = []
    for sel, words, idle in ((3, stream_words(3, 20, 500), False), (0, stream_words(0, 20, 9), True)):
        if idle:                                  # the change lands in a cycle with no word
            dut.sel.value = sel
            dut.in_valid.value = 0
            await FallingEdge(dut.clk)
            model.select(sel)
            assert state(dut) == (0, model.errors, model.bits, 0)
        for n, w in enumerate(words):
            dut.sel.value = sel
            dut.din.value = w
            dut.in_valid.value = 1
            await FallingEdge(dut.clk)
            model.push(w, sel=sel)
            got = state(dut)
            assert got == (int(model.locked), model.errors, model.bits, model.relocks), (sel, n, got)
            trace.append(got)
    dut.in_valid.value = 0
    assert trace[0] == (0, 0, bits0, 0), f"the change cycle: {trace[0]}"
    assert all(t[0] == 1 for t in trace[1:20]) and all(t[0] == 1 for t in trace[21:])
    assert model.errors == 0 and model.relocks == 0
    assert model.bits == bits0 + 32 * (18 + 19)      # change word, lock word, then checked


@cocotb.test()
async def test_hold(dut):
    """hold (rx_core's calibration in mission, design review H2): on each polynomial, locked on a
    stream, 40 held words in place of the stream's (all ones, a valid PRBS7 state; all zeros;
    random): no error, no relock, lock kept, bits only of the checked words, and the word after
    the hold is checked in phase (0 errors to the end). Held from the first word: no lock on held words, the first word after locks.
    A flipped bit after a hold is counted once."""
    await reset(dut)
    rng = random.Random(41)
    for sel in POLYS:
        for fill in ("ones", "zeros", "random"):
            words = stream_words(sel, 120, rng.randint(0, 3000))
            held = range(30, 70)
            for n in held:
                words[n] = {"ones": 0xFFFF_FFFF, "zeros": 0}.get(fill, rng.getrandbits(32))
            model, trace = await feed(dut, sel, words, holds=set(held))
            assert all(t[0] == 1 for t in trace), (sel, fill)
            assert model.errors == 0 and model.relocks == 0, (sel, fill)
            assert model.bits == 32 * (119 - len(held)), (sel, fill, model.bits)
    words = stream_words(0, 60, 77)
    words[45] ^= 1 << 7
    model, trace = await feed(dut, 0, words, holds=set(range(0, 20)))
    assert [t[0] for t in trace[:20]] == [0] * 20 and trace[20][0] == 1
    assert model.errors == 1 and model.relocks == 0 and model.bits == 32 * 39
