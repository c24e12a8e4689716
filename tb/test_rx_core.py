"""rx_core end to end: comparator outputs at 4 GHz and the APB in; decisions, checker counts,
trims and registers out.

Bench mode (the lane replay's): rst_n is held low for DW words while the APB writes seq_auto = 0,
the taps' initial values, lms_en = 0 and the checker's enable; the soft reset's release loads
the taps and seq stays in RESET, so the decisions must equal models.chain bit for bit.

Bring-up: from power-on with seq in charge (the registers at their reset values but for the
training length), through calibration against this file's model of the 28 comparators (seeded
offsets of sigma 20 mV, trim steps of 2.3 mV, 1 mV of decision noise; the front end puts the
calibration level that cal_thr selects on every T&H while cal = 1), training on codes that those
comparators make from a stated channel (tb/test_sslms.py's closed-loop pulse, DC offset and
noise), lock and mission with the checker error-free, every register read through the core,
an eye scan; near-end loopback; APB errors; a soft reset from the APB; seq's time-outs.
"""
import random

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from drive import Apb, drive_phases, slots_needed
from models import (RegsMap, adc_codes, chain, fit_taps, isi_channel, pattern_stream,
                    prbs_stream, words_to_bits)

CHANNEL = (0.2, 1.0, 0.7, 0.2)          # pre, main, post 1, post 2 (relative): closed unequalised
AMP_MV = 55.0                            # main cursor at the ADC input
DW = 16                                  # bench mode: words of soft reset for the APB writes

# register addresses (rtl/regs.sv)
A = {name: addr for addr, (name, _, _) in RegsMap.MAP.items()}
S_RESET, S_CAL, S_TRAIN, S_LOCK, S_MISSION, S_FAIL, S_WAIT = range(7)
# seq's start-up wait (TO_WAIT, reset 100,000 cycles = 200 us, the CTLE offset loop's start-up at
# ss) is shortened through the register in these tests' soft reset: the front-end models here
# have no offset loop to settle. test_reset_outputs_resolvable runs rx_core at the reset value
# into WAIT; tb/test_seq.py's test_wait_reset_value times the whole reset value.
TO_WAIT_TEST = 32


def tap_words(taps):
    """TAP_INIT0 and TAP_INIT1 for a dict of cm1, cp1, h1, level (and offset)."""
    t0 = (taps["cm1"] & 0x3F) | (taps["cp1"] & 0x3F) << 8 | (taps["h1"] & 0xFF) << 16
    t1 = (taps["level"] & 0x3FF) | (taps.get("offset", 0) & 0xFF) << 16
    return t0, t1


class Host:
    """The APB master with a copy of the register model (every write goes to both)."""

    def __init__(self, dut):
        self.dut = dut
        self.apb = Apb(dut, dut.rx_clk)
        self.model = RegsMap()

    async def write(self, name, data, expect_err=0, idle=True):
        """One write; then the bus idles one cycle (idle=False: the caller's next transfer
        follows at once; a CMD write must idle, or its access phase repeats its pulses)."""
        addr = A[name] if isinstance(name, str) else name
        err = await self.apb.write(addr, data)
        if idle:
            await self.apb.idle()
        want, _ = self.model.write(addr, data) if addr in RegsMap.MAP else (1, {})
        assert err == want == expect_err, f"write {name}: pslverr {err}, model {want}"
        return err

    async def read(self, name):
        addr = A[name] if isinstance(name, str) else name
        err, data = await self.apb.read(addr)
        assert err == 0, f"read {name}: pslverr"
        return data


async def power_on_writes(dut, host, writes):
    """The APB writes while rst_n is still low (bench mode): after presetn's release (two rx_clk
    edges), back to back; they must end before rst_n rises."""
    await RisingEdge(dut.rx_clk)
    await RisingEdge(dut.rx_clk)
    for name, data in writes:
        await host.write(name, data, idle=False)
    await host.apb.idle()
    assert int(dut.rst_n.value) == 0, "the bench-mode writes ran past the soft reset's release"


def bench_writes(taps, chk_en=1, chk_sel=0, lms_en=0):
    t0, t1 = tap_words(taps)
    return [("SEQ_CTRL", 0), ("TAP_INIT0", t0), ("TAP_INIT1", t1),
            ("LMS_CTRL", lms_en | 0x1F00), ("PRBS_CTRL", chk_en | chk_sel << 4)]


async def run_core(dut, codes, taps, chk_en=1, reset_low=()):
    """Bench mode: drive all symbols; return rx_data words (in order, from the first rx_valid),
    the checker's locked flag at each, and the final counts."""
    nsym = len(codes)
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym, 12, delay_words=DW),
                                   delay_words=DW, reset_low=reset_low))
    await Timer(1, unit="ns")
    await power_on_writes(dut, host, bench_writes(taps, chk_en))
    words, locked = [], []
    for _ in range(nsym // 32 + DW + 12):              # bounded: the pipeline needs ~6 words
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


OUTPUTS = ("prdata", "pready", "pslverr", "rx_clk", "rx_data", "rx_valid", "rx_err", "trim",
           "cal", "cal_thr", "chk_locked", "chk_errors", "chk_bits", "chk_relocks")


@cocotb.test()
async def test_reset_outputs_resolvable(dut):
    """First in this module, so the simulator starts here with every variable unknown: por_n and
    rst_n asserted at time 0 with the phases running (tb/drive.py with xwin: q is X outside each
    slice's valid window), the APB idle, the registers at their reset values. Every output port
    is 0 or 1 in every bit (no X, no Z) at every half cycle of clk_core (1 ns) from 0.5 ns on:
    through the power-on reset, the soft reset, RESET and 200 cycles of WAIT at TO_WAIT's reset
    value (seq's to_wait port 100,000), then TO_WAIT written 1 (the wait ends next cycle) and
    200 cycles into CAL."""
    nsym = 32 * 460
    host = Host(dut)                                      # psel, penable, ... at 0
    cocotb.start_soon(drive_phases(dut, [0x0F] * nsym, slots_needed(nsym), xwin=True))
    bad, n_samples = [], [0]

    async def sample(ns):
        await Timer(500, unit="ps")
        for _ in range(ns):
            for name in OUTPUTS:
                v = str(getattr(dut, name).value)
                if set(v) - {"0", "1"} and len(bad) < 20:
                    bad.append((get_sim_time("ns"), name, v))
            n_samples[0] += 1
            await Timer(1, unit="ns")
    watcher = cocotb.start_soon(sample(2 * 440))
    for _ in range(200):
        await RisingEdge(dut.rx_clk)
    assert int(dut.u_seq.state.value) == S_WAIT and int(dut.u_seq.to_wait.value) == 100_000
    await host.write("TO_WAIT", 1)
    await wait_state(dut, {S_CAL}, 4, Trace())
    for _ in range(200):
        await RisingEdge(dut.rx_clk)
    assert int(dut.u_seq.state.value) == S_CAL
    await watcher
    dut._log.info(f"{n_samples[0]} samples of {len(OUTPUTS)} output ports, unresolved: {bad}")
    assert not bad, f"unresolved output bits: {bad}"


@cocotb.test()
async def test_prbs7_isi_channel(dut):
    """Bench mode, PRBS7 through the ISI channel: taps written through the APB, bit-exact with
    the model, equal to the sent bits, checker locked with 0 errors; taps read back (TAPS0/1)."""
    nsym = 32 * 40
    bits = prbs_stream(7, 6, nsym + 200)[200:]          # start inside the sequence
    codes = adc_codes(isi_channel(bits, CHANNEL, AMP_MV))
    taps = fit_taps(codes[:512], bits[:512])
    dut._log.info("taps %s", taps)
    words, locked, counts = await run_core(dut, list(codes), taps)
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
    host = Host(dut)
    t0, t1 = tap_words(taps)
    assert await host.read("TAPS0") == t0 and await host.read("TAPS1") == t1
    assert await host.read("SEQ_STATUS") == S_RESET, "seq left RESET in bench mode"


@cocotb.test()
async def test_random_codes_with_bubbles(dut):
    """Bench mode, random codes with bubbles and random taps: rx_data equals models.chain bit
    for bit; checker off (chk_en = 0) counts nothing."""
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
    words, _, counts = await run_core(dut, codes, taps, chk_en=0)
    d = word_bits(words)
    ref_d, _ = chain(codes, **taps)
    n = len(d) - 32
    assert d[:n] == list(ref_d[:n])
    assert counts == dict(errors=0, bits=0, relocks=0)


@cocotb.test()
async def test_dead_receiver_unlocked(dut):
    """R5 end to end: q stuck low gives all-zero decisions and an unlocked checker, 0 bits."""
    words, locked, counts = await run_core(dut, [0] * (32 * 12),
                                           dict(cm1=0, cp1=0, h1=0, level=100))
    assert all(w == 0 for w in words) and not any(locked)
    assert counts == dict(errors=0, bits=0, relocks=0)


async def record_times(trigger_of, out, t0):
    while True:
        await trigger_of()
        out.append(get_sim_time("fs") - t0)


@cocotb.test()
async def test_rx_clk_runs_in_soft_reset(dut):
    """F8: rx_clk toggles while rst_n is low (por_n high); rx_valid and rx_data move only on
    rx_clk's rising edges; after the release the taps are the TAP_INIT values again, the
    decisions equal models.chain on the same word boundaries, and the checker locks again with
    no error."""
    nsym = 32 * 40
    bits = prbs_stream(7, 6, nsym + 200)[200:]
    codes = list(adc_codes(isi_channel(bits, CHANNEL, AMP_MV)))
    taps = fit_taps(codes[:512], bits[:512])
    D = 32 * DW
    low = range(500 + D, 800 + D)                       # rst_n low for 300 slots (18.75 ns)
    t0 = get_sim_time("fs")
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym, 12, delay_words=DW),
                                   reset_low=low, delay_words=DW))
    rise, moves = [], []
    cocotb.start_soon(record_times(lambda: RisingEdge(dut.rx_clk), rise, t0))
    cocotb.start_soon(record_times(lambda: dut.rx_valid.value_change, moves, t0))
    cocotb.start_soon(record_times(lambda: dut.rx_data.value_change, moves, t0))
    await Timer(1, unit="ns")
    await power_on_writes(dut, host, bench_writes(taps))
    slot = 62500
    t_lo = (low.start * slot + 27500, low.stop * slot + 27500)
    rows = []                                           # (time, rst_n, rx_valid, rx_data, locked)
    for _ in range(nsym // 32 + 8):                     # bounded: the drive's own length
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


# ---- the front end: 28 comparators on a stated channel ------------------------------------
LSB_MV = 30.0                  # ADC step: threshold j at (j - 4) x 30 mV (models.adc_codes)
THR = np.array([(j - 4) * LSB_MV for j in range(1, 8)])
STEP = 2.3                     # trim step, mV a code
SIGMA_OFF = 20.0               # comparator offsets, mV (seeded)
SIGMA_CMP = 1.0                # decision noise, mV a decision
ANALOG_UI = 8                  # UI from a trim or cal_thr edge to its effect at the comparators
M = 31                         # largest trim magnitude (6 b trims)
AMP = 2.0                      # main cursor, LSB (tb/test_sslms.py's closed loop)
PULSE = (0.1, 1.0, 0.35, 0.1)  # h-1, h0, h1, h2 relative to h0
PULSE_NO_H2 = (0.1, 1.0, 0.35, 0.0)   # tb/test_sslms.py's second case (zero forcing cp1 = 0)
DC = 0.3                       # DC offset at the ADC input, LSB (outside the calibration)
SIGMA = 0.25                   # Gaussian noise at the ADC input, LSB rms


def zero_forcing(pulse):
    """The taps' zero-forcing values in the FFE's units (tb/test_sslms.py's)."""
    pm, p0, p1, p2 = (2 * AMP * h for h in pulse)
    cm1 = -16 * pm / p0
    cp1 = -16 * p2 / p1
    return {"cm1": cm1, "cp1": cp1, "h1": cm1 * p2 + 16 * p1 + cp1 * p0,
            "level": cm1 * p1 + 16 * p0 + cp1 * pm, "offset": 2 * DC * (16 + cm1 + cp1)}


class FrontEnd:
    """Comparator j (1..7) of slice k is index i = 7k + j - 1; it decides 1 when its input
    plus its own noise exceeds thr_j - off_i + v_i STEP (v_i the signed trim, ts ? +mag : -mag:
    ts = 1 raises the trip point). Its input is the channel's sample v_s of symbol s (slice
    s % 4), or, while cal = 1, threshold cal_thr's level. The trim, cal and cal_thr a symbol
    sees are the DUT's ANALOG_UI slots before its q is driven. q is stuck at 0 for the symbols
    in dead (a range)."""

    def __init__(self, dut, nsym, seed=11, pulse=PULSE, held=None, sigma_cmp=SIGMA_CMP):
        """held: (bits, v_mv) of a stated case (its sent bits and the held samples, mV, at
        least nsym of each) in place of the pulse's channel; sigma_cmp: decision noise (mV)."""
        rng = np.random.default_rng(seed)
        self.dut, self.dead, self.s = dut, range(0), 0
        self.off = rng.normal(0.0, SIGMA_OFF, 28)
        self.noise = np.random.default_rng(seed + 1)
        self.sigma_cmp = sigma_cmp
        if held is None:
            self.bits = prbs_stream(7, 6, nsym)
            v = isi_channel(self.bits, pulse, AMP * LSB_MV) + DC * LSB_MV
            self.v = v + SIGMA * LSB_MV * np.random.default_rng(seed + 2).standard_normal(nsym)
        else:
            self.bits = np.asarray(held[0][:nsym], dtype=np.uint8)
            self.v = np.asarray(held[1][:nsym], dtype=float)
            assert len(self.bits) == len(self.v) == nsym, "the stated case is shorter than nsym"
        self.words = [int(w) for w in np.packbits(self.bits[:nsym // 32 * 32].reshape(-1, 32),
                                                  axis=1, bitorder="little").view("<u4")[:, 0]]
        self.hist = []
        self._trim_raw, self._trim = None, np.zeros(28, dtype=int)

    def trims(self, raw):
        if raw != self._trim_raw:
            c = [(raw >> (6 * i)) & 0x3F for i in range(28)]
            self._trim = np.array([(x & M) if x >> 5 else -(x & M) for x in c])
            self._trim_raw = raw
        return self._trim

    def code_of(self, s):
        d = self.dut
        self.hist.append((int(d.cal.value), int(d.cal_thr.value), int(d.trim.value)))
        if len(self.hist) > ANALOG_UI + 1:
            self.hist.pop(0)
        self.s = s
        if s in self.dead or s < 0:
            return 0
        cal, thr, raw = self.hist[0]
        x = THR[thr - 1] if cal and 1 <= thr <= 7 else self.v[s]
        idx = 7 * (s % 4) + np.arange(7)
        trip = THR - self.off[idx] + self.trims(raw)[idx] * STEP
        dec = (x + self.noise.normal(0.0, self.sigma_cmp, 7)) > trip
        return int(sum(1 << j for j in range(7) if dec[j]))


def status(dut):
    """Every status input of regs, taken from the block that makes it (not from regs's ports),
    as RegsMap.read wants it."""
    L, C, S, Q = dut.u_lms, dut.u_cal, dut.u_scan, dut.u_seq
    g = lambda h, n: int(getattr(h, n).value)            # noqa: E731
    st = {n: g(L, n) for n in ("cm1", "cp1", "h1", "level", "offset")}
    st.update({n: g(C, n) for n in ("cal_busy", "cal_done", "cal_oor")})
    st.update(scan_busy=g(S, "busy"), scan_done=g(S, "done"), scan_bits=g(S, "bits"),
              scan_mismatches=g(S, "mismatches"))
    st.update({n: g(dut, n) for n in ("chk_locked", "chk_errors", "chk_bits", "chk_relocks",
                                       "trim")})
    st.update(seq_state=g(Q, "state"))
    st.update({n: g(Q, n) for n in ("flag_to_cal", "flag_to_train", "flag_to_lock",
                                     "flag_cal_oor", "flag_done")})
    return st


async def read_all(dut, host):
    """Every mapped register through rx_core's APB: pslverr 0, prdata = the model's word from the
    status sampled in the setup phase. Returns {name: word}."""
    out = {}
    for a in sorted(RegsMap.MAP):
        err, data, snap = await host.apb.xfer(a, False, status_of=lambda: status(dut))
        want_err, want = host.model.read(a, snap)
        assert (err, data) == (want_err, want), \
            f"{RegsMap.MAP[a][0]}: pslverr {err} prdata {data:#x}, model {want_err} {want:#x}"
        out[RegsMap.MAP[a][0]] = data
    await host.apb.idle()
    return out


def signed(v, w):
    return v - (1 << w) if v >> (w - 1) else v


class Trace(list):
    """seq's states as (cycle, state) at each change; cycle counts the rx_clk cycles watched
    since the trace began, across calls of wait_state."""

    def __init__(self, first=None):
        super().__init__([first] if first else [])
        self.cycle = 1 if first else 0


async def wait_state(dut, want, limit, trace):
    """Clock until seq's state is in want (a set), at most limit rx_clk cycles; returns the
    cycles waited."""
    for n in range(limit):
        await FallingEdge(dut.rx_clk)
        s = int(dut.u_seq.state.value)
        if not trace or trace[-1][1] != s:
            trace.append((trace.cycle, s))
        trace.cycle += 1
        if s in want:
            return n
    raise AssertionError(f"seq did not reach {want} in {limit} cycles: {list(trace)}")


async def power_on(dut, fe, nsym, writes):
    """Power-on on the front end fe: the phases and fe's comparator outputs driven for nsym
    symbols (rst_n released DW words late), the APB writes done in the soft reset; returns the
    host."""
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, fe.code_of, slots_needed(nsym), delay_words=DW))
    await Timer(1, unit="ns")
    await power_on_writes(dut, host, writes)
    return host


async def power_on_dead(dut, nsym, writes):
    """Power-on with the front end dead (every comparator output 0, the phases driven for nsym
    symbols, rst_n released DW words late), the APB writes done in the soft reset; returns the
    host."""
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, [0] * nsym, slots_needed(nsym, delay_words=DW),
                                   delay_words=DW))
    await Timer(1, unit="ns")
    await power_on_writes(dut, host, writes)
    return host


def check_calibration(dut, fe, seed):
    """At seq's step into TRAIN: offset_cal done, cal low, no cal_oor and every comparator's
    residual (its offset less its trim times the step) within one step. Returns the residuals
    (mV)."""
    assert int(dut.u_cal.cal_done.value) == 1 and int(dut.cal.value) == 0
    v = fe.trims(int(dut.trim.value))
    resid = fe.off - v * STEP
    dut._log.info(f"seed {seed}: calibration residual rms {np.sqrt(np.mean(resid ** 2)):.2f} "
                  f"mV, largest {np.abs(resid).max():.2f} mV (offsets rms "
                  f"{np.sqrt(np.mean(fe.off ** 2)):.1f} mV)")
    assert int(dut.u_cal.cal_oor.value) == 0
    assert np.abs(resid).max() <= STEP, f"a residual beyond one step: {np.abs(resid).max():.2f} mV"
    return resid


async def bring_up(dut, seed, pulse, to_train, mission_words, lms_ctrl=0x1F01):
    """Power-on with seq in charge (TO_TRAIN and LMS_CTRL written in the soft reset, the rest at
    reset values; lms_ctrl 0x1F01 enables c+1, which resets held: these channels have a positive
    first post-cursor, where sslms's c+1 on a(k-2) converges) on FrontEnd(seed, pulse): checks
    the calibration (residual within one step, no
    cal_oor), the state order and TRAIN's length, then mission_words mission words with the
    checker locked in each, 0 errors and relocks, and the decisions equal to the sent PRBS7.
    Returns the front end, the host, the taps and the index of the next rx_data word."""
    nsym = 32 * (DW + 2400)
    fe = FrontEnd(dut, nsym, seed, pulse)
    host = await power_on(dut, fe, nsym, [("TO_TRAIN", to_train), ("LMS_CTRL", lms_ctrl),
                                          ("TO_WAIT", TO_WAIT_TEST)])
    trace = Trace()
    await wait_state(dut, {S_TRAIN, S_FAIL}, 400 + DW + TO_WAIT_TEST, trace)
    check_calibration(dut, fe, seed)

    await wait_state(dut, {S_MISSION, S_FAIL}, to_train + 200, trace)
    dut._log.info(f"seq states (cycle, state): {list(trace)}")
    assert [st for _, st in trace] == [S_RESET, S_WAIT, S_CAL, S_TRAIN, S_LOCK, S_MISSION], \
        list(trace)
    at = {st: c for c, st in trace}
    assert at[S_CAL] - at[S_WAIT] == TO_WAIT_TEST, "WAIT did not last TO_WAIT cycles"
    assert at[S_LOCK] - at[S_TRAIN] == to_train, "TRAIN did not last TO_TRAIN cycles"
    # mission: word n of rx_data is symbols 32n .. 32n+31
    n0, err_direct = None, 0
    for t in range(mission_words):
        await FallingEdge(dut.rx_clk)
        assert int(dut.rx_valid.value) == 1
        assert int(dut.chk_locked.value) == 1, "checker lost lock in mission"
        assert int(dut.u_seq.state.value) == S_MISSION
        w = int(dut.rx_data.value)
        if n0 is None:
            assert w in fe.words, "the first mission word is not a word of the sent PRBS7"
            n0 = fe.words.index(w)
        err_direct += bin(fe.words[n0 + t] ^ w).count("1")
    counts = dict(errors=int(dut.chk_errors.value), bits=int(dut.chk_bits.value),
                  relocks=int(dut.chk_relocks.value))
    dut._log.info(f"mission: {32 * mission_words} bits compared with the sent PRBS7 from word "
                  f"{n0}: {err_direct} errors; checker {counts}")
    assert err_direct == 0 and counts["errors"] == 0 and counts["relocks"] == 0
    assert counts["bits"] >= 32 * mission_words
    taps = {n: signed(int(getattr(dut.u_lms, n).value), w) for n, w in
            (("cm1", 6), ("cp1", 6), ("h1", 8), ("offset", 8))}
    taps["level"] = int(dut.u_lms.level.value)
    zf = zero_forcing(pulse)
    dut._log.info("taps " + ", ".join(f"{k} {taps[k]} (zero forcing {zf[k]:.2f})" for k in taps))
    for n, tol in {"cm1": 1.5, "cp1": 2.0, "h1": 4.0, "offset": 3.0}.items():
        assert abs(taps[n] - zf[n]) <= tol, f"{n} {taps[n]} vs zero forcing {zf[n]:.2f}"
    return fe, host, taps, n0 + mission_words


@cocotb.test()
async def test_bringup(dut):
    """Seed 11, h = (0.1, 1, 0.35, 0.1) x 2 LSB: calibration of the 28 modelled comparators,
    training for 1024 words from TAP_INIT's zero taps (level 64), lock, 256 mission words
    error-free (bring_up's checks); the taps within 1.5, 2, 4, 3 of zero forcing (cm1, cp1, h1,
    offset); every register read through the core against models.RegsMap and the blocks' own
    outputs; an eye scan through the APB at voff 0 (0 mismatches) and at the adapted level
    (0.2..0.8 of the bits)."""
    fe, host, taps, _ = await bring_up(dut, 11, PULSE, 1024, 256)
    regs = await read_all(dut, host)
    assert regs["ID"] == RegsMap.ID
    assert regs["SEQ_STATUS"] == S_MISSION | 1 << 12, f"SEQ_STATUS {regs['SEQ_STATUS']:#x}"
    assert regs["CAL_STATUS"] == 0b10 and regs["CAL_OOR"] == 0 and regs["CHK_STATUS"] == 1

    # eye scan through the APB: voff 0 gives no mismatch; voff = level splits the ones' rail
    for voff, lo, hi in ((0, 0.0, 0.0), (taps["level"], 0.2, 0.8)):
        await host.write("SCAN_CTRL", voff & 0xFFF)
        await host.write("SCAN_NBITS", 2048)
        await host.write("CMD", 1 << 3)
        await host.apb.idle(2)                                # start taken: done cleared
        for _ in range(400):
            if (await host.read("SCAN_STATUS")) == 0b10:
                break
        else:
            raise AssertionError("the eye scan did not finish")
        nb, mm = await host.read("SCAN_BITS"), await host.read("SCAN_MISM")
        dut._log.info(f"eye scan side 0, voff {voff}: {mm} mismatches in {nb} bits")
        assert nb == 2048 and lo <= mm / nb <= hi
    assert await host.read("CHK_ERRORS") == 0 and await host.read("CHK_RELOCKS") == 0




@cocotb.test()
async def test_loss_of_lock(dut):
    """Seed 31, h = (0.1, 1, 0.35, 0) x 2 LSB: the same bring-up (128 mission words), then q
    stuck at 0 for 16 words: the checker loses lock and cannot relock on zeros (R5), seq goes
    back to LOCK with flag_lol (flag_done kept); with the front end back the checker relocks and
    seq returns to MISSION; the decisions equal the sent PRBS7 again from there."""
    fe, host, taps, n_next = await bring_up(dut, 31, PULSE_NO_H2, 1024, 128)
    s0 = fe.s + 64
    fe.dead = range(s0, s0 + 32 * 16)
    trace = Trace((0, S_MISSION))
    await wait_state(dut, {S_LOCK}, 200, trace)
    assert int(dut.u_seq.flag_lol.value) == 1 and int(dut.u_seq.flag_done.value) == 1
    await wait_state(dut, {S_MISSION}, 200, trace)
    dut._log.info(f"front end dead for symbols {s0}..{s0 + 32 * 16 - 1}: seq {list(trace)}, "
                  f"checker relocks {int(dut.chk_relocks.value)}, errors "
                  f"{int(dut.chk_errors.value)}")
    assert int(dut.chk_relocks.value) >= 1 and int(dut.chk_errors.value) > 0
    err0 = int(dut.chk_errors.value)
    n0, err_direct = None, 0
    for t in range(64):
        await FallingEdge(dut.rx_clk)
        assert int(dut.chk_locked.value) == 1 and int(dut.u_seq.state.value) == S_MISSION
        w = int(dut.rx_data.value)
        if n0 is None:
            assert w in fe.words, "the first word after the relock is not a word of the PRBS7"
            n0 = fe.words.index(w)
        err_direct += bin(fe.words[n0 + t] ^ w).count("1")
    assert err_direct == 0 and int(dut.chk_errors.value) == err0
    assert (await host.read("SEQ_STATUS")) == S_MISSION | 1 << 12


@cocotb.test()
async def test_loopback(dut):
    """Near-end loopback, the front end dead (q stuck at 0): prbs_gen's PRBS31 words through the
    decoder, FFE, DFE and checker in bench mode: locked, 0 errors, rx_data the PRBS31 stream;
    one gen_inj_err (CMD) gives exactly 1 error and no relock; with lpbk_en = 0 again the dead
    ADC path unlocks the checker."""
    nsym = 32 * 200
    prbs = 1 | 5 << 4 | 1 << 8 | 5 << 12 | 1 << 16           # chk on, PRBS31, gen on, lpbk
    host = await power_on_dead(dut, nsym, [("SEQ_CTRL", 0), ("LMS_CTRL", 0x1F00),
                                           ("PRBS_CTRL", prbs)])
    words = []
    for _ in range(80):
        await FallingEdge(dut.rx_clk)
        if int(dut.rx_valid.value):
            words.append(int(dut.rx_data.value))
    assert len(words) >= 60
    assert int(dut.chk_locked.value) == 1 and int(dut.chk_errors.value) == 0
    ref = pattern_stream(5, 32 * 200)
    got = words_to_bits(words[4:])
    starts = [s for s in range(0, 32 * 100, 32) if np.array_equal(ref[s:s + len(got)], got)]
    assert starts, "rx_data in loopback is not the PRBS31 stream"
    bits0 = int(dut.chk_bits.value)
    await host.write("CMD", 1 << 4)                           # gen_inj_err
    await host.apb.idle(20)
    assert int(dut.chk_errors.value) == 1 and int(dut.chk_relocks.value) == 0
    assert int(dut.chk_locked.value) == 1 and int(dut.chk_bits.value) > bits0
    dut._log.info(f"loopback: words from stream bit {starts[0]}, checker errors 1 after one "
                  f"injected error, {int(dut.chk_bits.value)} bits")
    await host.write("PRBS_CTRL", prbs & ~(1 << 16))          # back to the dead ADC path
    await host.apb.idle(40)
    assert int(dut.chk_locked.value) == 0


@cocotb.test()
async def test_apb_errors_and_soft_reset(dut):
    """Unmapped addresses (read and write) and a write to a read-only register give pslverr and
    change nothing; a soft reset from CMD drops rx_valid within 3 rx_clk cycles while rx_clk
    runs, keeps the registers (SCRATCH, TO_WAIT) and restarts seq (seq_auto = 1: RESET, WAIT
    8 cycles, then CAL)."""
    nsym = 32 * 120
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, [0x0F] * nsym, slots_needed(nsym)))
    await Timer(1, unit="ns")
    for _ in range(4):
        await RisingEdge(dut.rx_clk)
    await host.write("TO_WAIT", 8)                            # seq is in WAIT: ends it
    await host.write("SCRATCH", 0xA5C3_0F96)
    for addr in (0x3C, 0x74, 0x70, 0x98, 0xFC, 0x05, 0x42, 0x35):
        err, data = await host.apb.read(addr)
        assert (err, data) == (1, 0), f"read {addr:#x}: pslverr {err}, prdata {data:#x}"
        await host.write(addr, 0xFFFF_FFFF, expect_err=1)
    for name in ("ID", "TAPS0", "CHK_BITS", "SEQ_STATUS", "TRIM5"):
        await host.write(name, 0x1234_5678, expect_err=1)
    err, data = await host.apb.read(A["SCRATCH"])
    assert (err, data) == (0, 0xA5C3_0F96)
    assert await host.read("ID") == RegsMap.ID
    for _ in range(20):
        await FallingEdge(dut.rx_clk)
    assert int(dut.rx_valid.value) == 1 and int(dut.u_seq.state.value) == S_CAL
    await host.write("CMD", 1)                                # soft_rst
    seen = []
    for _ in range(16):
        await FallingEdge(dut.rx_clk)
        seen.append((int(dut.rx_valid.value), int(dut.u_seq.state.value)))
    dut._log.info(f"after CMD soft_rst (rx_valid, seq state) a cycle: {seen}")
    assert 0 in [v for v, _ in seen[:3]], "rx_valid did not fall within 3 cycles"
    assert any(s == S_RESET for _, s in seen), "seq did not restart"
    assert [s for _, s in seen].count(S_WAIT) == 8, "WAIT did not last TO_WAIT (kept) cycles"
    assert seen[-1] == (1, S_CAL), "the lane did not restart its sequence"
    err, data = await host.apb.read(A["SCRATCH"])
    assert (err, data) == (0, 0xA5C3_0F96), "a register did not survive the soft reset"


@cocotb.test()
async def test_seq_timeouts(dut):
    """The front end dead (q stuck at 0). TO_CAL 200 cycles, shorter than a calibration (294):
    seq times out in CAL (FAIL, flag_to_cal). Restarted by CMD seq_start with the default TO_CAL,
    the calibration ends with all 28 cal_oor bits (flag_cal_oor), training runs TO_TRAIN 64
    cycles, and the checker never locks on the all-zero decisions (R5): lock time-out after
    TO_LOCK 64 cycles (FAIL, flag_to_lock), 0 bits checked."""
    nsym = 32 * (DW + 900)
    host = await power_on_dead(dut, nsym, [("TO_CAL", 200), ("TO_TRAIN", 64), ("TO_LOCK", 64),
                                           ("TO_WAIT", TO_WAIT_TEST)])
    trace = Trace()
    n = await wait_state(dut, {S_FAIL, S_TRAIN}, 400 + DW + TO_WAIT_TEST, trace)
    dut._log.info(f"cal time-out: seq {trace}")
    assert trace[-1][1] == S_FAIL
    st = await host.read("SEQ_STATUS")
    assert st == S_FAIL | 1 << 8, f"SEQ_STATUS {st:#x}"
    cal_at_fail = await host.read("CAL_STATUS")
    await host.write("TO_CAL", 0x100000)
    await host.write("CMD", 1 << 5)                           # seq_start
    await wait_state(dut, {S_CAL}, 4, Trace())
    trace = Trace((0, S_CAL))
    await wait_state(dut, {S_FAIL}, 600, trace)
    dut._log.info(f"lock time-out: seq {trace}")
    assert [s for _, s in trace] == [S_CAL, S_TRAIN, S_LOCK, S_FAIL], trace
    cycles = {s: c for c, s in trace}
    assert cycles[S_LOCK] - cycles[S_TRAIN] == 64 and cycles[S_FAIL] - cycles[S_LOCK] == 64
    regs = await read_all(dut, host)
    assert regs["SEQ_STATUS"] == S_FAIL | 1 << 10 | 1 << 11, f"{regs['SEQ_STATUS']:#x}"
    assert regs["CAL_OOR"] == (1 << 28) - 1 and regs["CAL_STATUS"] == 0b10
    assert regs["CHK_STATUS"] == 0 and regs["CHK_BITS"] == 0 and regs["CHK_ERRORS"] == 0
    dut._log.info(f"CAL_STATUS at the cal time-out {cal_at_fail:#x}; after the restart "
                  f"SEQ_STATUS {regs['SEQ_STATUS']:#x}, CAL_OOR {regs['CAL_OOR']:#x}")
    assert cal_at_fail == 0b01, "the calibration was not still busy at the time-out"


def thr_mask(jf, jl):
    """cal_oor bits of the comparators of thresholds jf..jl (i = 7k + j - 1)."""
    return sum(1 << (7 * k + j - 1) for k in range(4) for j in range(jf, jl + 1))


async def watch_cal(dut, runs, stop):
    """cal_thr while cal = 1, run-length encoded into runs ([thr, cycles]), every rx_clk cycle
    until stop[0] is set."""
    while not stop[0]:
        await FallingEdge(dut.rx_clk)
        if int(dut.cal.value):
            thr = int(dut.cal_thr.value)
            if runs and runs[-1][0] == thr:
                runs[-1][1] += 1
            else:
                runs.append([thr, 1])


async def one_cal(dut, host, jf, jl, tag, state_after, writes=(), limit=100 + 2 * DW):
    """The next calibration (cal_thr runs while cal = 1, every cycle), after writes: it must
    search thresholds jf..jl, 42 cycles each, and leave seq in state_after; returns the
    registers read through the core and the trim bus from TRIM0..5."""
    runs, stop = [], [False]
    cocotb.start_soon(watch_cal(dut, runs, stop))
    for name, data in writes:
        await host.write(name, data)
    for _ in range(limit):                                    # the calibration starts
        if int(dut.cal.value):
            break
        await FallingEdge(dut.rx_clk)
    assert int(dut.cal.value), f"{tag}: no calibration"
    while int(dut.cal.value):
        await FallingEdge(dut.rx_clk)
    await FallingEdge(dut.rx_clk)
    stop[0] = True
    assert int(dut.u_seq.state.value) == state_after, \
        f"{tag}: seq in {int(dut.u_seq.state.value)}, not {state_after}"
    dut._log.info(f"{tag}: cal_thr runs {runs}")
    assert [tuple(r) for r in runs] == [(j, 42) for j in range(jf, jl + 1)], f"{tag}: {runs}"
    regs = await read_all(dut, host)
    trim = sum(regs[f"TRIM{w}"] << (32 * w) for w in range(6))
    return regs, trim


@cocotb.test()
async def test_cal_range(dut):
    """CAL_CTRL applies to CMD cal_start only (design review H1); front end dead (q stuck at 0:
    every comparator searched ends at -M with its cal_oor bit). CAL_CTRL = 3..5 written at
    power-on: seq's calibration still runs cal_thr 1..7 (42 cycles each), all 28 cal_oor bits,
    CAL_CTRL kept. In bench mode (SEQ_CTRL 0, soft reset: trims 0) CMD cal_start runs 3, 4, 5:
    CAL_OOR holds the bits of thresholds 3..5 alone and TRIM0..5 code -M for them, 0 (the reset
    code) for the others; CAL_CTRL 7/2 (reversed) and CMD cal_start: 1..7, all 28 bits. Then
    CAL_CTRL 1..1, SEQ_CTRL 1 and a soft reset (trims and flags cleared, registers kept): seq
    calibrates 1..7, and a CMD cal_start in its WAIT and in its CAL is dropped (seq's
    calibration owns offset_cal there)."""
    nsym = 32 * (DW + 1900)
    host = await power_on_dead(dut, nsym, [("CAL_CTRL", 0x0503), ("TO_TRAIN", 64),
                                           ("TO_LOCK", 64), ("TO_WAIT", TO_WAIT_TEST)])
    M_ = 31                                                    # offset_cal's M at TRIM_W 6

    def trims_want(jf, jl):
        return sum(M_ << (6 * i) for i in range(28) if jf <= i % 7 + 1 <= jl)

    regs, trim = await one_cal(dut, host, 1, 7, "CAL_CTRL 3..5, seq from power-on", S_TRAIN,
                               limit=100 + 2 * DW + TO_WAIT_TEST)
    assert regs["CAL_CTRL"] == 0x0503 and regs["CAL_STATUS"] == 0b10
    assert regs["CAL_OOR"] == thr_mask(1, 7) and trim == trims_want(1, 7), f"trims {trim:#x}"
    # bench mode: CMD cal_start takes CAL_CTRL's range
    await host.write("SEQ_CTRL", 0)
    await host.write("CMD", 1)                                # soft_rst: trims 0, seq RESET
    await host.apb.idle(4)
    assert int(dut.trim.value) == 0 and int(dut.u_seq.state.value) == S_RESET
    regs, trim = await one_cal(dut, host, 3, 5, "CAL_CTRL 3..5, CMD cal_start", S_RESET,
                               [("CMD", 1 << 2)])
    assert regs["CAL_OOR"] == thr_mask(3, 5), f"CAL_OOR {regs['CAL_OOR']:#x}"
    assert trim == trims_want(3, 5), f"trims {trim:#x}"
    regs, trim = await one_cal(dut, host, 1, 7, "CAL_CTRL 7/2, CMD cal_start", S_RESET,
                               [("CAL_CTRL", 0x0207), ("CMD", 1 << 2)])
    assert regs["CAL_OOR"] == (1 << 28) - 1 and regs["CAL_STATUS"] & 0b11 == 0b10
    # the review's case: a narrow range, then a soft reset with seq in charge
    runs, stop = [], [False]
    cocotb.start_soon(watch_cal(dut, runs, stop))
    await host.write("CAL_CTRL", 0x0101)
    await host.write("TO_WAIT", 64)
    await host.write("SEQ_CTRL", 1)
    await host.write("CMD", 1)                                # soft_rst
    await wait_state(dut, {S_WAIT}, 8, Trace())
    assert int(dut.trim.value) == 0 and int(dut.u_cal.cal_oor.value) == 0
    await host.write("CMD", 1 << 2)                           # cal_start in WAIT: dropped
    await host.apb.idle(2)
    assert int(dut.cal.value) == 0 and int(dut.u_seq.state.value) == S_WAIT
    await wait_state(dut, {S_CAL}, 64, Trace())
    for _ in range(50):
        await FallingEdge(dut.rx_clk)
    await host.write("CMD", 1 << 2)                           # cal_start in CAL: dropped
    await wait_state(dut, {S_TRAIN}, 7 * 42, Trace())
    await FallingEdge(dut.rx_clk)
    stop[0] = True
    dut._log.info(f"CAL_CTRL 1..1 after CMD soft_rst, seq's calibration: cal_thr runs {runs}")
    assert [tuple(r) for r in runs] == [(j, 42) for j in range(1, 8)], runs
    regs = await read_all(dut, host)
    trim = sum(regs[f"TRIM{w}"] << (32 * w) for w in range(6))
    assert regs["CAL_OOR"] == (1 << 28) - 1 and trim == trims_want(1, 7), f"trims {trim:#x}"
    assert regs["SEQ_STATUS"] >> 11 & 1 == 1, "flag_cal_oor"


def check_controls(dut, host, where):
    """sslms's en, freeze, gear, per-tap enables and load, prbs_chk's en, sel and hold,
    offset_cal's and seq's start against rx_core's header, from the register model, seq's
    outputs and the calibration hold."""
    f, Q = host.model.fields, dut.u_seq
    g = lambda h, n: int(getattr(h, n).value)            # noqa: E731
    manual = int(not f["seq_auto"] and g(Q, "state") == S_RESET)
    want = {"en": f["lms_en"] & (manual | g(Q, "adapt_en")),
            "freeze": f["lms_freeze"] | (1 - manual) & g(Q, "freeze") | g(dut, "cal_hold"),
            "gear": f["lms_gear"] if manual else max(g(Q, "gear"), f["lms_gear"])}
    want.update({n: f[n] for n in ("en_cm1", "en_cp1", "en_h1", "en_level", "en_offset")})
    got = {n: g(dut.u_lms, n) for n in want}
    got["chk_en"], want["chk_en"] = g(dut.u_chk, "en"), f["chk_en"] & (manual | g(Q, "chk_en"))
    got["chk_sel"], want["chk_sel"] = g(dut.u_chk, "sel"), f["chk_sel"]
    got["chk_hold"], want["chk_hold"] = g(dut.u_chk, "hold"), g(dut, "cal_hold")
    assert got == want, f"{where}: {got} != {want} (manual {manual})"
    return manual


@cocotb.test()
async def test_control_combination(dut):
    """The registers against seq (q stuck at 0): in bench mode (manual) sslms and prbs_chk follow
    LMS_CTRL and PRBS_CTRL alone, and CMD tap_load puts TAP_INIT into the taps; with seq running
    (SEQ_CTRL 1, CMD seq_start) in WAIT (TO_WAIT 100 cycles), CAL and TRAIN, each combination of lms_en, lms_freeze,
    lms_gear, the per-tap enables and chk_en gives rx_core's header's AND / OR / max with seq's
    outputs; checked every cycle for 3 cycles after each write."""
    nsym = 32 * 700
    host = await power_on_dead(dut, nsym, [("SEQ_CTRL", 0), ("TO_TRAIN", 4096),
                                           ("TO_WAIT", 100)])
    rng = random.Random(5)
    settings = [(0x1F01, 0x01), (0x1F00, 0x01), (0x1F03, 0x00), (0x0531, 0x51), (0x1A21, 0x31),
                (0x1F11, 0x01)]

    async def sweep(where, want_manual):
        for lms, prbs in settings:
            await host.write("LMS_CTRL", lms)
            await host.write("PRBS_CTRL", prbs)
            for _ in range(3):
                await FallingEdge(dut.rx_clk)
                assert check_controls(dut, host, f"{where}, LMS_CTRL {lms:#x}") == want_manual
    for _ in range(DW + 4):
        await FallingEdge(dut.rx_clk)
    await sweep("bench mode", 1)
    taps = dict(cm1=rng.randint(-32, 31), cp1=rng.randint(-32, 31), h1=rng.randint(-128, 127),
                level=rng.randint(0, 1023), offset=rng.randint(-128, 127))
    t0, t1 = tap_words(taps)
    await host.write("LMS_CTRL", 0x1F00)
    await host.write("TAP_INIT0", t0)
    await host.write("TAP_INIT1", t1)
    await host.write("CMD", 1 << 1)                           # tap_load
    await host.apb.idle(2)
    assert await host.read("TAPS0") == t0 and await host.read("TAPS1") == t1
    await host.write("SEQ_CTRL", 1)
    await host.write("CMD", 1 << 5)                           # seq_start: RESET -> WAIT
    await host.apb.idle(2)
    assert int(dut.u_seq.state.value) == S_WAIT
    await sweep("seq in WAIT", 0)
    assert int(dut.u_seq.state.value) == S_WAIT
    await wait_state(dut, {S_CAL}, 100, Trace())
    await sweep("seq in CAL", 0)
    assert int(dut.u_seq.state.value) == S_CAL
    await wait_state(dut, {S_TRAIN}, 400, Trace())
    await sweep("seq in TRAIN", 0)
    assert int(dut.u_seq.state.value) == S_TRAIN


@cocotb.test()
async def test_soft_reset_after_partial_cal(dut):
    """Design review H1 on FrontEnd(seed 11)'s 28 comparators (offsets of sigma 20 mV):
    CAL_CTRL = 0x0707 (recalibrate threshold 7) written at power-on; seq's bring-up calibrates
    every comparator anyway (residuals within one step, no cal_oor); in TRAIN a CMD cal_start
    recalibrates threshold 7 alone (cal_thr 7 for 42 cycles); CMD soft_rst clears trims and
    cal_oor and keeps CAL_CTRL; the bring-up after it calibrates thresholds 1..7 (42 cycles
    each), every residual within one step, no cal_oor, and seq reaches MISSION with flag_done
    and 64 mission words error-free, the checker locked with no relock."""
    nsym = 32 * (DW + 2700)
    fe = FrontEnd(dut, nsym, 11, PULSE)
    host = await power_on(dut, fe, nsym, [("CAL_CTRL", 0x0707), ("TO_TRAIN", 512),
                                          ("LMS_CTRL", 0x1F01), ("TO_WAIT", TO_WAIT_TEST)])
    await wait_state(dut, {S_TRAIN, S_FAIL}, 400 + DW + TO_WAIT_TEST, Trace())
    check_calibration(dut, fe, 11)
    await one_cal(dut, host, 7, 7, "CMD cal_start, CAL_CTRL 7..7, in TRAIN", S_TRAIN,
                  [("CMD", 1 << 2)])
    check_calibration(dut, fe, 11)
    runs, stop = [], [False]
    cocotb.start_soon(watch_cal(dut, runs, stop))
    await host.write("CMD", 1)                                # soft_rst
    await wait_state(dut, {S_WAIT}, 8, Trace())
    assert int(dut.trim.value) == 0 and int(dut.u_cal.cal_oor.value) == 0
    assert await host.read("CAL_CTRL") == 0x0707
    trace = Trace()
    await wait_state(dut, {S_TRAIN, S_FAIL}, 400 + TO_WAIT_TEST, trace)
    stop[0] = True
    dut._log.info(f"bring-up after the soft reset: cal_thr runs {runs}")
    assert [tuple(r) for r in runs] == [(j, 42) for j in range(1, 8)], runs
    check_calibration(dut, fe, 11)
    await wait_state(dut, {S_MISSION, S_FAIL}, 512 + 300, trace)
    assert [st for _, st in trace][-4:] == [S_CAL, S_TRAIN, S_LOCK, S_MISSION], list(trace)
    for _ in range(64):
        await FallingEdge(dut.rx_clk)
        assert int(dut.chk_locked.value) == 1 and int(dut.u_seq.state.value) == S_MISSION
    st = await host.read("SEQ_STATUS")
    assert st == S_MISSION | 1 << 12, f"SEQ_STATUS {st:#x}"       # flag_done, no flag_cal_oor
    assert await host.read("CAL_OOR") == 0
    assert int(dut.chk_errors.value) == 0 and int(dut.chk_relocks.value) == 0
    assert int(dut.chk_bits.value) >= 32 * 64


TAPS_LMS = ("cm1", "cp1", "h1", "level", "offset")


@cocotb.test()
async def test_cal_in_mission(dut):
    """Design review H2: bring_up (seed 11) to MISSION (128 words checked), then CMD cal_start
    with the reset range 1..7. Every cycle until 128 words after the hold: seq in MISSION, the
    checker locked, no error and no relock counted; sslms holds every tap through the hold
    (offset_cal busy and CAL_HOLD_TAIL cycles after); the calibration runs 1..7 (42 cycles
    each) with every residual within one step. Every rx_data word that differs from the sent
    PRBS7 lies inside the hold (the margins at both ends are logged); after the hold the words
    equal the sent PRBS7 and the checker counts their bits."""
    fe, host, taps, n_next = await bring_up(dut, 11, PULSE, 1024, 128)
    errors0, relocks0 = int(dut.chk_errors.value), int(dut.chk_relocks.value)
    runs, stop = [], [False]
    cocotb.start_soon(watch_cal(dut, runs, stop))
    await host.write("CMD", 1 << 2)                           # cal_start
    # rx_data word n is symbols 32n .. 32n+31: bring_up's last word was n_next - 1, and the
    # write took three cycles (setup, access, idle)
    rows, after, n = [], 0, n_next + 3
    for _ in range(7 * 42 + 16 + 128 + 64):                  # bounded: hold, then 128 words
        if after == 128:
            break
        await FallingEdge(dut.rx_clk)
        hold = int(dut.cal_hold.value)
        rows.append(dict(n=n, hold=hold, valid=int(dut.rx_valid.value), w=int(dut.rx_data.value),
                         state=int(dut.u_seq.state.value), locked=int(dut.chk_locked.value),
                         taps=tuple(int(getattr(dut.u_lms, t).value) for t in TAPS_LMS)))
        n += 1
        if not hold and any(r["hold"] for r in rows):
            after += 1
    stop[0] = True
    assert rows[0]["w"] == fe.words[rows[0]["n"]], "word count off"
    assert all(r["valid"] for r in rows)
    counts = (int(dut.chk_errors.value) - errors0, int(dut.chk_relocks.value) - relocks0)
    left = [r["n"] for r in rows if r["state"] != S_MISSION]
    assert not left and all(r["locked"] for r in rows) and counts == (0, 0), \
        (f"seq out of MISSION in {len(left)} cycles, the checker unlocked in "
         f"{sum(1 - r['locked'] for r in rows)}; {counts[0]} errors and {counts[1]} relocks "
         f"counted")
    assert [tuple(r) for r in runs] == [(j, 42) for j in range(1, 8)], runs
    check_calibration(dut, fe, 11)
    held = [r for r in rows if r["hold"]]
    assert len(held) == 7 * 42 + 16 and held[-1]["n"] - held[0]["n"] == len(held) - 1
    assert len({r["taps"] for r in held}) == 1, "sslms moved a tap during the hold"
    dirty = [r["n"] for r in rows if r["w"] != fe.words[r["n"]]]
    dut._log.info(f"calibration in MISSION: held words {held[0]['n']}..{held[-1]['n']}, words "
                  f"unlike the sent PRBS7 {dirty[0]}..{dirty[-1]} ({len(dirty)}): margins "
                  f"{dirty[0] - held[0]['n']} words before, {held[-1]['n'] - dirty[-1]} after; "
                  f"checker errors {errors0}, relocks {relocks0} throughout")
    assert held[0]["n"] <= dirty[0] and dirty[-1] <= held[-1]["n"], "a dirty word outside the hold"
    bits = int(dut.chk_bits.value)
    for _ in range(4):
        await FallingEdge(dut.rx_clk)
    assert int(dut.chk_bits.value) == bits + 4 * 32 and int(dut.chk_errors.value) == errors0
