"""Checks of the link model (model/topvane/): fast, no ngspice.

- dsp: FFE and DFE bit-exact with tb/models.py (the models the cocotb tests hold the RTL to);
- ctle: the pole-zero fit recovers a known rational response;
- channel: the vectorised ladder equals rlgc.ladder_yparams (which tests/test_channel.py holds
  against ngspice's .ac of the netlist);
- stat: the statistical BER through the quantiser against a bit-by-bit Monte Carlo of a simple
  link (fixed seed);
- bench: a run without the CTLE's .ac fails instead of passing on a default.
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "tb"), ROOT]

import models  # noqa: E402  (tb/models.py)
from topvane import adc, bench, channel, ctle, dsp, link, stat  # noqa: E402


def test_dsp_bit_exact():
    rng = np.random.default_rng(7)
    for _ in range(200):
        n = int(rng.integers(2, 400))
        c = rng.integers(0, 8, n)
        cm1, cp1 = (int(v) for v in rng.integers(-32, 32, 2))
        h1, level = int(rng.integers(-128, 128)), int(rng.integers(0, 1024))
        y = dsp.ffe(c, cm1, cp1)
        assert np.array_equal(y, models.ffe(c, cm1, cp1, prev_last=3))
        d, e = dsp.dfe(y, h1, level)
        dr, er = models.dfe(y, h1, level)
        assert np.array_equal(d, dr) and np.array_equal(e, er)
        d1, _ = dsp.dfe(y, h1, level, d_init=1)
        assert np.array_equal(d1, models.dfe(y, h1, level, d_init=1)[0])
    codes = [(1 << int(k)) - 1 for k in rng.integers(0, 8, 300)]
    dc, ec = dsp.chain([models.thermo_count(w) for w in codes], 3, -5, 20, 60)
    dm, em = models.chain(codes, 3, -5, 20, 60)
    assert np.array_equal(dc, dm) and np.array_equal(ec, em)


def test_ctle_fit_known_rational():
    f = np.geomspace(1e6, 40e9, 231)
    s = 1j * f / 1e9
    h = 0.6 * (1 + s / 2.0) / ((1 + s / 10.0) * (1 + s / 30.0))
    c = ctle.fit_rational(f, h)
    assert c.err_max_pct < 0.1
    assert abs(c.k - 0.6) < 1e-3
    assert np.allclose(c.fz_ghz, [2.0], rtol=1e-2) and np.allclose(c.fp_ghz, [10.0, 30.0], rtol=1e-2)


def test_vectorised_ladder_equals_rlgc():
    from channel import rlgc
    line = channel.line_of("16db")
    f = np.array([1e6, 2e9, 8e9, 25e9])
    y = channel.ladder_y(line, f)
    for i, fi in enumerate(f):
        ref = rlgc.ladder_yparams(line, fi)
        assert np.abs(y[i] - ref).max() <= 1e-9 * np.abs(ref).max()
    assert abs(channel.sdd21_db(line) + 16.0) < 0.3          # the channel's 16 dB at 8 GHz


def _triangles(cursors, tau0, n, dt):
    """A pulse whose samples at tau0 + m T are cursors[m] (m from -1), linear in between."""
    t = np.arange(n) * dt
    p = np.zeros(n)
    for m, c in enumerate(cursors, start=-1):
        p += c * np.clip(1 - np.abs(t - tau0 - m * link.T_S) / link.T_S, 0, None)
    return p


def test_stat_ber_against_monte_carlo():
    _, dt, n = link.grid()
    tau0 = 300e-12
    vc = [6.0, 40.0, 12.0, 3.0]          # pre-cursor, main, two post-cursors (mV)
    ac = [0.0, -5.0, 3.0]                # one aggressor's cursors (mV)
    pl = link.Pulses(dt, _triangles(vc, tau0, n, dt), _triangles(ac, tau0, n, dt), np.zeros(n))
    imp = stat.Impairments(ctle_noise_mv=0.0, ktc_mv=0.0, cmp_noise_mv=11.0, rj_tx_ps=0.0,
                           rj_ck_ps=0.0, case2=False)
    thr = adc.nominal_mv()
    taps = stat.Taps(cm1=-2, cp1=-3, h1=10)
    ber = stat.Eye(pl, thr, imp, 0.0, True, 3).ber_at(tau0, taps)
    # bit by bit: the victim's PRBS7 repeated, the aggressor's bits random, the previous decision
    # taken as correct (as the statistical model does)
    rng = np.random.default_rng(1)
    reps = 4000
    a = np.tile(2.0 * stat.victim_bits() - 1, reps)
    b = rng.choice([-1.0, 1.0], len(a))
    v = np.convolve(a, vc)[1:len(a) + 1] + np.convolve(b, ac)[1:len(a) + 1]
    v += rng.normal(0, 11.0, len(a))
    x = adc.levels(v, thr)
    k = np.arange(8, len(a) - 1)
    y = 16 * x[k] + taps.cm1 * x[k + 1] + taps.cp1 * x[k - 1]
    z = y - taps.h1 * a[k - 1]
    mc = np.mean((z >= 0) != (a[k] > 0))
    print(f"stat {ber:.4g}, Monte Carlo {mc:.4g} over {len(k)} symbols")
    assert 1e-3 < ber < 1e-1
    assert abs(mc - ber) < 0.06 * ber + 3 * np.sqrt(ber / len(k))


def test_missing_ctle_ac_fails(tmp_path):
    with pytest.raises(RuntimeError):
        bench.FrontEnd({"th_ts": {"t_s_ps": 20.0}, "th_bw": {"th_bw_ghz": 40.0},
                        "ctle_noise": {"ctle_noise_mv_rms": 0.4}}, str(tmp_path), {"name": "tt"})


# ---- the lane's model codes ----------------------------------------------------------------
def lane_model_on_a_square_pulse(noise=False):
    """A LaneModel whose held pulse is 100 mV over exactly one UI (no ISI, no aggressors)."""
    f, dt, n = link.grid()
    t = np.arange(n) * dt
    v = np.where(t < link.T_S, 100.0, 0.0)
    m = bench.LaneModel.__new__(bench.LaneModel)
    m.pl_held = link.Pulses(dt, v, np.zeros(n), np.zeros(n))
    m.best_s = 0.5 * link.T_S
    m.fe = type("Fe", (), {})()
    m.fe.imp = stat.Impairments(ctle_noise_mv=0.0, ktc_mv=0.5 if noise else 0.0,
                                cmp_noise_mv=0.0, rj_tx_ps=0.0, rj_ck_ps=0.0, case2=False)
    return m


def test_lane_codes_follow_each_slices_trip_points():
    m = lane_model_on_a_square_pulse()
    bits = tuple(np.array([0, 0, 1, 0, 0, 1, 1, 0, 0, 0], dtype=np.uint8) for _ in range(3))
    trips = np.tile((np.arange(1, 8) - 4) * 30.0, (4, 1))
    trips[2, 3] = -10.0                    # slice 2's comparator 4 trips below -5 mV
    c = m.codes(bits, 1, 8, trips, 95.0, seed=1)
    # symbol s is bit s + 1: held value -100 or +100 mV, plus 95 mV of offset
    assert c[0].tolist() == [1, 1, 1, 0, 0, 0, 0]            # -5 mV on slice 0
    assert c[1].tolist() == [1] * 7                          # +195 mV
    assert c[2].tolist() == [1, 1, 1, 1, 0, 0, 0]            # -5 mV on slice 2
    assert c[6].tolist() == [1, 1, 1, 1, 0, 0, 0]            # -5 mV on slice 2 again
    assert c[3].tolist() == [1, 1, 1, 0, 0, 0, 0]


def test_lane_codes_carry_the_models_noise():
    m = lane_model_on_a_square_pulse(noise=True)
    bits = tuple(np.zeros(4001, dtype=np.uint8) for _ in range(3))
    trips = np.tile((np.arange(1, 8) - 4) * 30.0, (4, 1))
    c = m.codes(bits, 1, 4000, trips, 100.0, seed=3)         # held value 0 mV, on comparator 4
    share = c[:, 3].mean()
    assert 0.45 < share < 0.55 and c[:, 2].all() and not c[:, 4].any()


def test_lane_codes_refuse_missing_trip_points():
    m = lane_model_on_a_square_pulse()
    bits = tuple(np.zeros(20, dtype=np.uint8) for _ in range(3))
    trips = np.tile((np.arange(1, 8) - 4) * 30.0, (4, 1))
    with pytest.raises(ValueError):
        m.codes(bits, 1, 8, trips[:, :6], 0.0, seed=1)
    trips[1, 1] = np.nan
    with pytest.raises(ValueError):
        m.codes(bits, 1, 8, trips, 0.0, seed=1)


def test_front_end_needs_the_runs_ktc_and_input_capacitance(tmp_path):
    """kT/C (th_bw) and the CTLE's input capacitance (return_loss) come from the run: a run
    without either fails."""
    os.makedirs(tmp_path / "ctle_ac")
    f = np.logspace(6, np.log10(32e9), 200)
    s = 1j * f / 1e9
    h = 0.685 * (1 + s / 1.4) / ((1 + s / 9.0) * (1 + s / 24.0) * (1 + s / 63.0))
    np.savetxt(tmp_path / "ctle_ac" / "ctle_ac.txt", np.stack([f, h.real, h.imag], axis=1))
    full = {"th_ts": {"t_s_ps": 22.4}, "th_bw": {"th_bw_ghz": 48.8, "th_ktc_mv": 0.80},
            "ctle_noise": {"ctle_noise_mv_rms": 0.77}, "return_loss": {"ctle_cin_ff": 9.66}}
    fe = bench.FrontEnd(full, str(tmp_path), {"name": "tt"}, log=lambda m: None)
    assert fe.imp.ktc_mv == 0.80 and fe.term.c_in_f == pytest.approx(9.66e-15)
    for deck, name in (("th_bw", "th_ktc_mv"), ("return_loss", "ctle_cin_ff")):
        part = {d: dict(f) for d, f in full.items()}
        del part[deck][name]
        with pytest.raises(RuntimeError, match=name):
            bench.FrontEnd(part, str(tmp_path), {"name": "tt"}, log=lambda m: None)
