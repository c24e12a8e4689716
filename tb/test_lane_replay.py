"""The lane replay harness (tb/lane_replay.py + tb/lane_replay/lane_replay_tb.sv), pytest tests
run by tb/run_logic.py. Builds and files go under $TOPVANE_BUILD/lane_replay (build/logic in the
tree by default)."""
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from lane_replay import default_build, replay
from models import adc_codes, chain, fit_taps, isi_channel, prbs_stream

TB = Path(__file__).resolve().parent
CHANNEL = (0.2, 1.0, 0.7, 0.2)
NSYM, TRAIN = 3328, 1024


def lane_codes(nsym=NSYM, start=300):
    bits = prbs_stream(7, 6, nsym + start)[start:]
    return bits, list(adc_codes(isi_channel(bits, CHANNEL, 55.0)))


def test_replay_prbs7():
    """3,328 UI of PRBS7 through the ISI channel: clean, in seconds, decisions = sent bits."""
    bits, codes = lane_codes()
    taps = fit_taps(codes[:TRAIN], bits[:TRAIN])
    t0 = time.monotonic()
    r = replay(codes, check_from=TRAIN, **taps)
    dt = time.monotonic() - t0
    assert dt < 20, f"replay took {dt:.1f} s"
    assert r["errors"] == 0 and r["relocks"] == 0 and r["locked_throughout"] == 1, r
    assert r["bits_checked"] == 32 * (NSYM // 32 - TRAIN // 32 - 1)
    assert r["decisions"] == NSYM
    d = np.array(r["bits"])
    ref, _ = chain(codes, **taps)
    assert list(d[:-1]) == list(ref)
    assert np.count_nonzero(d[1:] != bits[1:]) == 0


def test_replay_counts_match_direct():
    """Symbols forced to the wrong full-scale code after training: the checker counts exactly
    the decisions that differ from the sent PRBS7."""
    bits, codes = lane_codes()
    taps = fit_taps(codes[:TRAIN], bits[:TRAIN])
    for s in range(TRAIN + 200, NSYM - 64, 331):
        codes[s] = 0x7F if bits[s] == 0 else 0x00
    r = replay(codes, check_from=TRAIN, **taps)
    d = np.array(r["bits"])
    wrong = int(np.count_nonzero(d[TRAIN + 32:NSYM // 32 * 32] != bits[TRAIN + 32:NSYM // 32 * 32]))
    assert wrong > 0
    assert r["errors"] == wrong and r["relocks"] == 0 and r["locked_throughout"] == 1, (r, wrong)


def test_replay_dead_front_end():
    """R5: q stuck low reads as unlocked with 0 bits checked, never as error-free."""
    r = replay([0] * NSYM, cm1=0, cp1=0, h1=0, level=50, check_from=TRAIN)
    assert r["locked_throughout"] == 0 and r["bits_checked"] == 0 and r["errors"] == 0


def test_replay_cli():
    """The CLI reads the file format, writes aligned decisions and prints the figures last."""
    bits, codes = lane_codes(nsym=1000)
    taps = fit_taps(codes[:512], bits[:512])
    default_build().mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="cli_", dir=default_build()) as d:
        qf, df = Path(d) / "q.txt", Path(d) / "dec.txt"
        lines = ["# comparator outputs, comparator 1 first"]
        lines += ["".join("1" if (c >> j) & 1 else "0" for j in range(7)) for c in codes]
        qf.write_text("\n".join(lines) + "\n")
        cmd = [sys.executable, str(TB / "lane_replay.py"), str(qf), "--check-from", "512",
               "--decisions", str(df), "--require-clean"]
        cmd += [a for k, v in taps.items() for a in (f"--{k}", str(v))]
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        out = dict(l.split(" = ") for l in r.stdout.splitlines())
        assert out["errors"] == "0" and out["locked_throughout"] == "1"
        dec = [int(v) for v in df.read_text().split()]
        assert dec[1:999] == list(bits[1:999])
        # a malformed file fails with a non-zero exit
        qf.write_text("0101\n")
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode != 0


def test_replay_check_from_edges():
    """The checker's APB-timed enable at its edge cases: check_from 0 (enabled during the soft
    reset) and 32 (enabled in the cycle before word 0): it first sees word check_from / 32,
    locks on it and checks every later word."""
    bits, codes = lane_codes(nsym=1024)
    taps = fit_taps(codes[:512], bits[:512])
    for cf in (0, 32, 64):
        r = replay(codes, check_from=cf, **taps)
        assert r["errors"] == 0 and r["locked_throughout"] == 1, (cf, r)
        assert r["bits_checked"] == 32 * (1024 // 32 - cf // 32 - 1), (cf, r)
