"""rx_core on the link model's stated cases: bring-up from power-on, training from zero taps to
convergence within seq's time-outs, lock and error-free mission bits; a long eye scan.

The cases (model/topvane/bench.py, case_samples): PRBS7 through the 16 dB or the 20 dB channel
and the stated front end (the CTLE's pole-zero fit, T&H, noise and jitter of the tt run that
bench.py names, the CTLE's 3-sigma offset as a DC shift) at a flat gain of 1.0, 1.2 or 0.8 after
the CTLE, both aggressors switching (PRBS11, PRBS15, synchronous: the model's default). The
model gives each symbol's held sample; tb/test_rx_core.py's FrontEnd turns them into the 28
comparators' decisions (offsets of sigma 20 mV, trim steps of 2.3 mV, 1.5 mV rms of decision
noise: the stated comparator noise), which the DUT trims in calibration.

Training (one test a case): the registers at their reset values (seq in charge, TAP_INIT's zero
taps and level 64, every tap enabled) but for the architecture's time-outs (TO_CAL 4096,
TO_TRAIN 2048, TO_LOCK 256 clk_core cycles) and seq's start-up wait shortened to TO_WAIT_TEST
(the model's CTLE offset is a DC shift with no loop to settle), written in the soft reset. A
case passes when
  - the calibration ends inside TO_CAL with no cal_oor and every residual within one step;
  - training converges inside TO_TRAIN: over TRAIN's last SETTLE cycles (gear GEAR_SLOW) no
    tap touches a rail of its range and each tap's span is within SPAN;
  - seq reaches MISSION inside TO_LOCK (states RESET, WAIT, CAL, TRAIN, LOCK, MISSION);
  - MISSION_WORDS mission words (32768 bits) equal the sent PRBS7 with the checker locked in
    each, and the checker counts no error and no relock.
The calibration is asserted at once (training on untrimmed comparators would judge nothing);
every later check is made and logged before the test fails, so a miss shows all of them. A
case that misses stays in and fails. Each case writes its tap trace (every clk_core cycle from the
end of the power-on writes: seq's state and cm1, cp1, h1, level, offset) to
$TOPVANE_UNIT_BUILD/trace_<case>.csv for tb/plot_training_trace.py.

Long eye scan: bench mode (fixed taps, seq idle) on the 16 dB case's model codes: the decisions
and the DFE's z equal model.dsp's, and every scan through the APB (voff swept over both rails,
4096 bits a point, then one point of 2^17 + 3 bits) counts exactly what models.eye_scan counts
on the z and d words that the scan saw.
"""
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

from drive import drive_phases, slots_needed
from models import eye_scan as eye_scan_model
from models import fit_taps
from test_rx_core import (DW, S_CAL, S_FAIL, S_LOCK, S_MISSION, S_RESET, S_TRAIN, S_WAIT,
                          TO_WAIT_TEST, FrontEnd,
                          Host, Trace, bench_writes, check_calibration, power_on,
                          power_on_writes, signed, wait_state)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from topvane import bench as model_bench  # noqa: E402
from topvane import dsp  # noqa: E402

TO_CAL, TO_TRAIN, TO_LOCK = 4096, 2048, 256   # architecture, "Logic": the bring-up's bounds
MISSION_WORDS = 1024                          # 32768 mission bits checked a case
SETTLE = 512                                  # TRAIN's last cycles judged for convergence
SPAN = {"cm1": 2, "cp1": 2, "h1": 4, "level": 4, "offset": 4}
RANGE = {"cm1": (-32, 31), "cp1": (-32, 31), "h1": (-128, 127), "level": (0, 1023),
         "offset": (-128, 127)}
TAPS = ("cm1", "cp1", "h1", "level", "offset")
SIGMA_CMP_STATED = 1.5                        # architecture: comparator noise, mV rms
# case: (channel, gain after the CTLE, comparator seed (offsets, decision noise), model seed)
CASES = {
    "16db_gain_1_0": ("16db", 1.0, 41, 141),
    "16db_gain_1_2": ("16db", 1.2, 42, 142),
    "16db_gain_0_8": ("16db", 0.8, 43, 143),
    "20db_gain_1_0": ("20db", 1.0, 44, 144),
    "20db_gain_1_2": ("20db", 1.2, 45, 145),
    "20db_gain_0_8": ("20db", 0.8, 46, 146),
}
STATE_NAMES = {S_RESET: "RESET", S_CAL: "CAL", S_TRAIN: "TRAIN", S_LOCK: "LOCK",
               S_MISSION: "MISSION", S_FAIL: "FAIL", S_WAIT: "WAIT"}


def unit_build():
    """The unit's build folder (run_logic.py sets it), for the files a test writes."""
    d = Path(os.environ.get("TOPVANE_UNIT_BUILD") or ROOT / "build" / "logic" / "rx_core_train")
    d.mkdir(parents=True, exist_ok=True)
    return d


class Recorder:
    """Every rx_clk cycle (sampled at its falling edge): seq's state, rx_valid, rx_data,
    chk_locked and sslms's taps."""

    def __init__(self, dut):
        self.dut, self.rows = dut, []

    async def run(self):
        d, L = self.dut, self.dut.u_lms
        while True:
            await FallingEdge(d.rx_clk)
            valid = int(d.rx_valid.value)                     # rx_data has no reset
            self.rows.append((len(self.rows), int(d.u_seq.state.value), valid,
                              int(d.rx_data.value) if valid else 0, int(d.chk_locked.value),
                              signed(int(L.cm1.value), 6), signed(int(L.cp1.value), 6),
                              signed(int(L.h1.value), 8), int(L.level.value),
                              signed(int(L.offset.value), 8)))


def taps_of(row):
    return dict(zip(TAPS, row[5:10]))


def convergence(train_rows):
    """(converged, notes, cycle): judged over the last SETTLE rows of TRAIN; cycle is the first
    TRAIN cycle (from TRAIN's start) from which every tap stays within SPAN of its value at
    TRAIN's end (None if never)."""
    last = train_rows[-SETTLE:]
    notes, ok = [], True
    for i, n in enumerate(TAPS):
        v = [r[5 + i] for r in last]
        span = max(v) - min(v)
        lo, hi = RANGE[n]
        rail = [x for x in v if x in (lo, hi)]
        if rail:
            ok = False
            notes.append(f"{n} at its rail {rail[-1]}")
        if span > SPAN[n]:
            ok = False
            notes.append(f"{n} spans {min(v)}..{max(v)} (> {SPAN[n]})")
    end = taps_of(train_rows[-1])
    cycle = None
    for j in range(len(train_rows) - 1, -1, -1):
        t = taps_of(train_rows[j])
        if any(abs(t[n] - end[n]) > SPAN[n] for n in TAPS):
            break
        cycle = j
    return ok, notes, cycle


def write_trace(path, rows, title):
    with open(path, "w") as f:
        f.write(f"# {title}\n# written by tb/test_rx_core_train.py (generated; not committed)\n")
        f.write("cycle,state,cm1,cp1,h1,level,offset\n")
        for r in rows:
            f.write(",".join(str(x) for x in (r[0], r[1]) + tuple(r[5:10])) + "\n")


async def train_case(dut, name):
    variant, gain, fseed, mseed = CASES[name]
    nsym = 32 * (DW + 400 + TO_TRAIN + TO_LOCK + MISSION_WORDS + 64)
    case = model_bench.case_samples(variant, gain, n=nsym, seed=mseed)
    hm1, h0, h1, h2 = case["cursors_mv"]
    title = (f"case {name}: PRBS7, {variant} channel ({case['loss_db']:.1f} dB at 8 GHz), "
             f"gain {gain:g}, comparator seed {fseed}, model seed {mseed}")
    dut._log.info(f"{title}; model: instant {case['best_instant_ps']:.1f} ps, cursors h-1 "
                  f"{hm1:.1f} h0 {h0:.1f} h1 {h1:.1f} h2 {h2:.1f} mV, noise {case['sigma_mv']:.2f}"
                  f" mV, jitter {case['sigma_j_ps']:.2f} ps, CTLE offset {case['offset_mv']:.2f}"
                  f" mV, statistical eye {case['eye_width_ui']:.3f} UI with taps (c-1, c+1, h1)"
                  f" {case['taps']}")
    fe = FrontEnd(dut, nsym, fseed, held=(case["bits"], case["v_mv"]), sigma_cmp=SIGMA_CMP_STATED)
    host = await power_on(dut, fe, nsym, [("TO_CAL", TO_CAL), ("TO_TRAIN", TO_TRAIN),
                                          ("TO_LOCK", TO_LOCK), ("TO_WAIT", TO_WAIT_TEST)])
    rec = Recorder(dut)
    cocotb.start_soon(rec.run())
    trace = Trace()
    await wait_state(dut, {S_TRAIN, S_FAIL}, TO_CAL + DW + 16 + TO_WAIT_TEST, trace)
    check_calibration(dut, fe, fseed)
    await wait_state(dut, {S_MISSION, S_FAIL}, TO_TRAIN + TO_LOCK + 16, trace)
    if int(dut.u_seq.state.value) == S_MISSION:
        for _ in range(MISSION_WORDS):
            await FallingEdge(dut.rx_clk)
    await FallingEdge(dut.rx_clk)
    counts = dict(errors=int(dut.chk_errors.value), bits=int(dut.chk_bits.value),
                  relocks=int(dut.chk_relocks.value))
    rows = list(rec.rows)
    write_trace(unit_build() / f"trace_{name}.csv", rows, title)

    fails = []
    states = [STATE_NAMES[s] for _, s in trace]
    dut._log.info(f"seq states (cycle, state): {[(c, STATE_NAMES[s]) for c, s in trace]}")
    if states != ["RESET", "WAIT", "CAL", "TRAIN", "LOCK", "MISSION"]:
        fails.append(f"seq states {states}")
    at = {s: c for c, s in trace}
    if S_LOCK in at and at[S_LOCK] - at[S_TRAIN] != TO_TRAIN:
        fails.append("TRAIN did not last TO_TRAIN cycles")
    train = [r for r in rows if r[1] == S_TRAIN]
    ok, notes, cycle = convergence(train)
    gear0 = taps_of(train[TO_TRAIN // 2 - 1]) if len(train) >= TO_TRAIN // 2 else {}
    dut._log.info(f"taps at the end of GEAR_FAST {gear0}, at TRAIN's end {taps_of(train[-1])}; "
                  f"within SPAN of the end from TRAIN cycle {cycle} of {len(train)}; "
                  + ("converged" if ok else "not converged: " + "; ".join(notes)))
    if not ok:
        fails.append("training did not converge: " + "; ".join(notes))
    # mission: the valid words since the soft reset's release, word n = symbols 32n .. 32n+31
    nvalid, mission = 0, []
    for r in rows:
        if r[1] == S_MISSION and r[2]:
            mission.append((nvalid, r))
        nvalid += r[2]
    mission = mission[:MISSION_WORDS]
    err_direct = sum(bin(fe.words[n] ^ r[3]).count("1") for n, r in mission)
    unlocked = sum(1 for _, r in mission if not r[4])
    dut._log.info(f"mission: {32 * len(mission)} bits compared with the sent PRBS7, "
                  f"{err_direct} errors, {unlocked} words unlocked; checker {counts}; taps at "
                  f"the end {taps_of(rows[-1])}")
    if len(mission) < MISSION_WORDS:
        fails.append(f"only {len(mission)} mission words")
    if err_direct or unlocked or counts["errors"] or counts["relocks"]:
        fails.append(f"mission: {err_direct} errors against the sent bits, {unlocked} words "
                      f"unlocked, checker {counts}")
    if counts["bits"] < 32 * len(mission):
        fails.append(f"the checker counted {counts['bits']} bits")
    assert not fails, f"case {name}: " + " | ".join(fails)
    return host


@cocotb.test()
async def test_train_16db_gain_1_0(dut):
    """16 dB channel, front-end gain 1.0: power-on to mission (see the module's checks)."""
    await train_case(dut, "16db_gain_1_0")


@cocotb.test()
async def test_train_16db_gain_1_2(dut):
    """16 dB channel, front-end gain 1.2 (+20 %)."""
    await train_case(dut, "16db_gain_1_2")


@cocotb.test()
async def test_train_16db_gain_0_8(dut):
    """16 dB channel, front-end gain 0.8 (-20 %)."""
    await train_case(dut, "16db_gain_0_8")


@cocotb.test()
async def test_train_20db_gain_1_0(dut):
    """20 dB channel, front-end gain 1.0."""
    await train_case(dut, "20db_gain_1_0")


@cocotb.test()
async def test_train_20db_gain_1_2(dut):
    """20 dB channel, front-end gain 1.2 (+20 %)."""
    await train_case(dut, "20db_gain_1_2")


@cocotb.test()
async def test_train_20db_gain_0_8(dut):
    """20 dB channel, front-end gain 0.8 (-20 %)."""
    await train_case(dut, "20db_gain_0_8")


# ---- the long eye scan ----------------------------------------------------------------------
SCAN_POINT_BITS = 4096
SCAN_LONG_BITS = (1 << 17) + 3                # past 16 bits of count, not a multiple of 32
SCAN_STEP = 16                                # voff step (z units: 1/2 of a code's 32)


class ScanMonitor:
    """Every rx_clk cycle: eye_scan's start, in_valid, z and d as the block takes them."""

    def __init__(self, dut):
        self.dut, self.rows = dut, []

    async def run(self):
        s = self.dut.u_scan
        while True:
            await FallingEdge(self.dut.rx_clk)
            valid = int(s.in_valid.value)                     # z and d have no reset
            self.rows.append((int(s.start.value), valid, int(s.z.value) if valid else 0,
                              int(s.d.value) if valid else 0))


def unpack_z(word):
    return [signed((word >> (12 * k)) & 0xFFF, 12) for k in range(32)]


async def apb_scan(host, voff, side, n_bits, max_polls):
    await host.write("SCAN_CTRL", (voff & 0xFFF) | side << 16)
    await host.write("SCAN_NBITS", n_bits)
    await host.write("CMD", 1 << 3)                           # scan_start
    await host.apb.idle(2)
    for _ in range(max_polls):
        if (await host.read("SCAN_STATUS")) == 0b10:
            break
    else:
        raise AssertionError(f"scan voff {voff} side {side}: not done in {max_polls} polls")
    return await host.read("SCAN_BITS"), await host.read("SCAN_MISM")


@cocotb.test()
async def test_long_eye_scan(dut):
    """Bench mode on the 16 dB case's model codes (gain 1.0, model seed 141), taps by least
    squares on its first 512 symbols: rx_data equals model.dsp's decisions and eye_scan's z
    equals model.dsp's y - h1 (2 d_prev - 1); then scans through the APB over both rails (voff
    0, +-16, ... past the outermost z, 4096 bits a point) and one of 2^17 + 3 bits at voff =
    level: each count equals models.eye_scan on the words the scan saw (from the cycle after
    its start pulse)."""
    nw = 17000                                                # words driven (bounded)
    nsym = 32 * nw
    case = model_bench.case_samples("16db", 1.0, n=nsym, seed=141)
    counts = case["codes"]
    codes = [(1 << int(c)) - 1 for c in counts]
    taps = fit_taps(codes[:512], case["bits"][:512])
    dut._log.info(f"taps {taps}")
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, codes, slots_needed(nsym, 12, delay_words=DW),
                                   delay_words=DW))
    await Timer(1, unit="ns")
    await power_on_writes(dut, host, bench_writes(taps, chk_en=1))
    mon = ScanMonitor(dut)
    cocotb.start_soon(mon.run())
    # model.dsp on the same codes: decisions and z (offset 0 in bench mode)
    d_ref, _ = dsp.chain(counts, taps["cm1"], taps["cp1"], taps["h1"], taps["level"])
    y_ref = dsp.ffe(counts, taps["cm1"], taps["cp1"])
    d_prev = np.concatenate([[0], d_ref[:-1]]).astype(np.int64)
    z_ref = y_ref - taps["h1"] * (2 * d_prev - 1)
    zmax, zmin = int(z_ref.max()), int(z_ref.min())
    points = [(v, 0, SCAN_POINT_BITS) for v in range(0, zmax + SCAN_STEP + 1, SCAN_STEP)]
    points += [(-v, 1, SCAN_POINT_BITS) for v in range(0, -zmin + SCAN_STEP + 1, SCAN_STEP)]
    points.append((taps["level"], 0, SCAN_LONG_BITS))
    results = []
    for voff, side, n in points:
        i0 = len(mon.rows)
        got = await apb_scan(host, voff, side, n, n // 16 + 200)
        rows = mon.rows[i0:]
        starts = [i for i, r in enumerate(rows) if r[0]]
        assert len(starts) == 1, f"voff {voff}: {len(starts)} start pulses"
        seen = [r for r in rows[starts[0] + 1:] if r[1]]
        z = [v for r in seen for v in unpack_z(r[2])]
        d = [(r[3] >> k) & 1 for r in seen for k in range(32)]
        want = eye_scan_model(z, d, voff, side, n)
        results.append((voff, side, n, got, want))
        assert got == want, f"voff {voff} side {side}: scan {got}, models.eye_scan {want}"
    assert len(mon.rows) < nw, "the drive ran out before the last scan"
    # the words the scans saw against model.dsp: word n of rx_data = symbols 32n .. 32n+31
    nvalid, checked = 0, 0
    for r in mon.rows:
        if r[1]:
            n = nvalid
            nvalid += 1
            if 32 * n + 32 > len(d_ref) - 1:
                break
            assert r[3] == sum(int(b) << k for k, b in enumerate(d_ref[32 * n: 32 * n + 32])), \
                f"word {n}: d differs from model.dsp"
            assert unpack_z(r[2]) == [int(v) for v in z_ref[32 * n: 32 * n + 32]], \
                f"word {n}: z differs from model.dsp"
            checked += 1
    for voff, side, n, got, _ in results:
        dut._log.info(f"scan side {side} voff {voff:5d}: {got[1]:6d} mismatches in {got[0]} bits"
                      f" ({got[1] / got[0]:.4f})")
    dut._log.info(f"{len(results)} scans equal models.eye_scan; {checked} words ({32 * checked} "
                  f"symbols) of d and z equal model.dsp's")
    assert checked >= nvalid - 2 and checked > 10000
