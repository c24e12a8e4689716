"""rx_deser: every symbol lands in its word slot, in time order, from the first valid word on."""
import cocotb
from cocotb.triggers import FallingEdge, Timer

from drive import drive_phases, slots_needed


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
