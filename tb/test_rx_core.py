"""rx_core end to end: comparator outputs at 4 GHz in, decisions and checker counts out.

ADC codes are made in Python from PRBS7 through a small ISI channel (models.isi_channel and the
3-bit transfer, models.adc_codes); decisions must equal models.chain bit for bit and the sent
PRBS7, and the checker must lock with no error.
"""
import random

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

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
