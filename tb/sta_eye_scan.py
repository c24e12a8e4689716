#!/usr/bin/env python3
"""Pre-route timing estimate of eye_scan on the ORFS asap7 libraries, like tb/sta_rx_deser.py.

Yosys maps rtl/eye_scan.sv onto the asap7sc7p5t RVT cells; OpenROAD places it (global and
detailed placement, no routing), buffers high-fanout nets (repair_design, fanout 16, ORFS's
dont-use list) and reports the worst setup (max) and hold (min) slack of clk (clk_core, 500 MHz)
with placement-estimated parasitics and an ideal clock. Its inputs z, d, in_valid and the scan
settings come from registers on clk_core (dfe's outputs, the register block): input delay 100 ps;
outputs 0 ps; rst_n is synchronised upstream (false path). No CTS, no routing: an estimate.

Prints `sta_eye_scan_<vt>_<corner>_<max|min> = slack_ps`; exits non-zero if a tool fails, a run
reports nothing or a slack is negative.

Usage: tb/sta_eye_scan.py [--build DIR]   (default build/logic/sta_eye_scan; needs $FLOW_HOME)
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [("RVT", "TT"), ("RVT", "SS")]
DONT_USE = "*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*"          # ORFS asap7 config.mk
PERIOD_PS = 2000
IN_DELAY_PS = 100

SYNTH = """read_slang {rtl}/eye_scan.sv
synth -top eye_scan -flatten
dfflegalize -cell $_DFF_P_ 01 -cell $_DFFSR_PNN_ 01
dfflibmap -liberty {lib}/asap7sc7p5t_SEQ_RVT_{c}_nldm_220123.lib -dont_use DFFHQx4*
abc {abc_libs} -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*
opt_clean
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
link_design eye_scan
create_clock -name clk -period {period} [get_ports clk]
set ins [delete_from_list [all_inputs] [get_ports {{clk rst_n}}]]
set_input_delay {indelay} -clock clk $ins
set_output_delay 0 -clock clk [all_outputs]
set_false_path -from [get_ports rst_n]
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
report_checks -path_delay max -fields {{fanout}}
puts "FLOW DONE"
"""


def run(cmd, log, cwd, env=None):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env).returncode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, default=ROOT / "build" / "logic" / "sta_eye_scan")
    a = ap.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("sta_eye_scan: $FLOW_HOME is not set (OpenROAD-flow-scripts)", file=sys.stderr)
        return 1
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    lib = platform / "lib" / "NLDM"
    b = a.build.resolve()
    b.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")  # abc: tools notes
    bad = []
    for vt, c in RUNS:
        tag = f"{vt.lower()}_{c.lower()}"
        net = b / f"eye_scan_{tag}.v"
        abc_libs = " ".join(f"-liberty {lib}/asap7sc7p5t_{n}_RVT_{c}_nldm_{d}.lib.gz" for n, d in
                            (("SIMPLE", "211120"), ("INVBUF", "220122"), ("AO", "211120"),
                             ("OA", "211120")))
        (b / f"synth_{tag}.ys").write_text(SYNTH.format(rtl=ROOT / "rtl", lib=lib, c=c,
                                                        abc_libs=abc_libs, out=net))
        if run(["yosys", "-q", f"synth_{tag}.ys"], b / f"synth_{tag}.log", b, env) != 0 \
                or not net.exists():
            bad.append(f"{tag}: synthesis failed (log {b / f'synth_{tag}.log'})")
            continue
        tcl = b / f"flow_{tag}.tcl"
        tcl.write_text(FLOW.format(platform=platform, c=c, netlist=net, period=PERIOD_PS,
                                   indelay=IN_DELAY_PS, dont_use=DONT_USE))
        log = b / f"flow_{tag}.log"
        rc = run(["openroad", "-exit", "-no_init", str(tcl)], log, b, env)
        text = log.read_text(errors="replace")
        sl = dict(re.findall(r"^SLACK (max|min) (-?[\d.]+)$", text, flags=re.M))
        if rc != 0 or "FLOW DONE" not in text or set(sl) != {"max", "min"}:
            bad.append(f"{tag}: openroad failed (exit {rc}, log {log})")
            continue
        for d in ("max", "min"):
            print(f"sta_eye_scan_{tag}_{d} = {float(sl[d])}")
            if float(sl[d]) < 0:
                bad.append(f"{tag}: negative {d} slack")
    for m in bad:
        print(f"sta_eye_scan: {m}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
