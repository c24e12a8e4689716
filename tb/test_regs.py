"""regs: the APB3 register map against models.RegsMap, with a small APB3 master in this file.

Every transfer is checked for pready = 1, pslverr and (reads) prdata against the model; the
control ports are compared with the model's after every write. Fixed seeds, counts only.
"""
import random
import re
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from drive import start_core_clock
from models import RegsMap

PULSES = [f for f in RegsMap.MAP[0x08][2]]                       # the CMD fields = their ports
RW_ADDRS = [a for a, (_, acc, _) in RegsMap.MAP.items() if acc == "RW"]
RO_ADDRS = [a for a, (_, acc, _) in RegsMap.MAP.items() if acc == "RO"]
# status port -> width (the trim readback's words make one 168 b port)
STATUS = {}
for _a in RO_ADDRS:
    for _f, (_lsb, _w, _r, _port, _plsb) in RegsMap.MAP[_a][2].items():
        if _port is not None:
            STATUS[_port] = max(STATUS.get(_port, 0), _plsb + _w)


class Apb:
    """APB3 master: drives on falling edges, samples the access phase just before its rising
    edge. Transfers run back to back (the next setup phase follows the access phase) unless the
    caller waits; idle() drops psel."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def xfer(self, addr, write, data=0):
        d = self.dut
        await FallingEdge(d.pclk)                 # setup phase
        d.psel.value = 1
        d.penable.value = 0
        d.pwrite.value = 1 if write else 0
        d.paddr.value = addr
        d.pwdata.value = data
        await FallingEdge(d.pclk)                 # access phase
        d.penable.value = 1
        await ReadOnly()
        assert int(d.pready.value) == 1, "pready must be 1 (no wait states)"
        return int(d.pslverr.value), int(d.prdata.value)

    async def write(self, addr, data):
        err, _ = await self.xfer(addr, True, data)
        return err

    async def read(self, addr):
        return await self.xfer(addr, False)

    async def idle(self, n=1):
        d = self.dut
        for _ in range(n):
            await FallingEdge(d.pclk)
            d.psel.value = 0
            d.penable.value = 0


class PulseMonitor:
    """Counts, for each pulse port, the cycles it is high (sampled at every falling edge, when
    the flops are steady) and the cycle numbers at which it was seen."""

    def __init__(self, dut):
        self.dut = dut
        self.cycle = 0
        self.seen = {p: [] for p in PULSES}
        cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await FallingEdge(self.dut.pclk)
            self.cycle += 1
            for p in PULSES:
                if int(getattr(self.dut, p).value) == 1:
                    self.seen[p].append(self.cycle)

    def clear(self):
        for p in PULSES:
            self.seen[p] = []


def set_status(dut, rng):
    """Random values on every status input; returns them."""
    st = {p: rng.getrandbits(w) for p, w in STATUS.items()}
    for p, v in st.items():
        getattr(dut, p).value = v
    return st


def check_controls(dut, model, where=""):
    for port, v in model.controls().items():
        got = int(getattr(dut, port).value)
        assert got == v, f"{where}: control {port} = {got:#x}, model {v:#x}"


async def reset(dut, rng=None):
    start_core_clock(dut.pclk)
    apb = Apb(dut)
    st = set_status(dut, rng or random.Random(1))
    dut.presetn.value = 0
    await FallingEdge(dut.pclk)
    await FallingEdge(dut.pclk)
    dut.presetn.value = 1
    return apb, st


async def read_all(apb, model, st, where=""):
    """Read every mapped address; prdata and pslverr against the model."""
    for a in sorted(RegsMap.MAP):
        err, data = await apb.read(a)
        merr, mdata = model.read(a, st)
        name = RegsMap.MAP[a][0]
        assert err == merr == 0, f"{where}: read of {name} ({a:#04x}) pslverr {err}"
        assert data == mdata, f"{where}: {name} ({a:#04x}) read {data:#010x}, model {mdata:#010x}"


@cocotb.test()
async def test_regs_reset_values(dut):
    """After presetn every register reads its reset value (RO: the status inputs, ID the
    constant), every control port sits at its reset value and no pulse is high; a presetn
    pulse mid-run after random writes brings every field back."""
    rng = random.Random(101)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    check_controls(dut, model, "after reset")
    for p in PULSES:
        assert int(getattr(dut, p).value) == 0, f"pulse {p} high after reset"
    await read_all(apb, model, st, "after reset")
    for a in RW_ADDRS:
        v = rng.getrandbits(32)
        assert await apb.write(a, v) == 0
        model.write(a, v)
    await apb.idle()
    check_controls(dut, model, "after writes")
    dut.presetn.value = 0                        # asynchronous: between clock edges
    await FallingEdge(dut.pclk)
    dut.presetn.value = 1
    model = RegsMap()
    check_controls(dut, model, "after the second reset")
    await read_all(apb, model, st, "after the second reset")


@cocotb.test()
async def test_regs_rw_random(dut):
    """Every R/W register, 16 rounds: a random 32 b word to each (unused bits too), then every
    register read back against the model (fields kept, unused bits 0) and the control ports
    equal to their fields after each write."""
    rng = random.Random(202)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    for rnd in range(16):
        for a in rng.sample(RW_ADDRS, len(RW_ADDRS)):
            v = rng.getrandbits(32)
            if rnd == 0:
                v = 0xFFFFFFFF                   # all ones: every field at its largest value
            elif rnd == 1:
                v = 0
            assert await apb.write(a, v) == 0, f"write {a:#04x} pslverr"
            model.write(a, v)
            await apb.idle()
            check_controls(dut, model, f"round {rnd} after writing {a:#04x}")
        await read_all(apb, model, st, f"round {rnd}")


@cocotb.test()
async def test_regs_ro_follow_inputs(dut):
    """Read-only registers follow their inputs: 32 rounds of random status values (all ones
    and all zeros first), each RO register read and compared (trim readback words included);
    the ID word stays constant."""
    rng = random.Random(303)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    for rnd in range(32):
        await apb.idle()                         # out of the last access, then new values
        if rnd < 2:
            st = {p: ((1 << w) - 1) * (1 - rnd) for p, w in STATUS.items()}
            for p, v in st.items():
                getattr(dut, p).value = v
        else:
            st = set_status(dut, rng)
        for a in RO_ADDRS:
            err, data = await apb.read(a)
            merr, mdata = model.read(a, st)
            assert err == merr == 0
            assert data == mdata, f"round {rnd}: {RegsMap.MAP[a][0]} {data:#010x} != {mdata:#010x}"
        _, idw = await apb.read(0x00)
        assert idw == RegsMap.ID


@cocotb.test()
async def test_regs_status_sampled_in_setup(dut):
    """A read returns the status sampled at the end of its setup phase: a change of the input
    during the access phase does not reach prdata, and the next read sees it."""
    rng = random.Random(404)
    apb, st = await reset(dut, rng)
    d = dut
    await FallingEdge(d.pclk)
    d.chk_errors.value = 0x1234
    d.psel.value, d.penable.value, d.pwrite.value, d.paddr.value = 1, 0, 0, 0x60
    await FallingEdge(d.pclk)
    d.penable.value = 1
    d.chk_errors.value = 0x5678                  # changes in the access phase
    await ReadOnly()
    assert int(d.prdata.value) == 0x1234
    await apb.idle()
    err, data = await apb.read(0x60)
    assert (err, data) == (0, 0x5678)
    await apb.idle()
    await RisingEdge(d.pclk)
    await ReadOnly()
    assert int(d.prdata.value) == 0, "prdata returns to 0 after the access phase"


@cocotb.test()
async def test_regs_pulses_one_cycle(dut):
    """Each CMD bit alone, all six together and 24 random masks: each pulse written is high
    for exactly one pclk cycle, the cycle after the write's access edge, and no other pulse
    moves; CMD reads 0; level controls are unchanged by CMD writes; back-to-back CMD writes
    give back-to-back pulses."""
    rng = random.Random(505)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    mon = PulseMonitor(dut)
    masks = [1 << i for i in range(len(PULSES))] + [(1 << len(PULSES)) - 1]
    masks += [rng.getrandbits(32) for _ in range(24)]
    for m in masks:
        mon.clear()
        err = await apb.write(0x08, m)
        assert err == 0
        c_access = mon.cycle                     # falling edges seen before the access edge
        merr, pulses = model.write(0x08, m)
        await apb.idle(3)
        for i, p in enumerate(PULSES):
            want = [c_access + 1] if (m >> i) & 1 else []
            assert mon.seen[p] == want, f"mask {m:#x}: {p} high at cycles {mon.seen[p]}, want {want}"
            assert bool(want) == (p in pulses)
        check_controls(dut, model, f"after CMD {m:#x}")
        err, data = await apb.read(0x08)
        assert (err, data) == (0, 0), "CMD reads 0"
    # back to back: two writes with no idle cycle between them
    mon.clear()
    await apb.write(0x08, 0x01)
    c1 = mon.cycle
    await apb.write(0x08, 0x01)
    c2 = mon.cycle
    await apb.idle(3)
    assert mon.seen["soft_rst"] == [c1 + 1, c2 + 1] and c2 == c1 + 2, mon.seen["soft_rst"]


@cocotb.test()
async def test_regs_pslverr_map(dut):
    """Every address 0..255, read and write (random data): pslverr = 1 on an unmapped address
    (both), on a write to a read-only register, else 0; an unmapped read returns 0."""
    rng = random.Random(606)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    n_unmapped = 0
    for a in range(256):
        err, data = await apb.read(a)
        merr, mdata = model.read(a, st)
        assert err == merr, f"read {a:#04x}: pslverr {err}, model {merr}"
        assert data == mdata, f"read {a:#04x}: {data:#x}, model {mdata:#x}"
        if a in RegsMap.MAP and RegsMap.MAP[a][1] == "WP":
            v = 0                                # pulses are checked in their own test
        else:
            v = rng.getrandbits(32)
        err = await apb.write(a, v)
        merr, _ = model.write(a, v)
        want = 0 if a in RegsMap.MAP and RegsMap.MAP[a][1] != "RO" else 1
        assert err == merr == want, f"write {a:#04x}: pslverr {err}, model {merr}, want {want}"
        n_unmapped += a not in RegsMap.MAP
    await apb.idle()
    assert n_unmapped == 256 - len(RegsMap.MAP) == 223
    check_controls(dut, model, "after the sweep")
    await read_all(apb, model, st, "after the sweep")


@cocotb.test()
async def test_regs_errored_write_no_effect(dut):
    """Writes of random data (and all ones) to every RO and every unmapped address, 4 rounds
    after random settings: pslverr each time, no pulse at any cycle, every control port and
    every R/W register (scratch included) unchanged."""
    rng = random.Random(707)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    mon = PulseMonitor(dut)
    bad = [a for a in range(256) if a not in RegsMap.MAP or RegsMap.MAP[a][1] == "RO"]
    for rnd in range(4):
        for a in RW_ADDRS:
            v = rng.getrandbits(32)
            await apb.write(a, v)
            model.write(a, v)
        await apb.idle()
        before = {p: int(getattr(dut, p).value) for p in model.controls()}
        mon.clear()
        for a in bad:
            v = 0xFFFFFFFF if rnd == 0 else rng.getrandbits(32)
            err = await apb.write(a, v)
            assert err == 1, f"write {a:#04x} must fail"
            assert model.write(a, v) == (1, {})
        await apb.idle(2)
        assert all(not s for s in mon.seen.values()), f"pulses on errored writes: {mon.seen}"
        after = {p: int(getattr(dut, p).value) for p in model.controls()}
        assert after == before, "an errored write changed a control"
        check_controls(dut, model, f"round {rnd}")
        await read_all(apb, model, st, f"round {rnd}")


@cocotb.test()
async def test_regs_back_to_back(dut):
    """400 random transfers back to back (no idle between them) over every address 0..255,
    reads and writes mixed, status inputs changing between transfers: pslverr, prdata and the
    control ports against the model at each."""
    rng = random.Random(808)
    apb, st = await reset(dut, rng)
    model = RegsMap()
    for i in range(400):
        if i % 7 == 0:
            await apb.idle()                     # one idle cycle, then new status values
            st = set_status(dut, rng)
        a = rng.choice(list(RegsMap.MAP)) if rng.random() < 0.8 else rng.randrange(256)
        if a == 0x08:
            a = 0x04                             # pulses have their own test
        if rng.random() < 0.5:
            v = rng.getrandbits(32)
            err, _ = await apb.xfer(a, True, v)
            merr, _ = model.write(a, v)
            assert err == merr, f"transfer {i}: write {a:#04x} pslverr {err}, model {merr}"
        else:
            err, data = await apb.read(a)
            merr, mdata = model.read(a, st)
            assert (err, data) == (merr, mdata), \
                f"transfer {i}: read {a:#04x} ({err}, {data:#x}), model ({merr}, {mdata:#x})"
    await apb.idle()
    check_controls(dut, model, "after the run")


@cocotb.test()
async def test_regs_cal_ctrl(dut):
    """CAL_CTRL (0x34), offset_cal's range, by explicit values (not the model): reset word
    0x701 (thr_first 1, thr_last 7 on the ports); each (thr_first, thr_last) of 0..7 x 0..7
    written with random bits elsewhere reads back alone in [2:0] and [10:8] and drives the
    ports (no range check here: offset_cal takes an invalid pair as 1..7); the addresses next
    to it (0x35..0x37, 0x39, 0x3C) stay unmapped; presetn brings back 1/7."""
    rng = random.Random(909)
    apb, st = await reset(dut, rng)
    assert (int(dut.thr_first.value), int(dut.thr_last.value)) == (1, 7)
    assert await apb.read(0x34) == (0, 0x0000_0701)
    for first in range(8):
        for last in range(8):
            junk = rng.getrandbits(32) & ~0x0000_0707
            assert await apb.write(0x34, junk | last << 8 | first) == 0
            await apb.idle()
            assert (int(dut.thr_first.value), int(dut.thr_last.value)) == (first, last)
            assert await apb.read(0x34) == (0, last << 8 | first)
    for a in (0x35, 0x36, 0x37, 0x39, 0x3C):
        assert await apb.read(a) == (1, 0), f"{a:#04x} must stay unmapped"
        assert await apb.write(a, 0x0000_0101) == 1
    await apb.idle()
    assert (int(dut.thr_first.value), int(dut.thr_last.value)) == (7, 7)
    dut.presetn.value = 0
    await FallingEdge(dut.pclk)
    dut.presetn.value = 1
    assert (int(dut.thr_first.value), int(dut.thr_last.value)) == (1, 7)
    assert await apb.read(0x34) == (0, 0x0000_0701)


def _fields_of(addr):
    """{(field name as written in the tables, lsb, width)} of the model's register at addr."""
    out = set()
    for f, (lsb, w, _r, port, plsb) in RegsMap.MAP[addr][2].items():
        out.add(("trim" if port == "trim" else f, lsb, w))
    return out


def _bits(text):
    hi, lo = re.match(r"\[(\d+)(?::(\d+))?\]", text).groups()
    lo = hi if lo is None else lo
    return int(lo), int(hi) - int(lo) + 1


@cocotb.test()
async def test_regs_tables_match_model(dut):
    """The register tables in rtl/regs.sv's header and in rtl/README.md list the model's map:
    the same addresses, names, access types, reset words (RW, WP, ID) and field positions."""
    root = Path(__file__).resolve().parent.parent
    # module header: rows "// | 0xNN | NAME | A | [h:l] | field ... | reset |" and continuation
    rows, cur = {}, None
    for line in (root / "rtl" / "regs.sv").read_text().splitlines():
        m = re.match(r"//\s*\|(.*)\|\s*$", line)
        if not m:
            continue
        cells = [c.strip() for c in m.group(1).split("|")]
        if len(cells) != 6 or cells[0] in ("Addr",) or cells[0].startswith("-"):
            continue
        if cells[0]:
            cur = int(cells[0], 16)
            rows[cur] = dict(name=cells[1], acc=cells[2], reset=cells[5], fields=set())
        if cells[3]:
            lsb, w = _bits(cells[3])
            name = re.match(r"[A-Za-z0-9_]+", cells[4]).group(0)
            if cur != 0x00:
                rows[cur]["fields"].add((name, lsb, w))
    assert set(rows) == set(RegsMap.MAP), f"header addresses {sorted(rows)}"
    model = RegsMap()
    for a, r in rows.items():
        name, acc, _ = RegsMap.MAP[a]
        assert (r["name"], r["acc"]) == (name, acc), f"header {a:#04x}: {r['name']} {r['acc']}"
        if a != 0x00:
            assert r["fields"] == _fields_of(a), f"header {name}: {r['fields']} != {_fields_of(a)}"
        if acc != "RO" or a == 0x00:
            want = model.read(a, {})[1] if acc != "WP" else 0
            assert int(r["reset"].replace("_", ""), 16) == want, f"header {name} reset {r['reset']}"
        else:
            assert r["reset"] == "-", f"header {name}: an RO register has no reset word"
    # README: one row a register (TRIM0..TRIM5 share one)
    seen = set()
    for line in (root / "rtl" / "README.md").read_text().splitlines():
        m = re.match(r"\| (0x[0-9A-Fa-f]{2})(?:\.\.(0x[0-9A-Fa-f]{2}))? \| (\S+) \| (RW|RO|WP) \| (\S+) \| (.*) \|$", line)
        if not m:
            continue
        a0, a1, name, acc, reset, text = m.groups()
        a0 = int(a0, 16)
        if a1:                                   # the trim readback's row
            addrs = list(range(a0, int(a1, 16) + 1, 4))
            assert [RegsMap.MAP[a][0] for a in addrs] == [f"TRIM{w}" for w in range(6)]
            assert all(RegsMap.MAP[a][1] == acc for a in addrs)
            seen.update(addrs)
            continue
        assert a0 in RegsMap.MAP, f"README lists {a0:#04x}, not in the model"
        assert (name, acc) == RegsMap.MAP[a0][:2], f"README {a0:#04x}: {name} {acc}"
        if acc == "RO" and a0 != 0x00:
            assert reset == "inputs"
        else:
            want = model.read(a0, {})[1] if acc != "WP" else 0
            assert int(reset, 16) == want, f"README {name} reset {reset}"
        if a0 != 0x00:
            got = set()
            for fm in re.finditer(r"\[(\d+)(?::(\d+))?\] ([a-z0-9_]+)", text):
                hi, lo, f = fm.groups()
                lo = hi if lo is None else lo
                got.add((f, int(lo), int(hi) - int(lo) + 1))
            assert got == _fields_of(a0), f"README {name}: {got} != {_fields_of(a0)}"
        seen.add(a0)
    assert seen == set(RegsMap.MAP), f"README misses {sorted(set(RegsMap.MAP) - seen)}"
