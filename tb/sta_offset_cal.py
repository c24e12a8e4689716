#!/usr/bin/env python3
"""Pre-route timing estimate of offset_cal on clk_core (500 MHz) with the ORFS asap7 libraries.

Yosys maps rtl/offset_cal.sv onto the asap7sc7p5t RVT cells; OpenROAD places it (global and
detailed placement, no routing) and buffers high-fanout nets (repair_design, fanout 16, ORFS's
dont-use list), then reports the worst setup and hold slack with placement-estimated parasitics
and an ideal clock of 2000 ps. Inputs (sym, sym_valid, start) arrive 100 ps after the clock edge
(rx_deser's and seq's flops); outputs are not constrained (trim, cal and cal_thr go to the
analog front end, static during a trial). RVT only (the clk_core domain takes no SLVT), TT and
SS. This is not the flow's sign-off (no CTS, no routing, no repair_timing).

Prints `sta_offset_cal_<corner>_<setup|hold>_ps = slack` lines; exits non-zero if a tool fails,
a run reports nothing, or a slack is negative.

Usage: tb/sta_offset_cal.py [--build DIR]   (default build/logic/sta_offset_cal; needs $FLOW_HOME)
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("TT", "SS")
DONT_USE = "*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*"          # ORFS asap7 config.mk

SYNTH = """read_slang {rtl}/offset_cal.sv
synth -top offset_cal -flatten
dfflegalize -cell $_DFF_P_ 01 -cell $_DFFSR_PNN_ 01
dfflibmap -liberty {lib}/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib -dont_use DFFHQx4*
abc {abc_libs} -D 2000 -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*
opt_clean
stat
write_verilog -noattr -noexpr {out}
"""

FLOW = """set P {platform}
set L $P/lib/NLDM
read_lef $P/lef/asap7_tech_1x_201209.lef
read_lef $P/lef/asap7sc7p5t_28_R_1x_220121a.lef
foreach f {{SEQ_RVT_{c}_nldm_220123.lib SIMPLE_RVT_{c}_nldm_211120.lib.gz INVBUF_RVT_{c}_nldm_220122.lib.gz AO_RVT_{c}_nldm_211120.lib.gz OA_RVT_{c}_nldm_211120.lib.gz}} {{
  read_liberty $L/asap7sc7p5t_$f
}}
read_verilog {netlist}
link_design offset_cal
create_clock -name clk_core -period 2000 [get_ports clk]
set_input_delay 100 -clock clk_core [get_ports {{sym* sym_valid start}}]
source $P/setRC.tcl
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 2 -site asap7sc7p5t
source $P/openRoad/make_tracks.tcl
set_max_fanout 16 [current_design]
set_dont_use [get_lib_cells {{{dont_use}}}]
global_placement -skip_io -density 0.5
estimate_parasitics -placement
repair_design
detailed_placement
estimate_parasitics -placement
foreach d {{max min}} {{
  foreach p [find_timing_paths -path_delay $d -group_path_count 1] {{
    puts [format "SLACK %s %.1f" $d [expr {{[$p slack] * 1e12}}]]
  }}
}}
report_checks -path_delay max -fields {{fanout cap slew}}
puts "FLOW DONE"
"""


def run(cmd, log, cwd, env=None):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env).returncode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "logic" / "sta_offset_cal")
    a = ap.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("sta_offset_cal: $FLOW_HOME is not set (OpenROAD-flow-scripts)", file=sys.stderr)
        return 1
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    lib = platform / "lib" / "NLDM"
    b = a.build.resolve()
    b.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    abc_libs = " ".join(f"-liberty {lib}/asap7sc7p5t_{n}_RVT_TT_nldm_{d}.lib.gz" for n, d in
                        (("SIMPLE", "211120"), ("INVBUF", "220122"), ("AO", "211120"), ("OA", "211120")))
    net = b / "offset_cal_rvt.v"
    (b / "synth.ys").write_text(SYNTH.format(rtl=ROOT / "rtl", lib=lib, abc_libs=abc_libs, out=net))
    if run(["yosys", "-q", "-l", "synth.log", "synth.ys"], b / "synth.out", b, env) != 0 or not net.exists():
        print(f"sta_offset_cal: synthesis failed (log {b / 'synth.log'})", file=sys.stderr)
        return 1
    cells = re.findall(r"^\s+(\d+) cells$", (b / "synth.log").read_text(), flags=re.M)
    print(f"sta_offset_cal_cells = {cells[-1] if cells else 'unknown'}")
    bad = []
    for c in CORNERS:
        tcl = b / f"flow_{c.lower()}.tcl"
        tcl.write_text(FLOW.format(platform=platform, c=c, netlist=net, dont_use=DONT_USE))
        log = b / f"flow_{c.lower()}.log"
        rc = run(["openroad", "-exit", "-no_init", str(tcl)], log, b, env)
        text = log.read_text(errors="replace")
        got = dict(re.findall(r"^SLACK (max|min) (-?[\d.]+)$", text, flags=re.M))
        if rc != 0 or "FLOW DONE" not in text or set(got) != {"max", "min"}:
            bad.append(f"{c}: openroad failed (exit {rc}, log {log})")
            continue
        for d, name in (("max", "setup"), ("min", "hold")):
            print(f"sta_offset_cal_{c.lower()}_{name}_ps = {float(got[d])}")
            if float(got[d]) < 0:
                bad.append(f"{c}: negative {name} slack (log {log})")
    for m in bad:
        print(f"sta_offset_cal: {m}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
