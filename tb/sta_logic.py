#!/usr/bin/env python3
"""Pre-route timing estimate of a clk_core block (one module a file) on the ORFS asap7 libraries.

Yosys maps rtl/<top>.sv onto the asap7sc7p5t RVT cells of each corner; OpenROAD places it (global
and detailed placement, no routing) and buffers high-fanout nets (repair_design, fanout 16,
ORFS's dont-use list), with no repair_timing, so the slack is the logic's and not the sizer's.
One clock, clk, at 2000 ps (clk_core, 500 MHz), ideal, placement-estimated parasitics. By
default every input arrives at the clock edge and every output is due at the next one; the
options state a block's own boundary:
  --in-delay PS       inputs other than clk (and rst_n with --rst-false-path) arrive PS after
                      the edge (eye_scan and offset_cal: 100 ps, their inputs come from flops)
  --rst-false-path    rst_n is synchronised upstream: a false path, no input delay
  --no-output-delay   outputs unconstrained (offset_cal: trim, cal and cal_thr go to the analog
                      front end, static during a trial)
Same method as tb/sta_rx_deser.py, for blocks with one clock; not the flow's sign-off (no CTS,
no routing).

Prints, for each corner, `sta_<top>_rvt_<corner>_arrival_ps`, `sta_<top>_rvt_<corner>_setup_ps`
(the worst setup path's arrival and slack), `sta_<top>_rvt_<corner>_hold_ps` (the worst hold
slack) and the setup path's endpoint. Exits non-zero if a tool fails or a run reports no path; a
negative slack is printed, not judged (an estimate).

Usage: tb/sta_logic.py TOP [--rtl DIR] [--build DIR] [--corners TT,SS] [--in-delay PS]
       [--rst-false-path] [--no-output-delay]                              (needs $FLOW_HOME)
  e.g. tb/sta_logic.py dfe;  tb/sta_logic.py eye_scan --in-delay 100 --rst-false-path;
       tb/sta_logic.py offset_cal --in-delay 100 --rst-false-path --no-output-delay
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DONT_USE = "*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*"          # ORFS asap7 config.mk

SYNTH = """read_slang {sv}
synth -top {top} -flatten
dfflegalize -cell $_DFF_P_ 01 -cell $_DFF_PN0_ 01 -cell $_DFFSR_PNN_ 01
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
link_design {top}
create_clock -name clk -period 2000 [get_ports clk]
{boundary}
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
foreach p [find_timing_paths -path_group clk -path_delay max -group_path_count 1] {{
  puts [format "WORST %.1f %.1f %s" [expr {{[$p data_arrival_time] * 1e12}}] \\
    [expr {{[$p slack] * 1e12}}] [get_full_name [$p pin]]]
}}
foreach p [find_timing_paths -path_group clk -path_delay min -group_path_count 1] {{
  puts [format "HOLD %.1f" [expr {{[$p slack] * 1e12}}]]
}}
report_checks -path_delay max -fields {{fanout cap slew}}
puts "FLOW DONE"
"""


def boundary(in_delay_ps, rst_false_path, output_delay):
    """The SDC lines of the block's boundary (clk is the only clock)."""
    skip = "clk rst_n" if rst_false_path else "clk"
    out = [f"set_input_delay {in_delay_ps:g} -clock clk "
           f"[delete_from_list [all_inputs] [get_ports {{{skip}}}]]"]
    if rst_false_path:
        out.append("set_false_path -from [get_ports rst_n]")
    if output_delay:
        out.append("set_output_delay 0 -clock clk [all_outputs]")
    return "\n".join(out)


def run(cmd, log, cwd, env=None):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=cwd, env=env).returncode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("top")
    ap.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder with <top>.sv")
    ap.add_argument("--build", type=Path, default=None, help="default build/logic/sta_<top>")
    ap.add_argument("--corners", default="TT,SS")
    ap.add_argument("--in-delay", type=float, default=0.0, help="input delay, ps (default 0)")
    ap.add_argument("--rst-false-path", action="store_true", help="rst_n a false path")
    ap.add_argument("--no-output-delay", action="store_true", help="outputs unconstrained")
    a = ap.parse_args(argv)
    if not os.environ.get("FLOW_HOME"):
        print("sta_logic: $FLOW_HOME is not set (OpenROAD-flow-scripts)", file=sys.stderr)
        return 1
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    lib = platform / "lib" / "NLDM"
    b = (a.build or ROOT / "build" / "logic" / f"sta_{a.top}").resolve()
    b.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    bad = []
    for c in a.corners.split(","):
        tag = f"{a.top}_rvt_{c.lower()}"
        abc_libs = " ".join(f"-liberty {lib}/asap7sc7p5t_{n}_RVT_{c}_nldm_{d}.lib.gz" for n, d in
                            (("SIMPLE", "211120"), ("INVBUF", "220122"), ("AO", "211120"),
                             ("OA", "211120")))
        net = b / f"{tag}.v"
        (b / f"synth_{tag}.ys").write_text(SYNTH.format(sv=(a.rtl / f"{a.top}.sv").resolve(),
                                                        top=a.top, lib=lib, c=c,
                                                        abc_libs=abc_libs, out=net))
        if run(["yosys", "-q", f"synth_{tag}.ys"], b / f"synth_{tag}.log", b, env) != 0 \
                or not net.exists():
            bad.append(f"{tag}: synthesis failed (log {b / f'synth_{tag}.log'})")
            continue
        tcl = b / f"flow_{tag}.tcl"
        tcl.write_text(FLOW.format(platform=platform, c=c, netlist=net, top=a.top,
                                   dont_use=DONT_USE,
                                   boundary=boundary(a.in_delay, a.rst_false_path,
                                                     not a.no_output_delay)))
        log = b / f"flow_{tag}.log"
        rc = run(["openroad", "-exit", "-no_init", str(tcl)], log, b, env)
        text = log.read_text(errors="replace")
        m = re.findall(r"^WORST (-?[\d.]+) (-?[\d.]+) (\S+)$", text, flags=re.M)
        h = re.findall(r"^HOLD (-?[\d.]+)$", text, flags=re.M)
        if rc != 0 or "FLOW DONE" not in text or not m or not h:
            bad.append(f"{tag}: openroad failed or found no path (exit {rc}, log {log})")
            continue
        arr, slack, ep = m[0]
        print(f"sta_{tag}_arrival_ps = {float(arr)}")
        print(f"sta_{tag}_setup_ps = {float(slack)}")
        print(f"sta_{tag}_hold_ps = {float(h[0])}")
        print(f"sta_{tag}_endpoint = {ep}")
    for msg in bad:
        print(f"sta_logic: {msg}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
