"""The lane bench's own rules, on made-up decision streams (no simulation).

R5: a decision stream stuck at 0 (a dead front end) or out of step must disagree with the sent
PRBS7 in the lane's direct comparison, whatever the checker says. R3: the logic does not run
without the lane's calibration record.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stimulus  # noqa: E402
import topvane_bench as tb  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import lane_replay  # noqa: E402


def sent(n=3200):
    return stimulus.prbs(7, n).astype(int)


def test_direct_comparison_clean_stream_has_no_errors():
    s = sent()
    assert lane_replay.direct_errors(s.copy(), s, 1024) == 0


def test_direct_comparison_catches_a_stream_stuck_at_zero():
    s = sent()
    errors = lane_replay.direct_errors(np.zeros_like(s), s, 1024)
    # PRBS7 is balanced: about half of the checked symbols are ones
    assert errors > 0.45 * (len(s) - 1024)


def test_direct_comparison_catches_a_stream_one_symbol_late():
    s = sent()
    late = np.concatenate([[0], s[:-1]])
    assert lane_replay.direct_errors(late, s, 1024) > 0.3 * (len(s) - 1024)


def test_logic_without_a_calibration_record_fails(tmp_path):
    """R3: the lane's logic brings itself up from a calibration record; without one the bench
    reports a failure instead of running the logic on uncalibrated trims or fitted taps."""
    s = sent(384)
    codes = np.zeros((384, 7), dtype=int)
    trips = [[(j - 4) * 30.0 for j in range(1, 8)]] * 4
    for record in (None, str(tmp_path / "nofile.txt")):
        failed = tb.logic_on_codes(str(tmp_path), None, codes, s, record, trips, 0.0)
        assert failed and "calibration record" in failed[0]


# ---- the production transient and the reference window (design review F3, G1, G5) ----------
def test_streams_keep_the_stream_rules():
    for name, (n_total, segments) in tb.STREAMS.items():
        per = tb.stream_rules(n_total, segments)
        assert per % 4 == 0 and per >= tb.REF_UI, name
    n_total, _ = tb.STREAMS["full"]
    assert n_total - tb.LOCK_WORD >= 2032          # the prbs7_bits row


def test_stream_rules_reject_a_segment_off_slice_zero():
    import pytest
    with pytest.raises(ValueError):
        tb.stream_rules(770, 2)             # 385 symbols a segment
    with pytest.raises(ValueError):
        tb.stream_rules(400, 2)             # not a whole number of words
    with pytest.raises(ValueError):
        tb.stream_rules(352, 2)             # 11 words: LOCK cannot finish


def test_model_trip_points_sit_in_the_runs_bounds_nearest_the_calibration_level():
    """Comparator 1 of slice 0 bounded in [-88, -87] mV: -88 (its bound nearest -90); an inner
    comparator with wide bounds: its calibration level; one that always answered 1: no upper
    bound, its level clipped to the least held value; a slice with no decision fails."""
    import pytest
    held = np.array([-100, -88, -87, -40, 40, 87, 100, -95], dtype=float) * 1e-3
    k = np.arange(8) * 4                                     # all on slice 0
    k = np.concatenate([k, k + 1, k + 2, k + 3])
    held = np.tile(held, 4)
    trips = (np.arange(1, 8) - 4) * 30.0
    codes = (held[:, None] * 1e3 > trips[None, :] + np.array([2.5, 0, 0, 0, 0, 0, 0])).astype(int)
    codes[k % 4 == 1, 0] = 1
    got = tb.model_trip_points(held, codes, k)
    assert got[0][0] == pytest.approx(-88.0)
    assert got[0][1] == pytest.approx(-60.0) and got[0][3] == pytest.approx(0.0)
    assert got[1][0] == pytest.approx(-100.0)
    with pytest.raises(ValueError, match="slice 3"):
        tb.model_trip_points(held[k % 4 != 3], codes[k % 4 != 3], k[k % 4 != 3])


def test_breakpoint_free_transmitter_carries_the_pwl_points():
    bits = stimulus.prbs(7, 200)
    hard = stimulus.tx_lines("tv", bits, "p", "n", t0=200e-12, i0=40)
    soft = stimulus.tx_lines("tv", bits, "p", "n", t0=200e-12, i0=40, smooth=True)
    pts = stimulus.nrz_points(bits, 0.2, 200e-12, 40)

    def numbers(line):
        body = line.split("(", 1)[1].rsplit(")", 1)[0].replace("+", " ").replace(",", " ")
        return [float(x) for x in body.replace("\n", " ").split()]
    vp_hard = numbers([x for x in hard if x.startswith("Vtvp")][0])
    vp_soft = numbers([x for x in soft if x.startswith("Btvp")][0].replace("pwl(time", "("))
    assert vp_hard == vp_soft[:len(vp_hard)]
    assert len(vp_hard) == 2 * len(pts)
    assert vp_soft[-1] == vp_hard[-1]       # held flat after the last point
    assert not any(x.startswith(("Vtvp", "Vtvn")) for x in soft)


def smooth_phase(t, rise, vdd=0.7):
    """The breakpoint-free phase's expression, as clock_lines writes it (after its hold)."""
    w = 2 * np.pi / stimulus.CK_PERIOD
    a = 2 * np.arctanh(0.8) / (w * stimulus.SMOOTH_EDGE)
    return vdd / 2 * (1 + np.tanh(a * np.sin(w * (t - rise))))


def test_breakpoint_free_phases_keep_the_crossings_and_the_edge():
    lines = stimulus.clock_lines(37.0, vdd=0.7, smooth=True)
    assert [x.split()[0] for x in lines] == ["Bck0", "Vck0", "Bck90", "Vck90", "Bck180",
                                             "Vck180", "Bck270", "Vck270"]
    assert lines[1] == "Vck0 ck0 ck0_s 0"       # the 0 V source that measures the current
    t = np.arange(0, 1e-9, 0.01e-12)
    for k in range(4):
        rise = (37e-12 + k * stimulus.UI) % stimulus.CK_PERIOD
        v = smooth_phase(t, rise)
        up = t[1:][(v[:-1] < 0.35) & (v[1:] >= 0.35)]
        assert np.allclose((up - rise) % stimulus.CK_PERIOD, 0, atol=0.02e-12)
        t10 = t[1:][(v[:-1] < 0.07) & (v[1:] >= 0.07)][0]
        t90 = t[1:][(v[:-1] < 0.63) & (v[1:] >= 0.63)][0]
        assert abs((t90 - t10) - stimulus.SMOOTH_EDGE) < 0.05e-12
        hold = float(lines[2 * k].split("time <")[1].split("?")[0])
        fall = hold + stimulus.CK_PERIOD / 4
        # held high until the middle of a high half, where the expression is at vdd
        assert abs(smooth_phase(np.array([hold]), rise)[0] - 0.7) < 1e-6
        assert abs(smooth_phase(np.array([fall]), rise)[0] - 0.35) < 1e-9


def test_clock_drive_power_is_c_vdd_squared_f():
    # an ideal phase into 20 fF: the driver spends C vdd^2 f, the net v i is about zero
    vdd, c = 0.7, 20e-15
    t = np.arange(0, 40e-9, 0.25e-12)
    v = smooth_phase(t, 10e-12, vdd)
    i = c * np.gradient(v, t)
    w = {"time": t}
    for p in stimulus.PHASES:
        w[f"u{p}"], w[f"i{p}"] = v, i
    p_clk, _ = tb.clock_drive_power(w, 1e-9, 39e-9, vdd)
    assert abs(p_clk - 4 * c * vdd ** 2 / stimulus.CK_PERIOD) < 0.01 * p_clk


def test_crosstalk_split_removes_the_aggressors_only():
    rng = np.random.default_rng(3)
    n = 3000
    vic, a1, a2 = stimulus.prbs(7, n), stimulus.prbs(11, n), stimulus.prbs(15, n)
    s = lambda b: 2 * b.astype(float) - 1     # noqa: E731
    kk = np.arange(10, n - 10)
    v_alone = 0.09 * s(vic)[kk] + 0.02 * s(vic)[kk - 1] + 0.01 * s(vic)[kk + 1]
    v = v_alone + 0.008 * s(a1)[kk] - 0.004 * s(a1)[kk - 1] + 0.006 * s(a2)[kk + 1]
    v = v + rng.normal(0, 1e-4, len(kk))
    got, h = tb.crosstalk_split(v, kk, (vic, a1, a2))
    assert np.abs(got - v_alone).max() < 1e-3
    assert tb.eye_r12(got, vic.astype(int), kk) > tb.eye_r12(v, vic.astype(int), kk) + 0.02


def fake_wave(held, codes, k, i0, t_best, t_s, vdd=0.7, ctle_offset=0.0):
    """A segment's waveforms with given held values and codes at the lane's sampling instants."""
    t = np.arange(0, tb.hold_times(k[-1] + 8, i0, t_best, t_s), 0.5e-12)
    w = {"time": t, "vd": 0.05 * np.sin(2 * np.pi * 4e9 * t) + ctle_offset}
    for s in range(4):
        w[f"h{s}"] = np.zeros_like(t)
        w[f"c{s}"] = np.zeros_like(t)
    q = np.zeros((len(t), 28))
    for kk, h, c in zip(k, held, codes):
        th = tb.hold_times(kk, i0, t_best, t_s)
        s = kk % 4
        on = (t >= th) & (t < th + 150e-12)
        w[f"h{s}"][on] = h
        w[f"c{s}"][(t >= th + 20e-12) & (t < th + 140e-12)] = vdd
        q[on | ((t >= th) & (t < th + 250e-12)), 7 * s:7 * s + 7] = c * vdd
    for i in range(28):
        w[f"v(q{i})"] = q[:, i]
    return w


def test_reference_check_excludes_decisions_near_a_trip_point():
    i0, s_lo, t_best, t_s = 0, 64, 290e-12, 22e-12
    k = np.arange(s_lo, s_lo + tb.REF_UI)
    rng = np.random.default_rng(5)
    held = rng.uniform(-0.1, 0.1, len(k))
    held[3] = 0.0302        # within 1 mV of the 30 mV trip point: its flip is excused
    held[10] = 0.015        # 15 mV from every trip point
    trips = tb.trip_points_mv() * 1e-3
    codes = (held[:, None] > trips[None, :]).astype(int)
    flipped = codes.copy()
    flipped[3, 4] ^= 1
    ref = fake_wave(held, codes, k, i0, t_best, t_s)
    prod = fake_wave(held + 0.0004, flipped, k, i0, t_best, t_s, ctle_offset=0.0015)
    figs, failed = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7)
    assert figs["ref_code_mismatches"] == 0 and figs["ref_excluded_decisions"] >= 1
    assert abs(figs["ref_held_max_mv"] - 0.4) < 0.01
    assert abs(figs["ref_ctle_max_mv"] - 1.5) < 0.01
    assert not failed
    # a flip away from every trip point fails the window; so do 2.5 mV at the CTLE output
    flipped[10, 0] ^= 1
    prod = fake_wave(held, flipped, k, i0, t_best, t_s, ctle_offset=0.0025)
    figs, failed = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7)
    assert figs["ref_code_mismatches"] == 1 and len(failed) == 2


def test_slice_brackets_guard_a_slice_whose_trip_point_is_off_nominal():
    i0, s_lo, t_best, t_s = 0, 64, 290e-12, 22e-12
    k = np.arange(s_lo, s_lo + tb.REF_UI)
    held = np.linspace(-0.1, 0.1, len(k))
    held[2] = -0.0772       # slice 2: comparator 3 trips near -77.2 mV there, not at -30
    trips = tb.trip_points_mv() * 1e-3
    codes = (held[:, None] > trips[None, :]).astype(int)
    flipped = codes.copy()
    flipped[2, 2] ^= 1
    ref = fake_wave(held, codes, k, i0, t_best, t_s)
    prod = fake_wave(held, flipped, k, i0, t_best, t_s)
    figs, failed = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7)
    assert figs["ref_code_mismatches"] == 1 and failed
    br = {(2, 3): (-77.6, -72.3)}
    figs, failed = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7, brackets=br)
    assert figs["ref_code_mismatches"] == 0 and not failed
    # the bracket of another slice does not excuse it
    figs, failed = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7,
                                      brackets={(1, 3): (-77.6, -72.3)})
    assert figs["ref_code_mismatches"] == 1
    got, cross = tb.slice_brackets(held, codes, k)
    assert all(lo <= hi for lo, hi in got.values())
    assert set(cross) == set(got)


def test_a_wrong_decision_in_the_window_does_not_excuse_itself():
    i0, s_lo, t_best, t_s = 0, 64, 290e-12, 22e-12
    k_all = np.arange(512)
    held = np.random.default_rng(7).uniform(-0.13, 0.13, len(k_all))
    wrong = s_lo + 5
    held[wrong] = -0.020            # 20 mV under comparator 4's trip point
    trips = tb.trip_points_mv() * 1e-3
    codes = (held[:, None] > trips[None, :]).astype(int)
    prod_codes = codes.copy()
    prod_codes[wrong, 3] = 1
    win = (k_all >= s_lo) & (k_all < s_lo + tb.REF_UI)
    ref = fake_wave(held[win], codes[win], k_all[win], i0, t_best, t_s)
    prod = fake_wave(held[win], prod_codes[win], k_all[win], i0, t_best, t_s)

    # brackets from every symbol: the wrong decision is an end of its own bracket
    every, cross = tb.slice_brackets(held, prod_codes, k_all)
    assert cross[(wrong % 4, 4)] > 15
    figs, _ = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7, brackets=every)
    assert figs["ref_code_mismatches"] == 0

    # brackets from the symbols outside the window see it
    out = ~win
    outside, cross = tb.slice_brackets(held[out], prod_codes[out], k_all[out])
    assert max(cross.values()) == 0
    figs, failed = tb.reference_check(prod, ref, i0, s_lo, t_best, t_s, 0.7, brackets=outside)
    assert figs["ref_code_mismatches"] == 1 and failed


def test_guard_bands_that_exclude_most_of_the_window_fail():
    i0, s_lo, t_best, t_s = 0, 64, 290e-12, 22e-12
    k = np.arange(s_lo, s_lo + tb.REF_UI)
    held = np.linspace(-0.1, 0.1, len(k))
    trips = tb.trip_points_mv() * 1e-3
    codes = (held[:, None] > trips[None, :]).astype(int)
    wave = fake_wave(held, codes, k, i0, t_best, t_s)
    wide = {(s_, j): (-200.0, 200.0) for s_ in range(4) for j in range(1, 8)}
    figs, failed = tb.reference_check(wave, wave, i0, s_lo, t_best, t_s, 0.7, brackets=wide)
    assert figs["ref_excluded_decisions"] == tb.REF_UI
    assert any("excluded" in f for f in failed)


def test_model_stream_runs_into_the_lanes_symbol_zero_at_the_handover():
    """The model's victim, phased for a hand-over at stream symbol h, runs on into the lane's
    own symbols 0, 1, ... as one PRBS7 sequence."""
    class Echo:
        def codes(self, bits, lead, n, trips, offset_mv, seed):
            return np.repeat(bits[0][lead:lead + n, None], 7, axis=1)

    lane = tb.lane_bits(256)[0]
    for h in (0, 32 * 2049, 32 * 2111):
        got = tb.model_stream(Echo(), h, 32 + h, None, 0.0)[-32:, 0]
        joined = np.concatenate([got, lane[tb.LEAD:tb.LEAD + 40]])
        want = stimulus.prbs(7, tb.LEAD + 40)[tb.LEAD - 32:]
        assert np.array_equal(joined, want), h
