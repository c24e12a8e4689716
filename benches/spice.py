"""Run a plain ngspice deck body at a corner, the way the sign-off run does.

A deck body (benches/decks/*.sp) is plain ngspice: it instantiates cells by name, uses the
corner parameters {vdd} {rterm} {rscale} {cscale} {wire}, and prints figures as
"name = number" from its .control block.  This module puts the corner header (models,
.temp, .param) and the cells in front of it, runs ngspice with one thread in its own folder,
and fails loudly on any ngspice error, failed measure or unfinished analysis.

Under `signoff`, the header and the cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
standalone (while designing) this module writes an equal header itself from the locked
corners, and takes the cells from analog/*.sp.

    python3 benches/spice.py benches/decks/ctle_ac.sp --corner tt [--wire 2] [--keep DIR]
"""
import argparse
import fcntl
import glob
import os
import random
import re
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK, "asap7/models/osdi/bsimcmg.osdi")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
BAD = re.compile(r"(error|failed|aborted|timestep too small|singular matrix|"
                 r"no such vector|not available)", re.I)
# d_cosim's own reports of a co-simulation out of step with SPICE, some printed as warnings
COSIM_BAD = re.compile(r"(time reversal|time is behind vtime|output in the past|"
                       r"event is in the past|impossible delay)", re.I)


def time_step_stop(error):
    """True when a run failed because ngspice gave up on its time step."""
    return "timestep too small" in str(error).lower()


def corner_params(corner, wire=None):
    """The locked corner: process, vdd, temp and the passive spread."""
    with open(os.path.join(ROOT, "signoff/topvane.limits.toml"), "rb") as f:
        limits = tomllib.load(f)
    for c in limits["corner"]:
        if c["name"] == corner:
            p = dict(c["params"])
            if wire is not None:
                p["wire"] = wire
            return c["process"], c["vdd"], c["temp"], p
    raise SystemExit(f"no corner {corner} in the locked limits")


def header_text(corner, wire=None):
    process, vdd, temp, p = corner_params(corner, wire)
    lines = [f"* {corner}",
             f".include {PDK}/asap7/models/ngspice/7nm_{process.upper()}.pm",
             ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {k}={v}" for k, v in p.items()]
    return "\n".join(lines) + "\n"


def cells_text():
    out = []
    for path in sorted(glob.glob(os.path.join(ROOT, "analog/*.sp"))):
        with open(path) as f:
            out.append(f.read())
    return "\n".join(out)


def context():
    """(header path, cells path) of this run: signoff's, or written here for a standalone run."""
    h, n = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if h and n:
        return h, n
    raise RuntimeError("no SIGNOFF_HEADER/SIGNOFF_NETLIST: call standalone_context first")


def standalone_context(folder, corner="tt", wire=None):
    folder = os.path.abspath(folder)     # the decks run in their own folders
    os.makedirs(folder, exist_ok=True)
    h, n = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    with open(h, "w") as f:
        f.write(header_text(corner, wire))
    with open(n, "w") as f:
        f.write(cells_text())
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = h, n
    return h, n


# ngspice slots.  Every run takes one of SLOTS slots (the cores this process may use, or
# $TOPVANE_SLOTS) before it starts ngspice, and gives it back when ngspice exits: a lock on one of
# SLOTS files in $TMPDIR/topvane-slots-UID, shared by every bench, test and run on the machine.
# The sign-off run starts every bench at once and each bench starts its own runs: with no slots,
# about 18 single-thread ngspice runs shared the 8 cores in the CI run at 766ca63 (each had about
# 41 % of a core), and the lane cost 1.14-1.23 times its CPU in check runs with three or four runs
# at once (doc/failures.md, "The CI run at 766ca63 failed on its own pending list").
# Priority: a run carries $TOPVANE_PRIORITY (an integer, 0 when unset; a bench sets it for all
# its runs) and takes a free slot only while no run of a higher priority is waiting for one, so
# that the benches with the longest chains of runs (the lane at the typical corner, then the
# offset bench) are not held behind short decks that could run later: the sign-off run ends
# when its longest chain ends.  A waiting run writes a file named PRIORITY.PID.TOKEN in the
# folder's `waiting/`, removed when it gets its slot; a file whose process is gone is ignored
# and removed.  Among runs of one priority a waiting run retries every 0.25 to 0.75 s, in a
# random order of the slots: none has precedence.
def slot_count():
    return int(os.environ.get("TOPVANE_SLOTS") or len(os.sched_getaffinity(0)))


def run_priority():
    return int(os.environ.get("TOPVANE_PRIORITY") or 0)


def higher_waiting(wait_dir, prio):
    """True while a live run of a priority above prio waits for a slot."""
    for name in os.listdir(wait_dir):
        try:
            p, pid, _ = name.split(".")
            p, pid = int(p), int(pid)
        except ValueError:
            continue
        if p <= prio:
            continue
        try:
            os.kill(pid, 0)
            return True
        except ProcessLookupError:
            try:
                os.remove(os.path.join(wait_dir, name))
            except FileNotFoundError:
                pass
        except PermissionError:
            return True
    return False


def take_slot(poll=0.5):
    """An open, locked slot file (close it to give the slot back)."""
    folder = os.path.join(tempfile.gettempdir(), f"topvane-slots-{os.getuid()}")
    wait_dir = os.path.join(folder, "waiting")
    os.makedirs(wait_dir, exist_ok=True)
    n = slot_count()
    prio = run_priority()
    me = os.path.join(wait_dir, f"{prio}.{os.getpid()}.{random.getrandbits(32):08x}")
    open(me, "w").close()
    try:
        while True:
            if not higher_waiting(wait_dir, prio):
                for i in random.sample(range(n), n):
                    f = open(os.path.join(folder, f"slot{i}"), "a")
                    try:
                        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        return f
                    except BlockingIOError:
                        f.close()
            time.sleep(poll * (0.5 + random.random()))
    finally:
        os.remove(me)


def run(body, folder, name="run", extra_includes=(), params=None, stats=None):
    """Run one deck body in folder; return {figure: value}.  Raises on any failure.

    body: the deck text (or a path ending in .sp).  params: {name: value} .param lines put
    after the header (a bench's own knobs).  extra_includes: more files (levels, channel).
    stats: a dict that receives "cpu_s", the ngspice process's own CPU seconds (user + system).
    The run waits for an ngspice slot first (take_slot).
    """
    header, cells = context()
    if body.endswith(".sp") and os.path.exists(os.path.join(ROOT, body)):
        with open(os.path.join(ROOT, body)) as f:
            body = f.read()
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nosdi {OSDI}\n")
    deck = [f"* {name}", f".include {header}", f".include {cells}"]
    deck += [f".include {os.path.join(ROOT, x) if not os.path.isabs(x) else x}"
             for x in extra_includes]
    deck += [f".param {k}={v}" for k, v in (params or {}).items()]
    deck.append(body)
    if ".end" not in body.split():
        deck.append(".end")
    sp = os.path.join(folder, name + ".sp")
    with open(sp, "w") as f:
        f.write("\n".join(deck) + "\n")
    log = os.path.join(folder, name + ".log")
    slot = take_slot()
    try:
        with open(log, "w") as lf:
            p = subprocess.Popen(["ngspice", "-b", sp], cwd=folder, stdout=lf,
                                 stderr=subprocess.STDOUT)
            _, status, ru = os.wait4(p.pid, 0)      # the child's own CPU, whatever else runs
            p.returncode = os.waitstatus_to_exitcode(status)
    finally:
        slot.close()
    r = p
    if stats is not None:
        stats["cpu_s"] = ru.ru_utime + ru.ru_stime
    text = open(log, errors="replace").read()
    # a printed figure ("name = number") is never an error line, whatever its name says
    bad = [l for l in text.splitlines() if not FIGURE.match(l) and (
        COSIM_BAD.search(l) or (BAD.search(l) and "Warning" not in l and "warning" not in l))]
    if r.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {sp}:\n" + "\n".join(bad[:20]))
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if "DONE" not in text.split():
        raise RuntimeError(f"{sp}: the deck did not reach its closing 'echo DONE'")
    return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire", type=float)
    ap.add_argument("--keep", help="run folder (default: a fresh temporary one)")
    ap.add_argument("--include", action="append", default=[])
    a = ap.parse_args()
    folder = a.keep or tempfile.mkdtemp(prefix="tv_")
    standalone_context(folder, a.corner, a.wire)
    figs = run(a.deck, folder, os.path.splitext(os.path.basename(a.deck))[0], a.include)
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"# run folder: {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
