"""dfe: decisions and error signs bit-exact against models.dfe, with the feedback across words."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
from models import dfe as dfe_model


def pack11(ys):
    return sum((y & 0x7FF) << (11 * i) for i, y in enumerate(ys))


async def reset(dut):
    start_core_clock(dut.clk)
    dut.rst_n.value = 0
    dut.in_valid.value = 0
    dut.y.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def run(dut, ys, h1, level):
    dut.h1.value = h1 & 0xFF
    dut.level.value = level
    d, e = [], []
    nw = len(ys) // 32
    for n in range(nw + 2):
        await FallingEdge(dut.clk)
        if dut.out_valid.value == 1:
            dv, ev = int(dut.d.value), int(dut.err.value)
            d.extend((dv >> i) & 1 for i in range(32))
            e.extend((ev >> i) & 1 for i in range(32))
        if n < nw:
            dut.y.value = pack11(ys[32 * n: 32 * n + 32])
            dut.in_valid.value = 1
        else:
            dut.in_valid.value = 0
    return d, e


@cocotb.test()
async def test_dfe_random(dut):
    """Random y over the full 11 b range and random h1, level: bit-exact, 16 trials of 10 words."""
    await reset(dut)
    rng = random.Random(23)
    d_last = 0
    for trial in range(16):
        h1, level = rng.randint(-128, 127), rng.randint(0, 1023)
        if trial % 2:
            ys = [rng.randint(-1024, 1023) for _ in range(320)]
        else:                                     # small y so that the feedback decides often
            ys = [rng.randint(-abs(h1) - 4, abs(h1) + 4) for _ in range(320)]
        d, e = await run(dut, ys, h1, level)
        rd, re = dfe_model(ys, h1, level, d_init=d_last)
        assert d == list(rd), f"decisions, trial {trial} h1={h1}"
        assert e == list(re), f"error signs, trial {trial} h1={h1} level={level}"
        d_last = int(rd[-1])


@cocotb.test()
async def test_dfe_zero_is_one(dut):
    """z = 0 decides 1 and y exactly at the level gives a non-negative error (err = 0)."""
    await reset(dut)
    ys = [100] * 64
    d, e = await run(dut, ys, 0, 100)
    assert d == [1] * 64 and e == [0] * 64
    ys = [0] * 64
    d, e = await run(dut, ys, 0, 0)
    assert d == [1] * 64 and e == [0] * 64
