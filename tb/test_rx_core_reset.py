# ----------------------------------------------------------------------------
# test_rx_core_reset.py  rx_core's outputs known on every clock edge
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from drive import drive_phases, slots_needed
from models import RegsMap
from test_rx_core import (DW, PULSE, S_FAIL, S_MISSION, S_TRAIN, TO_WAIT_TEST, FrontEnd, Host,
                          Trace, check_calibration, power_on_writes, read_all, wait_state)

RTL_TOP = Path(__file__).resolve().parent.parent / "rtl" / "rx_core.sv"
CYCLES  = 3000                  # clk_core cycles watched from time 0
SEED    = 11
WRITES  = [("TO_TRAIN", 1024), ("LMS_CTRL", 0x1F01), ("TO_WAIT", TO_WAIT_TEST)]


def output_ports(path=RTL_TOP):
    """Every output port of rx_core, read from its port list."""
    text = Path(path).read_text()
    ports = re.search(r"\bmodule\s+rx_core\s*\((.*?)\);", text, re.S).group(1)
    ports = re.sub(r"//[^\n]*", "", ports)
    return re.findall(r"\boutput\s+logic\s*(?:\[[^\]]*\]\s*)?(\w+)", ports)


class EdgeWatch:
    """Checks every output port after each edge of ck_ph, clk_core, por_n and rst_n."""

    def __init__(self, dut, names):
        self.dut, self.names = dut, names
        self.ports = [getattr(dut, n) for n in names]
        self.edges, self.cycle, self.stop = 0, 0, False

    def check(self, after):
        for name, port in zip(self.names, self.ports):
            value = port.value
            if not value.is_resolvable:
                raise AssertionError(
                    f"{name} = {value} at clk_core cycle {self.cycle} "
                    f"({get_sim_time('ps'):.1f} ps, after {after}; por_n "
                    f"{self.dut.por_n.value}, rst_n {self.dut.rst_n.value})")
        self.edges += 1

    async def run(self):
        dut = self.dut
        edges = {"ck_ph": dut.ck_ph.value_change, "clk_core": dut.rx_clk.value_change,
                 "por_n": dut.por_n.value_change, "rst_n": dut.rst_n.value_change}
        await ReadOnly()
        self.check("the first drive of ck_ph with por_n and rst_n low")
        while not self.stop:
            before = int(dut.rx_clk.value)
            fired = await First(*edges.values())
            await ReadOnly()
            if before == 0 and int(dut.rx_clk.value) == 1:
                self.cycle += 1
            self.check(next((f"an edge of {n}" for n, e in edges.items() if fired is e),
                            "a clock edge"))


@cocotb.test()
async def test_outputs_known_on_every_clock_edge(dut):
    """From an all-unknown simulator: por_n and rst_n low at time 0 with every other input
    driven (the APB idle, q X outside each slice's valid window, as the comparators leave it),
    FrontEnd(11)'s comparators through calibration, training, lock and mission, every register
    read. After every edge of ck_ph, clk_core, por_n and rst_n for CYCLES clk_core cycles,
    every output port of rx_core is 0 or 1 in every bit."""
    names = output_ports()
    assert len(names) == 14 and "rx_clk" in names and "trim" in names, names
    nsym = 32 * (CYCLES + 32)
    fe = FrontEnd(dut, nsym, SEED, PULSE)
    host = Host(dut)
    cocotb.start_soon(drive_phases(dut, fe.code_of, slots_needed(nsym), delay_words=DW,
                                   xwin=True))
    watch = EdgeWatch(dut, names)
    watcher = cocotb.start_soon(watch.run())

    # power-on writes in the soft reset
    await Timer(1, unit="ns")
    await power_on_writes(dut, host, WRITES)

    # calibration, training, lock
    trace = Trace()
    await wait_state(dut, {S_TRAIN, S_FAIL}, 400 + DW + TO_WAIT_TEST, trace)
    check_calibration(dut, fe, SEED)
    await wait_state(dut, {S_MISSION, S_FAIL}, 1024 + 200, trace)
    dut._log.info(f"seq states (cycle, state): {list(trace)}")
    assert trace[-1][1] == S_MISSION, list(trace)

    # mission: every register, then the checker to the end
    regs = await read_all(dut, host)
    assert regs["ID"] == RegsMap.ID
    while watch.cycle < CYCLES:
        await RisingEdge(dut.rx_clk)
    assert int(dut.u_seq.state.value) == S_MISSION and int(dut.chk_locked.value) == 1
    assert int(dut.chk_errors.value) == 0 and int(dut.chk_relocks.value) == 0
    watch.stop = True
    await watcher
    dut._log.info(f"{watch.edges} edges checked over {watch.cycle} clk_core cycles, "
                  f"{len(names)} output ports each: no unknown bit")
