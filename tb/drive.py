"""cocotb drivers shared by the tests: the four 4 GHz phases with comparator outputs, and a
plain clk_core for the block tests.

Phase timing (architecture, "Signal, symbol and clock conventions"): time advances in slots of
62.5 ps (1 UI). ck_ph[k] is high in slots i with (i - k) mod 4 in {0, 1}, so it falls at the
start of slot i = k + 2 (mod 4), where slice k holds its symbol. Symbol s (slice s mod 4) falls
at slot s + SYM_SLOT0 and its 7 comparator bits change 90 ps later (slot s + SYM_SLOT0 + 1, plus
27.5 ps), inside the valid window of 90..300 ps after the hold edge. The power-on reset por_n
is released in slot POR_SLOT and the soft reset rst_n in slot RESET_SLOT, each 27.5 ps after the
slot's start (away from every ck_ph[0] edge). por_n fixes the clock divider's phase and so the
word boundaries: the first rising edge of clk_core comes at slot 24 (POR_SLOT in 0..3), and the
word holding symbols 0..31 reaches sym at slot SYM_SLOT0 + 50 = 88, the third clk_core edge,
which is the first with sym_valid after rst_n. test_rx_deser checks it.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer
from cocotb.types import LogicArray

SLOT_FS = 62500
Q_DELAY_FS = 27500
X_DELAY_FS = 50000      # 300 ps after a hold edge 4 slots back
POR_SLOT = 1            # slot in which por_n rises (0..3, or 32..35 with SYM_SLOT0 + 32)
RESET_SLOT = 9          # slot in which rst_n rises
SYM_SLOT0 = 38          # slot whose start is the hold edge of symbol 0 (2 mod 4: slice 0)
PHASE_PATTERN = [0b1001, 0b0011, 0b0110, 0b1100]   # ck_ph[3:0] in slot i mod 4


def slots_needed(nsym, tail_words=6, delay_words=0):
    """Slots to run nsym symbols and flush the pipeline (tail_words words of padding)."""
    return SYM_SLOT0 + nsym + 32 * (tail_words + delay_words)


async def drive_phases(dut, codes, nslots, pad_code=None, reset_slot=RESET_SLOT, xwin=False,
                       reset_low=(), delay_words=0):
    """Drive ck_ph, por_n, rst_n and q: codes[s] is the 7-bit comparator word of symbol s, or
    codes is a function code_of(s) called in the slot where symbol s's q changes (so that a
    comparator model can read the DUT's trim and cal as they are then; no padding).

    reset_low: slots (after reset_slot) in which rst_n is pulled low again (a soft reset).
    delay_words: rst_n's release and every symbol come 32 delay_words slots later (the word
    boundaries, fixed by por_n, do not move, so the first valid word is still symbols 0..31);
    the soft reset then lasts long enough for APB writes before the data (rx_core's bench mode).

    Symbols before 0 and after the last are pad_code (default: the last symbol's code, so that
    the last symbol's pre-cursor neighbour is itself). With xwin, each slice's q is X outside
    its valid window (from 300 ps after its hold edge until the next value at 90 ps).
    """
    fn = codes if callable(codes) else None
    if fn is None and pad_code is None:
        pad_code = int(codes[-1]) if len(codes) else 0
    reset_slot += 32 * delay_words
    slot0 = SYM_SLOT0 + 32 * delay_words
    sl = ["0" * 7] * 4                   # slice k's bits, comparator 7 first (MSB first)
    dut.por_n.value = 0
    dut.rst_n.value = 0
    dut.q.value = 0
    low = set(reset_low)
    for i in range(nslots):
        dut.ck_ph.value = PHASE_PATTERN[i % 4]
        await Timer(Q_DELAY_FS, unit="fs")
        if i == POR_SLOT:
            dut.por_n.value = 1
        if i >= reset_slot:
            dut.rst_n.value = 0 if i in low else 1
        s = i - 1 - slot0                # the symbol whose hold edge began the previous slot
        k = (i - 1 - 2) % 4              # its slice
        if fn is not None:
            code = int(fn(s))
        else:
            code = int(codes[s]) if 0 <= s < len(codes) else pad_code
        sl[k] = format(code & 0x7F, "07b")
        dut.q.value = LogicArray("".join(reversed(sl)))
        if xwin:
            await Timer(X_DELAY_FS - Q_DELAY_FS, unit="fs")
            sl[(i - 2) % 4] = "X" * 7    # slice that fell 4 slots ago: 300 ps after its hold edge
            dut.q.value = LogicArray("".join(reversed(sl)))
            await Timer(SLOT_FS - X_DELAY_FS, unit="fs")
        else:
            await Timer(SLOT_FS - Q_DELAY_FS, unit="fs")


def start_core_clock(sig, period_ps=2000):
    """A 500 MHz clk_core for the block tests."""
    return Clock(sig, period_ps, unit="ps").start(start_high=False)


class Apb:
    """APB3 master on a clock (rx_core's rx_clk, regs's pclk): drives on falling edges, one
    transfer a call (setup phase, then access phase); idle() drops psel. status_of, if given,
    is called in the setup phase (when the slave samples its status for prdata) and its result
    returned beside pslverr and prdata."""

    def __init__(self, dut, clk):
        self.dut, self.clk = dut, clk
        for n in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, n).value = 0

    async def xfer(self, addr, write, data=0, status_of=None):
        d = self.dut
        await FallingEdge(self.clk)               # setup phase
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = 1 if write else 0
        d.paddr.value = addr
        d.pwdata.value = data
        snap = status_of() if status_of else None
        await FallingEdge(self.clk)               # access phase
        d.penable.value = 1
        await ReadOnly()
        assert int(d.pready.value) == 1, "pready must be 1 (no wait states)"
        out = (int(d.pslverr.value), int(d.prdata.value))
        return out + (snap,) if status_of else out

    async def write(self, addr, data):
        err, _ = await self.xfer(addr, True, data)
        return err

    async def read(self, addr):
        return await self.xfer(addr, False)

    async def idle(self, n=1):
        for _ in range(n):
            await FallingEdge(self.clk)
            self.dut.psel.value = 0
            self.dut.penable.value = 0
