#!/usr/bin/env python3
"""The offset bench (command bench `offset`): comparator offset before and after trim, over
fixed named mismatch seeds, the 28 comparators of the front end on each seed's die.

What it measures (architecture, "Benches and the model", offset; design review R2, R8, F6, G3):

    offset_j = trip_j - (j - 4) x 30 mV

where trip_j is the differential level at the T&H inputs at which comparator j of a slice
changes its decision, found in mission (cal = 0, ladder on) by bisection, before trim (trims
at code 0) and after the trims that rtl/offset_cal.sv chooses from the same transistors'
decisions in calibration.  The trip point is input-referred at the T&H input: the buffer's
gain, the ladder's tap errors and the comparator's own offset are all in it.

The deck (deck()): rx_term, the CTLE, bias, ladder, cal_ref and the four adc_slices with their
clkbufs, each instance named as in analog/rx_afe.sp (tops(): xterm, xctle, xbias, xlad, xcref,
xs0..xs3), so that benches/mismatch.py gives every device the same draw as in the lane for the
same seed name; the four bench phases as in the lane (breakpoint-free, stimulus.clock_lines).
The CTLE's input is the idle line: the pads at rest on rx_term (no transmitter, 15 fF of wire
a side), as the lane's calibration sees them.  Its outputs carry their 15 fF of wire and
cal_ref's sense, so the die's own CTLE sets the common mode of calibration and of mission.
One difference from the front end: each slice's T&H inputs carry their own bench level, so that
four comparators, one a slice, are bisected at once, where in rx_afe the four T&Hs share the
CTLE's output node; each level rides on the CTLE's output common mode ((cop + con) / 2, read by
B sources that draw nothing from it) through 400 ohm and 15 fF of wire a side, the source that
benches/decks/adc_thresholds.sp uses for the CTLE's output.

    inp_k = cm + d_k / 2,  inn_k = cm - d_k / 2,   cm = (v(cop) + v(con)) / 2,   d_k = lev_k x LSB

The CTLE's offset loop starts from ctle.sp's operating-point hold, so its differential output
carries the die's open-loop offset; the output common mode does not depend on it (resistor
loads under the common-mode loop), and only the common mode reaches the T&Hs here.

The controller (benches/offset_ctrl.sv, in Icarus through ngspice's d_cosim) sets lev_k, reads
the 28 comparator outputs through adc_bridges, and runs offset_cal; its trims, cal and cal_thr
leave through dac_bridges.  Its phases and timing are in its header.  It prints "OFS ..." lines
into the ngspice log, which parse() reads; a missing or unparsed line fails the bench.

    python3 benches/offset_bench.py --corner tt [--seeds die-1,die-2] [--step 2.5p] [--range]
    python3 benches/offset_bench.py --corner ss --calibrate-only --seeds lane
    python3 benches/offset_bench.py --corner tt --wire 2 --calibrate-only --seeds lane
"""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch  # noqa: E402
import speed  # noqa: E402
import spice  # noqa: E402
import stimulus  # noqa: E402

ROOT = spice.ROOT
LEVELS = ["analog/adc_slice.sp"]
CTRL_SV = ["benches/offset_ctrl.sv", "rtl/offset_cal.sv"]   # the controller first: its timescale
# CI's seed a process corner; the eight dies at tt run outside CI (make offset-dies)
SEEDS_BY_PROCESS = {"tt": ["die-1"], "ss": ["die-1"], "ff": ["die-1"]}
EIGHT_DIES = ["die-1", "die-2", "die-3", "die-4", "die-5", "die-6", "die-7", "die-8"]
# With --range (outside CI), the seeds whose comparators 1 and 7 also get F6's trim range at +-M
# (RANGE, two more transients a seed: about 1,200 CPU s at tt), against 5 sigma of every seed's
# offsets before trim.
RANGE_SEEDS = ("die-1",)
# The thresholds of each calibration transient (offset_cal's thr_first..thr_last), run at once,
# and of each AFTER transient.  One transient of all seven would run about 225 cycles.
CAL_GROUPS = ((1, 4), (5, 7))
AFTER_GROUPS = ((1, 4), (5, 7))
# CPU budget a die in reference seconds (benches/speed.py)
BUDGET_S = {"tt": 3000, "ss": 3000, "ff": 4500}
PERIOD_PS = 250.0
UI_S = 62.5e-12
LSB_MV = 0.25                       # level step
THR_MV = 30.0

# The controller's parameters (benches/offset_ctrl.sv), in LSB of LSB_MV and in clock cycles
# (250 ps).  A bisection step takes STEP_CYC = 2 cycles (offset_ctrl.sv, "Clock").
CTRL = dict(
    LW=13,              # +-1024 mV of level code (the RANGE windows reach about +-550 mV)
    THR_LSB=int(THR_MV / LSB_MV),
    N_INIT=8,           # 2 ns after the operating point before the first level; 4 moved an
                        # AFTER trip at tt by 3 mV ("Design failures and their fixes", 21)
    STEP_CYC=2,
    B_HALF=512,         # before trim: nom +- 128 mV, 8 steps: 1 mV
    B_STEPS=8,
    R_HALF=128,         # after trim: nom +- 32 mV, 7 steps: 0.5 mV
    R_STEPS=7,
    CAL_ENTRY=16,       # set by cal_params()
    CAL_SETTLE=8,
    CAL_EXIT=8,
    DO_RANGE=0,         # F6's trim range at thresholds 1 and 7: RANGE_SEEDS' own transients
    F_SPAN=1536,        # trim range at +-M: 384 mV from 4 mV behind the code-0 trip point,
    F_STEPS=7,          # 7 steps: 3 mV (against a +-5 sigma target of about 100 mV, F6)
    F_BACK=16,
    TRIM_W=6,           # offset_cal's parameters: the product's trim width, and
    SETTLE=1,           # the least settle that its zero-latency input allows (offset_ctrl.sv)
    N_AVG=1,            # one word a trial: the transient has no noise
    DO_BEFORE=1,        # the phases of one transient (part_params)
    DO_CAL=1,
    DO_AFTER=1,
    J_LO=1,
    J_HI=7,
)


def cal_params(calpath, process="tt"):
    """The calibration path's waits (cycles), checked in every run (settle_checks):
    today's cells: the ladder collapses in cal (ladder_cal: every tap within 0.1 mV of vcm_lad
        12 ns after cal rises at tt) and leaves cal in 64-86 ns to 0.1 mV (tt, ss, ff);
        cal_thr moves nothing.
    calibration path (analog/cal_ref.sp): the ladder stays in mission and so does cal_ref's
        string (its taps stand at their levels); entering cal closes the T&H's tie and a
        cal_thr change moves the mux (the hold nodes within 0.25 mV 0.45-0.7 ns later,
        cal_levels) and kicks the string's taps, back in about 0.5 ns (cal_ref's header): 2 ns
        of hold each.  Entering cal moves the hold nodes from mission to -90 mV and kicks the
        string three times harder: with 2 ns the cycle before comparator 1's first counted word
        was still 0.27 mV off (the lane's calibration transient in the CI run at 931707c), so
        4 ns.  Leaving cal opens the T&H's tie.
    At ss the 4 ns entry left 0.109 mV (the lane's die), so ss holds 6 ns on entry and 3 ns
    after each cal_thr change."""
    if calpath:
        entry, settle = CAL_HOLDS[process]
        return dict(CAL_ENTRY=entry, CAL_SETTLE=settle, CAL_EXIT=8)
    return dict(CAL_ENTRY=48, CAL_SETTLE=0, CAL_EXIT=360)


# cal entry and cal_thr settle holds (cycles) a process corner
CAL_HOLDS = {"tt": (16, 10), "ss": (24, 12), "ff": (16, 8)}


def params(calpath=None, process="tt"):
    calpath = calpath_present() if calpath is None else calpath
    p = dict(CTRL)
    p.update(cal_params(calpath, process))
    return p


# The clock.  Bench phase ck0 rises at PHASE_PS and falls 125 ps later (FALL0_PS); slice k's
# phase falls 62.5 k ps after it, its hold edge ~21 ps later (clkbuf), its comparators' clock
# ~21 ps after that (tt), and q follows 25-40 ps later (tt, this bench).  The controller's
# posedges sit T_REL_PS[process] after every fall of ck0 (from the third on): after slice 3's
# latest decision and before slice 0's next, the window in which all four slices' latest
# decisions are valid; every run prints the margins it saw (q_margin_before_ps, _after_ps).
PHASE_PS = 0.0
FALL0_PS = PHASE_PS + 125.0
T_REL_PS = {"tt": 42, "ss": 78, "ff": 25}
# The lane's step caps (topvane_bench.STEP), kept: the trip points are judged at the lane's step.
STEP = {"tt": "2.5p", "ss": "2.5p", "ff": "1.5p"}
# d_cosim's output delay, longer than every step cap.  An output of the controller then always
# lands inside the step that SPICE has just accepted, and d_cosim never asks SPICE to go back to
# it.  With 1 ps d_cosim set a breakpoint behind the accepted point at each output, and where the
# step back to it was rejected (tt, doubled wires, 2.667 ns) SPICE went on from a point before
# the controller's time and the Icarus shim stopped on a time reversal.
COSIM_DELAY_S = 3e-12
# The controller's outputs ramp in 10 ps, the bench phases' edge.  With 2 ps ramps the ff die's
# calibration stopped on "timestep too small" where a word of trims switched (doc/failures.md).
BRIDGE_EDGE_S = 10e-12
# KLU, and 1 Tohm from every node to ground: without it KLU's operating point found the matrix
# singular at BSIM-CMG internal nodes and failed (doc/failures.md); 1 pA a volt moves a 10 fF
# hold capacitor by 0.01 uV in 100 ps.
OPTIONS = ".options klu rshunt=1e12"
# Settle checks on the saved waveforms (settle_checks): cycle means of the ladder's differential
# taps in mission, and of the calibration level (or, before the calibration path, of the
# collapsed ladder) while offset_cal counts words, against their value at the window's end.
LADDER_DRIFT_MV = 0.2
CAL_SETTLE_MV = 0.1


def t0_ps(process):
    """The controller's first posedge: T_REL_PS after ck0's second fall."""
    return int(round(FALL0_PS + 2 * PERIOD_PS + T_REL_PS[process]))


def calpath_present(root=ROOT):
    """The calibration path (analog/cal_ref.sp, and th/adc_slice/ladder with its ports)."""
    return os.path.exists(os.path.join(root, "analog", "cal_ref.sp"))


DECK_CELLS = ("rx_term", "ctle", "bias", "ladder", "cal_ref", "adc_slice")


def tops(calpath=None):
    """The deck's instances [(name, subckt)], named as in analog/rx_afe.sp (rx_term, ctle, bias,
    ladder, cal_ref with the calibration path, the four adc_slices in rx_afe's order), so that
    every device draws as in the lane."""
    calpath = calpath_present() if calpath is None else calpath
    t = [(name, sub) for kind, name, sub, _, _ in mismatch.read_subckts()["rx_afe"]
         if kind == "x" and sub in DECK_CELLS]
    subs = [sub for _, sub in t]
    want = ["rx_term", "ctle", "bias", "ladder"] + (["cal_ref"] if calpath else []) + [
        "adc_slice"] * 4
    if sorted(subs) != sorted(want):
        raise RuntimeError(f"rx_afe's instances {t} are not the deck's cells {want}")
    return t


def inst(names, sub, k=0):
    """The name of the instance of subckt sub (the k-th for adc_slice) in names (tops())."""
    return [n for n, s in names if s == sub][k]


def range_js(p):
    """The thresholds whose trim range RANGE measures in this transient: 1 and 7 within
    J_LO..J_HI (offset_ctrl.sv)."""
    return [j for j in (1, 7) if p["J_LO"] <= j <= p["J_HI"]]


def cal_cycles(p):
    """Cycles from the start of the cal phase to the posedge that sees cal_done (offset_ctrl.sv):
    the start pulse, the entry hold, then per threshold (J_LO..J_HI: offset_cal's
    thr_first..thr_last) TRIM_W trials of SETTLE + 1 + N_AVG valid words and the hold logic's
    one-cycle lag, and the settle hold after each later cal_thr change.  offset_cal's trials are
    a fixed number of valid words, so the count does not depend on the decisions."""
    per_thr = p["TRIM_W"] * (p["SETTLE"] + 1 + p["N_AVG"])
    nj = p["J_HI"] - p["J_LO"] + 1
    return 3 + p["CAL_ENTRY"] + (nj - 1) * p["CAL_SETTLE"] + nj * (per_thr + 1)


# Cycles simulated after the controller's last posedge ("OFS end"), on top of the one that
# N_INIT's count of posedges from T0_PS leaves
TAIL_CYCLES = 1


def schedule(p):
    """Cycles of each phase this transient runs (the cal phase's an upper bound) and the total."""
    nj = p["J_HI"] - p["J_LO"] + 1
    s = {"init": p["N_INIT"],
         "before": nj * p["B_STEPS"] * p["STEP_CYC"] if p["DO_BEFORE"] else 0,
         "cal": cal_cycles(p) if p["DO_CAL"] else 0,
         "exit": p["CAL_EXIT"] if p["DO_CAL"] else 0,
         "after": nj * p["R_STEPS"] * p["STEP_CYC"] if p["DO_AFTER"] else 0,
         "range": 2 * len(range_js(p)) * p["F_STEPS"] * p["STEP_CYC"] if p["DO_RANGE"] else 0}
    s["total"] = sum(s.values()) + TAIL_CYCLES
    return s


# The stop sits between two edges of the controller's clock.  A stop on a posedge ended an ff
# AFTER transient at its last time point with "timestep too small" (suspected: the clock's event
# and the stop land a rounding error apart, two breakpoints the step cannot separate).
STOP_OFFSET_PS = 62


def tstop_s(p, t0):
    return (t0 + schedule(p)["total"] * PERIOD_PS + STOP_OFFSET_PS) * 1e-12


def build_controller(folder, p, t0):
    """Compile offset_ctrl.sv + offset_cal.sv with the bench's parameters; returns the .vvp."""
    os.makedirs(folder, exist_ok=True)
    vvp = os.path.join(folder, "offset_ctrl.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "offset_ctrl", f"-Poffset_ctrl.T0_PS={t0}"]
    cmd += [f"-Poffset_ctrl.{k}={v}" for k, v in p.items() if k != "TRIM_FIX"]
    if p.get("TRIM_FIX"):
        cmd.append(f"-Poffset_ctrl.TRIM_FIX={28 * p['TRIM_W']}'h{p['TRIM_FIX']:x}")
    cmd += [os.path.join(ROOT, f) for f in CTRL_SV]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise RuntimeError("iverilog failed on the offset controller:\n" + r.stdout + r.stderr)
    return vvp


def trim_nets():
    """The 168 trim nets in offset_cal's bit order: bit 6i + b of comparator i = 7k + j - 1,
    b = 5..0 -> ts t4 t3 t2 t1 t0 (rx_afe's port names s<k>c<j><bit>)."""
    names = ["t0", "t1", "t2", "t3", "t4", "ts"]
    return [f"s{k}c{j}{names[b]}" for k in range(4) for j in range(1, 8) for b in range(6)]


def deck(seed, vvp, p, step, tstop, calpath=None, options=OPTIONS, names=None):
    """One seed's transient (see the module text); seed None: no mismatch; names: the
    instances (default tops(), rx_afe's).  Writes settle.txt: time and the waveforms of the
    settle checks (settle_checks)."""
    calpath = calpath_present() if calpath is None else calpath
    names = names or tops(calpath)
    lw = p["LW"]
    lines = [f"* offset bench, seed {seed}: rx_term, ctle, bias, ladder"
             f"{', cal_ref' if calpath else ''} and four adc_slices; levels, trims and cal from "
             "offset_ctrl.sv through d_cosim",
             "Vdd vsup 0 {vdd}"]
    lines += stimulus.bias_lines("ibias", "vsup")
    lines += stimulus.clock_lines(PHASE_PS, smooth=True)
    taps = "rp3 rp2 rp1 r0 rm1 rm2 rm3"
    # the die's CTLE on the idle line: the pads at rest on the termination
    lines.append(f"{inst(names, 'rx_term')} padp padn vtt vsup 0 rx_term")
    lines.append(f"{inst(names, 'ctle')} padp padn cop con nb_ctle vsup 0 ctle")
    lines.append(f"{inst(names, 'bias')} ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vsup 0 bias")
    if calpath:
        lines.append(f"{inst(names, 'ladder')} {taps} vcm_lad nb_lad vsup 0 ladder")
        lines.append(f"{inst(names, 'cal_ref')} cal ct2 ct1 ct0 calp caln cop con nb_lad vsup 0 "
                     "cal_ref")
    else:
        lines.append(f"{inst(names, 'ladder')} {taps} vcm_lad cal nb_lad vsup 0 ladder")
    # the levels: d_k = LSB x (two's complement of lev_k's bits) rides on the CTLE's output
    # common mode, through 400 ohm and 15 fF of wire a side (benches/decks/adc_thresholds.sp); B
    # sources, which draw nothing from the CTLE (a VCVS copy feeding VCVS levels stalled KLU at
    # the first decisions)
    for k in range(4):
        terms = " + ".join(f"{1 << i}*v(l{k}_{i})" for i in range(lw - 1))
        lines.append(f"Bd{k} d{k} 0 V = {LSB_MV * 1e-3:g}*({terms} - {1 << (lw - 1)}*v(l{k}_{lw - 1}))")
        lines += [f"Bp{k} inpx{k} 0 V = 0.5*(v(cop) + v(con)) + 0.5*v(d{k})",
                  f"Bn{k} innx{k} 0 V = 0.5*(v(cop) + v(con)) - 0.5*v(d{k})",
                  f"Rsp{k} inpx{k} inp{k} 400", f"Rsn{k} innx{k} inn{k} 400",
                  f"Cwp{k} inp{k} 0 {{15f*wire*cscale}}", f"Cwn{k} inn{k} 0 {{15f*wire*cscale}}"]
    tn = trim_nets()
    ph = stimulus.PHASES
    for k in range(4):
        trims = " ".join(f"s{k}c{j}{b}" for j in range(1, 8)
                         for b in ("ts", "t4", "t3", "t2", "t1", "t0"))
        qs = " ".join(f"q{7 * k + c}" for c in range(7))
        cal_in = "calp caln cal" if calpath else "vcm_in cal"
        lines.append(f"{inst(names, 'adc_slice', k)} inp{k} inn{k} {cal_in} {ph[k]} {taps} "
                     f"{trims} {qs} nb_th vsup 0 adc_slice")
    # rx_afe's front-end-spanning wire loads on the nets this deck has
    wires = ["padp", "padn", "cop", "con", "vtt", "rp3", "rp2", "rp1", "r0", "rm1", "rm2", "rm3",
             *ph, "nb_ctle", "nb_th", "nb_lad", "vcm_lad", "cal", "ibias"] + (
        ["calp", "caln"] if calpath else ["vcm_in"])
    lines += [f"Cw_{n} {n} 0 {{15f*wire*cscale}}" for n in wires]
    # q: 1 fF of logic input each (the slice carries the q wire), into the controller
    lines += [f"Cq{i} q{i} 0 {{1f*cscale}}" for i in range(28)]
    lines.append("Aq [" + " ".join(f"q{i}" for i in range(27, -1, -1)) + "] ["
                 + " ".join(f"dq{i}" for i in range(27, -1, -1)) + "] qbridge")
    lines.append(".model qbridge adc_bridge in_low={vdd/2} in_high={vdd/2} "
                 "rise_delay=1e-12 fall_delay=1e-12")
    # the controller: input q[27:0]; outputs cal, cal_thr[2:0], trim0..trim5 (28 b each, bit 27
    # first), lev0..lev3 (LW b each, MSB first): d_cosim maps the Verilog ports in order, each
    # vector MSB first, and Icarus's shim carries at most 32 b a port
    outs = ["dcal", "dct2", "dct1", "dct0"]
    for w in range(6):
        outs += [f"dt_{tn[28 * w + b]}" for b in range(27, -1, -1)]
    for k in range(4):
        outs += [f"dl{k}_{i}" for i in range(lw - 1, -1, -1)]
    lines.append("Actl [" + " ".join(f"dq{i}" for i in range(27, -1, -1)) + "] ["
                 + " ".join(outs) + "] ctl")
    lines.append(f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}"] '
                 f'delay={COSIM_DELAY_S:g}')
    # digital -> analog: the front end's controls at 0 / vdd, the level bits at 0 / 1; XSPICE
    # bridges default to 1 ns of delay and ramp: here COSIM_DELAY_S (d_cosim) and BRIDGE_EDGE_S
    ana = ["cal", "ct2", "ct1", "ct0"] + tn
    dig = ["dcal", "dct2", "dct1", "dct0"] + [f"dt_{n}" for n in tn]
    lines.append("Actlv [" + " ".join(dig) + "] [" + " ".join(ana) + "] ctlbridge")
    lines.append(".model ctlbridge dac_bridge out_low=0 out_high={vdd} out_undef=0 "
                 f"t_rise={BRIDGE_EDGE_S:g} t_fall={BRIDGE_EDGE_S:g}")
    lb = [f"l{k}_{i}" for k in range(4) for i in range(lw)]
    lines.append("Alev [" + " ".join("d" + n for n in lb) + "] [" + " ".join(lb) + "] levbridge")
    lines.append(".model levbridge dac_bridge out_low=0 out_high=1 out_undef=0 "
                 f"t_rise={BRIDGE_EDGE_S:g} t_fall={BRIDGE_EDGE_S:g}")
    if not calpath:         # cal_thr goes nowhere before the calibration path
        lines += [f"R{n} {n} 0 1meg" for n in ("ct2", "ct1", "ct0")]
    if options:
        lines.append(options)
    ctl = [".control"]
    if seed is not None:
        ctl += mismatch.alter_lines(mismatch.draw(seed, mismatch.flatten(names)))
    vecs = ["v(rp3)", "v(rm3)", "v(rp1)", "v(rm1)"] + (["v(calp)", "v(caln)"] if calpath else [])
    ctl += ["save " + " ".join(vecs),
            f"tran {step} {tstop:.6g} 0 {step}", "rusage all",
            "let lad3 = v(rp3)-v(rm3)", "let lad1 = v(rp1)-v(rm1)"]
    cols = ["lad3", "lad1"]
    if calpath:
        ctl.append("let calv = v(calp)-v(caln)")
        cols.append("calv")
    ctl += ["set wr_singlescale", "set wr_vecnames", "wrdata settle.txt " + " ".join(cols),
            "echo DONE", ".endc"]
    return "\n".join(lines + ctl)


def run_model(folder, p, t0, offsets_mv, step_mv=2.3, **model):
    """benches/offset_ctrl.sv against the behavioural slices of benches/offset_ctrl_model_tb.sv
    (Icarus, no SPICE): offsets_mv[i] of comparator i = 7k + j - 1; model: the TB's other
    parameters (e.g. LEVEL_SETTLE_PS).  Returns the log text (the controller's lines)."""
    os.makedirs(folder, exist_ok=True)
    off = os.path.join(folder, "offsets.txt")
    with open(off, "w") as f:
        f.write("\n".join(f"{v:.6f}" for v in offsets_mv) + "\n")
    vvp = os.path.join(folder, "model_tb.vvp")
    top = "offset_ctrl_model_tb"
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", top, f"-P{top}.T0_PS={t0}",
           f"-P{top}.OFFSETS=\"{off}\"", f"-P{top}.STEP_MV={step_mv}",
           f"-P{top}.FALL0_PS={FALL0_PS}", f"-P{top}.LSB_MV={LSB_MV}"]
    cmd += [f"-P{top}.{k}={v}" for k, v in {**p, **model}.items() if k != "TRIM_FIX"]
    if p.get("TRIM_FIX"):
        cmd.append(f"-P{top}.TRIM_FIX={28 * p['TRIM_W']}'h{p['TRIM_FIX']:x}")
    cmd += [os.path.join(ROOT, "benches/offset_ctrl_model_tb.sv")] + [os.path.join(ROOT, f)
                                                                       for f in CTRL_SV]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(vvp):
        raise RuntimeError("iverilog failed on the model bench:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=folder)
    if r.returncode != 0 or "MODEL done" not in r.stdout:
        raise RuntimeError("the model bench did not finish:\n" + r.stdout[-2000:] + r.stderr)
    return r.stdout


# ---- the controller's lines -----------------------------------------------------------------
LINE = re.compile(r"^OFS (\w+)(.*)$")
KV = re.compile(r"(\w+)=(-?\d+)")
TRIP_KINDS = ("before", "after", "plusm", "minusm")


def parse(text, p):
    """The controller's results from a run's log (its lines may follow ngspice's progress
    output after a carriage return): {"trips": {(kind, k, j): (lo, hi, edge, lo0, hi0)},
    "codes": {i: (code, oor)}, "phases": {name: t_ps}, "calwin": {j: [from_ps, to_ps]},
    "qphase": {k: (min, max)}, "clips": [...], "end": t_ps, "start": {...}}.
    Raises ValueError on an unparsed OFS line and on any line missing."""
    out = {"trips": {}, "codes": {}, "phases": {}, "calwin": {}, "qphase": {}, "clips": [],
           "end": None, "start": None}
    for raw in text.splitlines():
        pos = raw.find("OFS ")
        if pos < 0:
            continue
        line = raw[pos:].strip()
        m = LINE.match(line)
        if not m:
            raise ValueError(f"unparsed controller line: {raw!r}")
        tag, rest = m.group(1), m.group(2)
        kv = {k: int(v) for k, v in KV.findall(rest)}
        words = rest.split()
        need = {"trip": ("k", "j", "lo", "hi", "lo0", "hi0", "edge"), "trim": ("i", "code", "oor"),
                "phase": ("t",), "calwin": ("j", "t"), "qphase": ("k", "min", "max"),
                "clip": ("k", "j", "level"), "end": ("t",), "start": ("T0_PS",)}
        if tag not in need or any(n not in kv for n in need[tag]) or (
                tag in ("trip", "phase", "calwin", "clip") and not words):
            raise ValueError(f"unparsed controller line: {raw!r}")
        if tag == "trip":
            if words[0] not in TRIP_KINDS:
                raise ValueError(f"unparsed controller line: {raw!r}")
            out["trips"][(words[0], kv["k"], kv["j"])] = tuple(
                kv[n] for n in ("lo", "hi", "edge", "lo0", "hi0"))
        elif tag == "trim":
            out["codes"][kv["i"]] = (kv["code"], kv["oor"])
        elif tag == "phase":
            out["phases"][words[0]] = kv["t"]
        elif tag == "calwin":
            w = out["calwin"].setdefault(kv["j"], [None, None])
            w[0 if words[0] == "from" else 1] = kv["t"]
        elif tag == "qphase":
            out["qphase"][kv["k"]] = (kv["min"], kv["max"])
        elif tag == "clip":
            out["clips"].append(line)
        elif tag == "end":
            out["end"] = kv["t"]
        else:
            out["start"] = kv
    kinds = ((["before"] if p["DO_BEFORE"] else []) + (["after"] if p["DO_AFTER"] else [])
             + (["plusm", "minusm"] if p["DO_RANGE"] else []))
    missing = []
    for kind in kinds:
        js = range(p["J_LO"], p["J_HI"] + 1) if kind in ("before", "after") else range_js(p)
        missing += [f"trip {kind} k={k} j={j}" for k in range(4) for j in js
                    if (kind, k, j) not in out["trips"]]
    phases = ((["before"] if p["DO_BEFORE"] else []) + (["cal", "exit"] if p["DO_CAL"] else [])
              + (["after"] if p["DO_AFTER"] else []) + (["range"] if p["DO_RANGE"] else []))
    missing += [f"phase {n}" for n in phases + ["end"] if n not in out["phases"]]
    if p["DO_CAL"]:
        missing += [f"trim i={i}" for i in range(28) if i not in out["codes"]]
        missing += [f"calwin j={j}" for j in range(p["J_LO"], p["J_HI"] + 1)
                    if j not in out["calwin"] or None in out["calwin"][j]]
    missing += [f"qphase k={k}" for k in range(4) if k not in out["qphase"]]
    if out["end"] is None or out["start"] is None:
        missing.append("start or end")
    if missing:
        raise ValueError("the controller's log lacks: " + ", ".join(missing[:12])
                         + (f" (and {len(missing) - 12} more)" if len(missing) > 12 else ""))
    return out


def signed_code(code, trim_w):
    """offset_cal's {ts, magnitude} code as the signed trim v (ts = 1: +magnitude)."""
    m = (1 << (trim_w - 1)) - 1
    mag = code & m
    return mag if code >> (trim_w - 1) else -mag


def results(parsed, p):
    """Offsets (mV, [slice k, j - 1]) before and after trim, the signed trims and cal_oor
    flags [k, j - 1], the trim range at thresholds 1 and 7 {(k, j): (plus, minus)} (mV), and the
    trips on a window's edge [(kind, k, j)]."""
    nom = np.array([(j - 4) * THR_MV for j in range(1, 8)])

    def trip(kind, k, j):
        lo, hi = parsed["trips"][(kind, k, j)][:2]
        return (lo + hi) / 2 * LSB_MV

    res = {"before": np.array([[trip("before", k, j) for j in range(1, 8)] for k in range(4)])
           - nom,
           "after": np.array([[trip("after", k, j) for j in range(1, 8)] for k in range(4)])
           - nom,
           "edges": sorted(key for key, v in parsed["trips"].items() if v[2]),
           "trim": np.array([signed_code(parsed["codes"][i][0], p["TRIM_W"])
                             for i in range(28)]).reshape(4, 7),
           "oor": np.array([parsed["codes"][i][1] for i in range(28)]).reshape(4, 7),
           "range": {}}
    if p["DO_RANGE"]:
        for j in (1, 7):
            for k in range(4):
                if ("plusm", k, j) not in parsed["trips"]:
                    continue          # a seed that is not in RANGE_SEEDS
                t0 = trip("before", k, j)
                res["range"][(k, j)] = (trip("plusm", k, j) - t0, t0 - trip("minusm", k, j))
    return res


# ---- settle checks on the saved waveforms ---------------------------------------------------
def cycle_means(t, v, t_from, t_to, t0):
    """Time means of v over the controller's clock cycles [t0 + n T, t0 + (n + 1) T) lying
    inside [t_from, t_to] (seconds)."""
    period = PERIOD_PS * 1e-12
    n0 = int(np.ceil((t_from - t0) / period - 1e-9))
    n1 = int(np.floor((t_to - t0) / period + 1e-9))
    out = []
    for n in range(n0, n1):
        a, b = t0 + n * period, t0 + (n + 1) * period
        tg = np.linspace(a, b, 101)
        out.append(np.trapezoid(np.interp(tg, t, v), tg) / period)
    return np.array(out)


def settle_checks(wave, parsed, p, t0, calpath):
    """(ladder_drift_mv, cal_settle_mv): the largest departure of a cycle mean from the mean
    of the window's last cycle, of the ladder's differential taps (rp3 - rm3, rp1 - rm1) over
    the mission phases that bisect (before; after and range), and of the calibration level
    (calp - caln; before the calibration path, the collapsed ladder's rp3 - rm3 and rp1 - rm1)
    over each threshold's counted words in cal."""
    t = wave["time"]
    ps = 1e-12
    ph = parsed["phases"]
    drift = 0.0
    times = sorted(ph.values())
    spans = [(ph[n], min(x for x in times if x > ph[n])) for n in ("before", "after", "range")
             if n in ph]
    for a, b in spans:
        for name in ("lad3", "lad1"):
            m = cycle_means(t, wave[name], a * ps, b * ps, t0 * ps)
            if len(m) < 2:
                raise ValueError(f"no cycles to check between {a} and {b} ps")
            drift = max(drift, float(np.abs(m - m[-1]).max()) * 1e3)
    cal = 0.0
    for j, (a, b) in sorted(parsed["calwin"].items()):
        a -= PERIOD_PS          # the first counted word holds decisions up to a cycle older
        b -= PERIOD_PS          # b is the posedge that sees cal_thr move: the cycle before it
        #                         already holds the next level, and no word of j counts it
        for name in (("calv",) if calpath else ("lad3", "lad1")):
            m = cycle_means(t, wave[name], a * ps, b * ps, t0 * ps)
            if len(m) < 1:
                raise ValueError(f"no cycles to check in threshold {j}'s calibration window")
            cal = max(cal, float(np.abs(m - m[-1]).max()) * 1e3)
    return drift, cal


def read_wrdata(path):
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != len(names):
        raise RuntimeError(f"{path}: {len(names)} names for the columns read")
    return {n: d[:, i] for i, n in enumerate(names)}


# ---- one seed, the bench ---------------------------------------------------------------------
def corner_process():
    """The run's process corner (tt, ss, ff) from its header's model file."""
    header, _ = spice.context()
    text = open(header).read()
    m = re.search(r"7nm_(TT|SS|FF)\.pm", text)
    if not m:
        raise RuntimeError(f"no ASAP7 model card named in {header}")
    return m.group(1).lower()


# A transient that ngspice stops on "Timestep too small" runs once more at a smaller step cap.
# At ff such stops land on the instant a controller output is due (posedge + COSIM_DELAY_S)
# and move from one transient to another with any change of timing; a smaller cap is also the
# more accurate run.  The run counts and prints every retry; a second stop fails the seed.
RETRY_STEP_FACTOR = 0.8


def run_part(args):
    """One transient (a part of a seed: BEFORE, CAL or AFTER of thresholds J_LO..J_HI, as p's flags
    say), retried once at RETRY_STEP_FACTOR x the step cap after a time-step stop: returns
    {"parsed", "cpu_s", "ladder_drift_mv", "cal_settle_mv", "sim_ui", "retries"}, cpu_s and
    sim_ui of every attempt."""
    seed, folder, p, step, t0, calpath = args
    stats = {}
    try:
        r = run_attempt(args, stats)
        r["retries"] = 0
        return r
    except RuntimeError as e:
        if not spice.time_step_stop(e):
            raise
        print(f"# offset: {folder}: time-step stop at {step}; rerun at "
              f"{RETRY_STEP_FACTOR:g} x the step cap", file=sys.stderr)
    smaller = f"{float(step.rstrip('p')) * RETRY_STEP_FACTOR:.4g}p"
    r = run_attempt((seed, folder + "_retry", p, smaller, t0, calpath), {})
    r["cpu_s"] += stats.get("cpu_s", 0.0)
    r["sim_ui"] += stopped_ui(folder)
    r["retries"] = 1
    return r


def stopped_ui(folder):
    """UI that a transient stopped on a time step had simulated."""
    text = open(os.path.join(folder, "offset.log"), errors="replace").read()
    m = re.findall(r"time = ([0-9.eE+-]+), timestep", text)
    return float(m[-1]) / UI_S if m else 0.0


def run_attempt(args, stats):
    seed, folder, p, step, t0, calpath = args
    if float(step.rstrip("p")) * 1e-12 >= COSIM_DELAY_S:
        raise ValueError(f"step cap {step} is not under d_cosim's delay ({COSIM_DELAY_S:g} s)")
    os.makedirs(folder, exist_ok=True)
    vvp = build_controller(folder, p, t0)
    tstop = tstop_s(p, t0)
    body = deck(seed, vvp, p, step, tstop, calpath)
    spice.run(body, folder, "offset", LEVELS, stats=stats)      # cal_ref is a leaf cell
    parsed = parse(open(os.path.join(folder, "offset.log"), errors="replace").read(), p)
    wave = read_wrdata(os.path.join(folder, "settle.txt"))
    if wave["time"][-1] * 1e12 < parsed["end"] - 1:
        raise RuntimeError(f"{folder}: the transient ended before the controller's end")
    drift, cal = settle_checks(wave, parsed, p, t0, calpath)
    return {"parsed": parsed, "cpu_s": stats["cpu_s"], "ladder_drift_mv": drift,
            "cal_settle_mv": cal, "sim_ui": tstop / UI_S}


def part_params(p, **flags):
    q = dict(p)
    q.update(DO_BEFORE=0, DO_CAL=0, DO_AFTER=0, DO_RANGE=0, J_LO=1, J_HI=7)
    q.update(flags)
    return q


def trim_fix(codes, trim_w):
    """offset_cal's trim vector (comparator i at bits trim_w i ..) from {i: (code, oor)}."""
    return sum(codes[i][0] << (trim_w * i) for i in range(28))


def group_params(p, lo, hi, **flags):
    """A transient of thresholds lo..hi with p's other parameters (part_params)."""
    return part_params(p, J_LO=lo, J_HI=hi, **flags)


def cal_parts(seed, folder, p, step, t0, calpath, pool, before):
    """The calibration of one die in CAL_GROUPS' transients at once (offset_cal's range
    thr_first..thr_last: every comparator of those thresholds searched in turn, CAL_SETTLE after
    each cal_thr change, every other trim at code 0), each after BEFORE's bisection of the same
    comparators when `before`.  Returns (parts, codes {i: (code, oor)} taken for comparator
    i = 7k + j - 1 from the part of threshold j)."""
    futs = [pool.submit(run_part, (seed, os.path.join(folder, f"cal_j{lo}_{hi}"),
                                   group_params(p, lo, hi, DO_BEFORE=int(before), DO_CAL=1,
                                                CAL_EXIT=0), step, t0, calpath))
            for lo, hi in CAL_GROUPS]
    parts = [f.result() for f in futs]
    codes = {}
    for (lo, hi), r in zip(CAL_GROUPS, parts):
        for k in range(4):
            for j in range(lo, hi + 1):
                codes[7 * k + j - 1] = r["parsed"]["codes"][7 * k + j - 1]
    return parts, codes


def calibrate(folder, seed, step=None):
    """The lane's calibration (design review R3): the front end's slices, ladder, bias and
    cal_ref on the die `seed`, offset_cal closed loop through d_cosim (CAL alone), in
    CAL_GROUPS' transients at once (cal_parts).
    Returns {"trims": [28 signed trims, comparator i = 7k + j - 1], "oor": [28 flags],
    "figures": {name: number}}; raises on any failure."""
    process = corner_process()
    step = step or STEP[process]
    calpath = calpath_present()
    if not calpath:
        raise RuntimeError("no calibration path (analog/cal_ref.sp) in the cells")
    p = params(calpath, process)
    t0 = t0_ps(process)
    with ProcessPoolExecutor(len(CAL_GROUPS)) as pool:
        parts, codes = cal_parts(seed, folder, p, step, t0, calpath, pool, before=False)
    settle = max(r["cal_settle_mv"] for r in parts)
    if settle > CAL_SETTLE_MV:
        raise RuntimeError(f"the calibration level moved {settle:.3f} mV while "
                           f"offset_cal counted words (limit {CAL_SETTLE_MV} mV)")
    trims = [signed_code(codes[i][0], p["TRIM_W"]) for i in range(28)]
    oor = [codes[i][1] for i in range(28)]
    longest = max(schedule(group_params(p, lo, hi, DO_CAL=1, CAL_EXIT=0))["total"]
                  for lo, hi in CAL_GROUPS)
    figs = {"cpu_s": round(sum(r["cpu_s"] for r in parts), 1),
            "simulated_ui": round(sum(r["sim_ui"] for r in parts), 1),
            "wall_ui": round(max(r["sim_ui"] for r in parts), 1),
            "transients": len(parts), "step_retries": sum(r["retries"] for r in parts),
            "settle_mv": round(settle, 4), "oor_count": sum(oor),
            "trim_abs_max": max(abs(v) for v in trims), "cycles": longest,
            "entry_cycles": p["CAL_ENTRY"], "settle_cycles": p["CAL_SETTLE"]}
    return {"trims": trims, "oor": oor, "figures": figs}


def run_seed(seed, folder, p, step, t0, calpath, pool, do_range=False):
    """One seed: BEFORE's bisection and the calibration of CAL_GROUPS' thresholds, a transient
    a group (cal_parts), then AFTER with every comparator at its trim (the mission state, R2),
    a transient a group of AFTER_GROUPS (each bisection inside one transient).  With do_range,
    F6's RANGE of comparators 1 and 7 (RANGE_SEEDS) in two more transients beside them.
    Returns the seed's run as figures() reads it."""
    fr = [pool.submit(run_part, (seed, os.path.join(folder, f"range_j{j}"),
                                 part_params(p, DO_BEFORE=1, DO_RANGE=1, J_LO=j, J_HI=j),
                                 step, t0, calpath))
          for j in ((1, 7) if do_range and seed in RANGE_SEEDS else ())]
    rc, codes = cal_parts(seed, folder, p, step, t0, calpath, pool, before=True)
    fix = trim_fix(codes, p["TRIM_W"])
    fa = [pool.submit(run_part, (seed, os.path.join(folder, f"after_j{lo}_{hi}"),
                                 group_params(p, lo, hi, DO_AFTER=1, TRIM_FIX=fix),
                                 step, t0, calpath)) for lo, hi in AFTER_GROUPS]
    ra = [f.result() for f in fa]
    rr = [f.result() for f in fr]
    # RANGE's own BEFORE trips of comparators 1 and 7 first, so that rc's stand in the results
    parts = rr + rc + ra
    parsed = {"trips": {}, "codes": codes, "clips": [],
              "qphase": {k: (min(r["parsed"]["qphase"][k][0] for r in parts),
                             max(r["parsed"]["qphase"][k][1] for r in parts)) for k in range(4)}}
    for r in parts:
        parsed["trips"].update(r["parsed"]["trips"])
        parsed["clips"] += r["parsed"]["clips"]
    whole = part_params(p, DO_BEFORE=1, DO_CAL=1, DO_AFTER=1, DO_RANGE=int(bool(rr)))
    return {"seed": seed, "parsed": parsed, "res": results(parsed, whole),
            "cpu_s": sum(r["cpu_s"] for r in parts),
            "ladder_drift_mv": max(r["ladder_drift_mv"] for r in parts),
            "cal_settle_mv": max(r["cal_settle_mv"] for r in rc),
            "sim_ui": sum(r["sim_ui"] for r in parts),
            "transients": len(parts),
            "retries": sum(r["retries"] for r in parts),
            "wall_ui": max(max(r["sim_ui"] for r in rc) + max(r["sim_ui"] for r in ra),
                           max([r["sim_ui"] for r in rr], default=0))}


def fig_name(seed):
    return re.sub(r"\W", "_", seed)


def figures(runs, p, t0):
    """The bench's figures (name -> number) and its failures, from the seeds' runs."""
    figs, failed = {}, []
    before = np.stack([r["res"]["before"] for r in runs])      # seed, slice, j - 1
    after = np.stack([r["res"]["after"] for r in runs])
    figs["comparators_judged"] = before[..., 0].size * 7
    figs["before_mv"] = float(np.abs(before).max())
    figs["residual_mv"] = float(np.abs(after).max())
    figs["before_rms_mv"] = float(np.sqrt((before ** 2).mean()))
    figs["before_mean_mv"] = float(before.mean())
    figs["residual_rms_mv"] = float(np.sqrt((after ** 2).mean()))
    figs["residual_mean_mv"] = float(after.mean())
    for j in range(1, 8):
        figs[f"before_j{j}_mv"] = float(np.abs(before[..., j - 1]).max())
        figs[f"residual_j{j}_mv"] = float(np.abs(after[..., j - 1]).max())
    for r in runs:
        n = fig_name(r["seed"])
        figs[f"before_mv_{n}"] = float(np.abs(r["res"]["before"]).max())
        figs[f"residual_mv_{n}"] = float(np.abs(r["res"]["after"]).max())
        figs[f"oor_count_{n}"] = int(r["res"]["oor"].sum())
        figs[f"cpu_s_offset_{n}"] = r["cpu_s"]
    trims = np.stack([r["res"]["trim"] for r in runs])
    figs["oor_count"] = int(sum(r["res"]["oor"].sum() for r in runs))
    figs["trim_code_min"] = int(trims.min())
    figs["trim_code_max"] = int(trims.max())
    figs["trim_code_abs_max"] = int(np.abs(trims).max())
    if any(r["res"]["range"] for r in runs):
        figs["trim_range_comparators"] = sum(len(r["res"]["range"]) for r in runs)
        plus = np.array([v[0] for r in runs for v in r["res"]["range"].values()])
        minus = np.array([v[1] for r in runs for v in r["res"]["range"].values()])
        figs["trim_range_plus_min_mv"] = float(plus.min())
        figs["trim_range_minus_min_mv"] = float(minus.min())
        rmin = float(min(plus.min(), minus.min()))
        figs["trim_range_min_mv"] = rmin
        figs["trim_range_over_5sigma"] = rmin / (5 * figs["before_rms_mv"])
    figs["resolution_before_mv"] = 2 * p["B_HALF"] * LSB_MV / 2 ** p["B_STEPS"]
    figs["resolution_after_mv"] = 2 * p["R_HALF"] * LSB_MV / 2 ** p["R_STEPS"]
    # the clock against the decisions (offset_ctrl.sv, "Clock"): slice 3's latest change
    # before a posedge, slice 0's earliest after one
    figs["q_margin_before_ps"] = min(PERIOD_PS - r["parsed"]["qphase"][3][1] for r in runs)
    figs["q_margin_after_ps"] = min(r["parsed"]["qphase"][0][0] for r in runs)
    figs["ladder_drift_mv"] = max(r["ladder_drift_mv"] for r in runs)
    figs["cal_settle_mv"] = max(r["cal_settle_mv"] for r in runs)
    figs["step_retries"] = sum(r["retries"] for r in runs)
    figs["cpu_s_offset_seeds"] = sum(r["cpu_s"] for r in runs)
    figs["simulated_ui"] = sum(r["sim_ui"] for r in runs)
    figs["cpu_s_per_ui"] = figs["cpu_s_offset_seeds"] / figs["simulated_ui"]
    figs["seeds"] = len(runs)
    figs["t0_ps"] = t0
    for r in runs:
        for kind, k, j in r["res"]["edges"]:
            failed.append(f"{r['seed']}: {kind} trip of slice {k} comparator {j} on its window's "
                          "edge")
        for line in r["parsed"]["clips"]:
            failed.append(f"{r['seed']}: level code out of range ({line})")
    if figs["ladder_drift_mv"] > LADDER_DRIFT_MV:
        failed.append(f"the ladder moved {figs['ladder_drift_mv']:.3f} mV while bisecting "
                      f"(limit {LADDER_DRIFT_MV} mV)")
    if figs["cal_settle_mv"] > CAL_SETTLE_MV:
        failed.append(f"the calibration level moved {figs['cal_settle_mv']:.3f} mV while "
                      f"offset_cal counted words (limit {CAL_SETTLE_MV} mV)")
    return figs, failed


def write_table(folder, runs):
    """offsets.csv in the run folder: one comparator a line (a bench output, not committed)."""
    with open(os.path.join(folder, "offsets.csv"), "w") as f:
        f.write("seed,slice,j,before_mv,trim,oor,after_mv\n")
        for r in runs:
            res = r["res"]
            for k in range(4):
                for j in range(1, 8):
                    f.write(f"{r['seed']},{k},{j},{res['before'][k, j - 1]:.3f},"
                            f"{res['trim'][k, j - 1]},{res['oor'][k, j - 1]},"
                            f"{res['after'][k, j - 1]:.3f}\n")


# Corners of the sign-off run
# ff is left out: its transients stop on time steps that the retry at a smaller cap repairs
# (RETRY_STEP_FACTOR), but die-1 at ff then needed two retries and over an hour of wall time
# standalone, past the sign-off run's span.  `--corner ff` runs it.
SIGNOFF_CORNERS = ("tt", "ss")


def print_budgets(runs, process):
    """Every die's CPU seconds, in reference seconds beside its budget (not gated: the probe
    moves with the machine's load).  Returns the dies over budget."""
    over = []
    for r in runs:
        n = fig_name(r["seed"])
        ref = speed.reference_seconds(r["cpu_s"])
        print(f"cpu_reference_s_offset_{n} = {ref:.1f}")
        if ref > BUDGET_S[process]:
            over.append(r["seed"])
    print(f"cpu_budget_s_offset_die = {BUDGET_S[process]}")
    return over


def offset(folder, seeds=None, step=None, jobs=None, do_range=False):
    """The bench: every seed's transients (offset_bench.run_seed), then the figures.  Prints
    the figures; returns the list of failures."""
    process = corner_process()
    seeds = seeds or SEEDS_BY_PROCESS[process]
    step = step or STEP[process]
    calpath = calpath_present()
    p = params(calpath, process)
    t0 = t0_ps(process)
    speed.sample()
    n = len(seeds) * (len(CAL_GROUPS) + len(AFTER_GROUPS)) + 2 * len(
        [s for s in seeds if do_range and s in RANGE_SEEDS])
    print(f"# offset: {len(seeds)} seeds, step {step}, calibration path "
          f"{'in' if calpath else 'not in'} the cells, {n} transients", file=sys.stderr)
    runs, failed = [], []
    with ThreadPoolExecutor(len(seeds)) as seeders, \
            ProcessPoolExecutor(jobs or n) as pool:
        futs = [seeders.submit(run_seed, s, os.path.join(folder, fig_name(s)), p, step, t0,
                               calpath, pool, do_range) for s in seeds]
        for s, fut in zip(seeds, futs):
            try:
                runs.append(fut.result())
            except Exception as e:      # a seed that fails fails the bench
                failed.append(f"seed {s}: {e}")
                print(f"# offset: seed {s} failed: {e}", file=sys.stderr)
    if failed:
        return failed
    figs, f2 = figures(runs, p, t0)
    write_table(folder, runs)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"step_ps = {float(step.rstrip('p')):g}")
    print(f"cal_entry_cycles = {p['CAL_ENTRY']}")
    print(f"cal_settle_cycles = {p['CAL_SETTLE']}")
    speed.sample()
    for seed in print_budgets(runs, process):
        print(f"# offset: {seed} over its CPU budget", file=sys.stderr)
    return f2


def calibrate_only(folder, seeds=None, step=None):
    """The lane's calibration alone on each seed's die (calibrate(); default the lane's die):
    prints its figures and writes cal_<seed>.csv (slice, threshold, trim, oor).  Returns the
    list of failures."""
    import topvane_bench
    process = corner_process()
    speed.sample()
    failed, runs = [], []
    for seed in seeds or [topvane_bench.LANE_SEED]:
        n = fig_name(seed)
        try:
            cal = calibrate(os.path.join(folder, f"cal_{n}"), seed, step)
        except Exception as e:
            failed.append(f"seed {seed}: {e}")
            continue
        for k, v in cal["figures"].items():
            print(f"cal_{k}_{n} = {v}")
        with open(os.path.join(folder, f"cal_{n}.csv"), "w") as f:
            f.write("slice,j,trim,oor\n")
            for i in range(28):
                f.write(f"{i // 7},{i % 7 + 1},{cal['trims'][i]},{cal['oor'][i]}\n")
        runs.append((n, cal["figures"]["cpu_s"]))
    speed.sample()
    for n, cpu in runs:
        print(f"cal_cpu_reference_s_{n} = {speed.reference_seconds(cpu):.1f}")
    budget = topvane_bench.LANE_CAL_BUDGET_S.get(process)
    print(f"cal_cpu_budget_s = {budget}" if budget else "# no calibration budget at this corner")
    return failed


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--seeds", help="comma-separated seed names (default: SEEDS_BY_PROCESS, or "
                                    "the lane's die with --calibrate-only)")
    ap.add_argument("--step", help="step cap, e.g. 2.5p (default: the lane's at the corner)")
    ap.add_argument("--jobs", type=int, help="transients at once (default: all of them; every "
                                             "ngspice run also waits for a slot)")
    ap.add_argument("--range", action="store_true", help="F6's trim range on RANGE_SEEDS too")
    ap.add_argument("--calibrate-only", action="store_true",
                    help="the lane's calibration alone (calibrate()) on each seed")
    ap.add_argument("--wire", type=float, help="wire load multiplier when standalone (default: "
                                               "the corner's)")
    ap.add_argument("--dir", help="run folder when standalone")
    a = ap.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = os.path.abspath(a.dir or os.path.join(
            ROOT, "build/bench", f"offset_{a.corner}" + (f"_wire{a.wire:g}" if a.wire else "")))
        spice.standalone_context(folder, a.corner, a.wire)
    seeds = a.seeds.split(",") if a.seeds else None
    t = time.time()
    if a.calibrate_only:
        failed = calibrate_only(folder, seeds, a.step)
    else:
        failed = offset(folder, seeds, a.step, a.jobs, a.range)
    ru, me = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    print(f"offset_cpu_s = {ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime:.1f}")
    print(f"offset_wall_s = {time.time() - t:.1f}")
    if failed:
        print("# offset: failed: " + "; ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
