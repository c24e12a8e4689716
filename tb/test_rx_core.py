"""rx_core end to end: comparator outputs at 4 GHz in, decisions and checker counts out.

ADC codes are made in Python from PRBS7 through a small ISI channel (models.isi_channel and the
3-bit transfer, models.adc_codes); decisions must equal models.chain bit for bit and the sent
PRBS7, and the checker must lock with no error. rx_clk must keep running through a soft reset
(design review F8).
"""
import random

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from drive import drive_phases, slots_needed
from models import adc_codes, chain, fit_taps, isi_channel, prbs_stream

CHANNEL = (0.2, 1.0, 0.7, 0.2)          # pre, main, post 1, post 2 (relative): closed unequalised
AMP_MV = 55.0                            # main cursor at the ADC input


def set_taps(dut, taps, chk_en=1, chk_sel=0):
    dut.cm1.value = taps["cm1"] & 0x3F
    dut.cp1.value = taps["cp1"] & 0x3F
    dut.h1.value = taps["h1"] & 0xFF
    dut.level.value = taps["level"]
    dut.chk_en.value = chk_en
    dut.chk_sel.value = chk_sel


async def run_core(dut, codes):
    """Drive all symbols; return rx_data words (in order, from the first rx_valid) and counts."""
    nsym = len(codes)
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym)))
    await Timer(1, unit="ns")
    words, locked = [], []
    for _ in range(nsym // 32 + 12):                   # bounded: the pipeline needs ~6 words
        if len(words) == nsym // 32:
            break
        await FallingEdge(dut.rx_clk)
        if dut.rx_valid.value == 1:
            words.append(int(dut.rx_data.value))
            locked.append(int(dut.chk_locked.value))
    assert len(words) == nsym // 32, f"only {len(words)} words came out"
    counts = dict(errors=int(dut.chk_errors.value), bits=int(dut.chk_bits.value),
                  relocks=int(dut.chk_relocks.value))
    return words, locked, counts


def word_bits(words):
    return [(w >> i) & 1 for w in words for i in range(32)]


@cocotb.test()
async def test_prbs7_isi_channel(dut):
    """PRBS7 through the ISI channel: bit-exact with the model, equal to the sent bits, 0 errors."""
    nsym = 32 * 40
    bits = prbs_stream(7, 6, nsym + 200)[200:]          # start inside the sequence
    codes = adc_codes(isi_channel(bits, CHANNEL, AMP_MV))
    taps = fit_taps(codes[:512], bits[:512])
    dut._log.info("taps %s", taps)
    set_taps(dut, taps)
    words, locked, counts = await run_core(dut, list(codes))
    d = word_bits(words)
    ref_d, _ = chain(codes, **taps)
    n = len(d) - 32                                     # the last word waits for padding
    assert d[:n] == list(ref_d[:n]), "rx_data differs from models.chain"
    assert d[1:n] == list(bits[1:n]), "decisions differ from the sent PRBS7"
    assert all(locked[1:]), "checker not locked throughout"
    dut._log.info("checker %s", counts)
    assert counts["errors"] == 0 and counts["relocks"] == 0
    assert counts["bits"] >= 32 * (len(words) - 2)
    # without equalisation the same codes make errors: the taps are doing the work
    d0, _ = chain(codes, 0, 0, 0, 0)
    assert np.count_nonzero(np.array(d0[1:n]) != bits[1:n]) > 0


@cocotb.test()
async def test_random_codes_with_bubbles(dut):
    """Random codes with bubbles and random taps: rx_data equals models.chain bit for bit."""
    rng = random.Random(29)
    nsym = 32 * 24
    codes = []
    for _ in range(nsym):
        c = rng.randint(0, 7)
        w = (1 << c) - 1
        if rng.random() < 0.2:
            w ^= 1 << rng.randint(0, 6)
        codes.append(w)
    taps = dict(cm1=rng.randint(-32, 31), cp1=rng.randint(-32, 31), h1=rng.randint(-128, 127),
                level=rng.randint(0, 600))
    set_taps(dut, taps, chk_en=0)
    words, _, counts = await run_core(dut, codes)
    d = word_bits(words)
    ref_d, _ = chain(codes, **taps)
    n = len(d) - 32
    assert d[:n] == list(ref_d[:n])
    assert counts == dict(errors=0, bits=0, relocks=0)


@cocotb.test()
async def test_dead_receiver_unlocked(dut):
    """R5 end to end: q stuck low gives all-zero decisions and an unlocked checker, 0 bits."""
    set_taps(dut, dict(cm1=0, cp1=0, h1=0, level=100))
    words, locked, counts = await run_core(dut, [0] * (32 * 12))
    assert all(w == 0 for w in words) and not any(locked)
    assert counts == dict(errors=0, bits=0, relocks=0)


async def record_times(trigger_of, out, t0):
    while True:
        await trigger_of()
        out.append(get_sim_time("fs") - t0)


@cocotb.test()
async def test_rx_clk_runs_in_soft_reset(dut):
    """F8: rx_clk toggles while rst_n is low (por_n high); rx_valid and rx_data move only on
    rx_clk's rising edges; after the release the decisions equal models.chain again, on the
    same word boundaries, and the checker locks again with no error."""
    nsym = 32 * 40
    bits = prbs_stream(7, 6, nsym + 200)[200:]
    codes = list(adc_codes(isi_channel(bits, CHANNEL, AMP_MV)))
    taps = fit_taps(codes[:512], bits[:512])
    set_taps(dut, taps)
    low = range(500, 800)                               # rst_n low for 300 slots (18.75 ns)
    t0 = get_sim_time("fs")
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym), reset_low=low))
    rise, moves = [], []
    cocotb.start_soon(record_times(lambda: RisingEdge(dut.rx_clk), rise, t0))
    cocotb.start_soon(record_times(lambda: dut.rx_valid.value_change, moves, t0))
    cocotb.start_soon(record_times(lambda: dut.rx_data.value_change, moves, t0))
    slot = 62500
    t_lo = (low.start * slot + 27500, low.stop * slot + 27500)
    rows = []                                           # (time, rst_n, rx_valid, rx_data, locked)
    for _ in range(nsym // 32 + 4):                     # bounded: the drive's own length
        await FallingEdge(dut.rx_clk)
        rows.append((get_sim_time("fs") - t0, int(dut.rst_n.value), int(dut.rx_valid.value),
                     int(dut.rx_data.value), int(dut.chk_locked.value)))
    rows = [r for r in rows if r[0] > rise[0]]          # from power-on (this test's por_n) on
    n_low = sum(1 for t in rise if t_lo[0] < t < t_lo[1])
    dut._log.info("rx_clk rising edges while rst_n was low: %d", n_low)
    assert n_low >= 9, f"rx_clk stopped in reset: {n_low} rising edges in 18.75 ns"
    assert any(r[1] == 0 for r in rows), "no rx_clk edge saw rst_n low"
    assert all(r[2] == 0 for r in rows if t_lo[0] + 4000 * 1000 < r[0] < t_lo[1])   # 2 cycles in
    off = [t for t in moves if t not in set(rise) and t > rise[0]]   # por_n clears at power-on
    assert not off, f"rx_valid or rx_data moved away from an rx_clk rising edge at {off[:3]} fs"

    ref_d, _ = chain(codes, **taps)
    ref_w = [sum(int(b) << i for i, b in enumerate(ref_d[32 * n: 32 * n + 32]))
             for n in range(len(ref_d) // 32)]
    after = [r for r in rows if r[2] and r[0] > t_lo[1]]
    assert len(after) >= 12, f"only {len(after)} valid words after the soft reset"
    # the FFE and DFE restart from their reset state: skip the first word after the release
    n0 = [n for n in range(len(ref_w)) if ref_w[n] == after[1][3]]
    assert n0, "the second word after the release is not a word of models.chain"
    n0 = n0[0]
    got = [r[3] for r in after[1:]]
    m = min(len(got), len(ref_w) - n0)
    assert m >= 10 and got[:m] == ref_w[n0:n0 + m], "decisions after the soft reset differ"
    counts = dict(errors=int(dut.chk_errors.value), relocks=int(dut.chk_relocks.value))
    dut._log.info("after the soft reset: words %d.., checker %s", n0, counts)
    assert all(r[4] for r in after[2:2 + m - 2]), "checker not locked after the soft reset"
    assert counts == dict(errors=0, relocks=0)
