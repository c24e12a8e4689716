"""rx_deser: every symbol lands in its word slot, in time order, from the first valid word on;
the hop lengths of its paths between the 4 GHz phases (F7); clk_core through a soft reset (F8)."""
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from drive import SYM_SLOT0, drive_phases, slots_needed


async def run_order(dut, xwin):
    """Symbol s carries code (5 s + 3) mod 128; word n bit slot i must hold symbol 32 n + i."""
    nsym = 32 * 12
    codes = [(5 * s + 3) % 128 for s in range(nsym)]
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym), xwin=xwin))
    words = []
    await Timer(1, unit="ns")
    for _ in range(20):                                 # bounded: 10 words, ~3 of latency
        if len(words) == 10:
            break
        await FallingEdge(dut.clk_core)
        if dut.sym_valid.value == 1:
            assert dut.sym.value.is_resolvable, "X captured: a slice was sampled outside its window"
            v = int(dut.sym.value)
            words.append([(v >> (7 * i)) & 0x7F for i in range(32)])
    assert len(words) == 10, f"only {len(words)} words came out"
    first = words[0][0]
    s0 = [s for s in range(nsym) if codes[s] == first]
    dut._log.info("first valid word starts with code %d (symbols %s)", first, s0[:3])
    for n, w in enumerate(words):
        assert w == codes[32 * n: 32 * n + 32], f"word {n}: {w} != {codes[32 * n: 32 * n + 32]}"


@cocotb.test()
async def test_deser_order(dut):
    """Word order with q held between updates."""
    await run_order(dut, xwin=False)


@cocotb.test()
async def test_deser_valid_window(dut):
    """q is X outside 90..300 ps after each slice's hold edge: no X reaches a word."""
    await run_order(dut, xwin=True)


SLOT = 62500                                            # fs


async def record_changes(sig, out, t0):
    """Append the time (fs, from t0: the test's slot 0) of every value change of sig."""
    while True:
        await sig.value_change
        out.append(get_sim_time("fs") - t0)


async def record_rising(sig, out, t0):
    while True:
        await RisingEdge(sig)
        out.append(get_sim_time("fs") - t0)


def next_edge(t, phase):
    """The first rising edge of ck_ph[phase] strictly after t (fs)."""
    s = t // SLOT + 1
    s += (phase - s) % 4
    return s * SLOT


@cocotb.test()
async def test_deser_hop_lengths(dut):
    """F7: every path between the 4 GHz phases, measured from the launch that changes the source
    to the first edge of the destination's clock: >= 125 ps; hold_k loads only at its own slot
    of the word, (15 - k) slots before the clk_core edge that takes it and (17 + k) slots after
    the one before."""
    nsym = 32 * 12
    codes = [(37 * s + 11) % 128 for s in range(nsym)]
    t0 = get_sim_time("fs")                             # slot 0 of this test's drive
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym)))
    names = ["s6", "s7", "t7", "a2", "b3", "ld0", "ld1", "ld2", "ld3"]
    ch = {n: [] for n in names}
    for n in names:
        cocotb.start_soon(record_changes(getattr(dut, n), ch[n], t0))
    holds = [getattr(dut, f"u_s{k}").hold for k in range(4)]
    hch = [[] for _ in range(4)]
    for k in range(4):
        cocotb.start_soon(record_changes(holds[k], hch[k], t0))
    core = []
    cocotb.start_soon(record_rising(dut.clk_core, core, t0))
    await Timer(slots_needed(nsym) * SLOT - 1, unit="fs")

    # (source, destination, destination phase, shortest hop allowed in ps)
    paths = [("s6", "a2", 2, 125.0), ("a2", "ld0", 1, 187.5), ("a2", "ld1", 2, 250.0),
             ("s6", "b3", 3, 187.5), ("b3", "ld0", 1, 125.0),
             ("s6", "s7", 0, 250.0), ("s7", "ld2", 3, 187.5), ("s7", "ld3", 0, 250.0),
             ("t7", "ld1", 2, 125.0), ("t7", "ld2", 3, 187.5), ("t7", "ld3", 0, 250.0)]
    hops = []
    for src, dst, ph, least in paths:
        t_src = [t for t in ch[src] if t > 20 * SLOT]   # after the divider has started
        assert len(t_src) >= 10, f"{src} hardly toggles: {len(t_src)} changes"
        h = min(next_edge(t, ph) - t for t in t_src) / 1000.0
        dut._log.info("hop %s -> %s: %.1f ps", src, dst, h)
        assert h >= least, f"{src} -> {dst}: {h} ps < {least} ps"
        hops.append(h)
    assert min(hops) >= 125.0

    p0 = core[0]
    for k in range(4):
        loads = [t for t in hch[k] if t > 40 * SLOT]
        assert len(loads) >= 8, f"hold{k} changed {len(loads)} times"
        for t in loads:
            assert ((t - p0) // SLOT) % 32 == 17 + k, f"hold{k} changed at slot {(t - p0) / SLOT} after P"
            nxt = min(e for e in core if e > t)
            prev = max(e for e in core if e < t)
            assert nxt - t == (15 - k) * SLOT and t - prev == (17 + k) * SLOT
        dut._log.info("hold%d: set %.1f ps before the clk_core edge, changes %.1f ps after it",
                      k, (15 - k) * 62.5, (17 + k) * 62.5)


@cocotb.test()
async def test_deser_soft_reset(dut):
    """F8: clk_core keeps running while rst_n is low; sym_valid is low from 2 clk_core cycles
    after rst_n falls, and after the release the words come back on the same boundaries, in
    order."""
    nsym = 32 * 24
    rng = random.Random(11)                             # words that never repeat
    codes = [rng.randrange(128) for _ in range(nsym)]
    low = range(400, 700)                               # rst_n low for 300 slots (18.75 ns)
    t0 = get_sim_time("fs")                             # slot 0 of this test's drive
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym), reset_low=low))
    core = []
    cocotb.start_soon(record_rising(dut.clk_core, core, t0))
    words = []
    for _ in range(nsym // 32 + 6):
        await FallingEdge(dut.clk_core)
        t = get_sim_time("fs") - t0
        v = int(dut.sym_valid.value)
        w = [(int(dut.sym.value) >> (7 * i)) & 0x7F for i in range(32)] if v else None
        words.append((t, v, w))
    t_lo = (low.start * SLOT + 27500, low.stop * SLOT + 27500)
    in_reset = [e for e in core if t_lo[0] < e < t_lo[1]]
    dut._log.info("clk_core rising edges while rst_n was low: %d", len(in_reset))
    assert len(in_reset) >= 9, f"clk_core stopped in reset: {len(in_reset)} edges in 18.75 ns"
    # rst_n is synchronised: sym_valid falls within 2 clk_core cycles and stays low until
    # at least one cycle after the release
    assert all(v == 0 for t, v, _ in words if t_lo[0] + 4000 * 1000 < t < t_lo[1] + 2000 * 1000)
    t_last = (SYM_SLOT0 + nsym - 32 + 50) * SLOT + 1000 * 1000      # the stream's last word
    # from the first clk_core rising edge on: the power-on reset of this test stops clk_core
    # with a falling edge at slot 0, where the previous test's last word still sits in sym
    words = [x for x in words if core[0] < x[0] <= t_last]
    valid = [w for _, v, w in words if v]
    index = []
    for w in valid:
        n = [m for m in range(nsym // 32) if codes[32 * m: 32 * m + 32] == w]
        assert n, f"word {w[:4]}... is not on a word boundary"
        index.append(n[0])
    back = [n for (t, v, _), n in zip([x for x in words if x[1]], index) if t > t_lo[1]]
    assert back, "no valid word after the soft reset"
    assert back == list(range(back[0], back[0] + len(back))), "words out of order after reset"
    before = [n for (t, v, _), n in zip([x for x in words if x[1]], index) if t < t_lo[0]]
    assert before == list(range(len(before))), "words out of order before reset"
    back_ns = ([t for t, v, _ in words if v and t > t_lo[1]][0] - t_lo[1]) / 1e6
    dut._log.info("first valid word %.2f ns after the release (word %d)", back_ns, back[0])
    assert back_ns <= 3 * 2.0 + 2.0
