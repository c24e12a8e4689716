"""The lane's bring-up replay (tb/lane_replay.py + tb/lane_replay/lane_replay_tb.sv), pytest
tests run by tb/run_logic.py. Builds and files go under $TOPVANE_BUILD/lane_replay (build/logic
in the tree by default).

The lane here is the link model's (model/topvane): the 16 dB channel with both aggressors
(PRBS7 victim, PRBS11 and PRBS15 aggressors, the lane's seeds), the two-stage CTLE as fitted to
benches/decks/ctle_ac.sp at tt (below), the T&H's t_s and bandwidth at tt (the datasheet's block
figures), held values at the model's best post-equaliser instant; then 28 comparators with seeded
offsets (sigma 20 mV, seed 11), 2.3 mV trim steps and 1 mV of decision noise (seed 12), as
tb/test_rx_core.py's test_bringup, whose noise-free search at each comparator's own threshold
is the calibration record (models.cal_search) and whose final trims make the codes.
"""
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

import models
from lane_replay import Record, bringup, default_build, read_record, verdict

TB = Path(__file__).resolve().parent
sys.path[:0] = [str(TB.parent / "model"), str(TB.parent / "benches")]

N_TRAIN, N_TOTAL = 1024, 3168          # the lane's full stream (>= 1016 UI, 2112 checked bits)
LEAD = 1024                            # bits sent before symbol 0 (the lane's LEAD)
# The CTLE: ctle.fit_rational of benches/decks/ctle_ac.sp at tt (`python3 benches/spice.py
# benches/decks/ctle_ac.sp --corner tt`, commit c5ea950): K 0.6851, zero 1.397 GHz, poles 8.953,
# 23.86, 62.77 GHz, excess delay 0.21 ps; 0.020 % worst error; 12.2 dB of peaking at 8 GHz.
CTLE = dict(k=0.6851, fz_ghz=[1.397], fp_ghz=[8.953, 23.86, 62.77], td_ps=0.21)
T_S_PS, TH_BW_GHZ = 22.42, 48.93       # the T&H at tt (datasheet, "Blocks")
SIGMA_OFF_MV, STEP_MV, NOISE_MV = 20.0, 2.3, 1.0


def link_model_samples(n_total=N_TOTAL):
    """Held values (mV) of the lane's symbols 0 .. n_total-1 and the victim's bits."""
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
    n = LEAD + n_total + 64
    bits = (stimulus.prbs(7, n, 0x7F), stimulus.prbs(11, n, 0x7FF), stimulus.prbs(15, n, 0x7FFF))
    v = link.samples(pl, bits, [best], 0.0, True, LEAD + np.arange(n_total))[0]
    return v, bits[0][LEAD:LEAD + n_total].astype(int)


def comparators(seed=11):
    return models.Comparators(np.random.default_rng(seed).normal(0.0, SIGMA_OFF_MV, 28), STEP_MV,
                              noise_mv=NOISE_MV, seed=seed + 1)


@pytest.fixture(scope="module")
def lane():
    """(codes, sent bits, calibration Record) of the link model's lane."""
    v, sent = link_model_samples()
    cmp_ = comparators()
    tried, final = cmp_.cal_record()
    return list(cmp_.codes(v)), sent, Record(tried, final)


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
    """From power-on on the link model's lane: rx_core's trims equal the record's, seq runs
    RESET -> CAL -> TRAIN -> LOCK -> MISSION (TRAIN exactly TO_TRAIN = 2048 cycles), training on
    the 1024-UI window converges (taps off their rails, within 2 from TRAIN's gear step to its
    end, cm1 and h1 within 1.5 and 4 of the training codes' zero forcing, the level within 16,
    half a code in z, of their mean |z|: sign-sign LMS puts it at the median |z|, on a code),
    and the 2112 held-out bits are error-free with the checker locked throughout, agreeing with
    the direct comparison."""
    codes, sent, rec = lane
    assert max(abs(v) for v in rec.final) >= 8, "the offsets should need real trims"
    r = bringup(codes, rec, N_TRAIN)
    fails = verdict(r, sent)
    zf = zero_forcing(codes[:N_TRAIN], sent[:N_TRAIN])
    print({k: r[k] for k in r if k.startswith(("tap_", "seq_")) or k in
           ("training_passes", "errors", "bits_checked", "errors_direct")}, zf)
    assert fails == [], fails
    assert r["cal_trims_match"] == 1 and r["cal_oor"] == 0
    at = {s: (a, b) for s, a, b in r["trace"]}
    assert at["train"][1] - at["train"][0] + 1 == 2048
    assert r["training_passes"] >= 32
    rails = {"cm1": (-32, 31), "cp1": (-32, 31), "h1": (-128, 127), "level": (0, 1023),
             "offset": (-128, 127)}
    for t, (lo, hi) in rails.items():
        assert lo < r[f"tap_{t}_train"] < hi, t
        assert abs(r[f"tap_{t}_train"] - r[f"tap_{t}_half"]) <= 2, t
    assert r["tap_cp1_end"] == 0                  # held (LMS_CTRL en_cp1 = 0)
    for t, tol in (("cm1", 1.5), ("h1", 4.0), ("level", 16.0)):
        assert abs(r[f"tap_{t}_train"] - zf[t]) <= tol, (t, r[f"tap_{t}_train"], zf[t])
    assert r["errors"] == 0 and r["errors_direct"] == 0
    assert r["bits_checked"] == N_TOTAL - N_TRAIN - 32 >= 2032
    assert r["latency_symbols"] == 146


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
        bringup(codes, bad, N_TRAIN, to_train=64)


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
    codes, sent, rec = lane
    final = list(rec.final)
    final[3] += 1 if final[3] < 31 else -1
    r = bringup(codes, Record(rec.tried, final), N_TRAIN, to_train=256)
    assert r["cal_trims_match"] == 0
    assert any("trims differ" in f for f in verdict(r, sent))


def test_checker_relock_fails(lane):
    """40 held-out symbols forced to the opposite full-scale code: the checker loses lock and
    relocks; the run is not clean (R5), and the counts still agree with the direct comparison."""
    codes, sent, rec = lane
    codes = list(codes)
    s0 = N_TRAIN + 1000
    for s in range(s0, s0 + 40):
        codes[s] = 0x00 if sent[s] else 0x7F
    r = bringup(codes, rec, N_TRAIN, to_train=256)
    fails = verdict(r, sent)
    assert r["relocks"] >= 1 and r["locked_throughout"] == 0
    assert any("relocked" in f for f in fails), fails


def test_counts_match_direct(lane):
    """Isolated held-out symbols forced to the wrong full-scale code: the checker counts exactly
    the decisions that differ from the sent PRBS7, without a relock."""
    codes, sent, rec = lane
    codes = list(codes)
    for s in range(N_TRAIN + 200, N_TOTAL - 64, 331):
        codes[s] = 0x7F if sent[s] == 0 else 0x00
    r = bringup(codes, rec, N_TRAIN, to_train=256)
    fails = verdict(r, sent)
    assert r["errors_direct"] > 0
    assert r["errors"] == r["errors_direct"] and r["relocks"] == 0, \
        (r["errors"], r["errors_direct"])
    assert not any("disagree" in f for f in fails), fails


def test_dead_front_end(lane):
    """R5: comparator outputs stuck at 0 after calibration: the checker never locks, 0 bits
    checked, and the verdict fails (never read as error-free)."""
    _, sent, rec = lane
    r = bringup([0] * N_TOTAL, rec, N_TRAIN, to_train=64)
    assert r["locked_throughout"] == 0 and r["bits_checked"] == 0 and r["errors"] == 0
    assert verdict(r, sent)


def test_cli(lane):
    """The CLI reads the file formats, writes the decisions, prints the figures and exits 0 on a
    clean bring-up with --require-clean; without the sent bits, or with a malformed record, it
    exits 1."""
    codes, sent, rec = lane
    default_build().mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="cli_", dir=default_build()) as d:
        qf, cf, sf, df = (Path(d) / n for n in ("q.txt", "cal.txt", "sent.txt", "dec.txt"))
        lines = ["# comparator outputs, comparator 1 first"]
        lines += ["".join("1" if (c >> j) & 1 else "0" for j in range(7)) for c in codes]
        qf.write_text("\n".join(lines) + "\n")
        rec.write(cf)
        sf.write_text("".join(str(b) for b in sent) + "\n")
        cmd = [sys.executable, str(TB / "lane_replay.py"), str(qf), str(cf), "--n-train",
               str(N_TRAIN), "--to-train", "256", "--decisions", str(df), "--require-clean"]
        r = subprocess.run(cmd + ["--sent", str(sf)], capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        out = dict(l.split(" = ", 1) for l in r.stdout.splitlines() if " = " in l)
        assert out["errors"] == "0" and out["locked_throughout"] == "1"
        assert out["cal_trims_match"] == "1" and out["verdict_failures"] == "0"
        dec = dict(tuple(int(x) for x in l.split()) for l in df.read_text().splitlines())
        assert sorted(dec) == list(range(N_TRAIN, N_TOTAL))
        assert all(dec[s] == sent[s] for s in range(N_TRAIN, N_TOTAL))
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode == 1 and "direct comparison (R5) did not run" in r.stdout
        cf.write_text("0 0\n")
        r = subprocess.run(cmd + ["--sent", str(sf)], capture_output=True, text=True)
        assert r.returncode == 1


def main(argv=None):
    """The link model's lane through the bring-up with chosen register settings; prints the
    figures and the verdict (an exploration aid; the tests above are the checks)."""
    import argparse
    import lane_replay
    ap = argparse.ArgumentParser(description=main.__doc__.split(";")[0])
    ap.add_argument("--lms-ctrl", type=lambda x: int(x, 0), default=lane_replay.LMS_CTRL)
    ap.add_argument("--to-train", type=int, default=lane_replay.TO_TRAIN)
    a = ap.parse_args(argv)
    v, sent = link_model_samples()
    cmp_ = comparators()
    tried, final = cmp_.cal_record()
    r = bringup(list(cmp_.codes(v)), Record(tried, final), N_TRAIN, to_train=a.to_train,
                lms_ctrl=a.lms_ctrl)
    fails = verdict(r, sent)
    for k, val in lane_replay.figures(r):
        print(f"{k} = {val}")
    for f in fails:
        print(f"# FAIL: {f}")
    return 1 if fails else 0


if __name__ == "__main__":          # python3 tb/test_lane_replay.py [--lms-ctrl 0x1F01]
    sys.exit(main())
