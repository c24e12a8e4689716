#!/usr/bin/env python3
"""Pre-route timing estimate of rx_deser on the ORFS asap7 libraries (design review F7).

Yosys maps rtl/rx_deser*.sv onto the asap7sc7p5t cells (RVT; the SLVT runs rename the cells);
OpenROAD places it (global and detailed placement, no routing), buffers high-fanout nets
(repair_design, fanout 16, ORFS's dont-use list), repairs setup (repair_timing) and reports, for
each pair of clocks, the worst setup (max) and hold (min) slack with placement-estimated
parasitics and ideal clocks. The clocks, multicycle paths and the 5 % derate (early and late)
are those of flow/constraint.sdc. This is not the flow's sign-off (no CTS, no routing): it
checks the hop plan before the flow.

Prints `sta_<vt>_<corner>_<max|min>_<from>_<to> = slack_ps` lines, then for each run the worst
setup and hold slack. Exits non-zero if a tool fails or a run reports nothing, or if any slack
is negative in the SLVT runs (the 4 GHz stages are specified as SLVT, design review F7); the RVT
figures are printed for information.

Usage: tb/sta_rx_deser.py [--build DIR] [--rtl DIR]   (default build/logic/sta, rtl/; needs $FLOW_HOME)
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [("RVT", "TT"), ("RVT", "SS"), ("SLVT", "TT"), ("SLVT", "SS")]
DONT_USE = "*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*"          # ORFS asap7 config.mk

SYNTH = """read_slang {rtl}/rx_deser_slice.sv {rtl}/rx_deser.sv
synth -top rx_deser -flatten
dfflegalize -cell $_DFF_P_ 01 -cell $_DFFSR_PNN_ 01
dfflibmap -liberty {lib}/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib -dont_use DFFHQx4*
abc {abc_libs} -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*
opt_clean
write_verilog -noattr -noexpr {out}
"""

CLOCKS = """for {set k 0} {$k < 4} {incr k} {
  set t [expr {62.5 * $k}]
  create_clock -name ck$k -period 250 -waveform [list $t [expr {$t + 125}]] [get_ports "ck_ph\\[$k\\]"]
}
set drv [get_pins -of_objects [get_nets {cnt[2]}] -filter "direction==output"]
create_generated_clock -name clk_core -source [get_ports {ck_ph[0]}] -divide_by 8 $drv
foreach k {1 2 3} {
  set_multicycle_path -setup -start 4 -from [get_clocks ck$k] -to [get_clocks clk_core]
  set_multicycle_path -hold -start 7 -from [get_clocks ck$k] -to [get_clocks clk_core]
}
set_multicycle_path -setup -start 3 -from [get_clocks ck0] -to [get_clocks clk_core]
set_multicycle_path -hold -start 7 -from [get_clocks ck0] -to [get_clocks clk_core]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""

FLOW = """set P {platform}
set L $P/lib/NLDM
read_lef $P/lef/asap7_tech_1x_201209.lef
read_lef $P/lef/asap7sc7p5t_28_{vl}_1x_220121a.lef
foreach f {{SEQ_{vt}_{c}_nldm_220123.lib SIMPLE_{vt}_{c}_nldm_211120.lib.gz INVBUF_{vt}_{c}_nldm_220122.lib.gz AO_{vt}_{c}_nldm_211120.lib.gz OA_{vt}_{c}_nldm_211120.lib.gz}} {{
  read_liberty $L/asap7sc7p5t_$f
}}
read_verilog {netlist}
link_design rx_deser
source {clocks}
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
repair_timing -setup -sequence "unbuffer,sizeup,swap,buffer,clone"
repair_timing -hold
foreach a {{ck0 ck1 ck2 ck3 clk_core}} {{
  foreach b {{ck0 ck1 ck2 ck3 clk_core}} {{
    foreach d {{max min}} {{
      foreach p [find_timing_paths -from [get_clocks $a] -to [get_clocks $b] -path_delay $d -group_path_count 1] {{
        puts [format "PAIR %s %s %s %.1f" $d $a $b [expr {{[$p slack] * 1e12}}]]
      }}
    }}
  }}
}}
puts "FLOW DONE"
"""


def run(cmd, log, cwd, env=None):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env).returncode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "logic" / "sta")
    ap.add_argument("--rtl", type=Path, default=ROOT / "rtl",
                    help="folder with rx_deser.sv and rx_deser_slice.sv (default rtl/)")
    a = ap.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("sta_rx_deser: $FLOW_HOME is not set (OpenROAD-flow-scripts)", file=sys.stderr)
        return 1
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    lib = platform / "lib" / "NLDM"
    b = a.build.resolve()
    b.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")  # abc: tools notes
    abc_libs = " ".join(f"-liberty {lib}/asap7sc7p5t_{n}_RVT_TT_nldm_{d}.lib.gz" for n, d in
                        (("SIMPLE", "211120"), ("INVBUF", "220122"), ("AO", "211120"), ("OA", "211120")))
    net_r = b / "rx_deser_rvt.v"
    (b / "synth.ys").write_text(SYNTH.format(rtl=a.rtl.resolve(), lib=lib, abc_libs=abc_libs, out=net_r))
    if run(["yosys", "-q", "synth.ys"], b / "synth.log", b, env) != 0 or not net_r.exists():
        print(f"sta_rx_deser: synthesis failed (log {b / 'synth.log'})", file=sys.stderr)
        return 1
    net_sl = b / "rx_deser_slvt.v"
    net_sl.write_text(re.sub(r"_ASAP7_75t_R\b", "_ASAP7_75t_SL", net_r.read_text()))
    (b / "clocks.tcl").write_text(CLOCKS)
    bad = []
    for vt, c in RUNS:
        tag = f"{vt.lower()}_{c.lower()}"
        tcl = b / f"flow_{tag}.tcl"
        tcl.write_text(FLOW.format(platform=platform, vl="SL" if vt == "SLVT" else "R", vt=vt, c=c,
                                   netlist=net_sl if vt == "SLVT" else net_r,
                                   clocks=b / "clocks.tcl", dont_use=DONT_USE))
        log = b / f"flow_{tag}.log"
        rc = run(["openroad", "-exit", "-no_init", str(tcl)], log, b, env)
        text = log.read_text(errors="replace")
        pairs = re.findall(r"^PAIR (max|min) (\S+) (\S+) (-?[\d.]+)$", text, flags=re.M)
        if rc != 0 or "FLOW DONE" not in text or not pairs:
            bad.append(f"{tag}: openroad failed (exit {rc}, log {log})")
            continue
        worst = {"max": None, "min": None}
        for d, fa, fb, s in pairs:
            s = float(s)
            print(f"sta_{tag}_{d}_{fa}_{fb} = {s}")
            worst[d] = s if worst[d] is None else min(worst[d], s)
        print(f"sta_{tag}_worst_setup_ps = {worst['max']}")
        print(f"sta_{tag}_worst_hold_ps = {worst['min']}")
        if vt == "SLVT" and min(worst.values()) < 0:
            bad.append(f"{tag}: negative slack")
    for m in bad:
        print(f"sta_rx_deser: {m}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
