"""seq: the bring-up sequencer, every cycle against models.Seq and against its header's table of
outputs a state, with small models of offset_cal (cal_done some cycles after cal_start, sticky
until the next cal_start) and of prbs_chk (locked some cycles after chk_en rises, 0 while chk_en
is 0). Exact time-out counts, restarts from every state, auto start, a reset mid-way; the
start-up wait (WAIT, to_wait) at regs's reset value and its rules; hold in each state."""
import random

import cocotb
from cocotb.triggers import FallingEdge, Timer

from drive import start_core_clock
from models import POLYS, PrbsChecker, RegsMap, Seq, bits_to_words, prbs_stream

RESET, CAL, TRAIN, LOCK, MISSION, FAIL, WAIT = range(7)
OUTS = ("state", "cal_start", "load_taps", "adapt_en", "freeze", "gear", "mission", "chk_en",
        "flag_to_cal", "flag_cal_oor", "flag_to_train", "flag_to_lock", "flag_lol", "flag_done")
INS = ("start", "auto", "to_cal", "to_train", "to_lock", "cal_done", "cal_oor_any", "chk_locked",
       "to_wait", "hold")
LEVELS = ("auto", "to_cal", "to_train", "to_lock", "to_wait")    # held through a reset
GEAR_FAST, GEAR_SLOW, GEAR_MISSION, LOCK_HOLD = 0, 2, 3, 8

# the header's table: state -> (adapt_en, freeze, mission)
TABLE = {RESET: (0, 1, 0), CAL: (0, 1, 0), TRAIN: (1, 0, 0), LOCK: (1, 0, 0),
         MISSION: (1, 0, 1), FAIL: (0, 1, 0), WAIT: (0, 1, 0)}


def read(dut):
    return {k: int(getattr(dut, k).value) for k in OUTS}


def check_table(o):
    """Outputs a state as the header's table gives them, independent of the model."""
    s = o["state"]
    assert s in TABLE, f"state {s} is not a state"
    assert (o["adapt_en"], o["freeze"], o["mission"]) == TABLE[s], f"state {s}: {o}"
    if s in (RESET, WAIT, CAL, TRAIN):
        assert o["chk_en"] == 0, f"chk_en high in state {s}"
    if s in (LOCK, MISSION):
        assert o["chk_en"] == 1 and o["gear"] == GEAR_MISSION, f"state {s}: {o}"
    if s in (RESET, WAIT, CAL, FAIL):
        assert o["gear"] == GEAR_FAST
    if o["cal_start"]:
        assert s == CAL
    if o["load_taps"]:
        assert s == TRAIN
    assert o["flag_to_train"] == 0
    if s == MISSION:
        assert o["flag_done"] == 1


class Bench:
    """Drives seq one clk_core cycle at a time and checks every cycle against models.Seq."""

    def __init__(self, dut):
        self.dut = dut
        self.model = Seq(GEAR_FAST, GEAR_SLOW, GEAR_MISSION, LOCK_HOLD)
        # to_wait 0: no WAIT (the tests of the other steps start at CAL as before)
        self.inp = dict(start=0, auto=0, to_cal=100, to_train=20, to_lock=50, cal_done=0,
                        cal_oor_any=0, chk_locked=0, to_wait=0, hold=0)
        self.trace = []                  # outputs of every cycle since the last reset
        self.out = None

    async def reset(self, auto=0, cycles=2):
        dut = self.dut
        self.inp["auto"] = auto
        dut.rst_n.value = 0
        for k in INS:
            getattr(dut, k).value = self.inp[k] if k in LEVELS else 0
        for _ in range(cycles):
            await FallingEdge(dut.clk)
        self.out = read(dut)
        assert self.out == self.model.reset(), f"in reset: {self.out}"
        dut.rst_n.value = 1
        self.trace = [self.out]
        return self.out

    async def cycle(self, **pulses):
        """One cycle: the sticky inputs in self.inp plus this cycle's pulses; returns the
        outputs of the next cycle (after the rising edge), checked against the model."""
        full = dict(self.inp)
        full.update(pulses)
        for k in INS:
            getattr(self.dut, k).value = full[k]
        await FallingEdge(self.dut.clk)
        exp = self.model.step(**full)
        got = read(self.dut)
        assert got == exp, f"cycle {len(self.trace)}: inputs {full}\n rtl   {got}\n model {exp}"
        check_table(got)
        self.out = got
        self.trace.append(got)
        return got


class CalModel:
    """offset_cal's handshake: cal_done rises `length` cycles after the cal_start cycle and stays
    high until the next cal_start (then it falls at the edge that sees cal_start); cal_oor_any
    is `oor` with cal_done. never: cal_done never rises."""

    def __init__(self, length=10, oor=0, never=False):
        self.length, self.oor, self.never = length, oor, never
        self.busy, self.k, self.done = False, 0, 0

    def inputs(self):
        return dict(cal_done=self.done, cal_oor_any=self.oor if self.done else 0)

    def clock(self, o):
        if o["cal_start"]:
            self.busy, self.k, self.done = True, 0, 0
        elif self.busy:
            self.k += 1
            if self.k >= self.length and not self.never:
                self.busy, self.done = False, 1


class ChkModel:
    """prbs_chk's lock: chk_locked rises `delay` cycles after chk_en rises (0 while chk_en is 0);
    drop: cycles (counted from the bench's start) in which chk_locked is forced 0; never: no lock."""

    def __init__(self, delay=3, never=False, drop=()):
        self.delay, self.never, self.drop = delay, never, set(drop)
        self.k, self.locked, self.t = 0, 0, 0

    def inputs(self):
        return dict(chk_locked=0 if self.t in self.drop else self.locked)

    def clock(self, o):
        self.t += 1
        if not o["chk_en"]:
            self.k, self.locked = 0, 0
        else:
            self.k += 1
            self.locked = int(self.k >= self.delay and not self.never)


async def run(b, cal, chk, ncycles, start_at=None, until=None):
    """ncycles cycles with the handshake models in the loop; start pulses in the cycles of
    start_at (counted from this call); stops early once until(outputs) holds."""
    start_at = set(start_at or ())
    for i in range(ncycles):
        o = b.out
        inp = dict(cal.inputs())
        inp.update(chk.inputs())
        nxt = await b.cycle(start=int(i in start_at), **inp)
        cal.clock(o)
        chk.clock(o)
        if until is not None and until(nxt):
            return nxt
    return b.out


def spans(trace):
    """[(state, first index, length)] of the runs of equal state in a trace."""
    out = []
    for i, o in enumerate(trace):
        if out and out[-1][0] == o["state"]:
            out[-1][2] += 1
        else:
            out.append([o["state"], i, 1])
    return [tuple(s) for s in out]


async def begin(dut, auto=0):
    start_core_clock(dut.clk)
    await Timer(1, unit="ns")
    b = Bench(dut)
    await b.reset(auto=auto)
    return b


@cocotb.test()
async def test_happy_path(dut):
    """start -> CAL (cal_done 12 cycles after cal_start) -> TRAIN 21 cycles (10 fast, 11 slow)
    -> LOCK (lock 3 cycles after chk_en, then LOCK_HOLD cycles) -> MISSION, 40 cycles held."""
    b = await begin(dut)
    b.inp.update(to_cal=40, to_train=21, to_lock=30)
    cal, chk = CalModel(length=12), ChkModel(delay=3)
    for _ in range(5):                         # idle in RESET without start
        await b.cycle()
    assert b.out["state"] == RESET
    await run(b, cal, chk, 200, start_at=[0], until=lambda o: o["state"] == MISSION)
    await run(b, cal, chk, 40)
    sp = spans(b.trace)
    assert [s for s, _, _ in sp] == [RESET, CAL, TRAIN, LOCK, MISSION], sp
    _, c0, lcal = sp[1]
    _, t0, ltrain = sp[2]
    _, l0, llock = sp[3]
    # cal_start in CAL's n = 0; the model counts 12 edges from the one ending n = 0, so cal_done
    # is high in n = 13, its last cycle
    assert lcal == 12 + 2, f"CAL {lcal} cycles"
    assert ltrain == 21
    # chk_en rises with LOCK; locked from its 3rd cycle; LOCK_HOLD cycles in a row, then MISSION
    assert llock == 3 + LOCK_HOLD, f"LOCK {llock} cycles"
    tr = b.trace
    assert [o["cal_start"] for o in tr].count(1) == 1 and tr[c0]["cal_start"] == 1
    assert [o["load_taps"] for o in tr].count(1) == 1 and tr[t0]["load_taps"] == 1
    gears = [tr[t0 + i]["gear"] for i in range(ltrain)]
    assert gears == [GEAR_FAST] * 10 + [GEAR_SLOW] * 11, gears
    assert all(o["chk_en"] == 0 for o in tr[:l0]) and all(o["chk_en"] == 1 for o in tr[l0:])
    assert all(o["mission"] == (o["state"] == MISSION) for o in tr)
    last = tr[-1]
    assert (last["flag_done"], last["flag_to_cal"], last["flag_cal_oor"], last["flag_to_lock"],
            last["flag_lol"]) == (1, 0, 0, 0, 0)


@cocotb.test()
async def test_cal_timeout(dut):
    """cal_done never comes: CAL lasts exactly max(to_cal, 1) cycles, then FAIL with flag_to_cal;
    FAIL holds (a late cal_done, auto = 1) until the next start."""
    b = await begin(dut)
    for to in (0, 1, 2, 5, 100, 4096):
        b.inp["to_cal"] = to
        cal, chk = CalModel(never=True), ChkModel()
        n0 = len(b.trace)
        await run(b, cal, chk, to + 10, start_at=[0], until=lambda o: o["state"] == FAIL)
        sp = spans(b.trace[n0:])
        assert sp[-2][0] == CAL and sp[-2][2] == max(to, 1), (to, sp)
        assert b.out["state"] == FAIL and b.out["flag_to_cal"] == 1
        assert b.out["flag_to_lock"] == 0 and b.out["flag_done"] == 0
        b.inp["auto"] = 1
        for i in range(20):
            o = await b.cycle(cal_done=1, cal_oor_any=i & 1, chk_locked=1)
            assert o["state"] == FAIL and o["flag_to_cal"] == 1 and o["flag_cal_oor"] == 0
        b.inp["auto"] = 0


@cocotb.test()
async def test_cal_done_edges(dut):
    """cal_done in CAL's last cycle wins over the time-out; one cycle later is too late; a
    cal_done already high in the cal_start cycle is ignored there and accepted next cycle."""
    b = await begin(dut)
    b.inp["to_cal"] = 9
    await b.cycle(start=1)
    for _ in range(8):                            # cycles n = 0..7 without cal_done
        o = await b.cycle()
    assert o["state"] == CAL
    o = await b.cycle(cal_done=1)                 # n = 8 = to_cal - 1: accepted
    assert o["state"] == TRAIN and o["flag_to_cal"] == 0
    await b.cycle(start=1)
    for _ in range(9):
        o = await b.cycle()
    assert o["state"] == FAIL and o["flag_to_cal"] == 1
    o = await b.cycle(cal_done=1)
    assert o["state"] == FAIL
    # stale cal_done: high throughout, CAL lasts 2 cycles
    o = await b.cycle(start=1, cal_done=1)
    assert o["state"] == CAL and o["cal_start"] == 1 and o["flag_to_cal"] == 0
    o = await b.cycle(cal_done=1)                 # n = 0: ignored
    assert o["state"] == CAL and o["cal_start"] == 0
    o = await b.cycle(cal_done=1)                 # n = 1: accepted
    assert o["state"] == TRAIN and o["load_taps"] == 1


@cocotb.test()
async def test_cal_out_of_range(dut):
    """cal_done with cal_oor_any sets flag_cal_oor and the bring-up goes on to MISSION; oor
    without done (before it) sets nothing; a restart clears the flag."""
    b = await begin(dut)
    b.inp.update(to_cal=50, to_train=8, to_lock=40)
    await b.cycle(start=1)
    for _ in range(5):
        o = await b.cycle(cal_oor_any=1)
    assert o["flag_cal_oor"] == 0
    cal, chk = CalModel(length=7, oor=1), ChkModel(delay=2)
    cal.busy = True
    await run(b, cal, chk, 100, until=lambda o: o["state"] == MISSION)
    assert b.out["flag_cal_oor"] == 1 and b.out["flag_done"] == 1
    o = await b.cycle(start=1, chk_locked=1)
    assert o["flag_cal_oor"] == 0 and o["flag_done"] == 0 and o["state"] == CAL


@cocotb.test()
async def test_train_lengths(dut):
    """TRAIN lasts max(to_train, 1) cycles, fast gear for to_train // 2 of them, load_taps in
    its first; then LOCK at GEAR_MISSION."""
    b = await begin(dut)
    b.inp.update(to_cal=20, to_lock=20)
    for to in (0, 1, 2, 3, 4, 17, 2048):
        b.inp["to_train"] = to
        cal, chk = CalModel(length=3), ChkModel(delay=1)
        n0 = len(b.trace)
        await run(b, cal, chk, to + 100, start_at=[0], until=lambda o: o["state"] == MISSION)
        tr = b.trace[n0:]
        sp = spans(tr)
        assert [s for s, _, _ in sp][-4:] == [CAL, TRAIN, LOCK, MISSION], sp
        _, t0, lt = sp[-3]
        assert lt == max(to, 1), (to, lt)
        gears = [o["gear"] for o in tr[t0:t0 + lt]]
        assert gears == [GEAR_FAST] * (to // 2) + [GEAR_SLOW] * (lt - to // 2), (to, gears)
        assert [o["load_taps"] for o in tr[t0:t0 + lt]] == [1] + [0] * (lt - 1)
        assert tr[t0 + lt]["gear"] == GEAR_MISSION


@cocotb.test()
async def test_lock_timeout(dut):
    """No lock: LOCK lasts exactly max(to_lock, 1) cycles, then FAIL with flag_to_lock, chk_en
    still 1. A lock that drops after LOCK_HOLD - 1 cycles, again and again, times out too; a
    run completed in LOCK's last cycle wins."""
    b = await begin(dut)
    b.inp.update(to_cal=20, to_train=4)
    for to in (0, 1, 7, 64, 256):
        b.inp["to_lock"] = to
        n0 = len(b.trace)
        await run(b, CalModel(length=2), ChkModel(never=True), to + 40, start_at=[0],
                  until=lambda o: o["state"] == FAIL)
        sp = spans(b.trace[n0:])
        assert sp[-2][0] == LOCK and sp[-2][2] == max(to, 1), (to, sp)
        o = b.out
        assert o["flag_to_lock"] == 1 and o["chk_en"] == 1 and o["flag_to_cal"] == 0
        assert o["adapt_en"] == 0 and o["freeze"] == 1
    # flicker: LOCK_HOLD - 1 locked, 1 unlocked, repeated
    b.inp["to_lock"] = 60
    await b.cycle(start=1)
    o = await b.cycle(cal_done=1)
    assert o["state"] == CAL
    o = await b.cycle(cal_done=1)
    while o["state"] == TRAIN:
        o = await b.cycle()
    k = 0
    while o["state"] == LOCK:
        o = await b.cycle(chk_locked=int(k % LOCK_HOLD != LOCK_HOLD - 1))
        k += 1
    assert o["state"] == FAIL and k == 60 and o["flag_to_lock"] == 1
    # exactly at the end: unlocked for to_lock - LOCK_HOLD cycles, then LOCK_HOLD locked
    await b.cycle(start=1)
    await b.cycle(cal_done=1)
    o = await b.cycle(cal_done=1)
    while o["state"] == TRAIN:
        o = await b.cycle()
    for k in range(60):
        o = await b.cycle(chk_locked=int(k >= 60 - LOCK_HOLD))
    assert o["state"] == MISSION and o["flag_to_lock"] == 0 and o["flag_done"] == 1


@cocotb.test()
async def test_mission_loss_of_lock(dut):
    """In MISSION a one-cycle loss of lock sets flag_lol and returns to LOCK, which relocks
    into MISSION (flag_done kept); a lasting loss then times out in LOCK: FAIL with flag_to_lock,
    flag_lol and flag_done all set."""
    b = await begin(dut)
    b.inp.update(to_cal=30, to_train=10, to_lock=25)
    cal, chk = CalModel(length=4), ChkModel(delay=2)
    await run(b, cal, chk, 100, start_at=[0], until=lambda o: o["state"] == MISSION)
    for _ in range(10):
        o = await b.cycle(chk_locked=1)
    assert o["state"] == MISSION and o["flag_lol"] == 0
    o = await b.cycle(chk_locked=0)
    assert o["state"] == LOCK and o["flag_lol"] == 1 and o["mission"] == 0 and o["chk_en"] == 1
    assert o["load_taps"] == 0 and o["cal_start"] == 0 and o["flag_done"] == 1
    for k in range(LOCK_HOLD):
        o = await b.cycle(chk_locked=1)
    assert o["state"] == MISSION and o["flag_lol"] == 1 and o["flag_to_lock"] == 0
    o = await b.cycle(chk_locked=0)
    n = 0
    while o["state"] == LOCK:
        o = await b.cycle(chk_locked=0)
        n += 1
    assert n == 25 and o["state"] == FAIL
    assert (o["flag_to_lock"], o["flag_lol"], o["flag_done"]) == (1, 1, 1)


@cocotb.test()
async def test_restart_each_state(dut):
    """A start pulse in CAL, TRAIN, LOCK, MISSION and FAIL (either kind) restarts from CAL next
    cycle: cal_start, chk_en 0, every flag cleared; the run then reaches MISSION again."""
    b = await begin(dut)
    b.inp.update(to_cal=30, to_train=12, to_lock=20)
    for target in (CAL, TRAIN, LOCK, MISSION, "fail_cal", "fail_lock"):
        cal = CalModel(length=5, oor=1, never=(target == "fail_cal"))
        chk = ChkModel(delay=2, never=(target == "fail_lock"))
        want = FAIL if isinstance(target, str) else target
        await run(b, cal, chk, 200, start_at=[0], until=lambda o: o["state"] == want)
        for _ in range(3 if want != FAIL else 0):    # a few cycles inside the step
            inp = dict(cal.inputs())
            inp.update(chk.inputs())
            o = b.out
            await b.cycle(**inp)
            cal.clock(o)
            chk.clock(o)
        assert b.out["state"] == want, (target, b.out)
        o = await b.cycle(start=1, cal_done=1, chk_locked=1)
        assert o["state"] == CAL and o["cal_start"] == 1 and o["chk_en"] == 0, (target, o)
        assert all(o[f] == 0 for f in Seq.FLAGS), (target, o)
        cal, chk = CalModel(length=5), ChkModel(delay=2)
        cal.busy = True
        await run(b, cal, chk, 200, until=lambda o: o["state"] == MISSION)
        assert b.out["state"] == MISSION and b.out["flag_done"] == 1


@cocotb.test()
async def test_auto_start(dut):
    """auto = 1 through reset: CAL from the first edge after rst_n rises, then the whole path
    with no start; auto = 0: RESET held 100 cycles, and auto set later starts it."""
    b = await begin(dut, auto=1)
    b.inp.update(to_cal=30, to_train=6, to_lock=20)
    cal, chk = CalModel(length=5), ChkModel(delay=2)
    o = await run(b, cal, chk, 1)
    assert o["state"] == CAL and o["cal_start"] == 1
    await run(b, cal, chk, 200, until=lambda o: o["state"] == MISSION)
    assert [s for s, _, _ in spans(b.trace)] == [RESET, CAL, TRAIN, LOCK, MISSION]
    await run(b, cal, chk, 20)                   # auto stays 1: no restart in MISSION
    assert b.out["state"] == MISSION and b.out["cal_start"] == 0
    await b.reset(auto=0)
    for _ in range(100):
        o = await b.cycle(cal_done=1, chk_locked=1)
        assert o["state"] == RESET and o == b.trace[0]
    b.inp["auto"] = 1
    o = await b.cycle()
    assert o["state"] == CAL and o["cal_start"] == 1


@cocotb.test()
async def test_reset_midway(dut):
    """rst_n low in MISSION (asynchronous, mid-cycle) returns every output to its reset value;
    with auto = 0 seq then waits in RESET."""
    b = await begin(dut)
    b.inp.update(to_cal=30, to_train=6, to_lock=20)
    cal, chk = CalModel(length=5), ChkModel(delay=2)
    await run(b, cal, chk, 200, start_at=[0], until=lambda o: o["state"] == MISSION)
    await Timer(500, unit="ps")                  # between edges
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert read(dut) == Seq().reset(), read(dut)
    await b.reset(auto=0)
    for _ in range(10):
        o = await b.cycle(chk_locked=1, cal_done=1)
    assert o["state"] == RESET


@cocotb.test()
async def test_long_counts(dut):
    """The architecture's budgets as counts (to_cal 4096, to_train 2048, to_lock 256) and a
    LOCK time-out of 65537 cycles (bit 16 of to_lock): exact lengths."""
    b = await begin(dut)
    b.inp.update(to_cal=4096, to_train=2048, to_lock=256)
    cal, chk = CalModel(length=4000), ChkModel(delay=200)
    await run(b, cal, chk, 7000, start_at=[0], until=lambda o: o["state"] == MISSION)
    sp = spans(b.trace)
    assert [(s, l) for s, _, l in sp[1:4]] == [(CAL, 4002), (TRAIN, 2048),
                                               (LOCK, 200 + LOCK_HOLD)], sp
    b.inp["to_lock"] = 65537
    n0 = len(b.trace)
    await run(b, CalModel(length=2), ChkModel(never=True), 70000, start_at=[0],
              until=lambda o: o["state"] == FAIL)
    sp = spans(b.trace[n0:])
    assert sp[-2][0] == LOCK and sp[-2][2] == 65537 and b.out["flag_to_lock"] == 1, sp


@cocotb.test()
async def test_random_against_model(dut):
    """30000 cycles of random inputs (random start pulses, auto, cal_done, cal_oor_any,
    chk_locked and hold in runs, time-outs and to_wait 0..40 changing now and then), every cycle
    against the model."""
    b = await begin(dut)
    rng = random.Random(2026)
    locked = 0
    seen = set()
    for i in range(30000):
        if rng.random() < 0.01:
            b.inp.update(to_cal=rng.randint(0, 40), to_train=rng.randint(0, 40),
                         to_lock=rng.randint(0, 40), auto=int(rng.random() < 0.2),
                         to_wait=rng.choice((0, rng.randint(1, 40))))
        if rng.random() < (0.1 if b.inp["hold"] else 0.01):
            b.inp["hold"] ^= 1
        if rng.random() < (0.25 if locked else 0.08):
            locked ^= 1
        o = await b.cycle(start=int(rng.random() < 0.004), cal_done=int(rng.random() < 0.15),
                          cal_oor_any=int(rng.random() < 0.3), chk_locked=locked)
        seen.add(o["state"])
        if i == 15000:
            await b.reset(auto=int(rng.random() < 0.5))
    assert seen == set(TABLE), seen


@cocotb.test()
async def test_with_checker_model(dut):
    """prbs_chk's word rules (models.PrbsChecker, en = chk_en, locked one cycle after the word)
    in the loop. Random words (a receiver not yet equalised): the checker locks on a word and
    drops it on the next, so LOCK never sees LOCK_HOLD in a row and times out. PRBS7 words:
    MISSION LOCK_HOLD cycles after LOCK's first; a word with 8 errors in mission: the checker
    relocks, seq flags flag_lol, goes to LOCK and back to MISSION."""
    b = await begin(dut)
    b.inp.update(to_cal=20, to_train=6, to_lock=64)
    rng = random.Random(7)
    prbs = bits_to_words(prbs_stream(*POLYS[0], 32 * 400))
    for mode in ("random", "prbs7"):
        cal, chk = CalModel(length=3), PrbsChecker(0)
        locked, k, hits, nmission = 0, 0, [], 0
        await b.cycle(start=1)
        for i in range(200):
            o = b.out
            nxt = await b.cycle(chk_locked=locked, **cal.inputs())
            cal.clock(o)
            if o["chk_en"]:
                if mode == "random":
                    w = rng.getrandbits(32)
                else:
                    w = prbs[k % len(prbs)]
                    nmission += o["state"] == MISSION
                    if nmission == 6 and not hits:
                        w ^= 0xFF                  # 8 errors in one word: a relock
                        hits.append(i)
                    k += 1
                chk.push(w)
                locked = int(chk.locked)
            else:
                chk.clear()
                locked = 0
            if nxt["state"] == FAIL or (hits and i > hits[0] + 20):
                break
        sp = spans(b.trace)
        if mode == "random":
            assert sp[-1][0] == FAIL and sp[-2][0] == LOCK and sp[-2][2] == 64, sp
            assert b.out["flag_to_lock"] == 1 and chk.relocks > 20, (b.out, chk.relocks)
        else:
            runs = [s for s, _, _ in sp]
            assert runs[-5:] == [TRAIN, LOCK, MISSION, LOCK, MISSION], sp
            assert sp[-4][2] == 1 + LOCK_HOLD, sp     # locked from LOCK's second cycle
            assert chk.relocks == 1 and chk.errors == 7, (chk.relocks, chk.errors)
            assert b.out["flag_lol"] == 1 and b.out["flag_done"] == 1
            assert b.out["flag_to_lock"] == 0


# ---- the start-up wait (design review H3) and hold (H2) ----------------------------------
@cocotb.test()
async def test_wait_reset_value(dut):
    """regs's reset TO_WAIT (100,000 cycles: 200 us at 500 MHz) with auto = 1 from rst_n: the
    first edge after rst_n's release takes RESET to WAIT; WAIT lasts exactly to_wait cycles with
    RESET's outputs (no cal_start, adaptation off and frozen, checker off); then CAL with
    cal_start, to_wait + 1 cycles after the release. The state and cal_start every cycle
    against the model; every output in WAIT's first and last cycles and in CAL's first."""
    to_wait = RegsMap.MAP[0x38][2]["to_wait"][2]
    assert to_wait == 100_000, to_wait
    start_core_clock(dut.clk)
    await Timer(1, unit="ns")
    b = Bench(dut)
    b.inp.update(to_wait=to_wait, to_cal=30)
    await b.reset(auto=1)
    o = await b.cycle()                          # cycle 1 after the release
    assert o["state"] == WAIT and o["cal_start"] == 0
    full = dict(b.inp)
    for c in range(2, to_wait + 1):              # inputs held: no Python writes
        await FallingEdge(dut.clk)
        exp = b.model.step(**full)
        got = (int(dut.state.value), int(dut.cal_start.value))
        assert got == (exp["state"], exp["cal_start"]) == (WAIT, 0), f"cycle {c}: {got}"
    assert read(dut) == exp and exp["state"] == WAIT
    check_table(exp)
    o = await b.cycle()                          # cycle to_wait + 1
    assert o["state"] == CAL and o["cal_start"] == 1
    dut._log.info(f"to_wait {to_wait}: RESET -> WAIT at the first edge after rst_n, CAL from "
                  f"cycle {to_wait + 1} ({(to_wait + 1) * 2e-3:.3f} us at 500 MHz)")


@cocotb.test()
async def test_wait_rules(dut):
    """WAIT's rules: start from RESET goes through WAIT (to_wait cycles, flags cleared), a start
    in WAIT restarts it, a write that lowers to_wait below n ends it next cycle, to_wait = 0
    skips it (RESET -> CAL), hold is ignored in WAIT and CAL, and a start from FAIL (the front
    end up since the first WAIT) goes straight to CAL."""
    b = await begin(dut)
    b.inp.update(to_wait=5, to_cal=9, to_train=4, to_lock=6)
    o = await b.cycle(start=1)
    assert o["state"] == WAIT and o["cal_start"] == 0
    for _ in range(4):
        o = await b.cycle()
    o = await b.cycle()
    assert o["state"] == CAL and o["cal_start"] == 1
    assert [(s, l) for s, _, l in spans(b.trace)][1:3] == [(WAIT, 5), (CAL, 1)]
    # a start in WAIT restarts it
    await b.reset()
    b.inp["to_wait"] = 10
    await b.cycle(start=1)
    for _ in range(3):
        await b.cycle()
    o = await b.cycle(start=1)
    assert o["state"] == WAIT
    n0 = len(b.trace) - 1
    for _ in range(20):
        o = await b.cycle()
        if o["state"] != WAIT:
            break
    assert o["state"] == CAL and len(b.trace) - 1 - n0 == 10, spans(b.trace)
    # a lower to_wait ends the wait next cycle
    await b.reset()
    b.inp["to_wait"] = 50
    await b.cycle(start=1)
    for _ in range(20):
        await b.cycle()
    b.inp["to_wait"] = 8
    o = await b.cycle()
    assert o["state"] == CAL and o["cal_start"] == 1
    # to_wait = 0: auto goes from RESET straight to CAL
    b.inp["to_wait"] = 0
    await b.reset(auto=1)
    o = await b.cycle()
    assert o["state"] == CAL and o["cal_start"] == 1
    # hold is ignored in WAIT and CAL: WAIT 7 cycles, CAL times out after to_cal = 9
    b.inp.update(to_wait=7, auto=0, hold=1)
    await b.reset()
    await run(b, CalModel(never=True), ChkModel(), 40, start_at=[0],
              until=lambda o: o["state"] == FAIL)
    assert [(s, l) for s, _, l in spans(b.trace)][1:] == [(WAIT, 7), (CAL, 9), (FAIL, 1)]
    assert b.out["flag_to_cal"] == 1
    # a start from FAIL goes to CAL, not WAIT, and clears the flag
    b.inp["hold"] = 0
    o = await b.cycle(start=1)
    assert o["state"] == CAL and o["cal_start"] == 1 and o["flag_to_cal"] == 0


@cocotb.test()
async def test_hold(dut):
    """hold in TRAIN, LOCK and MISSION: the cycle does not count. TRAIN lasts to_train + the
    held cycles (its gear steps after floor(to_train / 2) counted cycles); LOCK without a lock
    times out after to_lock counted cycles; in MISSION chk_locked = 0 under hold is no loss of
    lock (no flag_lol, MISSION kept), and a loss of lock after the hold is one; a start
    overrides hold."""
    b = await begin(dut)
    b.inp.update(to_cal=20, to_train=12, to_lock=30)
    cal = CalModel(length=3)
    await run(b, cal, ChkModel(never=True), 40, start_at=[0],
              until=lambda o: o["state"] == TRAIN)
    t0 = len(b.trace) - 1
    for i in range(40):                          # hold in TRAIN's cycles 3..9 (7 cycles)
        b.inp["hold"] = int(3 <= i < 10)
        o = await b.cycle()
        if o["state"] != TRAIN:
            break
    b.inp["hold"] = 0
    tr = b.trace[t0:]
    ltrain = sum(1 for x in tr if x["state"] == TRAIN)
    assert ltrain == 12 + 7, spans(b.trace)
    gears = [x["gear"] for x in tr if x["state"] == TRAIN]
    assert gears == [GEAR_FAST] * (6 + 7) + [GEAR_SLOW] * 6, gears   # held in fast: 6 + 7
    assert o["state"] == LOCK
    l0 = len(b.trace) - 1
    for i in range(60):                          # hold 9 cycles in LOCK, never locked
        b.inp["hold"] = int(5 <= i < 14)
        o = await b.cycle()
        if o["state"] != LOCK:
            break
    b.inp["hold"] = 0
    assert o["state"] == FAIL and o["flag_to_lock"] == 1
    assert sum(1 for x in b.trace[l0:] if x["state"] == LOCK) == 30 + 9
    # MISSION: a drop of chk_locked under hold is not a loss of lock
    chk = ChkModel(delay=2)
    await run(b, CalModel(length=3), chk, 100, start_at=[0],
              until=lambda o: o["state"] == MISSION)
    for _ in range(5):
        o = await b.cycle(chk_locked=0, hold=1)
        assert o["state"] == MISSION and o["flag_lol"] == 0
    o = await b.cycle(chk_locked=0)
    assert o["state"] == LOCK and o["flag_lol"] == 1 and o["flag_done"] == 1
    o = await b.cycle(start=1, hold=1, chk_locked=1)
    assert o["state"] == CAL and o["cal_start"] == 1 and o["flag_lol"] == 0
