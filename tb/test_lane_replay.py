# ----------------------------------------------------------------------------
# test_lane_replay.py  the lane's bring-up on the link model's codes
# ----------------------------------------------------------------------------
"""The lane here is the link model's: the 16 dB channel with both aggressors, the two-stage CTLE
as fitted at tt (below), the T&H at tt and held values at the model's best post-equaliser
instant, then 28 comparators with seeded offsets (sigma 20 mV, seed 11), 2.3 mV trim steps and
1 mV of decision noise (seed 12), whose noise-free search at each comparator's own threshold is
the calibration record.  One stream serves both sides of the hand-over: the codes up to the
hand-over stand for the model's, the 2080 after it for the transistors'."""
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

import models
from lane_replay import (LOCK_WORD, PRE, Record, bringup, default_build, handover, read_record,
                         verdict)

TB = Path(__file__).resolve().parent
sys.path[:0] = [str(TB.parent / "model"), str(TB.parent / "benches")]

N_CHECK = 2080                         # lock word and 2048 checked bits
TO_TRAIN = 2048
N_STREAM = 32 * (TO_TRAIN + 64) + N_CHECK
LEAD = 1024                            # bits sent before stream symbol -PRE
# The CTLE: ctle.fit_rational of benches/decks/ctle_ac.sp at tt (commit c5ea950): K 0.6851,
# zero 1.397 GHz, poles 8.953, 23.86, 62.77 GHz, excess delay 0.21 ps
CTLE = dict(k=0.6851, fz_ghz=[1.397], fp_ghz=[8.953, 23.86, 62.77], td_ps=0.21)
T_S_PS, TH_BW_GHZ = 22.42, 48.93       # the T&H at tt
SIGMA_OFF_MV, STEP_MV, NOISE_MV = 20.0, 2.3, 1.0


def link_model_samples(n=PRE + N_STREAM):
    """Held values (mV) of stream symbols -PRE .. and the victim's bits."""
    import stimulus
    from topvane import adc, bench, channel, ctle, stat, th
    from topvane import link
    fe = bench.FrontEnd.__new__(bench.FrontEnd)
    fe.ctle = ctle.Ctle(CTLE["k"], np.array(CTLE["fz_ghz"]), np.array(CTLE["fp_ghz"]),
                        CTLE["td_ps"])
    fe.th = th.TrackHold(T_S_PS, TH_BW_GHZ)
    fe.thr = adc.nominal_mv()
    fe.term = channel.Termination.of({})
    fe.imp = stat.Impairments(case2=False)
    pl, _ = fe.pulses("16db", held=True)
    best = bench.best_eye(pl, fe, 0.0).best_s
    total = LEAD + n + 64
    bits = (stimulus.prbs(7, total, 0x7F), stimulus.prbs(11, total, 0x7FF),
            stimulus.prbs(15, total, 0x7FFF))
    v = link.samples(pl, bits, [best], 0.0, True, LEAD + np.arange(n))[0]
    return v, bits[0][LEAD:LEAD + n].astype(int)


def comparators(seed=11):
    return models.Comparators(np.random.default_rng(seed).normal(0.0, SIGMA_OFF_MV, 28), STEP_MV,
                              noise_mv=NOISE_MV, seed=seed + 1)


@pytest.fixture(scope="module")
def lane():
    """(stream codes from symbol -PRE, their sent bits, calibration Record)."""
    v, sent = link_model_samples()
    cmp_ = comparators()
    tried, final = cmp_.cal_record()
    return list(cmp_.codes(v)), sent, Record(tried, final)


def split(lane, to_train, n=N_CHECK):
    """The hand-over for to_train, the transistors' side of the stream and its sent bits."""
    codes, sent, rec = lane
    h = handover(codes, rec, to_train=to_train)
    lo = PRE + h
    return h, list(codes[lo:lo + n]), list(sent[lo:lo + n])


def zero_forcing(codes, sent):
    """cm1, h1 (cp1 held at 0) and the mean |z| that zero-force the codes' own cursors:
    x_k = c_-1 a_{k+1} + c_0 a_k + c_1 a_{k-1} + ..., so 16 c_-1 + cm1 c_0 = 0, h1 = 16 c_1,
    mean |z| = 16 c_0."""
    x = 2.0 * np.array([bin(c).count("1") for c in codes]) - 7
    a = 2.0 * np.asarray(sent, dtype=float) - 1
    k = np.arange(2, len(x) - 1)
    A = np.stack([a[k + 1], a[k], a[k - 1], a[k - 2], np.ones(len(k))], axis=1)
    c = np.linalg.lstsq(A, x[k], rcond=None)[0]
    return {"cm1": -16 * c[0] / c[1], "h1": 16 * c[2], "level": 16 * c[1]}


def test_bringup_link_model(lane):
    """From power-on: rx_core's trims equal the record's, seq runs RESET -> CAL -> TRAIN -> LOCK
    -> MISSION (TRAIN exactly TO_TRAIN cycles), training converges (taps off their rails,
    within 2 from TRAIN's gear step to its end, cm1 and h1 within 1.5 and 4 of the training
    codes' zero forcing, the level within 16 of their mean |z|), and the 2048 bits after the
    hand-over are error-free with the checker locked throughout, agreeing with the direct
    comparison."""
    codes, sent, rec = lane
    assert max(abs(v) for v in rec.final) >= 8, "the offsets should need real trims"
    h, tcodes, tsent = split(lane, TO_TRAIN)
    r = bringup(codes, rec, h, tcodes)
    fails = verdict(r, tsent)
    zf = zero_forcing(codes[PRE:PRE + h], sent[PRE:PRE + h])
    print({k: r[k] for k in r if k.startswith(("tap_", "seq_")) or k in
           ("train_symbols", "errors", "bits_checked", "errors_direct")}, zf)
    assert fails == [], fails
    assert r["cal_trims_match"] == 1 and r["cal_oor"] == 0
    at = {s: (a, b) for s, a, b in r["trace"]}
    assert at["train"][1] - at["train"][0] + 1 == TO_TRAIN
    assert 32 * TO_TRAIN <= h < 32 * (TO_TRAIN + 16)
    rails = {"cm1": (-32, 31), "cp1": (-32, 31), "h1": (-128, 127), "level": (0, 1023),
             "offset": (-128, 127)}
    for t, (lo, hi) in rails.items():
        assert lo < r[f"tap_{t}_train"] < hi, t
        assert abs(r[f"tap_{t}_train"] - r[f"tap_{t}_half"]) <= 2, t
    assert r["tap_cp1_end"] == 0                  # held (LMS_CTRL en_cp1 = 0)
    for t, tol in (("cm1", 1.5), ("h1", 4.0), ("level", 16.0)):
        assert abs(r[f"tap_{t}_train"] - zf[t]) <= tol, (t, r[f"tap_{t}_train"], zf[t])
    assert r["errors"] == 0 and r["errors_direct"] == 0
    assert r["bits_checked"] == N_CHECK - LOCK_WORD >= 2032
    assert r["latency_symbols"] == 146


def test_handover_is_checked(lane):
    """A hand-over a word away from where seq leaves TRAIN stops the run, either side."""
    codes, _, rec = lane
    h, tcodes, _ = split(lane, 64)
    for wrong in (h - 32, h + 32):
        with pytest.raises(RuntimeError, match="TRAIN"):
            bringup(codes, rec, wrong, tcodes, to_train=64)


def test_model_stream_too_short_fails(lane):
    """Model codes that end before seq leaves TRAIN: the search for the hand-over fails."""
    codes, _, rec = lane
    with pytest.raises(RuntimeError, match="still in TRAIN"):
        handover(codes[:PRE + 32 * 100], rec, to_train=256)


def test_record_that_cannot_answer_fails(lane):
    """A record missing the trial of one comparator whose decision was its largest 1 (no other
    trial answers it by monotonicity): rx_core's query at that trim stops the run (RuntimeError
    naming the comparator and the trim), never a default decision."""
    codes, _, rec = lane
    i = 9
    tried = [dict(t) for t in rec.tried]
    v2 = max(v for v, d in tried[i].items() if d == 1)
    del tried[i][v2]
    bad = Record(tried, list(rec.final))
    assert bad.answer(i, v2) is None
    with pytest.raises(RuntimeError, match=f"comparator {i} .*trim {v2}"):
        handover(codes, bad, to_train=64)


def test_record_rules(tmp_path):
    """The record file: parsed back as written; refused when not monotone, with a trim recorded
    both ways, without a final trim or with a malformed line."""
    cmp_ = comparators(seed=5)
    tried, final = cmp_.cal_record()
    rec = Record(tried, final)
    p = tmp_path / "cal.txt"
    rec.write(p)
    back = read_record(p)
    assert back.tried == rec.tried and back.final == rec.final
    lines = p.read_text().splitlines()
    first = next(l for l in lines if l[0].isdigit())
    i, v, d = (int(x) for x in first.split())
    cases = {
        "not monotone": lines + [f"{i} {v + (1 if d == 0 else -1)} {1 - d}"],
        "both ways": lines + [f"{i} {v} {1 - d}"],
        "no final": [l for l in lines if l != f"final 0 {final[0]}"],
        "malformed": lines + ["3 4"],
        "out of range": lines + ["3 40 1"],
    }
    for name, text in cases.items():
        p.write_text("\n".join(text) + "\n")
        try:
            read_record(p)
        except ValueError:
            continue
        pytest.fail(f"a record with a fault ({name}) was read")


def test_trims_unlike_the_record_fail(lane):
    """A record whose final trim differs from where its own decisions lead: rx_core's trims
    disagree (cal_trims_match = 0) and the verdict fails."""
    codes, _, rec = lane
    final = list(rec.final)
    final[3] += 1 if final[3] < 31 else -1
    bad = Record(rec.tried, final)
    h, tcodes, tsent = split(lane, 256)
    r = bringup(codes, bad, h, tcodes, to_train=256)
    assert r["cal_trims_match"] == 0
    assert any("trims differ" in f for f in verdict(r, tsent))


def test_checker_relock_fails(lane):
    """40 symbols after the hand-over forced to the opposite full-scale code: the checker loses
    lock and relocks; the run is not clean (R5)."""
    _, _, rec = lane
    h, tcodes, tsent = split(lane, 256)
    for i in range(1000, 1040):
        tcodes[i] = 0x00 if tsent[i] else 0x7F
    r = bringup(lane[0], rec, h, tcodes, to_train=256)
    fails = verdict(r, tsent)
    assert r["relocks"] >= 1 and r["locked_throughout"] == 0
    assert any("relocked" in f for f in fails), fails


def test_counts_match_direct(lane):
    """Isolated symbols forced to the wrong full-scale code: the checker counts exactly the
    decisions that differ from the sent PRBS7, without a relock."""
    _, _, rec = lane
    h, tcodes, tsent = split(lane, 256)
    for i in range(200, N_CHECK - 64, 331):
        tcodes[i] = 0x7F if tsent[i] == 0 else 0x00
    r = bringup(lane[0], rec, h, tcodes, to_train=256)
    fails = verdict(r, tsent)
    assert r["errors_direct"] > 0
    assert r["errors"] == r["errors_direct"] and r["relocks"] == 0, \
        (r["errors"], r["errors_direct"])
    assert not any("disagree" in f for f in fails), fails


def test_dead_front_end(lane):
    """R5: comparator outputs stuck at 0 after the hand-over: the checker never locks, 0 bits
    checked, and the verdict fails (never read as error-free)."""
    codes, _, rec = lane
    h, _, tsent = split(lane, 64)
    r = bringup(codes, rec, h, [0] * N_CHECK, to_train=64)
    assert r["locked_throughout"] == 0 and r["bits_checked"] == 0 and r["errors"] == 0
    assert verdict(r, tsent)


def test_cli(lane):
    """The CLI reads the file formats, finds the hand-over, writes the decisions and exits 0 on
    a clean bring-up with --require-clean; without the sent bits, or with a malformed record,
    it exits 1."""
    codes, sent, rec = lane
    h, tcodes, tsent = split(lane, 256)
    default_build().mkdir(parents=True, exist_ok=True)
    bits = lambda c: "".join("1" if (c >> j) & 1 else "0" for j in range(7))  # noqa: E731
    with tempfile.TemporaryDirectory(prefix="cli_", dir=default_build()) as d:
        mf, qf, cf, sf, df = (Path(d) / n for n in ("m.txt", "q.txt", "cal.txt", "sent.txt",
                                                    "dec.txt"))
        mf.write_text("\n".join(["# model"] + [bits(c) for c in codes]) + "\n")
        qf.write_text("\n".join(["# transistors"] + [bits(c) for c in tcodes]) + "\n")
        rec.write(cf)
        sf.write_text("".join(str(b) for b in tsent) + "\n")
        cmd = [sys.executable, str(TB / "lane_replay.py"), str(mf), str(cf), str(qf),
               "--to-train", "256", "--decisions", str(df), "--require-clean"]
        r = subprocess.run(cmd + ["--sent", str(sf)], capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        out = dict(l.split(" = ", 1) for l in r.stdout.splitlines() if " = " in l)
        assert out["errors"] == "0" and out["locked_throughout"] == "1"
        assert out["handover_symbol"] == str(h) and out["verdict_failures"] == "0"
        dec = dict(tuple(int(x) for x in l.split()) for l in df.read_text().splitlines())
        assert sorted(dec) == list(range(N_CHECK))
        assert all(dec[i] == tsent[i] for i in range(N_CHECK))
        r = subprocess.run(cmd + ["--handover", str(h)], capture_output=True, text=True)
        assert r.returncode == 1 and "direct comparison (R5) did not run" in r.stdout
        cf.write_text("0 0\n")
        r = subprocess.run(cmd + ["--sent", str(sf)], capture_output=True, text=True)
        assert r.returncode == 1
