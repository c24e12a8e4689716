"""ffe: bit-exact against models.ffe on random data and taps, across word edges, no truncation."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
from models import ffe as ffe_model


def pack3(cs):
    return sum((c & 7) << (3 * i) for i, c in enumerate(cs))


def unpack11(v):
    out = []
    for i in range(32):
        x = (v >> (11 * i)) & 0x7FF
        out.append(x - 2048 if x & 0x400 else x)
    return out


async def run_stream(dut, counts, cm1, cp1):
    """Feed counts (a multiple of 32) word by word; return the y stream the FFE produced."""
    dut.cm1.value = cm1 & 0x3F
    dut.cp1.value = cp1 & 0x3F
    ys = []
    nw = len(counts) // 32
    for n in range(nw + 3):
        await FallingEdge(dut.clk)
        if dut.y_valid.value == 1:
            ys.extend(unpack11(int(dut.y.value)))
        if n < nw:
            dut.c_in.value = pack3(counts[32 * n: 32 * n + 32])
            dut.in_valid.value = 1
        else:
            dut.in_valid.value = 0
    return ys


async def reset(dut, start_clock=True):
    if start_clock:
        start_core_clock(dut.clk)
    dut.rst_n.value = 0
    dut.in_valid.value = 0
    dut.c_in.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@cocotb.test()
async def test_ffe_random(dut):
    """20 tap pairs x 8 words of random counts, every output symbol against the model."""
    await reset(dut)
    rng = random.Random(11)
    for trial in range(20):
        cm1, cp1 = rng.randint(-32, 31), rng.randint(-32, 31)
        counts = [rng.randint(0, 7) for _ in range(32 * 8)]
        await reset(dut, start_clock=False)
        ys = await run_stream(dut, counts, cm1, cp1)
        # the last word waits for a successor that never comes: 7 words out of 8;
        # symbol 0's predecessor is from the previous trial and is skipped
        ref = ffe_model(counts, cm1, cp1)
        assert len(ys) == 32 * 7
        assert ys[1:] == list(ref[1:len(ys)]), f"trial {trial} cm1={cm1} cp1={cp1}"


@cocotb.test()
async def test_ffe_extremes(dut):
    """Full-scale codes with the largest taps: |y| = 560 is carried, not truncated."""
    await reset(dut)
    for cm1, cp1, c in [(-32, -32, 7), (-32, -32, 0), (31, 31, 7), (31, 31, 0)]:
        counts = [c] * (32 * 3)
        await reset(dut, start_clock=False)
        ys = await run_stream(dut, counts, cm1, cp1)
        x = 2 * c - 7
        exp = 16 * x + cm1 * x + cp1 * x
        assert ys[1:64] == [exp] * 63, f"{cm1} {cp1} {c}: {ys[1:4]} != {exp}"
        assert abs(exp) <= 560
    # alternating full scale with both taps at -32: y = +-560, the largest the 11 b output holds
    counts = [7 if k % 2 == 0 else 0 for k in range(32 * 3)]
    await reset(dut, start_clock=False)
    ys = await run_stream(dut, counts, -32, -32)
    assert ys[1:64] == [560 if k % 2 == 0 else -560 for k in range(1, 64)], ys[:4]
