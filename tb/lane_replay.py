#!/usr/bin/env python3
"""Lane replay: the lane's bring-up through rx_core (Icarus Verilog), from power-on, on the
transistor lane's calibration record and comparator outputs (design review R3, R5).

rx_core starts as the product does (tb/lane_replay/lane_replay_tb.sv's header gives every rule):
por_n, then the soft reset rst_n, during which the APB writes TO_TRAIN, LMS_CTRL, PRBS_CTRL
(chk_sel, chk_en = 0) and SEQ_CTRL = 1; seq then runs by itself: CAL (offset_cal at its
production parameters, SETTLE = 2, N_AVG = 4), TRAIN (sslms from TAP_INIT's reset values), LOCK,
MISSION. The comparators' outputs are modelled:
  - in CAL from the calibration record: comparator i = 7k + j - 1 (slice k, comparator j) puts
    out the record's decision at rx_core's present trim of i when cal_thr = j, else the ideal
    comparator at threshold cal_thr's level (1 for j < cal_thr, 0 for j > cal_thr); a trim that
    the record cannot answer stops the run (RuntimeError);
  - then the lane's codes: the training window, symbols 0 .. n_train-1, replayed pass after pass
    until seq leaves TRAIN; at the end of the pass during which it left, symbols n_train ..
    n_total-1 follow. The PRBS checker is enabled (PRBS_CTRL, timed) so that its first word is
    the one starting with symbol n_train: it judges only the held-out symbols; the first of its
    words is its lock word, so bits_checked = n_total - n_train - 32.
rx_core's calibrated trims must equal the record's final trims (cal_trims_match).

The calibration record (the transistor lane's cal transient: a bench-rate copy of offset_cal,
N_AVG = 1, one decision a trial, searching every comparator's trim closed loop) is a text file:
    # comment lines and blank lines are skipped
    i v d          one tried trim: comparator i (0..27), signed trim v = (ts ? +mag : -mag),
                   -31..31, and the comparator's decision there (1 = more ones)
    final i v      comparator i's final trim (one line for each of the 28)
The decision is monotone in v (1 for v <= lo_i, 0 for v >= lo_i + 1), so a trim v is answered
by a tried v' <= v with decision 0 (0), or a tried v' >= v with decision 1 (1); any other trim
cannot be answered. A record that is not monotone, repeats a trim with two decisions or lacks a
final line is refused (ValueError).

Comparator outputs (codes): one line per UI (symbol) in time order, the 7 thermometer bits of the
slice that sampled it as 0/1 characters, comparator 1 first (1111000: comparators 1..4 high);
blank lines and lines starting with '#' are skipped; symbol s is taken by slice s mod 4.

Settings written through the APB for the lane: TO_TRAIN and LMS_CTRL at their reset values
(rtl/regs.sv), written so that the run states them: TO_TRAIN = 2048 clk_core cycles (65,536 UI:
64 passes of a 1024-UI window, gear 0 for the first 1024 cycles, gear 2 for the rest) and
LMS_CTRL = 0x1D01 (lms_en, cm1, h1, level and offset adapt; cp1 stays at TAP_INIT's 0: with h1
on the first post-cursor, c+1 is redundant, and sslms's c+1, adapted on a_{k-2}, runs away when
the first post-cursor after the CTLE is negative, as on the lane's codes: doc/failures.md,
"Lane bring-up").

Prints (`name = value`): cal_trims_match, cal_trims_held (the trims at the end are those of
cal_done), cal_oor, seq_<state>_end_cycle (rx_clk edges since power-on), seq_trace,
tap_<tap>_half (TRAIN's cycle floor(to_train / 2), where seq's gear steps from fast to slow),
tap_<tap>_train (its last cycle) and tap_<tap>_end, training_passes, errors, bits_checked,
locked_throughout, relocks, latency_symbols (hold edge of a word's first symbol to the rx_clk
edge that brings its decision onto rx_data), decisions and, given the sent bits, errors_direct
(the decisions against them over the checker's span) and the verdict.

Usage:  python3 tb/lane_replay.py QFILE CAL_RECORD --n-train 1024 [--sent BITS] \
            [--to-train 1024] [--lms-ctrl 0x1D01] [--sel 0] [--decisions OUT] [--require-clean]
Exit status: 0 when the simulation ran to its end, 1 when it failed (or, with --require-clean,
when the verdict lists any failure; without --sent the direct comparison cannot run, which is one).
"""
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

TB_DIR = Path(__file__).resolve().parent
ROOT = TB_DIR.parent
RTL = ["rx_deser_slice", "rx_deser", "thermo_decode", "ffe", "dfe", "sslms", "prbs_gen",
       "prbs_chk", "regs", "seq", "offset_cal", "eye_scan", "rx_core"]
SOURCES = [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [TB_DIR / "lane_replay" / "lane_replay_tb.sv"]

M = 31                       # largest trim magnitude (offset_cal TRIM_W = 6)
NCMP = 28
TO_TRAIN = 2048              # TO_TRAIN's reset value, clk_core cycles (see the docstring)
LMS_CTRL = 0x1D01            # LMS_CTRL's reset value: cp1 held (see the docstring)
STATES = ["reset", "cal", "train", "lock", "mission"]
INT_FIELDS = ("cal_oor", "cal_symbols", "cal_trims_held", "seq_final_state", "training_passes",
              "errors", "bits_checked", "locked_throughout", "relocks", "latency_symbols",
              "decisions")
TAPS = ("cm1", "cp1", "h1", "level", "offset")


def default_build():
    """$TOPVANE_BUILD/lane_replay (the lane bench points it at its own run folder), read at
    each call; otherwise build/logic/lane_replay in the tree."""
    return Path(os.environ.get("TOPVANE_BUILD", str(ROOT / "build" / "logic"))) / "lane_replay"


# ---- inputs -------------------------------------------------------------------------------------
def read_codes(path):
    """The input file as 7-bit codes (bit j-1 = comparator j)."""
    codes = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        t = line.strip()
        if not t or t.startswith("#"):
            continue
        if len(t) != 7 or set(t) - {"0", "1"}:
            raise ValueError(f"{path}:{n}: expected 7 characters of 0/1, got {t!r}")
        codes.append(sum(1 << j for j, ch in enumerate(t) if ch == "1"))
    return codes


def as_codes(q):
    """A path, or a sequence of 7-bit ints, 7-character strings (comparator 1 first) or rows of
    seven 0/1 values (comparator 1 first)."""
    if isinstance(q, (str, Path)):
        return read_codes(q)
    out = []
    for v in q:
        if isinstance(v, str):
            out.append(sum(1 << j for j, ch in enumerate(v) if ch == "1"))
        elif hasattr(v, "__len__"):
            if len(v) != 7:
                raise ValueError(f"a row of comparator outputs has {len(v)} values, not 7")
            out.append(sum(1 << j for j, b in enumerate(v) if int(b)))
        else:
            out.append(int(v) & 0x7F)
    return out


@dataclass
class Record:
    """The calibration record: tried[i] = {v: decision}, final[i] = v."""
    tried: list = field(default_factory=lambda: [dict() for _ in range(NCMP)])
    final: list = field(default_factory=lambda: [None] * NCMP)

    def answer(self, i, v):
        """The decision of comparator i at trim v by monotonicity, or None."""
        t = self.tried[i]
        if v in t:
            return t[v]
        if any(d == 0 and u <= v for u, d in t.items()):
            return 0
        if any(d == 1 and u >= v for u, d in t.items()):
            return 1
        return None

    def table(self):
        """28 x 63 entries, 63 i + v + 31: 0, 1, or 2 (no answer)."""
        out = []
        for i in range(NCMP):
            for v in range(-M, M + 1):
                a = self.answer(i, v)
                out.append(2 if a is None else a)
        return out

    def check(self, where="record"):
        for i in range(NCMP):
            if self.final[i] is None:
                raise ValueError(f"{where}: no final trim for comparator {i}")
            ones = [v for v, d in self.tried[i].items() if d == 1]
            zeros = [v for v, d in self.tried[i].items() if d == 0]
            if ones and zeros and max(ones) >= min(zeros):
                raise ValueError(f"{where}: comparator {i} is not monotone (decision 1 at trim "
                                 f"{max(ones)}, 0 at {min(zeros)})")
        return self

    def write(self, path):
        lines = ["# calibration record: `i v decision` a tried trim, `final i v` the result"]
        for i in range(NCMP):
            lines += [f"{i} {v} {d}" for v, d in self.tried[i].items()]
        lines += [f"final {i} {v}" for i, v in enumerate(self.final)]
        Path(path).write_text("\n".join(lines) + "\n")


def read_record(path):
    """Parse a calibration record file (format in the module docstring); raises ValueError."""
    rec = Record()
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        t = line.split()
        if not t or t[0].startswith("#"):
            continue
        where = f"{path}:{n}"
        try:
            if t[0] == "final" and len(t) == 3:
                i, v = int(t[1]), int(t[2])
                d = None
            elif len(t) == 3:
                i, v, d = int(t[0]), int(t[1]), int(t[2])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{where}: expected `i v decision` or `final i v`, got {line!r}")
        if not 0 <= i < NCMP or not -M <= v <= M or d not in (None, 0, 1):
            raise ValueError(f"{where}: out of range: {line!r}")
        if d is None:
            if rec.final[i] is not None:
                raise ValueError(f"{where}: a second final trim for comparator {i}")
            rec.final[i] = v
        elif rec.tried[i].get(v, d) != d:
            raise ValueError(f"{where}: comparator {i} at trim {v} recorded as both 0 and 1")
        else:
            rec.tried[i][v] = d
    return rec.check(str(path))


def as_record(record):
    return record.check() if isinstance(record, Record) else read_record(record)


# ---- the run ------------------------------------------------------------------------------------
def build(build_dir=None):
    """Compile once per source content; returns the vvp image."""
    build_dir = Path(build_dir) if build_dir else default_build()
    h = hashlib.sha1()
    for s in SOURCES:
        h.update(s.read_bytes())
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / f"lane_replay_{h.hexdigest()[:12]}.vvp"
    if not image.exists():
        tmp = image.with_suffix(".tmp")
        r = subprocess.run(["iverilog", "-g2012", "-s", "lane_replay_tb", "-o", str(tmp)]
                           + [str(s) for s in SOURCES], capture_output=True, text=True)
        errs = [l for l in r.stderr.splitlines() if "sorry: constant selects" not in l]
        if r.returncode != 0:
            raise RuntimeError("iverilog failed:\n" + "\n".join(errs))
        tmp.replace(image)
        for old in build_dir.glob("lane_replay_*.vvp"):
            if old != image:
                old.unlink()
    return image


def bringup(q, record, n_train, sel=0, to_train=TO_TRAIN, lms_ctrl=LMS_CTRL, decisions=None,
            build_dir=None):
    """The bring-up replay of comparator outputs q (n_total symbols) with a calibration record
    (a path or a Record). Returns a dict of the printed figures, plus 'bits' (decision of symbol
    s at index s - n_train, s = n_train .. n_total-1), 'cal_trims' and 'final_trims' (lists of
    28), 'trace' [(state, first cycle, last cycle or None)]. Raises RuntimeError if the
    simulation fails, ValueError on inputs that break the rules."""
    codes = as_codes(q)
    rec = as_record(record)
    n_total = len(codes)
    if n_train < 32 or n_train % 32 or (n_total - n_train) % 32 or n_total - n_train < 64:
        raise ValueError("n_train a multiple of 32, n_total - n_train a multiple of 32 and >= 64")
    if not 1 <= to_train < 1 << 24:
        raise ValueError("to_train out of 1 .. 2^24 - 1")
    build_dir = Path(build_dir) if build_dir else default_build()
    image = build(build_dir)
    run = Path(tempfile.mkdtemp(prefix="run_", dir=build_dir))
    try:
        return _run(image, run, codes, rec, n_train, sel, to_train, lms_ctrl, decisions)
    finally:
        shutil.rmtree(run, ignore_errors=True)


def _run(image, run, codes, rec, n_train, sel, to_train, lms_ctrl, decisions):
    n_total = len(codes)
    qmem, cmem, dfile = run / "q.hex", run / "cal.hex", run / "decisions.txt"
    qmem.write_text("".join(f"{c:02x}\n" for c in codes))
    cmem.write_text("".join(f"{a:x}\n" for a in rec.table()))
    max_passes = to_train * 32 // n_train + 3
    args = ["vvp", "-n", str(image), f"+qmem={qmem}", f"+nsym={n_total}", f"+ntrain={n_train}",
            f"+calmem={cmem}", f"+dfile={dfile}", f"+to_train={to_train}",
            f"+lms_ctrl={lms_ctrl}", f"+sel={sel}", f"+max_passes={max_passes}"]
    r = subprocess.run(args, capture_output=True, text=True)
    out = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("ERROR"):
            k, v = line.split(" = ", 1)
            out[k.strip()] = v.strip()
    need = set(INT_FIELDS) | {"cal_trims", "seq_trace"} | {f"tap_{t}_{w}" for t in TAPS
                                                            for w in ("half", "train", "end")}
    if r.returncode != 0 or "DONE" not in r.stdout.split() or need - set(out):
        err = [l for l in r.stdout.splitlines() if l.startswith("ERROR")]
        raise RuntimeError(f"simulation failed (exit {r.returncode}): "
                           + ("; ".join(err) or "no ERROR line") + f"\n{r.stdout}\n{r.stderr}")
    for k in list(out):
        if k in INT_FIELDS or k.startswith("tap_") or k.endswith("_cycle"):
            out[k] = int(out[k])
    out["cal_trims"] = [int(v) for v in out["cal_trims"].split(",")]
    out["final_trims"] = list(rec.final)
    out["cal_trims_match"] = int(out["cal_trims"] == out["final_trims"])
    trace = []
    for item in out["seq_trace"].split(","):
        m = re.fullmatch(r"(\w+):(\d+)-(\d*)", item)
        if not m:
            raise RuntimeError(f"unparsed seq_trace item {item!r}")
        trace.append((m.group(1), int(m.group(2)), int(m.group(3)) if m.group(3) else None))
    out["trace"] = trace
    bits = [-1] * (n_total - n_train)
    for line in dfile.read_text().splitlines():
        s, d = (int(x) for x in line.split())
        if not n_train <= s < n_total or bits[s - n_train] != -1:
            raise RuntimeError(f"decision file: symbol {s} out of place")
        bits[s - n_train] = d
    if -1 in bits:
        raise RuntimeError(f"{bits.count(-1)} held-out symbols got no decision")
    if decisions:
        shutil.copyfile(dfile, decisions)
    out["bits"] = bits
    out["n_train"], out["n_total"] = n_train, n_total
    return out


# ---- the verdict --------------------------------------------------------------------------------
def direct_errors(r, sent):
    """Errors of the decisions against the sent bits (sent[s] = symbol s) over the checker's
    span: the held-out symbols after its lock word, n_train + 32 .. n_total - 1."""
    lo = r["n_train"] + 32
    return sum(int(d != int(sent[s])) for s, d in enumerate(r["bits"], r["n_train"]) if s >= lo)


def verdict(r, sent=None):
    """The bring-up's failures (an empty list is a pass): trims unlike the record's, seq not in
    the order RESET, CAL, TRAIN, LOCK, MISSION, the checker not locked throughout or relocked,
    its errors or bits unlike the direct comparison's (R5), or no sent bits to compare with."""
    fails = []
    if not r["cal_trims_match"]:
        bad = [i for i in range(NCMP) if r["cal_trims"][i] != r["final_trims"][i]]
        fails.append(f"rx_core's trims differ from the record's final trims at comparators {bad}")
    if not r["cal_trims_held"]:
        fails.append("rx_core's trims moved after the calibration")
    states = [s for s, _, _ in r["trace"]]
    if states != STATES:
        fails.append(f"seq went {' -> '.join(states)}, not {' -> '.join(STATES)}")
    if not r["locked_throughout"] or r["relocks"]:
        fails.append(f"the PRBS checker was not locked throughout ({r['locked_throughout']}) or "
                     f"relocked ({r['relocks']}) (R5)")
    span = r["n_total"] - r["n_train"] - 32
    if r["bits_checked"] != span:
        fails.append(f"the checker counted {r['bits_checked']} bits, the held-out span is {span}")
    if sent is None:
        fails.append("no sent bits: the direct comparison (R5) did not run")
    else:
        direct = direct_errors(r, sent)
        r["errors_direct"] = direct
        if direct != r["errors"]:
            fails.append(f"the checker's {r['errors']} errors disagree with the direct "
                         f"comparison's {direct} (R5)")
    return fails


def figures(r):
    """The run's figures as (name, value) in print order."""
    out = [("cal_trims_match", r["cal_trims_match"]), ("cal_trims_held", r["cal_trims_held"]),
           ("cal_oor", r["cal_oor"])]
    out += [(f"seq_{s}_end_cycle", r[f"seq_{s}_end_cycle"]) for s in STATES
            if f"seq_{s}_end_cycle" in r]
    out += [("seq_trace", r["seq_trace"]), ("training_passes", r["training_passes"])]
    out += [(f"tap_{t}_{w}", r[f"tap_{t}_{w}"]) for w in ("half", "train", "end") for t in TAPS]
    out += [(k, r[k]) for k in ("errors", "bits_checked", "locked_throughout", "relocks",
                                "latency_symbols", "decisions")]
    if "errors_direct" in r:
        out.append(("errors_direct", r["errors_direct"]))
    return out


def read_bits(path):
    """Sent bits: 0/1 characters, any layout (whitespace and '#' comment lines ignored)."""
    text = "".join(l for l in Path(path).read_text().splitlines() if not l.lstrip().startswith("#"))
    text = "".join(text.split())
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{path}: expected 0/1 characters")
    return [int(c) for c in text]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("qfile", help="comparator outputs, one line of 7 bits a UI, comparator 1 first")
    ap.add_argument("record", help="calibration record (`i v decision` and `final i v` lines)")
    ap.add_argument("--n-train", type=int, required=True, help="training window, symbols (x32)")
    ap.add_argument("--sent", help="sent bits, symbol 0 first (0/1 characters)")
    ap.add_argument("--to-train", type=int, default=TO_TRAIN, help="TO_TRAIN, clk_core cycles")
    ap.add_argument("--lms-ctrl", type=lambda s: int(s, 0), default=LMS_CTRL, help="LMS_CTRL")
    ap.add_argument("--sel", type=int, default=0, help="checker polynomial, 0 = PRBS7")
    ap.add_argument("--decisions", help="decision file to write (`s d` lines, held-out symbols)")
    ap.add_argument("--require-clean", action="store_true",
                    help="exit 1 unless the verdict lists no failure")
    a = ap.parse_args(argv)
    try:
        sent = read_bits(a.sent) if a.sent else None
        r = bringup(a.qfile, a.record, a.n_train, a.sel, a.to_train, a.lms_ctrl, a.decisions)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"lane_replay: {e}", file=sys.stderr)
        return 1
    fails = verdict(r, sent)
    for k, v in figures(r):
        print(f"{k} = {v}")
    for f in fails:
        print(f"# FAIL: {f}")
    print(f"verdict_failures = {len(fails)}")
    return 1 if a.require_clean and fails else 0


if __name__ == "__main__":
    sys.exit(main())
