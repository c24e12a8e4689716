"""dfe: decisions, error signs and equalised samples z bit-exact against models.dfe, with the
feedback across words; offset 0 against the equations without an offset."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
from models import dfe as dfe_model


def pack11(ys):
    return sum((y & 0x7FF) << (11 * i) for i, y in enumerate(ys))


def unpack12(v):
    out = []
    for i in range(32):
        x = (v >> (12 * i)) & 0xFFF
        out.append(x - 4096 if x & 0x800 else x)
    return out


def no_offset(y, h1, level, d_init):
    """The equations of the dfe before the offset input: z_k = y_k - h1 (2 d_{k-1} - 1)."""
    d, e, p = [], [], d_init
    for yk in y:
        z = yk - h1 * (2 * p - 1)
        d.append(1 if z >= 0 else 0)
        e.append(1 if z - level * (2 * d[-1] - 1) < 0 else 0)
        p = d[-1]
    return d, e


async def reset(dut):
    start_core_clock(dut.clk)
    dut.rst_n.value = 0
    dut.in_valid.value = 0
    dut.y.value = 0
    dut.offset.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def run(dut, ys, h1, level, offset=0):
    dut.h1.value = h1 & 0xFF
    dut.level.value = level
    dut.offset.value = offset & 0xFF
    d, e, z = [], [], []
    nw = len(ys) // 32
    for n in range(nw + 2):
        await FallingEdge(dut.clk)
        if dut.out_valid.value == 1:
            dv, ev = int(dut.d.value), int(dut.err.value)
            d.extend((dv >> i) & 1 for i in range(32))
            e.extend((ev >> i) & 1 for i in range(32))
            z.extend(unpack12(int(dut.z.value)))
        if n < nw:
            dut.y.value = pack11(ys[32 * n: 32 * n + 32])
            dut.in_valid.value = 1
        else:
            dut.in_valid.value = 0
    return d, e, z


@cocotb.test()
async def test_dfe_random(dut):
    """offset 0: random y over the full 11 b range and random h1, level, bit-exact with the
    model and with the equations without an offset; z too. 16 trials of 10 words."""
    await reset(dut)
    rng = random.Random(23)
    d_last = 0
    for trial in range(16):
        h1, level = rng.randint(-128, 127), rng.randint(0, 1023)
        if trial % 2:
            ys = [rng.randint(-1024, 1023) for _ in range(320)]
        else:                                     # small y so that the feedback decides often
            ys = [rng.randint(-abs(h1) - 4, abs(h1) + 4) for _ in range(320)]
        d, e, z = await run(dut, ys, h1, level)
        rd, re, rz = dfe_model(ys, h1, level, d_init=d_last, with_z=True)
        assert d == list(rd), f"decisions, trial {trial} h1={h1}"
        assert e == list(re), f"error signs, trial {trial} h1={h1} level={level}"
        assert z == [int(v) for v in rz], f"z, trial {trial} h1={h1}"
        od, oe = no_offset(ys, h1, level, d_last)
        assert d == od and e == oe, f"offset 0 differs from the dfe without offset, trial {trial}"
        d_last = int(rd[-1])


@cocotb.test()
async def test_dfe_offset(dut):
    """Random offset (full 8 b range, ends included), h1, level and y: d, err and z bit-exact
    (16 trials of 10 words); z reaches its extremes -1279 and +1279 without wrapping."""
    await reset(dut)
    rng = random.Random(29)
    d_last = 0
    offsets = [-128, 127] + [rng.randint(-128, 127) for _ in range(14)]
    for trial, off in enumerate(offsets):
        h1, level = rng.randint(-128, 127), rng.randint(0, 1023)
        if trial % 2:
            ys = [rng.randint(-1024, 1023) for _ in range(320)]
        else:                                     # y near offset +- h1: the feedback decides
            ys = [max(-1024, min(1023, off + rng.randint(-abs(h1) - 4, abs(h1) + 4)))
                  for _ in range(320)]
        d, e, z = await run(dut, ys, h1, level, off)
        rd, re, rz = dfe_model(ys, h1, level, d_init=d_last, offset=off, with_z=True)
        assert d == list(rd), f"decisions, trial {trial} offset={off} h1={h1}"
        assert e == list(re), f"error signs, trial {trial} offset={off} level={level}"
        assert z == [int(v) for v in rz], f"z, trial {trial} offset={off} h1={h1}"
        d_last = int(rd[-1])
    # extremes of z, after the first symbol (whose d_{k-1} is the previous run's): y = -1024,
    # offset 127, d_{k-1} = 0 and h1 = -128 give -1279; y = 1023, offset -128, d_{k-1} = 1 and
    # h1 = -128 give +1279 (12 b signed, no wrap)
    for ys, h1, off, want in (([-1024] * 64, -128, 127, -1279), ([1023] * 64, -128, -128, 1279)):
        d, e, z = await run(dut, ys, h1, 0, off)
        assert z[1:] == [want] * 63, f"z extreme {want}: {min(z)}..{max(z)}"
        assert d[1:] == [1 if want > 0 else 0] * 63


@cocotb.test()
async def test_dfe_zero_is_one(dut):
    """z = 0 decides 1 and y exactly at the level gives a non-negative error (err = 0); with an
    offset, y = offset is z = 0."""
    await reset(dut)
    ys = [100] * 64
    d, e, _ = await run(dut, ys, 0, 100)
    assert d == [1] * 64 and e == [0] * 64
    ys = [0] * 64
    d, e, _ = await run(dut, ys, 0, 0)
    assert d == [1] * 64 and e == [0] * 64
    ys = [-37] * 64
    d, e, z = await run(dut, ys, 0, 0, -37)
    assert d == [1] * 64 and e == [0] * 64 and z == [0] * 64
    ys = [-38] * 64
    d, e, z = await run(dut, ys, 0, 0, -37)
    assert d == [0] * 64 and z == [-1] * 64


@cocotb.test()
async def test_dfe_tap_latency(dut):
    """h1, level and offset reach the thresholds through a register: taps set with a word
    apply from the next word on (y = 5 with offset 0 then 10: d = 1, then d = 0, z = -5)."""
    await reset(dut)
    dut.h1.value = 0
    dut.level.value = 0
    dut.offset.value = 0
    await FallingEdge(dut.clk)
    got = []
    for n in range(4):
        dut.y.value = pack11([5] * 32)
        dut.in_valid.value = 1
        if n == 0:
            dut.offset.value = 10             # with the first word
        await FallingEdge(dut.clk)
        got.append((int(dut.d.value), unpack12(int(dut.z.value))[5]))
    dut.in_valid.value = 0
    assert got[0] == (0xFFFFFFFF, 5), f"first word took the new offset: {got[0]}"
    assert all(g == (0, -5) for g in got[1:]), f"later words: {got[1:]}"
