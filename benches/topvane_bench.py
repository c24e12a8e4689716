#!/usr/bin/env python3
"""Topvane's one bench script: the command benches `blocks`, `offset` and `lane`
(signoff/topvane.toml).

Each mode measures what it needs in its own run (benches share no results and keep no cache),
prints every figure as `name = number`, prints the CPU seconds it used (design review R8), and
exits non-zero when a simulation fails or a rule of the run is broken.

    blocks  the block decks of benches/decks at the corner: CTLE peaking (.ac), return loss at
            the pad (.ac), comparator resolve time (every threshold, both signs; thresholds 1 and
            7 at the largest trim code, q on its wire: R9), the T&H's sampling instant t_s (R4)
            and track bandwidth, the CTLE's noise, the common modes of R1, and the calibration
            level at the hold nodes at each threshold with its settling (G3).
    offset  comparator offsets before and after offset_cal's trims, over fixed mismatch seeds,
            each bisection inside one transient (benches/offset_bench.py).
    lane    the die's calibration through offset_cal on the transistors, the whole transistor
            deck (channel with both aggressors, rx_afe on the die with its trims) cut into
            parallel time segments, and rx_core trained on the link model's codes, then locking
            and checking on the transistors'; a 1 ps reference window, the energy with the
            clock drive, the eye with its crosstalk split, and the CPU in reference seconds.

Under `signoff` the corner comes from $SIGNOFF_HEADER / $SIGNOFF_NETLIST / $SIGNOFF_DIR; standalone,
`--corner` and `--wire` write an equal header (benches/spice.py).
"""
import argparse
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch  # noqa: E402
import speed  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
LEVELS = ["analog/adc_slice.sp", "analog/rx_afe.sp"]

# deck, levels it needs, figures it must print (a missing one is a failed run)
BLOCK_DECKS = [
    ("ctle_ac", False, ["ctle_peaking_db"]),
    ("return_loss", False, ["return_loss_db"]),
    ("comp_resolve", False, ["resolve_ps"]),
    ("th_ts", False, ["t_s_ps"]),
    ("th_bw", False, []),
    ("ctle_noise", False, []),
    ("slice_r1", True, ["r1_buf_cm_diff_mv"]),
    ("adc_thresholds", True, ["adc_threshold_error_mv"]),
    ("slice_resolve", True, ["slice_resolve_ps"]),
    # the calibration level at each threshold, four slices, cal_ref and the ladder (G3, R1)
    ("cal_levels", True, ["cal_level_error_mv", "cal_settle_ns", "cal_cm_vs_mission_mv"]
     + [f"cal_level_{j}_mv" for j in range(1, 8)]),
    # the CTLE offset loop's start-up from an empty Cx against seq's start-up wait (H3)
    ("ctle_startup", False, ["ofs_t1_big_us", "ofs_left_wait_big_mv"]),
]


def workers():
    return max(1, min(len(os.sched_getaffinity(0)), 8))


def run_deck(args):
    """One deck in its own folder: (deck, figures, the ngspice run's own CPU seconds)."""
    deck, levels, folder = args
    stats = {}
    figs = spice.run(f"benches/decks/{deck}.sp", os.path.join(folder, deck), deck,
                     LEVELS if levels else (), stats=stats)
    return deck, figs, stats["cpu_s"]


def model_bench():
    """The link model's bench entry points (model/topvane/bench.py)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    from topvane import bench
    return bench


def corner_info():
    """This run's corner as the link model takes it: name, process, vdd, temp and the passives'
    parameters (rterm, rscale, cscale, wire).  Standalone runs have no SIGNOFF_CORNER /
    SIGNOFF_WIRE: spice.py's header names them."""
    head = open(spice.context()[0]).read().splitlines()
    name = os.environ.get("SIGNOFF_CORNER") or head[0].lstrip("* ").strip()
    wire = os.environ.get("SIGNOFF_WIRE") or next(
        (l.split("=", 1)[1] for l in head if l.lower().startswith(".param wire=")), None)
    process, vdd, temp, params = spice.corner_params(name, None if wire is None else float(wire))
    return {"name": name, "process": process, "vdd": vdd, "temp": temp,
            **{k: float(v) for k, v in params.items()}}


# Decks that feed no row at doubled wire loads (the *_wire2 rows take the CTLE's peaking,
# return loss, resolve, ADC thresholds and the link model's eye): R1's common mode and the
# calibration levels are judged with the stated wire loads only.
WIRE1_ONLY = {"slice_r1", "cal_levels"}


# The decks the link model reads (model/topvane/bench.py, FrontEnd), and the decks behind the
# other figures that a row of the blocks bench judges
MODEL_DECKS = {"ctle_ac", "return_loss", "th_ts", "th_bw", "ctle_noise", "adc_thresholds"}
FIGURE_DECKS = {"ctle_peaking_db": {"ctle_ac"}, "return_loss_db": {"return_loss"},
                "resolve_ps": {"comp_resolve", "slice_resolve"},
                "adc_threshold_error_mv": {"adc_thresholds"}}


def blocks(folder, only=None):
    """Every block deck, then the link model; only: the names of a subset of decks (the model
    runs when they hold all of MODEL_DECKS).  Returns (failed, {figure: value})."""
    wire = corner_info()["wire"]
    decks = [(d, lv, need) for d, lv, need in BLOCK_DECKS if wire == 1 or d not in WIRE1_ONLY]
    if only is not None:
        decks = [x for x in decks if x[0] in only]
    if wire != 1:
        print(f"# blocks: wire = {wire:g}: decks {', '.join(sorted(WIRE1_ONLY))} not run "
              "(no *_wire2 row reads them)", file=sys.stderr)
    jobs = [(d, lv, folder) for d, lv, _ in decks]
    failed = []
    with ProcessPoolExecutor(workers()) as pool:
        results, cpu = {}, {}
        for (d, lv, _), fut in zip(jobs, [pool.submit(run_deck, j) for j in jobs]):
            try:
                _, results[d], cpu[d] = fut.result()
            except Exception as e:  # a failed deck fails the bench, after the others finish
                failed.append(d)
                print(f"# deck {d} failed: {e}", file=sys.stderr)
    # resolve_ps (row comparator_resolve) is the worst of the comparators on ideal sources
    # (comp_resolve) and inside the assembled slice behind its T&H (slice_resolve)
    if "comp_resolve" in results and "slice_resolve" in results:
        comp = results["comp_resolve"]
        if "resolve_ps" in comp and "slice_resolve_ps" in results["slice_resolve"]:
            comp["comp_resolve_ps"] = comp["resolve_ps"]
            comp["resolve_ps"] = max(comp["resolve_ps"], results["slice_resolve"]["slice_resolve_ps"])
    seen, printed = set(), {}
    for d, _, need in decks:
        if d not in results:
            continue
        for k, v in results[d].items():
            # a name another deck printed already keeps its first meaning; this one is prefixed
            name = k if k not in seen else d + '_' + k
            print(f"{name} = {v:.6g}")
            printed[name] = v
            seen.add(k)
        for k in need:
            if k not in results[d]:
                failed.append(f"{d}:{k}")
                print(f"# deck {d} printed no {k}", file=sys.stderr)
    for d, c in cpu.items():      # each deck's ngspice CPU seconds (the bench's cost, by deck)
        print(f"cpu_s_{d} = {c:.1f}")
    # the link model on this run's block figures (model/topvane/bench.py); a failure fails the bench
    if only is not None and not MODEL_DECKS <= set(only):
        return failed, printed
    try:
        for k, v in model_bench().blocks_figures(results, folder, corner_info()).items():
            print(f"{k} = {v:.6g}")
            printed[k] = v
    except Exception as e:
        failed.append("link model")
        print(f"# link model failed: {e!r}", file=sys.stderr)
    return failed, printed


def limits_row(name):
    """A row of the blocks bench in the locked limits, by name."""
    import tomllib
    with open(os.path.join(ROOT, "signoff/topvane.limits.toml"), "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r["name"] == name]
    if not rows or not rows[0]["figure"].startswith("blocks."):
        raise SystemExit(f"no row {name} of the blocks bench in signoff/topvane.limits.toml")
    row = rows[0]
    if set(row.get("at", {})) - {"wire"} or isinstance(row.get("at", {}).get("wire"), list):
        raise SystemExit(f"row {name}: only one wire load is run here (at = {row['at']})")
    return row


def row_decks(row):
    """The decks behind a row's figure: its own deck, or the link model's."""
    return FIGURE_DECKS.get(row["figure"].split(".", 1)[1], MODEL_DECKS)


def judge_row(row, figs):
    """The row's bound on this run's figure; prints the verdict and returns True when it holds."""
    figure = row["figure"].split(".", 1)[1]
    value = figs.get(figure)
    if value is None:
        print(f"row {row['name']} missed: {figure} was not printed")
        return False
    lo, hi = row.get("min"), row.get("max")
    held = value == value and (lo is None or value >= lo) and (hi is None or value <= hi)
    bound = " and ".join(f"{w} {b:g}" for w, b in (("min", lo), ("max", hi)) if b is not None)
    print(f"row {row['name']} {'held' if held else 'missed'}: {figure} = {value:.4g} "
          f"{row.get('unit', '')}, {bound} (signoff/topvane.limits.toml)")
    return held


# ---- lane ---------------------------------------------------------------------------------
import numpy as np  # noqa: E402
import stimulus  # noqa: E402
import ami_eye  # noqa: E402

UI = stimulus.UI
# The transistors' stream: the checker's lock word and 2048 checked bits (16 periods of PRBS7
# and more), split into time segments; the lock word and seq's LOCK_HOLD of 8 locked words are
# among them.  The check stream (12 words, two segments) is for trying the bench while
# designing and is never a sign-off run.
STREAMS = {"full": (2080, 4), "check": (384, 2)}
LOCK_WORD = 32
MODEL_MARGIN_WORDS = 64  # model words beyond TO_TRAIN for the search of the hand-over
WARM = 64               # UI of warm-up history before each segment's own symbols (R11): the
                        # channel's transient starts there
RX_WARM = 32            # UI of the receiver's own warm-up: its transient starts this far before the
                        # segment's symbols (the channel's history arrives in its pad drive)
SEAM_UI = 16            # UI before a seam over which two segments' CTLE outputs are compared
TAU0 = 200e-12          # segment-local time of the first transmitted bit
SAMPLE_AFTER = 200e-12  # comparator outputs are read this long after their slice's hold edge
WINDOW = (120e-12, 260e-12)   # and must agree at both ends of this part of the valid window
SEED = {"victim": 0x7F, "agg1": 0x7FF, "agg2": 0x7FFF}   # fixed PRBS seeds (all ones)
LEAD = 1024             # bits each transmitter sent before symbol 0: every segment, the first
                        # too, starts from the mean of the 1024 bits before it (R11)

# The production transient (doc/failures.md, "The lane's step"): breakpoint-free sources, KLU,
# the channel in its own transient (channel_deck), and the receiver's step cap below, a corner's
# own: the cap that passes the corner's 1 ps reference window (G5) with margin.  Off the
# reference (channel at 0.25 ps, receiver at 1 ps; CTLE output / held values, limits 2 / 1 mV):
#   tt 2.5 ps: 1.56 / 0.65 mV (3 ps: 2.34 / 1.41)
#   ss 2.5 ps: 0.81 / 0.49 mV (3 ps: 1.29 / 0.83)
#   ff 1.5 ps: 1.11 / 0.68 mV (1.75 ps: 1.50 / 1.05; 2 ps: 1.78 / 1.31; 2.5 ps stops with
#              "timestep too small")
# (benches/lane_step_scan.py on the reference windows of the CI run at 7065791's lanes)
# Doubled wire loads take their process corner's cap.  The cost gate (<= 3 CPU s a UI) is at tt.
STEP = {"tt": "2.5p", "ss": "2.5p", "ff": "1.5p"}
RSHUNT = "1e12"
# At ff the operating point of the die leaves nodes that only leakage defines (see front_end):
# the segments there carry rshunt as the balance does.
OPTIONS = {"tt": ".options klu", "ss": ".options klu", "ff": f".options klu rshunt={RSHUNT}"}
RAMP_TRIMS = {"ff"}     # corners whose segments raise the trims after the operating point
# The reference window (design review G5): REF_UI symbols of one segment, after its warm-up,
# simulated again at a 1 ps cap; the production segment's own waveform is the other side.
REF_STEP = "1p"
# the reference keeps ngspice's default tolerances and the production's options
REF_UI = 64
REF_CTLE_MV = 2.0       # CTLE output, production against reference (G5)
REF_HELD_MV = 1.0       # held values at the comparators' decision, and the code guard band (G5)
REF_EXCLUDED_MAX = REF_UI // 4      # symbols the guard bands may take out of the code check (J1)
# The cost gate, <= 3 CPU s a simulated UI at tt (F3, G1), is the row lane_cpu_per_ui of
# signoff/topvane.toml, on lane_cpu_s_per_ui: a miss stands on the pending list with its figure.
# Trip points of comparator j = 1..7 (mV, differential at the hold capacitor): nominal
# (j - 4) x 30 mV until the blocks bench measures them in the assembled slice (F1); a dict
# {j: mV} of measured ones replaces this one (trip_points_mv).
TRIP_MV = {j: (j - 4) * 30.0 for j in range(1, 8)}
# Taps of the crosstalk fit: symbol offsets d (sample k against symbol k - d) per transmitter
VICTIM_TAPS = (-1, 0, 1, 2)
AGGRESSOR_TAPS = (-2, -1, 0, 1, 2, 3)


def stream_rules(n_total, segments):
    """The stream's rules; raises ValueError on a stream that breaks one."""
    per = n_total // segments
    if per * segments != n_total or per % 4 or WARM % 4:
        raise ValueError("every segment holds a multiple of 4 symbols and starts on slice 0")
    if n_total % 32 or n_total < 12 * 32:
        raise ValueError("the stream is a whole number of 32-bit words, at least 12 (the "
                         "checker's lock word, seq's LOCK_HOLD, mission)")
    if per < REF_UI:
        raise ValueError(f"a segment holds the {REF_UI}-UI reference window")
    return per


def receiver_start(i0, s_lo):
    """Segment-local time at which the receiver's transient of a segment (or the reference window)
    whose channel starts at symbol i0 and whose own symbols start at s_lo begins: RX_WARM symbols
    before s_lo (0 for the first segment)."""
    return max(0, s_lo - RX_WARM - i0) * UI


def lane_workers(jobs=None):
    return max(1, min(jobs or workers(), 8))


def lane_bits(n_total):
    """The three transmitters' bits; symbol s of the lane is element LEAD + s."""
    n = LEAD + n_total + 64
    return (stimulus.prbs(7, n, SEED["victim"]), stimulus.prbs(11, n, SEED["agg1"]),
            stimulus.prbs(15, n, SEED["agg2"]))


def bench_common(phase_ps, smooth=False):
    """Supply, bench bias current, the four phases, cal off (cal_thr and trims at code 0: the
    instance line)."""
    # the supply node is vsup, not vdd: on rx_afe's 206-node instance line ngspice took a node
    # named like the parameter vdd for the parameter itself (doc/failures.md)
    lines = ["Vdd vsup 0 {vdd}", "Vcal cal 0 0"]
    lines += stimulus.bias_lines("ibias", "vsup")
    lines += stimulus.clock_lines(phase_ps, smooth=smooth)
    return lines


def far_end_loads(p, n, name):
    """The neighbouring lanes' receivers: 50 ohm (x rterm) and 150 fF (x cscale) per side to vtt."""
    return [f"R{name}p {p} vttref {{50*rterm}}", f"R{name}n {n} vttref {{50*rterm}}",
            f"C{name}p {p} 0 {{150f*cscale}}", f"C{name}n {n} 0 {{150f*cscale}}"]


# The front end's state in a lane run: its die (mismatch on every device, the lane's own named
# seed), its trims, and the operating point of the CTLE's offset loop.
LANE_SEED = "lane"      # benches/mismatch.py: one seed, one die, the same at every corner
NO_TRIMS = [0] * 168     # s<k>c<j> ts t4 t3 t2 t1 t0 in rx_afe's port order


def afe_line(trims, high="vsup"):
    """rx_afe's instance line: pads, the bench phases, bias, cal and cal_thr, the trims (a set
    bit on net `high`), q0..q27."""
    if len(trims) != 168 or set(trims) - {0, 1}:
        raise ValueError("168 trim bits of 0/1")
    t = " ".join(high if b else "0" for b in trims)
    qs = " ".join(f"q{i}" for i in range(28))
    # cal and cal_thr (ct2 ct1 ct0) at 0: the lane's segments run in mission
    return f"Xafe padp padn ck0 ck90 ck180 ck270 ibias cal 0 0 0 {t} {qs} vsup 0 rx_afe"


def front_end(folder, seed=LANE_SEED, trims=None, extra=None):
    """The lane's front end: {"seed", "alters", "ic", "trims", "ctle_offset_mv"}.

    alters: benches/mismatch.py's draw for every device of rx_afe from `seed` (extra:
    {device path: volts} added on top, e.g. the CTLE pair at +3 sigma).  ic: the CTLE offset
    loop's state with that mismatch.  The loop settles in microseconds (analog/ctle.sp), far longer
    than a lane segment, and a transient's operating point holds the segment's first bit for ever,
    so ctle.sp holds the loop's OTA inputs equal in a transient's operating point; with mismatch
    that leaves the loop's correction out.  Here an operating point with the pads at rest (rx_term's
    own vtt, no drive) settles the loop on this die, and every segment starts with the loop's
    output filter (nodes xg, xr across Cx) at those voltages."""
    devs = mismatch.flatten([("xafe", "rx_afe")])
    vals = mismatch.draw(seed, devs)
    for path, dv in (extra or {}).items():
        if path not in vals:
            raise KeyError(f"no device {path} in rx_afe")
        vals[path] += dv
    alters = mismatch.alter_lines(vals)
    trims = list(trims or NO_TRIMS)
    # the four phases high: every T&H tracks (in hold its hold nodes would float and the
    # operating point fail, as adc_thresholds.sp notes)
    lines = ["* the CTLE offset loop's state on this die: pads at rest, cal off",
             "Vdd vsup 0 {vdd}", "Vcal cal 0 0"]
    lines += [f"V{p} {p} 0 {{vdd}}" for p in ("ck0", "ck90", "ck180", "ck270")]
    lines += stimulus.bias_lines("ibias", "vsup")
    # Nodes that only leakage defines (cal_ref's decoder stacks, the T&H's xr) leave the
    # matrix singular at ff; 1 pS a node to ground defines them, as in slice_resolve.sp, and
    # moves no other node by more than 0.1 uV.  The trims stay at code 0 here: they switch
    # only capacitors, which carry no DC, and a calibrated trim's open side left the ff point
    # unsolved even with rshunt.
    lines += [afe_line(NO_TRIMS), f".options klu rshunt={RSHUNT}", ".control"] + alters
    lines += ["op",
              "let xg = v(xafe.xctle.xg)", "let xr = v(xafe.xctle.xr)",
              "let ofs = (v(xafe.cop) - v(xafe.con))*1000",
              'echo "balance_xg = $&xg"', 'echo "balance_xr = $&xr"',
              'echo "balance_ctle_offset_mv = $&ofs"', "echo DONE", ".endc"]
    stats = {}
    figs = spice.run("\n".join(lines), os.path.join(folder, "balance"), "balance", LEVELS,
                     stats=stats)
    ic = [f".ic v(xafe.xctle.xg)={figs['balance_xg']:.6f} v(xafe.xctle.xr)={figs['balance_xr']:.6f}"]
    s = mismatch.summary(vals, devs)
    return {"seed": seed, "alters": alters, "ic": ic, "trims": trims, "devices": s["devices"],
            "ctle_offset_mv": figs["balance_ctle_offset_mv"], "cpu_s": stats["cpu_s"]}


TRIM_W = 6                 # offset_cal's trim width: sign and 5 magnitude bits
TRIM_M = (1 << (TRIM_W - 1)) - 1


def trim_bits(v):
    """rx_afe's 168 trim pins from 28 signed trims v (comparator i = 7k + j - 1): for each,
    ts t4 t3 t2 t1 t0 with ts = (v > 0), magnitude |v| (offset_cal's code)."""
    if len(v) != 28 or any(abs(x) > TRIM_M for x in v):
        raise ValueError("28 signed trims within +-31")
    bits = []
    for x in v:
        mag = abs(int(x))
        bits += [1 if x > 0 else 0] + [(mag >> b) & 1 for b in range(TRIM_W - 2, -1, -1)]
    return bits


def cal_record(path, trims, oor):
    """The lane's calibration record (tb/lane_replay.py's format) from the calibration
    transient's result: comparator i's final signed trim trims[i] and its cal_oor flag oor[i].

    The transient ran offset_cal's binary search (one noise-free decision a trial), so its
    decisions follow from where the search ended: every trial that came out ones moved lo up to
    its value and every one that came out zeros moved hi down to it, so the tried values with
    ones are exactly those <= the final lo and the rest are >= the final hi = lo + 1.  With one
    decision a trial the final value is lo (more ones at lo than zeros at hi), except when no
    trial came out ones (cal_oor, value -M: lo stayed at -(M + 1)).  The trials are replayed here
    from the same start (lo = -(M + 1), hi = M + 1, TRIM_W trials) to list each tried value with
    its decision; rx_core's offset_cal asks for those same values in the same order."""
    lines = ["# the lane's calibration record: i v d (tried trims and the decisions there), then",
             "# final i v; from the calibration transient's final trims and cal_oor flags"]
    for i, (v, f) in enumerate(zip(trims, oor)):
        last_one = -(TRIM_M + 1) if (f and v == -TRIM_M) else v     # largest value with ones
        lo, hi = -(TRIM_M + 1), TRIM_M + 1
        for _ in range(TRIM_W):
            mid = (lo + hi) // 2
            d = 1 if mid <= last_one else 0
            lines.append(f"{i} {mid} {d}")
            if d:
                lo = mid
            else:
                hi = mid
        if (lo == -(TRIM_M + 1) and v != -TRIM_M) or (hi == TRIM_M + 1 and v != TRIM_M) or (
                not f and v != lo):
            raise ValueError(f"comparator {i}: trim {v}, cal_oor {f} is not where a binary "
                             f"search ends (lo {lo}, hi {hi})")
    lines += [f"final {i} {v}" for i, v in enumerate(trims)]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def ctle_pairs_3sigma():
    """Second review, case 1: the CTLE's input pair (N1, N2) and its offset loop's OTA pair (Na1,
    Na2) each at 3 sigma of their pair's offset, dVt(a) - dVt(b) = 3 sqrt(2) sigma_device, split
    half and half, in the sign that lowers outp - outn: the sign of the lane die's own CTLE offset
    (tt: -2.20 mV on the die alone, -5.56 mV with the pairs; the loop divides the input pair's
    share, the OTA pair's is the loop's own offset)."""
    subs = mismatch.read_subckts()
    fins = {inst: nfin * nf for kind, inst, _, nfin, nf in subs["ctle"] if kind == "n"}
    out = {}
    for a, b, sign in (("n1", "n2", -1.0), ("na1", "na2", 1.0)):
        half = 1.5 * np.sqrt(2) * mismatch.sigma_v(fins[a], 1)
        out[f"n.xafe.xctle.{a}"] = sign * half
        out[f"n.xafe.xctle.{b}"] = -sign * half
    return out


def ideal_front_end():
    """No mismatch, trims at code 0 (the state the lane ran in before mismatch)."""
    return {"seed": None, "alters": [], "ic": [], "trims": list(NO_TRIMS), "devices": 0,
            "ctle_offset_mv": 0.0}


# The channel's own step (doc/failures.md, "The lane's step"): with every element in one
# transient, the trapezoidal rule's frequency warping, w -> (2/h) tan(w h / 2), delays each
# frequency of the channel's 254 ps by 254 ps x (w h)^2 / 12 (0.12 ps at 8 GHz and h = 1.5 ps):
# at the step the receiver needs, the channel set the lane's step error.  So each segment runs
# in two transients.  The first holds the transmitters, the channel, the aggressors' far-end
# loads and, at the victim's far end, the receiver's linear input (rx_term, its pad wire and the
# CTLE's input capacitance) at the channel's step; it records the pad voltages v and the currents
# i that the channel delivers into them.  The second holds the whole receiver, each pad driven
# from e = v + R i through R: where the receiver draws the current of its linear input the pad
# voltage is v exactly; what its transistors draw beyond that (the CTLE pair's nonlinear gate
# charge, the T&H's kick through the CTLE) meets R instead of the line's impedance, which lies
# within about 10 % of R over the band.
CHANNEL_STEP = "0.5p"      # 0.08 mV off a 0.25 ps run at the pad (the channel alone, tt)
REF_CHANNEL_STEP = "0.25p"
PAD_R = 50.0               # the line's impedance a side into the pad (the channel's design value)


def channel_deck(seg, i0, s_hi, tstop, bits, step=CHANNEL_STEP, cin="10f"):
    """The first transient of a segment: transmitters from symbol i0, the channel with both
    aggressors and their far-end loads, the victim's far end on the receiver's linear input;
    writes pad.txt: time, ep, en (the sources e = v + R i of the second transient)."""
    vic, a1, a2 = bits
    lines = [f"* lane segment {seg}, channel: symbols {i0}..{s_hi - 1}, bit {i0} at "
             f"{TAU0 * 1e12:g} ps",
             "Vdd vsup 0 {vdd}", "Vddr vddr 0 {vdd}",
             # a second termination, pads open, powered apart: its vtt is the corner's vtt, which
             # the bench transmitters and the neighbours' loads take without loading the receiver's
             "Xvttref vrp vrn vttref vddr 0 rx_term"]
    for nm, b, p, n in (("tv", vic, "tvp", "tvn"), ("ta", a1, "ta1p", "ta1n"),
                        ("tb", a2, "ta2p", "ta2n")):
        lines += stimulus.tx_lines(nm, b, p, n, vcm="vttref", t0=TAU0, i0=LEAD + i0, tstop=tstop,
                                   smooth=True)
    lines += ["Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n chp chn ra2p ra2n 0 channel_16db"]
    lines += far_end_loads("ra1p", "ra1n", "fa") + far_end_loads("ra2p", "ra2n", "fb")
    lines += ["Vmp chp padp 0", "Vmn chn padn 0",           # the currents into the pads
              "Xterm padp padn vtt vsup 0 rx_term",
              "Cwp padp 0 {15f*wire*cscale}", "Cwn padn 0 {15f*wire*cscale}",   # rx_afe's pad wire
              f"Cinp padp 0 {cin}", f"Cinn padn 0 {cin}",       # the CTLE input (return_loss)
              ".options klu",
              ".control", "save v(padp) v(padn) i(vmp) i(vmn)",
              f"tran {step} {tstop:.6g}",
              f"let ep = v(padp) + {PAD_R:g} * i(vmp)", f"let en = v(padn) + {PAD_R:g} * i(vmn)",
              "set wr_singlescale", "set wr_vecnames", "wrdata pad.txt ep en",
              "echo DONE", ".endc"]
    return "\n".join(lines)


def pad_lines(pad, t_r=0.0):
    """The second transient's pad drive: breakpoint-free pwl sources of the first one's e from
    segment-local time t_r on (the receiver's time 0), each through PAD_R.  pad: {time, ep, en}
    as read_wrdata returns it."""
    t = pad["time"]
    keep = t > t_r
    out = []
    for side in ("p", "n"):
        e = pad["e" + side]
        pts = [(0.0, float(np.interp(t_r, t, e)))] + list(zip(t[keep] - t_r, e[keep]))
        out.append(f"Bch{side} pad{side}_e 0 V = " + stimulus._bpwl(pts, per_line=8))
        out.append(f"Rch{side} pad{side}_e pad{side} {PAD_R:g}")
    return out


def segment_deck(seg, i0, s_hi, phase_ps, tstop, pad, step, options=OPTIONS["tt"], t_r=0.0,
                 fe=None, ramp_trims=False):
    """The second transient of a segment: rx_afe with its pads driven from the first one (pad,
    see channel_deck), from segment-local time t_r (its time 0) to tstop; writes seg.txt with
    named columns (see the save line), time in the receiver's own frame (run_segment adds t_r)."""
    lines = [f"* lane segment {seg}: symbols {i0}..{s_hi - 1}, bit {i0} at {TAU0 * 1e12:g} ps "
             f"of the channel's transient, which is {t_r * 1e12:g} ps before this one's time 0"]
    lines += bench_common((phase_ps - t_r * 1e12) % (stimulus.CK_PERIOD * 1e12), smooth=True)
    lines += pad_lines(pad, t_r)
    fe = fe or ideal_front_end()
    if ramp_trims:
        # the operating point with the die's trims stays unsolved at ff (rshunt or not), so
        # the set trim bits rise in the first 20 ps, inside the receiver's warm-up
        lines += ["Vtrim trim_on 0 PWL(0 0 20p {vdd})", afe_line(fe["trims"], "trim_on")]
    else:
        lines.append(afe_line(fe["trims"]))
    lines += fe["ic"]
    if options:
        lines.append(options)
    vecs = " ".join(f"v(q{i})" for i in range(28))
    held = [(f"v(xafe.xs{k}.xth.hp)", f"v(xafe.xs{k}.xth.hn)") for k in range(4)]
    cmp_ck = [f"v(xafe.xs{k}.cmpck)" for k in range(4)]
    ph = stimulus.PHASES
    lines += [".control"] + fe["alters"] + [
              f"save {vecs} v(xafe.cop) v(xafe.con) i(vdd) "
              + " ".join(f"i(v{p}) v({p})" for p in ph) + " "
              + " ".join(f"{a} {b}" for a, b in held) + " " + " ".join(cmp_ck),
              f"tran {step} {tstop - t_r:.6g}",   # print step = step cap (doc/failures.md)
              "let vd = v(xafe.cop)-v(xafe.con)",
              "let idd = -i(vdd)"]
    lines += [f"let i{p} = -i(v{p})" for p in ph] + [f"let u{p} = v({p})" for p in ph]
    lines += [f"let h{k} = {a}-{b}" for k, (a, b) in enumerate(held)]
    lines += [f"let c{k} = {c}" for k, c in enumerate(cmp_ck)]
    cols = (["vd", "idd"] + [f"i{p}" for p in ph] + [f"u{p}" for p in ph]
            + [f"h{k}" for k in range(4)] + [f"c{k}" for k in range(4)])
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata seg.txt {' '.join(cols)} {vecs}",
              "echo DONE", ".endc"]
    return "\n".join(lines)


def run_body(args, stats=None):
    body, folder, name = args
    stats = {} if stats is None else stats
    spice.run(body, folder, name, LEVELS + ["channel/channel_16db.sp"], stats=stats)
    return stats


def run_segment(args):
    """One segment: the channel's transient at its step, then the receiver's at the step cap
    (channel_deck, segment_deck).  A receiver transient that ngspice cannot carry at the cap
    ("timestep too small") runs once more at 1 ps (counted: lane_segments_rerun_at_1ps; with
    breakpoint-free sources no segment has needed it so far).  args: ((seg, i0, s_hi, phase_ps,
    tstop, bits, step, options, channel_step, t_r, fe, cin), folder, name), fe: front_end(),
    cin: the CTLE's input capacitance a side in the channel's transient.  The channel's
    transient runs from segment-local time 0, the receiver's from t_r; seg.txt is rewritten in
    segment-local time.  Returns its stats: cpu_s (both transients), channel_cpu_s, rerun (0 or 1)."""
    (seg, i0, s_hi, phase_ps, tstop, bits, step, options, ch_step, t_r, fe, cin), folder, name = args
    ch = run_body((channel_deck(seg, i0, s_hi, tstop, bits, ch_step, cin),
                   os.path.join(folder, "ch"), "ch"))
    pad = read_wrdata(os.path.join(folder, "ch", "pad.txt"))
    deck = lambda st: segment_deck(seg, i0, s_hi, phase_ps, tstop, pad, st, options,  # noqa: E731
                                   t_r, fe, corner_process() in RAMP_TRIMS)
    first_try = {}
    try:
        stats = run_body((deck(step), folder, name), first_try)
        stats["rerun"] = 0
    except RuntimeError as e:
        if not spice.time_step_stop(e):
            raise
        stats = run_body((deck(REF_STEP), folder, name))
        stats["cpu_s"] += first_try.get("cpu_s", 0.0)     # the failed try costs too
        stats["rerun"] = 1
    stats["channel_cpu_s"] = ch["cpu_s"]
    stats["cpu_s"] += ch["cpu_s"]
    if t_r:      # the receiver's own time back to segment-local time
        path = os.path.join(folder, "seg.txt")
        with open(path) as f:
            head = f.readline()
        d = np.loadtxt(path, skiprows=1)
        d[:, 0] += t_r
        np.savetxt(path, d, fmt="%.9e", header=head.rstrip("\n"), comments="")
    return stats


def corner_vdd():
    """The corner's supply, from the run's header (.param vdd=...)."""
    header, _ = spice.context()
    for line in open(header):
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise RuntimeError(f"no .param vdd in {header}")


def read_wrdata(path):
    """A wrdata table (wr_singlescale, wr_vecnames) as {name: column}; time is "time"."""
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    if d.shape[1] != len(names):
        raise RuntimeError(f"{path}: {len(names)} names for {d.shape[1]} columns")
    return {n: d[:, i] for i, n in enumerate(names)}


def q_columns(w):
    return np.stack([w[f"v(q{i})"] for i in range(28)], axis=1)


# The decks whose figures the lane's link model takes (benches share no results): the CTLE's
# .ac fit, its noise and input capacitance, the T&H's t_s, bandwidth and kT/C.  The trip
# points come from this run's own transistor decisions, so adc_thresholds is not run here.
PHASE_DECKS = [("ctle_ac", False), ("ctle_noise", False), ("return_loss", False),
               ("th_ts", False), ("th_bw", False)]


def lane_model(folder, jobs):
    """The phase decks, then the link model on their figures.  Returns (model, t_s, CPU
    seconds of the decks); model.best_s less t_s sets the bench phases (F5, R4)."""
    with ProcessPoolExecutor(min(len(PHASE_DECKS), lane_workers(jobs))) as pool:
        out = list(pool.map(run_deck, [(d, lv, folder) for d, lv in PHASE_DECKS]))
    res = {d: f for d, f, _ in out}
    model = model_bench().LaneModel(res, folder, corner_info())
    return model, res["th_ts"]["t_s_ps"] * 1e-12, res, sum(c for _, _, c in out)


def hold_times(k, i0, t_best, t_s):
    """Segment-local falling edge of the bench phase that holds symbol k (slice k % 4)."""
    return TAU0 + (k - i0) * UI + t_best - t_s


def decision_times(w, k, i0, t_best, t_s, vdd):
    """The comparators' decision instants: cmpck's 50 % rising crossing after each hold edge."""
    t = w["time"]
    out = np.empty(len(k))
    for n, kk in enumerate(k):
        c = w[f"c{kk % 4}"]
        th = hold_times(kk, i0, t_best, t_s)
        a, b = np.searchsorted(t, [th, th + 100e-12])
        idx = np.nonzero((c[a:b - 1] < vdd / 2) & (c[a + 1:b] >= vdd / 2))[0]
        if not len(idx):
            raise RuntimeError(f"no comparator clock edge after the hold edge of symbol {kk}")
        j = a + idx[0]
        out[n] = t[j] + (vdd / 2 - c[j]) * (t[j + 1] - t[j]) / (c[j + 1] - c[j])
    return out


def held_values(w, k, tdec):
    """Each symbol's hold-capacitor differential (V) at its comparators' decision instant."""
    return np.array([np.interp(td, w["time"], w[f"h{kk % 4}"]) for kk, td in zip(k, tdec)])


def sample_codes(w, k, i0, t_best, t_s, vdd, after=SAMPLE_AFTER):
    """Comparator outputs (symbols x 7, comparator 1 first) read `after` each hold edge."""
    tq = hold_times(k, i0, t_best, t_s) + after
    q = q_columns(w)
    out = np.zeros((len(k), 7), dtype=int)
    for n, (kk, t) in enumerate(zip(k, tq)):
        s = kk % 4
        out[n] = [np.interp(t, w["time"], q[:, 7 * s + c]) > vdd / 2 for c in range(7)]
    return out


def trip_points_mv(measured=None):
    """Trip points of comparators 1..7 (mV): measured ones where given, else nominal."""
    tp = dict(TRIP_MV)
    tp.update(measured or {})
    return np.array([tp[j] for j in range(1, 8)])


def measured_trips(held, codes):
    """Trip points seen in a run: for comparator j, the midpoint and width of the interval between
    the largest held value it called 0 and the smallest it called 1 (mV; nan where one side has
    no decision).  An estimate from the run's own decisions, all slices pooled."""
    out = {}
    for c in range(7):
        z, o = held[codes[:, c] == 0], held[codes[:, c] == 1]
        if len(z) and len(o):
            a, b = z.max() * 1e3, o.min() * 1e3
            out[c + 1] = ((a + b) / 2, abs(b - a))
        else:
            out[c + 1] = (float("nan"), float("nan"))
    return out


def slice_brackets(held, codes, k):
    """Per slice and comparator, the interval (mV) that holds its trip point in a run: from the
    largest held value it called 0 to the smallest it called 1 ({(slice, j): (lo, hi)}; only where
    both sides have decisions), and how far those ends cross ({(slice, j): mV}, 0 where they
    don't).  Built from symbols outside the reference window: a wrong decision inside it would
    otherwise be an end of its own bracket and excuse itself (J1)."""
    out, cross = {}, {}
    for s_ in range(4):
        m = (k % 4) == s_
        for c in range(7):
            z, o = held[m][codes[m][:, c] == 0], held[m][codes[m][:, c] == 1]
            if len(z) and len(o):
                a, b = z.max() * 1e3, o.min() * 1e3
                out[(s_, c + 1)] = (min(a, b), max(a, b))
                cross[(s_, c + 1)] = max(0.0, a - b)
    return out, cross


def reference_check(prod, ref, i0, s_lo, t_best, t_s, vdd, trips_mv=None, brackets=None):
    """Production against the 1 ps reference over symbols s_lo .. s_lo + REF_UI - 1.

    Returns (figures, failures).  CTLE output: the largest difference over the window's time;
    held values: at each run's own decision instants; codes: all seven compared on every symbol
    whose reference held value lies more than REF_HELD_MV from every trip point (G5); the other
    symbols' decisions are excluded and counted (ref_excluded_decisions, in symbols).
    """
    k = np.arange(s_lo, s_lo + REF_UI)
    ta, tb = TAU0 + (s_lo - i0) * UI, TAU0 + (s_lo + REF_UI - i0) * UI
    tr = ref["time"]
    sel = (tr >= ta) & (tr <= tb)
    ctle_err = np.abs(np.interp(tr[sel], prod["time"], prod["vd"]) - ref["vd"][sel]).max()
    h_ref = held_values(ref, k, decision_times(ref, k, i0, t_best, t_s, vdd))
    h_prod = held_values(prod, k, decision_times(prod, k, i0, t_best, t_s, vdd))
    held_err = np.abs(h_prod - h_ref).max()
    c_ref = sample_codes(ref, k, i0, t_best, t_s, vdd)
    c_prod = sample_codes(prod, k, i0, t_best, t_s, vdd)
    trips = trip_points_mv(trips_mv) * 1e-3
    near = (np.abs(h_ref[:, None] - trips[None, :]) <= REF_HELD_MV * 1e-3).any(axis=1)
    for (s_, j), (lo, hi) in (brackets or {}).items():
        # a trip point known only to lie in [lo, hi]: the guard band is around the whole interval
        m = (k % 4 == s_) & (h_ref * 1e3 >= lo - REF_HELD_MV) & (h_ref * 1e3 <= hi + REF_HELD_MV)
        near |= m
    mism = int(((c_ref != c_prod) & ~near[:, None]).sum())
    excluded = int(near.sum())
    figs = {"ref_window_ui": REF_UI, "ref_ctle_max_mv": ctle_err * 1e3,
            "ref_held_max_mv": held_err * 1e3, "ref_code_mismatches": mism,
            "ref_excluded_decisions": excluded}
    failed = []
    if ctle_err * 1e3 > REF_CTLE_MV:
        failed.append(f"reference window: CTLE output {ctle_err * 1e3:.2f} mV off 1 ps (G5)")
    if held_err * 1e3 > REF_HELD_MV:
        failed.append(f"reference window: held values {held_err * 1e3:.2f} mV off 1 ps (G5)")
    if mism:
        failed.append(f"reference window: {mism} comparator decisions differ from 1 ps (G5)")
    if excluded > REF_EXCLUDED_MAX:
        failed.append(f"reference window: {excluded} of {REF_UI} symbols excluded from the code "
                      f"comparison, over {REF_EXCLUDED_MAX} (J1)")
    return figs, failed


def clock_drive_power(w, ta, tb, vdd):
    """What a real driver spends on the four clock buffers' inputs: vdd times the charge each
    bench phase delivers while it rises, per second (the net v i of an ideal source into a
    capacitance is about zero over a cycle).  Returns (watts, seconds)."""
    t = w["time"]
    sel = (t >= ta) & (t <= tb)
    q = 0.0
    for p in stimulus.PHASES:
        v, i = w[f"u{p}"][sel], w[f"i{p}"][sel]
        rising = np.gradient(v, t[sel]) > 0
        q += np.trapezoid(np.where(rising, i, 0.0), t[sel])
    dt = t[sel][-1] - t[sel][0]
    return vdd * q / dt, dt


def eye_r12(v, vic, kk):
    """R12: noise off, split by the previous sent bit, (mean - 3 sigma) of ones less
    (mean + 3 sigma) of zeros, the smaller of the two."""
    eyes = []
    for prev in (0, 1):
        m = vic[kk - 1] == prev
        v1, v0 = v[m & (vic[kk] == 1)], v[m & (vic[kk] == 0)]
        eyes.append((v1.mean() - 3 * v1.std()) - (v0.mean() + 3 * v0.std()))
    return min(eyes)


def ami_lane_eye(folder, model, bits, trips, symbols):
    """The ADC-input eye (R12) through the IBIS-AMI model: the library built into folder, a
    .ami file with this run's front end and thresholds, the T&H pole off (K3), the returned
    impulse matrix convolved with the lane's three streams (aggressors in phase, as the lane's
    transmitters), at the best of 63 instants 1 ps apart."""
    lib = ami_eye.build(folder)
    ami = ami_eye.write_ami(os.path.join(folder, "lane.ami"),
                            ami_eye.run_values(model.fe, model.best_s, trips, th_pole=False))
    cols, dt = ami_eye.columns(model.fe)
    out, msg = ami_eye.init(lib, ami, cols, dt, UI)
    print(f"# lane: {msg}", file=sys.stderr)
    p = ami_eye.pulses(out, dt, UI, model_tx().VPPD_V)
    kk = np.arange(*symbols)
    vic = bits[0][LEAD:].astype(int)
    taus = model.best_s + np.arange(-31, 32, 1.0) * 1e-12
    v = ami_eye.samples(p, dt, UI, bits, taus, LEAD + kk)
    eyes = [eye_r12(v[i], vic, kk) for i in range(len(taus))]
    i = int(np.argmax(eyes))
    return {"eye_height_mv": eyes[i] * 1e3, "eye_best_instant_ps": taus[i] * 1e12}


def model_tx():
    model_bench()
    from topvane import tx
    return tx


def crosstalk_split(v, kk, symbols):
    """Least squares of the ADC-input samples v (at symbols kk) on the victim's and both
    aggressors' symbols (+-1) at the offsets VICTIM_TAPS / AGGRESSOR_TAPS, and a constant:

        v_k = c + sum_d hv_d b_{k-d} + sum_d ha1_d a1_{k-d} + sum_d ha2_d a2_{k-d} + r_k

    Returns (v less the aggressors' fitted parts, aggressors' taps in V)."""
    vic, a1, a2 = (2 * s.astype(float) - 1 for s in symbols)
    cols = [vic[kk - d] for d in VICTIM_TAPS]
    cols += [a[kk - d] for a in (a1, a2) for d in AGGRESSOR_TAPS]
    A = np.stack(cols + [np.ones(len(kk))], axis=1)
    h = np.linalg.lstsq(A, v, rcond=None)[0]
    nv = len(VICTIM_TAPS)
    agg = A[:, nv:-1] @ h[nv:-1]
    return v - agg, h[nv:-1]


def lane(folder, segments=None, stream="full", corner="tt", jobs=None, step=None,
         options=None, trips_mv=None, seed=LANE_SEED, ctle_extra=None):
    n_total, nseg = STREAMS[stream]
    segments = segments or nseg
    per = stream_rules(n_total, segments)
    step = step or STEP[corner_process()]
    ref_options = OPTIONS[corner_process()]
    options = options or ref_options
    print(f"lane_symbols = {n_total}")
    failed = []
    bits = lane_bits(n_total)
    vic = bits[0][LEAD:].astype(int)
    vdd = corner_vdd()
    cpu = {}

    # the die's calibration runs beside the phase decks
    if seed:
        import offset_bench
        cal_pool = ThreadPoolExecutor(1)
        cal_future = cal_pool.submit(offset_bench.calibrate, os.path.join(folder, "cal"), seed)

    # ---- phase ----
    t0 = time.process_time()
    model, t_s, block_figs, cpu["phase_decks"] = lane_model(folder, jobs)
    t_best = model.best_s
    phase_ps = ((TAU0 + t_best - t_s - 125e-12) % 250e-12) * 1e12
    print(f"lane_t_best_ps = {t_best * 1e12:.2f}")
    print(f"lane_t_s_ps = {t_s * 1e12:.2f}")
    print(f"lane_phase_ps = {phase_ps:.2f}")
    for k, v in model.figures().items():
        print(f"{k} = {v:.3f}")
    model_cpu = time.process_time() - t0

    # ---- die: calibration, record, CTLE loop ----
    record = os.path.join(folder, "cal_record.txt")
    if seed:
        cal = cal_future.result()
        cal_pool.shutdown()
        for k, v in cal["figures"].items():
            print(f"lane_cal_{k} = {v}")
        cpu["calibration"] = float(cal["figures"]["cpu_s"])
        cal_record(record, cal["trims"], cal["oor"])
        fe = front_end(folder, seed, trims=trim_bits(cal["trims"]), extra=ctle_extra)
        cpu["balance"] = fe["cpu_s"]
    else:
        # no mismatch (while designing): trims at code 0, a record that pins them there
        print("lane_calibration_transient = 0")
        cal_record(record, [0] * 28, [0] * 28)
        fe = ideal_front_end()
    print(f"lane_mismatch_devices = {fe['devices']}")
    print(f"lane_ctle_offset_mv = {fe['ctle_offset_mv']:.3f}")
    cin = f"{block_figs['return_loss']['ctle_cin_ff']:.4g}f"
    print(f"lane_channel_ctle_cin_ff = {block_figs['return_loss']['ctle_cin_ff']:.3f}")

    # ---- segments and the 1 ps reference window ----
    # Every segment, the first too, simulates WARM UI of the channel's history and RX_WARM of
    # the receiver's before its own symbols.
    segs = []
    for j in range(segments):
        s_lo, s_hi = j * per, (j + 1) * per
        i0 = s_lo - WARM
        tstop = hold_times(s_hi, i0, t_best, t_s) + 320e-12
        segs.append((j, i0, s_lo, s_hi, tstop))
    rseg = min(1, segments - 1)
    _, r_i0, r_lo, _, _ = segs[rseg]
    r_stop = hold_times(r_lo + REF_UI, r_i0, t_best, t_s) + 320e-12
    jobs_ = [((j, i0, s_hi, phase_ps, tstop, bits, step, options, CHANNEL_STEP,
               receiver_start(i0, s_lo), fe, cin), os.path.join(folder, f"seg{j}"), f"seg{j}")
             for j, i0, s_lo, s_hi, tstop in segs]
    ref_job = ((rseg, r_i0, r_lo + REF_UI, phase_ps, r_stop, bits, REF_STEP, ref_options,
                REF_CHANNEL_STEP, receiver_start(r_i0, r_lo), fe, cin),
               os.path.join(folder, "ref"), "ref")
    with ProcessPoolExecutor(jobs or len(jobs_) + 1) as pool:
        fref = pool.submit(run_segment, ref_job)
        stats = list(pool.map(run_segment, jobs_))
        ref_stats = fref.result()
    cpu["segments"] = sum(s_["cpu_s"] for s_ in stats)
    cpu["reference_window"] = ref_stats["cpu_s"]
    rerun = sum(s_["rerun"] for s_ in stats)
    print(f"lane_segments = {segments}")
    print(f"lane_segments_rerun_at_1ps = {rerun}")
    sim_ui = sum(tstop - receiver_start(i0, s_lo) for _, i0, s_lo, _, tstop in segs) / UI
    print(f"lane_step_ps = {float(step.rstrip('p')):g}")
    print(f"lane_channel_step_ps = {float(CHANNEL_STEP.rstrip('p')):g}")
    print(f"lane_simulated_ui = {sim_ui:.1f}")
    print(f"lane_cpu_s_per_ui = {cpu['segments'] / sim_ui:.3f}")
    print(f"lane_channel_cpu_s_per_ui = {sum(s_['channel_cpu_s'] for s_ in stats) / sim_ui:.3f}")
    ref_ui = (r_stop - receiver_start(r_i0, r_lo)) / UI
    print(f"ref_cpu_s_per_ui = {ref_stats['cpu_s'] / ref_ui:.3f}")

    # ---- sample: codes, held values, CTLE output, energy ----
    codes = np.zeros((n_total, 7), dtype=int)
    held_all = np.zeros(n_total)
    window_bad = 0
    e_sup = t_total = e_clk = 0.0
    ctle = {}
    waves = {}
    points = 0
    for j, i0, s_lo, s_hi, tstop in segs:
        w = read_wrdata(os.path.join(folder, f"seg{j}", "seg.txt"))
        tt_ = w["time"]
        points += len(tt_)
        if tt_[-1] < tstop * 0.999:
            raise RuntimeError(f"segment {j} ended at {tt_[-1]:.4g} s before {tstop:.4g} s")
        k = np.arange(s_lo, s_hi)
        seg_codes = sample_codes(w, k, i0, t_best, t_s, vdd)
        codes[s_lo:s_hi] = seg_codes
        held_all[s_lo:s_hi] = held_values(w, k, decision_times(w, k, i0, t_best, t_s, vdd))
        for at in WINDOW:
            window_bad += int((sample_codes(w, k, i0, t_best, t_s, vdd, at) != seg_codes)
                              .any(axis=1).sum())
        ta, tb = TAU0 + (s_lo - i0) * UI, TAU0 + (s_hi - i0) * UI
        sel = (tt_ >= ta) & (tt_ <= tb)
        e_sup += vdd * np.trapezoid(w["idd"][sel], tt_[sel])
        p_clk, dt = clock_drive_power(w, ta, tb, vdd)
        e_clk += p_clk * dt
        t_total += dt
        ctle[j] = (tt_ - TAU0 - (0 - i0) * UI, w["vd"])    # time axis: symbol 0 starts at 0
        if j == rseg:
            waves[j] = w
    print(f"lane_points_per_ui = {points / sim_ui:.1f}")
    # rx_deser captures anywhere in the latch's valid window over the corners, and the replay
    # reads q at SAMPLE_AFTER: a symbol whose outputs move inside WINDOW would make the
    # replayed codes depend on that instant
    print(f"lane_q_window_disagreements = {window_bad}")
    if window_bad:
        failed.append(f"{window_bad} symbols' comparator outputs moved inside the valid window")

    # ---- reference window (G5) ----
    ref = read_wrdata(os.path.join(folder, "ref", "seg.txt"))
    if ref["time"][-1] < r_stop * 0.999:
        raise RuntimeError("the reference window ended early")
    seen = measured_trips(held_all, codes)
    for j, (mid, width) in seen.items():
        print(f"lane_trip_j{j}_mv = {mid:.2f}")
        print(f"lane_trip_j{j}_bracket_mv = {width:.2f}")
    k_all = np.arange(n_total)
    outside = (k_all < r_lo) | (k_all >= r_lo + REF_UI)
    brackets = None
    if trips_mv == "run":
        brackets, crossed = slice_brackets(held_all[outside], codes[outside], k_all[outside])
        worst = max(crossed.values(), default=0.0)
        print(f"ref_bracket_cross_max_mv = {worst:.3f}")
        if worst > REF_HELD_MV:
            (s_, j), _ = max(crossed.items(), key=lambda kv: kv[1])
            failed.append(f"slice {s_} comparator {j}: decisions {worst:.2f} mV apart on the "
                          f"wrong side of each other outside the reference window (J1)")
        trips_mv = None
    print(f"ref_trip_points_measured = {len(trips_mv or brackets or {})}")
    rfigs, rfailed = reference_check(waves[rseg], ref, r_i0, r_lo, t_best, t_s, vdd, trips_mv,
                                     brackets)
    if trips_mv or brackets:
        nom, _ = reference_check(waves[rseg], ref, r_i0, r_lo, t_best, t_s, vdd, None)
        print(f"ref_code_mismatches_nominal_trips = {nom['ref_code_mismatches']}")
    for k_, v in rfigs.items():
        print(f"{k_} = {v:.3f}" if isinstance(v, float) else f"{k_} = {v}")
    failed += rfailed

    # ---- seams (R11) ----
    seam = 0.0
    for j in range(1, segments):
        s_ = segs[j][2]
        tg = np.linspace((s_ - SEAM_UI) * UI, s_ * UI, SEAM_UI * 16)
        seam = max(seam, float(np.abs(np.interp(tg, *ctle[j - 1]) - np.interp(tg, *ctle[j])).max()))
    print(f"seam_mv = {seam * 1e3:.3f}")
    if seam > 2e-3:
        failed.append("seam_mv over 2 mV (R11)")

    # ---- eye at the ADC input (R12) over the checked symbols ----
    kk = np.arange(LOCK_WORD, n_total)

    def samples(tk):
        v = np.empty(len(kk))
        for j, i0, s_lo, s_hi, _ in segs:
            sel = (kk >= s_lo) & (kk < s_hi)
            v[sel] = np.interp(tk[sel], *ctle[j])
        return v

    best = None
    for dps in np.arange(-31, 32, 1.0):
        v = samples(kk * UI + t_best + dps * 1e-12)
        e = eye_r12(v, vic, kk)
        if best is None or e > best[0]:
            best = (e, dps, v)
    eye, dbest, vbest = best
    sym = 2 * vic - 1
    A = np.stack([sym[kk + 1], sym[kk], sym[kk - 1], np.ones(len(kk))], axis=1)
    h = np.linalg.lstsq(A, vbest, rcond=None)[0]
    spread = vbest[vic[kk] == 1].mean() - vbest[vic[kk] == 0].mean()
    print(f"eye_height_mv = {eye * 1e3:.2f}")
    print(f"eye_best_instant_ps = {(t_best * 1e12 + dbest):.2f}")
    print(f"eye_mean_spread_mv = {spread * 1e3:.2f}")
    print(f"lane_h_m1_mv = {h[0] * 1e3:.2f}")
    print(f"lane_h0_mv = {h[1] * 1e3:.2f}")
    print(f"lane_h1_mv = {h[2] * 1e3:.2f}")
    if eye < 0.1 * spread:
        failed.append("eye under 10 % of mean1 - mean0: unjudgeable (R12)")
    t0 = time.process_time()
    meye = model.eye(bits, LEAD, (LOCK_WORD, n_total))
    model_cpu += time.process_time() - t0
    for k_, name in (("eye_height_mv", "model_eye_height_mv"),
                     ("eye_best_instant_ps", "model_eye_best_instant_ps"),
                     ("mean_spread_mv", "model_eye_mean_spread_mv"), ("h_m1_mv", "model_h_m1_mv"),
                     ("h0_mv", "model_h0_mv"), ("h1_mv", "model_h1_mv")):
        print(f"{name} = {meye[k_]:.2f}")
    model_err = 100 * abs(meye["eye_height_mv"] - eye * 1e3) / (eye * 1e3)
    print(f"model_eye_error_pct = {model_err:.2f}")
    t0 = time.process_time()
    try:
        trips = model_trip_points(held_all, codes, k_all)
        aeye = ami_lane_eye(os.path.join(folder, "ami"), model, bits, trips, (LOCK_WORD, n_total))
        ami_err = ami_eye.error_pct(aeye["eye_height_mv"], eye * 1e3)
        print(f"ami_eye_height_mv = {aeye['eye_height_mv']:.2f}")
        print(f"ami_eye_best_instant_ps = {aeye['eye_best_instant_ps']:.2f}")
        print(f"ami_eye_error_pct = {ami_err:.2f}")
    except Exception as e:
        print(f"# lane: the IBIS-AMI model's eye failed: {e}", file=sys.stderr)
        failed.append(f"IBIS-AMI model: {str(e).splitlines()[0]}")
    cpu["ami"] = time.process_time() - t0
    v_alone, h_agg = crosstalk_split(vbest, kk, (bits[0][LEAD:], bits[1][LEAD:], bits[2][LEAD:]))
    eye_alone = eye_r12(v_alone, vic, kk)
    print(f"eye_victim_alone_mv = {eye_alone * 1e3:.2f}")
    print(f"xtalk_eye_loss_mv = {(eye_alone - eye) * 1e3:.2f}")
    print(f"xtalk_taps_abs_sum_mv = {np.abs(h_agg).sum() * 1e3:.2f}")
    try:
        plot_eye(folder, kk, ctle, segs, t_best + dbest * 1e-12, vic)
    except Exception as e:   # the plot is an aid, not a figure
        print(f"# eye plot not written: {e}", file=sys.stderr)

    # ---- energy: the supply, bias current included, and the clock inputs' drive ----
    p_sup, p_clk = e_sup / t_total, e_clk / t_total
    print(f"supply_power_mw = {p_sup * 1e3:.3f}")
    print(f"clock_drive_power_mw = {p_clk * 1e3:.4f}")
    print(f"front_end_power_mw = {(p_sup + p_clk) * 1e3:.3f}")
    print(f"energy_pj_per_bit = {(p_sup + p_clk) * UI * 1e12:.4f}")

    # ---- the logic: trained on the model's codes, then the transistors' ----
    try:
        trips = model_trip_points(held_all, codes, k_all)
    except ValueError as e:
        return failed + [str(e)]
    for k_ in range(4):
        for j in range(7):
            print(f"lane_model_trip_s{k_}_j{j + 1}_mv = {trips[k_][j]:.2f}")
    logic_cpu = speed.own_cpu_s()
    failed += logic_on_codes(folder, model, codes, vic, record, trips, fe["ctle_offset_mv"])
    cpu["logic"] = speed.own_cpu_s() - logic_cpu
    cpu["model"] = model_cpu

    for k_, v in cpu.items():
        print(f"lane_cpu_{k_}_s = {v:.1f}")
    if "calibration" in cpu:
        budget = LANE_CAL_BUDGET_S.get(corner_process())
        if budget is None:
            print(f"lane_calibration_cpu_reference_s = "
                  f"{speed.reference_seconds(cpu['calibration']):.1f}")
        elif not speed.report("lane_calibration", cpu["calibration"], budget):
            print("# lane: the calibration is over its budget", file=sys.stderr)
    return failed


def corner_process():
    return corner_info()["process"].lower()


def model_trip_points(held, codes, k):
    """Trip points (4 slices x 7, mV at the hold capacitor) for the model's codes.  A run's
    decisions only bound a trip point, between the largest held value that its comparator
    called 0 and the smallest that it called 1 (an open side where it saw one answer only).
    The open eye leaves the inner comparators' bounds tens of mV apart, so each trip point is
    taken as the point of its bounds nearest (j - 4) x 30 mV, the level that calibration nulled
    the comparator to."""
    out = np.zeros((4, 7))
    for s_ in range(4):
        m = (k % 4) == s_
        h = held[m] * 1e3
        for c in range(7):
            z, o = h[codes[m][:, c] == 0], h[codes[m][:, c] == 1]
            if not len(z) and not len(o):
                raise ValueError(f"slice {s_} made no decision: no trip points for the model")
            lo = z.max() if len(z) else -np.inf
            hi = o.min() if len(o) else np.inf
            out[s_, c] = float(np.clip(TRIP_MV[c + 1], min(lo, hi), max(lo, hi)))
    return out


MODEL_SEED = 41          # the model's noise in the codes that rx_core trains on
MODEL_HISTORY = 600      # bits before the model stream (> the pulse's post-cursors)


def model_stream(model, handover_symbol, n, trips, offset_mv):
    """The model's codes of stream symbols -PRE .. n - PRE - 1, the victim's PRBS7 phased so that
    stream symbol handover_symbol is the lane's symbol 0 (its period is 127); the aggressors
    run from their own seeds."""
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    import lane_replay
    pre = lane_replay.PRE
    total = MODEL_HISTORY + n + 64
    p7 = stimulus.prbs(7, 127, SEED["victim"])
    e = (LEAD + np.arange(total) - MODEL_HISTORY - pre - handover_symbol) % 127
    bits = (p7[e], stimulus.prbs(11, total, SEED["agg1"]), stimulus.prbs(15, total, SEED["agg2"]))
    return model.codes(bits, MODEL_HISTORY, n, trips, offset_mv, MODEL_SEED)


def logic_on_codes(folder, model, codes, vic, cal_record_path, trips, offset_mv, to_train=None):
    """rx_core from power-on (tb/lane_replay.py): the calibration record replayed into
    offset_cal, TRAIN on the model's codes, then the transistors' codes from the hand-over on,
    judged by prbs_chk and by a direct comparison with the sent PRBS7 (R5).  codes: (n, 7)
    the transistors' comparator outputs of the lane's symbols 0..n-1; vic: the sent bits.
    Prints the bring-up's figures; returns the list of failures."""
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    os.environ["TOPVANE_BUILD"] = os.path.join(folder, "logic")   # this run's own build
    import lane_replay
    logic = os.path.join(folder, "logic")
    os.makedirs(logic, exist_ok=True)
    if cal_record_path is None or not os.path.exists(cal_record_path):
        print(f"# lane logic: no calibration record ({cal_record_path}): the bring-up cannot run",
              file=sys.stderr)
        return ["no calibration record: the lane's bring-up did not run (R3)"]
    to_train = to_train or lane_replay.TO_TRAIN
    n = len(codes)
    n_model = lane_replay.PRE + 32 * (to_train + MODEL_MARGIN_WORDS)
    with open(os.path.join(logic, "codes.txt"), "w") as f:
        f.write("# comparator outputs, one line per symbol, comparator 1 first\n")
        for row in np.asarray(codes):
            f.write("".join(str(int(v)) for v in row) + "\n")
    try:
        h = lane_replay.handover(model_stream(model, 0, n_model, trips, offset_mv),
                                 cal_record_path, to_train=to_train)
        stream = model_stream(model, h, lane_replay.PRE + h, trips, offset_mv)
        r = lane_replay.bringup(stream, cal_record_path, h, codes, to_train=to_train,
                                decisions=os.path.join(logic, "decisions.txt"))
    except (RuntimeError, ValueError, OSError) as e:
        print(f"# lane logic: the bring-up failed: {e}", file=sys.stderr)
        return [f"the lane's bring-up failed: {str(e).splitlines()[0]}"]
    sent = np.asarray(vic[:n], dtype=int)
    failed = lane_replay.verdict(r, sent)
    print(f"# lane seq: {r['seq_trace']} (state:first-last clk_core cycle)", file=sys.stderr)
    print(f"lane_handover_symbol = {h}")
    print(f"lane_model_symbols = {h + lane_replay.PRE}")
    print(f"lane_cal_trims_held = {r['cal_trims_held']}")
    print(f"lane_rx_core_cal_oor_count = {bin(r['cal_oor']).count('1')}")
    for st in lane_replay.STATES:
        if f"seq_{st}_end_cycle" in r:
            print(f"lane_seq_{st}_end_cycle = {r[f'seq_{st}_end_cycle']}")
    print(f"lane_seq_states = {len(r['trace'])}")
    for w in ("half", "train"):
        for t in lane_replay.TAPS:
            print(f"lane_tap_{t}_{w} = {r[f'tap_{t}_{w}']}")
    for t in lane_replay.TAPS:
        print(f"lane_tap_{t} = {r[f'tap_{t}_end']}")
    print(f"errors = {r['errors']}")
    print(f"bits_checked = {r['bits_checked']}")
    print(f"lane_locked_throughout = {r['locked_throughout']}")
    print(f"lane_relocks = {r['relocks']}")
    print(f"lane_latency_symbols = {r['latency_symbols']}")
    print(f"lane_errors_direct = {r['errors_direct']}")
    for f_ in failed:
        print(f"# lane logic: {f_}", file=sys.stderr)
    return failed


def plot_eye(folder, kk, ctle, segs, t_best, vic):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    tl = np.linspace(-UI, UI, 129)
    for k in kk[::2][:600]:
        for j, i0, s_lo, s_hi, _ in segs:
            if s_lo <= k < s_hi:
                v = np.interp(k * UI + t_best + tl, *ctle[j])
                ax.plot(tl * 1e12, v * 1e3, color="C0" if vic[k - 1] else "C1", lw=0.3, alpha=0.3)
    ax.axvline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the best instant (ps)")
    ax.set_ylabel("CTLE output (mV, differential)")
    ax.set_title("Eye at the ADC input, by previous bit (blue 1, orange 0)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "eye.png"))


# Slot priorities (spice.py, take_slot): the lanes (calibration, segments, the logic's replay)
# and the offset bench (calibration, then the bisections after trim) are the sign-off run's long
# chains; the block decks are short and fill the cores around them.  The offset bench shares the
# lanes' priority because, one step below, its calibrations at tt and ss waited behind the lanes'
# runs for about an hour of the CI run at aeca24b and ended it.
PRIORITY = {"lane": 3, "offset": 3, "blocks": 1}
# Lanes of the sign-off run, (corner, wire)
# ff is left out: its full lane cost 12,425 CPU s standalone at 02e86e9, and with it the sign-off
# run would pass CI's 120 minutes on the slower machine. `--corner ff` runs it standalone, and
# make lane-wire2 runs tt with doubled wire loads.
LANE_SIGNOFF = {("tt", 1.0), ("ss", 1.0)}
# CPU budgets in the reference machine's seconds (benches/speed.py), calibration included
LANE_BUDGET_S = {"tt": 6000, "ss": 6000, "ff": 9000}
LANE_CAL_BUDGET_S = {"tt": 2000}


def main():
    ap = argparse.ArgumentParser(description="Topvane benches")
    ap.add_argument("mode", choices=["blocks", "offset", "lane"])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--wire", type=float)
    ap.add_argument("--dir", help="run folder when standalone (default build/bench/MODE_CORNER)")
    ap.add_argument("--row", help="blocks: only the decks behind this row of the locked limits "
                                  "(and the link model for its figures), then the row's bound on "
                                  "its figure at the corner; a miss exits non-zero")
    ap.add_argument("--seeds", help="offset: comma-separated seed names (default: CI's dies at "
                                    "the corner, offset_bench.SEEDS_BY_PROCESS; more run once "
                                    "outside CI)")
    ap.add_argument("--segments", type=int, help="lane: number of time segments")
    ap.add_argument("--stream", choices=list(STREAMS), default="full",
                    help="lane: the full stream (default) or the check stream (while designing "
                         "only)")
    ap.add_argument("--jobs", type=int,
                    help="lane: parallel workers (default: one a segment and one for the reference "
                         "window; every ngspice run also waits for a slot, spice.py)")
    ap.add_argument("--step",
                    help="lane: the receiver's step cap, e.g. 2p (default: the corner's, STEP)")
    ap.add_argument("--options", help="lane: the segments' .options line (default: the corner's, "
                                      "OPTIONS)")
    ap.add_argument("--trip-points", default="run",
                    help="lane: the reference window's guard band (G5): 'run' (default), per "
                         "slice, the interval this run's own decisions leave for each trip "
                         "point, guarded by 1 mV; or a JSON file {\"j\": mV} of trip points "
                         "of comparators j = 1..7 at the hold capacitor")
    ap.add_argument("--seed", default=LANE_SEED,
                    help=f"lane: the die's mismatch seed, or 'none' (default: {LANE_SEED!r})")
    ap.add_argument("--ctle-3sigma", action="store_true",
                    help="lane: the CTLE's input pair and its offset loop's OTA pair each at "
                         "+3 sigma of their pair offset, on top of the die (second review, case 1)")
    a = ap.parse_args()
    row = None
    if a.row:
        if a.mode != "blocks":
            ap.error("--row is a blocks option")
        row = limits_row(a.row)
        if a.wire is None:
            a.wire = row.get("at", {}).get("wire")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        folder = os.path.abspath(a.dir or os.path.join(
            ROOT, "build/bench", f"{a.mode}_" + (f"{a.row}_" if a.row else "") + a.corner
            + (f"_wire{a.wire:g}" if a.wire else "")))
        spice.standalone_context(folder, a.corner, a.wire)
    os.makedirs(folder, exist_ok=True)
    t0 = time.time()
    wire = float(os.environ.get("SIGNOFF_WIRE", a.wire or 1))
    lane_ran = False
    # the slot priority of every ngspice run of this bench (spice.py): the longest chains first
    os.environ.setdefault("TOPVANE_PRIORITY", str(PRIORITY[a.mode]))
    if a.mode == "lane" and os.environ.get("SIGNOFF_DIR") and (a.corner, wire) not in LANE_SIGNOFF:
        # not a pass: the rows read no figure here, and signoff/pending says why
        print(f"# lane: not run at {a.corner} with wire = {wire:g} in the sign-off run (cost: "
              "LANE_SIGNOFF); its rows at this corner are on signoff/pending; standalone, "
              "--corner and --wire run it", file=sys.stderr)
        failed = []
    elif a.mode == "blocks":
        failed, figs = blocks(folder, row_decks(row) if row else None)
        if row and not failed and not judge_row(row, figs):
            failed = [f"row {row['name']}"]
    elif a.mode == "offset":
        import offset_bench
        if os.environ.get("SIGNOFF_DIR") and a.corner not in offset_bench.SIGNOFF_CORNERS:
            # not a pass: the rows read no figure here, and signoff/pending says why
            print(f"# offset: not run at {a.corner} in the sign-off run (cost: "
                  "offset_bench.SIGNOFF_CORNERS); offset_residual at this corner is on "
                  "signoff/pending; standalone, --corner runs it", file=sys.stderr)
            failed = []
        else:
            failed = offset_bench.offset(folder, a.seeds.split(",") if a.seeds
                                         else None)
    else:
        stream = a.stream
        trips = None
        if a.trip_points == "run":
            trips = "run"
        elif a.trip_points:
            import json
            with open(a.trip_points) as f:
                trips = {int(j): float(v) for j, v in json.load(f).items()}
        seed = None if a.seed == "none" else a.seed
        lane_ran = True
        speed.sample()
        failed = lane(folder, segments=a.segments, stream=stream, corner=a.corner, jobs=a.jobs,
                      step=a.step, options=a.options, trips_mv=trips, seed=seed,
                      ctle_extra=ctle_pairs_3sigma() if a.ctle_3sigma else None)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    cpu = ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime
    if a.mode == "lane" and lane_ran:
        if not speed.report("lane", cpu, LANE_BUDGET_S[corner_process()]):
            print("# lane: over its CPU budget", file=sys.stderr)
    else:
        print(f"{a.mode}_cpu_s = {cpu:.1f}")
    print(f"{a.mode}_wall_s = {time.time() - t0:.1f}")
    if failed:
        print(f"# {a.mode}: failed: {', '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
