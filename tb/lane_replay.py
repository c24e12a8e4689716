#!/usr/bin/env python3
"""Lane replay: comparator outputs of the transistor lane through rx_core (Icarus Verilog).

Input file: one line per UI (symbol), in time order; each line is the 7 thermometer bits of the
slice that sampled that symbol as 0/1 characters, comparator 1 first: 1111000 has comparators
1..4 high (count 4, level x = +1). Blank lines and lines starting with '#' are skipped. Symbol s
of the file is taken by slice s mod 4.

The taps (cm1, cp1: FFE c-1, c+1, 6 b signed; h1: DFE tap, 8 b signed; level: DFE data level,
10 b unsigned; the slicer offset is 0) are fixed: the testbench runs rx_core in its bench mode,
writing them through the APB while rst_n is low (TAP_INIT0/1, SEQ_CTRL = 0 so that seq stays
idle, LMS_CTRL lms_en = 0 so that sslms holds them; rx_core loads them on the soft reset's
release). The checker (PRBS7 unless --sel) is enabled through the APB so that it first sees
symbol check_from (a multiple of 32); the symbols before it are training and are not checked.
No calibration runs (the trims stay at code 0).

Prints errors, bits_checked, locked_throughout, relocks, latency_symbols and decisions as
`name = value` lines. The decision file holds one decision a line, line s for symbol s of the
input (aligned: the pipeline latency is already taken out; latency_symbols states it, from the
hold edge of a word's first symbol to the rx_clk edge that brings its decision onto rx_data).
The last symbol's successor (the FFE pre-cursor input) is a repeat of the last code.

Usage:  python3 tb/lane_replay.py QFILE --cm1 -3 --cp1 -4 --h1 26 --level 48 --check-from 1024 \
            [--decisions OUT] [--sel 0]
Exit status: 0 when the simulation ran to its end, 1 when it failed (or with --require-clean
when the checker was not locked throughout, relocked or counted an error).
"""
import argparse
import hashlib
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

TB_DIR = Path(__file__).resolve().parent
ROOT = TB_DIR.parent
RTL = ["rx_deser_slice", "rx_deser", "thermo_decode", "ffe", "dfe", "sslms", "prbs_gen",
       "prbs_chk", "regs", "seq", "offset_cal", "eye_scan", "rx_core"]
SOURCES = [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [TB_DIR / "lane_replay" / "lane_replay_tb.sv"]


def default_build():
    """$TOPVANE_BUILD/lane_replay (the lane bench points it at its own run folder), read at
    each call; otherwise build/logic/lane_replay in the tree."""
    return Path(os.environ.get("TOPVANE_BUILD", str(ROOT / "build" / "logic"))) / "lane_replay"
FIELDS = ("errors", "bits_checked", "locked_throughout", "relocks", "latency_symbols", "decisions")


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
    """A path, or a sequence of 7-bit ints or 7-character strings (comparator 1 first)."""
    if isinstance(q, (str, Path)):
        return read_codes(q)
    out = []
    for v in q:
        if isinstance(v, str):
            out.append(sum(1 << j for j, ch in enumerate(v) if ch == "1"))
        else:
            out.append(int(v) & 0x7F)
    return out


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


def replay(q, cm1, cp1, h1, level, check_from, decisions=None, sel=0, build_dir=None):
    """Replay comparator outputs q through rx_core; returns a dict of the printed figures and
    'bits' (the decision list, index s = symbol s). Raises RuntimeError if the simulator fails."""
    codes = as_codes(q)
    if check_from % 32:
        raise ValueError("check_from must be a multiple of 32")
    if len(codes) < 64:
        raise ValueError("at least 64 symbols")
    build_dir = Path(build_dir) if build_dir else default_build()
    image = build(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    run = Path(tempfile.mkdtemp(prefix="run_", dir=build_dir))
    try:
        return _run(image, run, codes, cm1, cp1, h1, level, check_from, decisions, sel)
    finally:
        shutil.rmtree(run, ignore_errors=True)


def _run(image, run, codes, cm1, cp1, h1, level, check_from, decisions, sel):
    qmem = run / "q.hex"
    qmem.write_text("".join(f"{c:02x}\n" for c in codes))
    dfile = Path(decisions) if decisions else run / "decisions.txt"
    args = ["vvp", "-n", str(image), f"+qmem={qmem}", f"+nsym={len(codes)}", f"+dfile={dfile}",
            f"+cm1={cm1}", f"+cp1={cp1}", f"+h1={h1}", f"+level={level}", f"+sel={sel}",
            f"+check_from={check_from}"]
    r = subprocess.run(args, capture_output=True, text=True)
    out = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            if k.strip() in FIELDS:
                out[k.strip()] = int(v)
    if r.returncode != 0 or "DONE" not in r.stdout or set(FIELDS) - set(out):
        raise RuntimeError(f"simulation failed (exit {r.returncode}):\n{r.stdout}\n{r.stderr}")
    bits = [int(l) for l in dfile.read_text().split()]
    if len(bits) != len(codes):
        raise RuntimeError(f"{len(bits)} decisions for {len(codes)} symbols")
    out["bits"] = bits
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("qfile", help="comparator outputs, one line of 7 bits a UI, comparator 1 first")
    ap.add_argument("--cm1", type=int, required=True)
    ap.add_argument("--cp1", type=int, required=True)
    ap.add_argument("--h1", type=int, required=True)
    ap.add_argument("--level", type=int, required=True)
    ap.add_argument("--check-from", type=int, required=True, help="first checked symbol (x32)")
    ap.add_argument("--decisions", help="decision file to write (one bit a line, line s = symbol s)")
    ap.add_argument("--sel", type=int, default=0, help="checker polynomial, 0 = PRBS7")
    ap.add_argument("--require-clean", action="store_true",
                    help="exit 1 unless locked throughout with 0 errors and 0 relocks")
    a = ap.parse_args(argv)
    try:
        r = replay(a.qfile, a.cm1, a.cp1, a.h1, a.level, a.check_from, a.decisions, a.sel)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"lane_replay: {e}", file=sys.stderr)
        return 1
    for k in FIELDS:
        print(f"{k} = {r[k]}")
    if a.require_clean and not (r["locked_throughout"] and r["errors"] == 0 and r["relocks"] == 0):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
