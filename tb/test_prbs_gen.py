"""prbs_gen: every pattern against the Python LFSR of models.py, word bit 0 the earliest."""
import cocotb
from cocotb.triggers import FallingEdge

from drive import start_core_clock
from models import POLYS, bits_to_words, pattern_stream, prbs_stream


async def collect(dut, sel, nwords, inj_at=()):
    dut.sel.value = sel
    dut.en.value = 0
    dut.inj_err.value = 0
    dut.load.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0
    dut.en.value = 1
    words = []
    for n in range(nwords + 1):
        dut.inj_err.value = 1 if n in inj_at else 0
        await FallingEdge(dut.clk)
        if dut.word_valid.value == 1:
            words.append(int(dut.word.value))
    dut.en.value = 0
    return words[:nwords]


async def reset(dut):
    start_core_clock(dut.clk)
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.load.value = 0
    dut.sel.value = 0
    dut.inj_err.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@cocotb.test()
async def test_prbs_sequences(dut):
    """PRBS7/9/11/15/23/31: 200 words each equal the Python LFSR from the all-ones seed."""
    await reset(dut)
    for sel in POLYS:
        words = await collect(dut, sel, 200)
        assert words == bits_to_words(pattern_stream(sel, 32 * 200)), f"sel {sel}"


@cocotb.test()
async def test_stress_patterns(dut):
    """Nyquist clock (1010...) and 64 ones + 64 zeros."""
    await reset(dut)
    assert await collect(dut, 6, 8) == [0x55555555] * 8
    assert await collect(dut, 7, 8) == [0xFFFFFFFF, 0xFFFFFFFF, 0, 0] * 2


@cocotb.test()
async def test_lfsr_model(dut):
    """The Python LFSR itself: maximal period 2^n - 1, longest runs n ones and n - 1 zeros."""
    for n, m in POLYS.values():
        if n > 15:
            continue
        p = 2 ** n - 1
        b = prbs_stream(n, m, 2 * p + 2 * n)
        assert list(b[p:2 * p]) == list(b[:p]), f"period of x^{n}"
        assert all(list(b[k:k + p]) != list(b[:p]) for k in range(1, min(p, 300)))
        runs, cur, last = {0: 0, 1: 0}, 0, None
        for v in b[:p] .tolist() * 2:
            cur = cur + 1 if v == last else 1
            last = v
            runs[v] = max(runs[v], cur)
        assert runs[1] == n and runs[0] == n - 1, (n, runs)
    assert list(prbs_stream(7, 6, 16)) == [1] * 7 + [0] * 6 + [1, 0, 0]


@cocotb.test()
async def test_inject_error(dut):
    """inj_err flips word bit 0 of that word only."""
    await reset(dut)
    words = await collect(dut, 0, 20, inj_at=(5,))
    ref = bits_to_words(pattern_stream(0, 32 * 20))
    diff = [a ^ b for a, b in zip(words, ref)]
    assert diff == [0] * 5 + [1] + [0] * 14, diff


@cocotb.test()
async def test_matches_bench_stimulus(dut):
    """The RTL's words equal the bench transmitter's patterns (benches/stimulus.py), bit 0 first."""
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "stimulus.py"
    spec = importlib.util.spec_from_file_location("stimulus", path)
    stim = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stim)
    await reset(dut)
    names = {0: "prbs7", 1: "prbs9", 2: "prbs11", 3: "prbs15", 4: "prbs23", 5: "prbs31",
             6: "nyquist", 7: "64x64"}
    for sel, name in names.items():
        words = await collect(dut, sel, 64)
        assert words == bits_to_words(stim.pattern(name, 32 * 64)), name
