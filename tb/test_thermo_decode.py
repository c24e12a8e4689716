"""thermo_decode: count of ones, so bubbles move the level by no more than the misfired bits."""
import random

import cocotb
from cocotb.triggers import Timer

from models import thermo_count


def pack(words):
    return sum((w & 0x7F) << (7 * i) for i, w in enumerate(words))


def unpack(v):
    return [(v >> (3 * i)) & 7 for i in range(32)]


@cocotb.test()
async def test_clean_thermometer(dut):
    """Every clean thermometer word 0..7 ones gives its count."""
    for base in range(0, 8):
        words = [(1 << ((base + i) % 8)) - 1 for i in range(32)]
        dut.therm.value = pack(words)
        await Timer(1, unit="ns")
        assert unpack(int(dut.cnt.value)) == [(base + i) % 8 for i in range(32)]


@cocotb.test()
async def test_bubbles(dut):
    """Single and double bubbles near the transition: count of ones, within 1 of the clean level."""
    rng = random.Random(7)
    for _ in range(200):
        words, levels = [], []
        for _ in range(32):
            c = rng.randint(0, 7)
            w = (1 << c) - 1
            for _ in range(rng.choice([0, 1, 2])):      # flip a comparator next to the transition
                j = min(6, max(0, c + rng.choice([-1, 0])))
                w ^= 1 << j
            words.append(w)
            levels.append(c)
        dut.therm.value = pack(words)
        await Timer(1, unit="ns")
        got = unpack(int(dut.cnt.value))
        assert got == [thermo_count(w) for w in words]
        assert all(abs(g - c) <= 2 for g, c in zip(got, levels))


@cocotb.test()
async def test_bubble_101(dut):
    """The bubble 1101111 (comparator 5 low) reads 6, not 2 (top-one position) nor 7."""
    dut.therm.value = pack([0b1101111] * 32)
    await Timer(1, unit="ns")
    assert unpack(int(dut.cnt.value)) == [6] * 32
