#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane_replay.py  rx_core's bring-up on the lane's codes
# ----------------------------------------------------------------------------
"""rx_core comes up from power-on in Icarus (tb/lane_replay/lane_replay_tb.sv): CAL on the
calibration record, TRAIN on the link model's codes, then LOCK and MISSION on the transistors'
codes, the PRBS7 stream continuous across the hand-over.

The calibration record (one line a tried trim, then the results):
    i v d          comparator i (0..27), signed trim v (-31..31), its decision there (0 or 1)
    final i v      comparator i's final trim
A trim is answered by monotonicity (a tried v' <= v with decision 0, or v' >= v with 1); a
record that is not monotone, repeats a trim both ways or lacks a final line is refused.

Codes: one symbol a line, the 7 thermometer bits of its slice, comparator 1 first (1111000:
comparators 1..4 high); symbol s is taken by slice s mod 4.

The stream's first PRE symbols fill the gap between cal's fall and the next word start.  TRAIN
lasts TO_TRAIN clk_core cycles, so the hand-over is found by a first run on the model's codes
alone (handover) and the second run checks that it falls on the same symbol.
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
TO_TRAIN = 2048              # TO_TRAIN's reset value, clk_core cycles
# LMS_CTRL's reset value: lms_en, cm1, h1, level and offset adapt.  cp1 stays at 0 because
# sslms's c+1, adapted on a(k-2), runs away where the first post-cursor after the CTLE is
# negative, and h1 covers that cursor.
LMS_CTRL = 0x1D01
PRE = 32                     # stream symbols before symbol 0 (the gap after cal falls)
LOCK_WORD = 32               # the checker's lock word, never counted
PRE_WORDS = 1 << 17          # words from the soft reset's release to cal (seq's start-up wait)
STATES = ["reset", "cal", "train", "lock", "mission"]
INT_FIELDS = ("cal_oor", "cal_symbols", "cal_trims_held", "seq_final_state", "train_symbols",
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


def _stream_args(image, run, stream, rec, handover, sel, to_train, lms_ctrl):
    qmem, cmem, dfile = run / "q.hex", run / "cal.hex", run / "decisions.txt"
    qmem.write_text("".join(f"{c:02x}\n" for c in stream))
    cmem.write_text("".join(f"{a:x}\n" for a in rec.table()))
    args = ["vvp", "-n", str(image), f"+qmem={qmem}", f"+nsym={len(stream) - PRE}",
            f"+handover={handover}", f"+calmem={cmem}", f"+dfile={dfile}",
            f"+to_train={to_train}", f"+lms_ctrl={lms_ctrl}", f"+sel={sel}",
            f"+pre_words={PRE_WORDS}"]
    return args, dfile


def _simulate(args, need):
    r = subprocess.run(args, capture_output=True, text=True)
    out = {}
    for line in r.stdout.splitlines():
        if " = " in line and not line.startswith("ERROR"):
            k, v = line.split(" = ", 1)
            out[k.strip()] = v.strip()
    if r.returncode != 0 or "DONE" not in r.stdout.split() or set(need) - set(out):
        err = [l for l in r.stdout.splitlines() if l.startswith("ERROR")]
        raise RuntimeError(f"simulation failed (exit {r.returncode}): "
                           + ("; ".join(err) or "no ERROR line") + f"\n{r.stdout}\n{r.stderr}")
    return out


def _check_train(to_train):
    if not 1 <= to_train < 1 << 24:
        raise ValueError("to_train out of 1 .. 2^24 - 1")


def handover(model, record, to_train=TO_TRAIN, lms_ctrl=LMS_CTRL, build_dir=None):
    """The stream symbol at which the transistors' codes take over: the first word start after
    seq leaves TRAIN, with the model's codes alone (model: codes of stream symbols -PRE ..)."""
    model = as_codes(model)
    rec = as_record(record)
    _check_train(to_train)
    build_dir = Path(build_dir) if build_dir else default_build()
    image = build(build_dir)
    run = Path(tempfile.mkdtemp(prefix="find_", dir=build_dir))
    try:
        args, _ = _stream_args(image, run, model, rec, -1, 0, to_train, lms_ctrl)
        return int(_simulate(args, ["handover_symbol"])["handover_symbol"])
    finally:
        shutil.rmtree(run, ignore_errors=True)


def bringup(model, record, handover_symbol, codes, sel=0, to_train=TO_TRAIN, lms_ctrl=LMS_CTRL,
            decisions=None, build_dir=None):
    """The whole bring-up: the model's codes (stream symbols -PRE .. handover_symbol - 1, more
    are ignored), then the transistors' codes from handover_symbol on.  Returns the printed
    figures plus 'bits' (the decision on codes[i] at index i), 'cal_trims' and 'final_trims'
    (28 each) and 'trace' [(state, first cycle, last cycle or None)].  Raises RuntimeError when
    the simulation fails, ValueError on inputs that break the rules."""
    model, codes = as_codes(model), as_codes(codes)
    rec = as_record(record)
    h = int(handover_symbol)
    if h < 0 or h % 32 or len(model) < PRE + h:
        raise ValueError(f"hand-over {h}: a word start inside the model's codes")
    if len(codes) % 32 or len(codes) < 64:
        raise ValueError("the transistors' codes: a whole number of words, at least 2")
    _check_train(to_train)
    build_dir = Path(build_dir) if build_dir else default_build()
    image = build(build_dir)
    run = Path(tempfile.mkdtemp(prefix="run_", dir=build_dir))
    try:
        return _run(image, run, model[:PRE + h] + codes, rec, h, sel, to_train, lms_ctrl,
                    decisions)
    finally:
        shutil.rmtree(run, ignore_errors=True)


def _run(image, run, stream, rec, h, sel, to_train, lms_ctrl, decisions):
    n = len(stream) - PRE - h
    args, dfile = _stream_args(image, run, stream, rec, h, sel, to_train, lms_ctrl)
    need = set(INT_FIELDS) | {"cal_trims", "seq_trace"} | {f"tap_{t}_{w}" for t in TAPS
                                                            for w in ("half", "train", "end")}
    out = _simulate(args, need)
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
    bits = [-1] * n
    for line in dfile.read_text().splitlines():
        s, d = (int(x) for x in line.split())
        if not 0 <= s < n or bits[s] != -1:
            raise RuntimeError(f"decision file: symbol {s} out of place")
        bits[s] = d
    if -1 in bits:
        raise RuntimeError(f"{bits.count(-1)} transistor symbols got no decision")
    if decisions:
        shutil.copyfile(dfile, decisions)
    out["bits"] = bits
    out["handover"], out["n_checked_codes"] = h, n
    return out


# ---- the verdict --------------------------------------------------------------------------------
def direct_errors(decisions, sent, first=LOCK_WORD):
    """Errors of the decisions against the sent bits (sent[i] the bit of the transistors'
    codes[i]) from symbol `first` on, the checker's lock word by default.  A stream that is
    stuck, dead or out of step disagrees everywhere it should not."""
    n = min(len(decisions), len(sent))
    return sum(int(decisions[i]) != int(sent[i]) for i in range(first, n))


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
    span = r["n_checked_codes"] - LOCK_WORD
    if r["bits_checked"] != span:
        fails.append(f"the checker counted {r['bits_checked']} bits, the span is {span}")
    if sent is None:
        fails.append("no sent bits: the direct comparison (R5) did not run")
    else:
        direct = direct_errors(r["bits"], sent)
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
    out += [("seq_trace", r["seq_trace"]), ("train_symbols", r["train_symbols"])]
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
    ap = argparse.ArgumentParser(description="rx_core's bring-up on the lane's codes")
    ap.add_argument("model", help="the model's codes, stream symbols -32 .. (7 bits a line)")
    ap.add_argument("record", help="calibration record (`i v decision` and `final i v` lines)")
    ap.add_argument("codes", help="the transistors' codes, from the hand-over on")
    ap.add_argument("--handover", type=int,
                    help="hand-over symbol (default: found by a first run on the model's codes)")
    ap.add_argument("--sent", help="sent bits of the transistors' codes (0/1 characters)")
    ap.add_argument("--to-train", type=int, default=TO_TRAIN, help="TO_TRAIN, clk_core cycles")
    ap.add_argument("--lms-ctrl", type=lambda s: int(s, 0), default=LMS_CTRL, help="LMS_CTRL")
    ap.add_argument("--sel", type=int, default=0, help="checker polynomial, 0 = PRBS7")
    ap.add_argument("--decisions", help="decision file to write (`i d` lines)")
    ap.add_argument("--require-clean", action="store_true",
                    help="exit 1 unless the verdict lists no failure")
    a = ap.parse_args(argv)
    try:
        sent = read_bits(a.sent) if a.sent else None
        h = a.handover
        if h is None:
            h = handover(a.model, a.record, a.to_train, a.lms_ctrl)
        r = bringup(a.model, a.record, h, a.codes, a.sel, a.to_train, a.lms_ctrl, a.decisions)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"lane_replay: {e}", file=sys.stderr)
        return 1
    fails = verdict(r, sent)
    print(f"handover_symbol = {h}")
    for k, v in figures(r):
        print(f"{k} = {v}")
    for f in fails:
        print(f"# FAIL: {f}")
    print(f"verdict_failures = {len(fails)}")
    return 1 if a.require_clean and fails else 0


if __name__ == "__main__":
    sys.exit(main())
