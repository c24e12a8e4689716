"""Checks of the Topvane channel (channel/) and the bench sources (benches/stimulus.py).

The ladders are simulated in ngspice (benches/decks/channel_ac.sp, channel_pulse.sp); a failed
ngspice run fails the test.  Tolerances:
  - victim SDD21 at 8 GHz: -16.0 +- 0.3 dB (20 dB variant: -20.0 +- 0.3 dB);
  - FEXT of each aggressor at 8 GHz: -30 +- 2 dB;  Zdiff at 8 GHz: 100 ohm +- 5 %;
  - pulse response of the ladder against the inverse FFT of the analytic S21 of the same RLGC:
    peak within 3 %, RMS difference within 1 % of the peak (over 0..3 ns);
  - the same pulse against the FFT of the ladder's own response (rlgc.ladder_sdd): peak within
    0.5 %, RMS within 0.2 % of the peak, i.e. the 1 ps transient step adds no error of note;
  - victim delay <= 1.2 ns;
  - the ladder's .ac equals rlgc.ladder_yparams (the netlist follows the shared layout) to 0.02 dB;
  - the committed ladders equal a fresh generation.
Runs in well under 2 minutes.
"""
import os
import sys
import tempfile

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import spice  # noqa: E402
import stimulus as st  # noqa: E402
from channel import gen_ladder, rlgc  # noqa: E402

TARGET = {"channel_16db": -16.0, "channel_20db": -20.0}


def deck(name, variant):
    with open(os.path.join(ROOT, "benches/decks", name)) as f:
        return f.read().replace("channel_16db", variant)


@pytest.fixture(scope="module")
def folder():
    d = tempfile.mkdtemp(prefix="channel_test_")
    spice.standalone_context(d, "tt")
    return d


@pytest.fixture(scope="module", params=list(TARGET))
def ac(request, folder):
    v = request.param
    sub = os.path.join(folder, "ac_" + v)
    figs = spice.run(deck("channel_ac.sp", v), sub, "ac", extra_includes=[f"channel/{v}.sp"])
    return v, figs, sub


@pytest.fixture(scope="module")
def pulse(folder):
    sub = os.path.join(folder, "pulse")
    figs = spice.run(deck("channel_pulse.sp", "channel_16db"), sub, "pulse",
                     extra_includes=["channel/channel_16db.sp"])
    d = np.loadtxt(os.path.join(sub, "pulse.txt"))
    return figs, d[:, 0], d[:, 1]


def test_sdd21(ac):
    v, figs, _ = ac
    print(f"{v}: sdd21_db_8g = {figs['sdd21_db_8g']:.3f}, dc_loss_db = {figs['dc_loss_db']:.3f}")
    assert abs(figs["sdd21_db_8g"] - TARGET[v]) <= 0.3


def test_fext(ac):
    v, figs, _ = ac
    print(f"{v}: fext1_db_8g = {figs['fext1_db_8g']:.2f}, fext2_db_8g = {figs['fext2_db_8g']:.2f}")
    assert abs(figs["fext1_db_8g"] + 30) <= 2
    assert abs(figs["fext2_db_8g"] + 30) <= 2


def test_zdiff(ac):
    v, figs, _ = ac
    print(f"{v}: zdiff_8g = {figs['zdiff_8g']:.2f}")
    assert abs(figs["zdiff_8g"] / 100 - 1) <= 0.05


def test_delay(ac):
    v, _, _ = ac
    line, _ = gen_ladder.variant(v)
    print(f"{v}: delay_ps = {line.delay() * 1e12:.1f}")
    assert line.delay() <= 1.2e-9


def test_netlist_follows_layout(ac):
    """ngspice's .ac of the netlist and the chain-matrix ladder of the same layout agree."""
    v, _, sub = ac
    line, lay = gen_ladder.variant(v)
    dat = np.loadtxt(os.path.join(sub, "sdd21.txt"))
    for f in (2e9, 8e9, 16e9):
        py = 20 * np.log10(abs(rlgc.sdd_of(rlgc.ladder_yparams(line, f, lay))))
        assert abs(np.interp(f, dat[:, 0], dat[:, 1]) - py) < 0.02


def test_pulse_against_analytic(pulse):
    figs, t, v = pulse
    line, _ = gen_ladder.variant("channel_16db")
    a = rlgc.pulse_response(line, t)
    pk, ap = v.max(), a.max()
    rms = np.sqrt(np.mean((v - a) ** 2))
    print(f"pulse_peak_v = {pk:.5f} at {t[v.argmax()] * 1e12:.1f} ps; analytic {ap:.5f} at "
          f"{t[a.argmax()] * 1e12:.1f} ps; rms difference {100 * rms / ap:.3f} % of peak")
    assert abs(figs["pulse_peak_v"] - pk) < 1e-3
    assert abs(pk / ap - 1) <= 0.03
    assert rms <= 0.01 * ap
    assert t[v.argmax()] - 50e-12 <= 1.2e-9 + 31.25e-12


def test_pulse_transient_step(pulse):
    _, t, v = pulse
    line, _ = gen_ladder.variant("channel_16db")
    a = rlgc.pulse_response(line, t, kind="ladder")
    rms = np.sqrt(np.mean((v - a) ** 2))
    print(f"ladder FFT peak {a.max():.5f}; rms difference {100 * rms / a.max():.4f} % of peak")
    assert abs(v.max() / a.max() - 1) <= 0.005
    assert rms <= 0.002 * a.max()


def test_network_mixed_mode():
    """The scikit-rf Network gives the same SDD21 as the nodal solution."""
    line, _ = gen_ladder.variant("channel_16db")
    for kind, ref in (("analytic", rlgc.sdd(line, [8e9])[0]), ("ladder", rlgc.ladder_sdd(line, [8e9])[0])):
        s = rlgc.network(line, [8e9], kind).s[0]
        sdd21 = 0.5 * (s[8, 2] - s[8, 3] - s[9, 2] + s[9, 3])
        assert abs(sdd21 - ref) < 1e-9


def test_generated_files_current():
    for v in TARGET:
        line, lay = gen_ladder.variant(v)
        fresh = gen_ladder.netlist(line, v, lay,
                                   note=f"{v}: the 16 dB line's cross-section, length x {gen_ladder.VARIANTS[v]}")
        with open(os.path.join(ROOT, "channel", v + ".sp")) as f:
            assert f.read() == fresh, f"channel/{v}.sp is stale: run channel/gen_ladder.py"


# ---- bench sources -------------------------------------------------------------------------
@pytest.mark.parametrize("order", [7, 9, 11, 15])
def test_prbs_maximal(order):
    n = (1 << order) - 1
    b = st.prbs(order, 2 * n)
    assert np.array_equal(b[:n], b[n:]), "period 2^n - 1"
    assert b[:n].sum() == 1 << (order - 1), "2^(n-1) ones a period"
    assert all(not np.array_equal(b[:order], b[k:k + order]) for k in range(1, n)), "no shorter period"


@pytest.mark.parametrize("order", [23, 31])
def test_prbs_recurrence(order):
    b = st.prbs(order, 5000).astype(int)
    m = st.TAPS[order]
    assert np.all(b[:order] == 1)
    assert np.all(b[order:] == b[:len(b) - order] ^ b[order - m:len(b) - m])


def test_prbs7_head():
    # x^7 + x^6 + 1 from all ones: seven ones, then b[k] = b[k-7] ^ b[k-6]
    assert "".join(map(str, st.prbs(7, 16))) == "1111111000000100"


def test_patterns():
    assert list(st.nyquist(4)) == [1, 0, 1, 0]
    z = st.ones_zeros(256)
    assert z[:64].all() and not z[64:128].any() and z[128:192].all()


def test_transmitter_levels_and_edges(folder):
    """400 mVppd into 100 ohm, 15 ps 10-90 % at the EMF, common mode copied from vtt."""
    bits = st.ones_zeros(260, run=64)
    lines = st.tx_lines("tv", bits, "padp", "padn", vcm="vtt", t0=20e-12, tstop=10e-9)
    body = "\n".join(["Vvtt vtt 0 0.45", "Rlp padp vtt 50", "Rln padn vtt 50"] + lines + [
        ".control", "tran 0.5p 10n",
        "let vd = v(padp) - v(padn)",
        "let ve = v(tv_ep) - v(tv_en)",
        "meas tran tx_hi_v find vd at=3.9n",
        "meas tran tx_lo_v find vd at=7.9n",
        "meas tran tx_cm_v find v(padp) at=3.9n",
        "meas tran t10 when ve=-0.32 fall=1",
        "meas tran t90 when ve=0.32 fall=1",
        "echo DONE", ".endc"])
    figs = spice.run(body, os.path.join(folder, "tx"), "tx")
    print(figs)
    assert abs(figs["tx_hi_v"] - 0.2) < 1e-3 and abs(figs["tx_lo_v"] + 0.2) < 1e-3
    assert abs(figs["tx_cm_v"] - 0.55) < 1e-3
    assert abs((figs["t90"] - figs["t10"]) + 15e-12) < 0.1e-12   # falling edge: t90 before t10
    assert abs(0.5 * (figs["t10"] + figs["t90"]) - (20e-12 + 64 * st.UI)) < 0.1e-12


def test_segment_history_level():
    """A segment starting at i0 > 0 waits at the mean of the previous bits, then steps to bit i0."""
    bits = st.prbs(7, 600)
    pts = st.nrz_points(bits, 0.2, t0=100e-12, i0=300, history=254)
    pre = 0.2 * (2 * bits[46:300].mean() - 1)
    assert pts[0] == (0.0, pre) and pts[1] == (100e-12 - 15e-12 / 1.6, pre)
    assert pts[2] == (100e-12 + 15e-12 / 1.6, 0.2 if bits[300] else -0.2)
    assert st.nrz_points(bits, 0.2, t0=100e-12, i0=300, history=0)[0][1] == (0.2 if bits[300] else -0.2)


def test_clocks():
    """The four phases: 4 GHz, 50 % duty, ck(90k) lags ck0 by k UI, phase_ps shifts all four,
    and each is high before its first falling edge (every T&H tracks at the operating point)."""
    import re

    def level(line, t):
        v1, v2, td, tr, tf, pw, per = (float(x) if "{" not in x else 1.0 for x in
                                       re.search(r"PULSE\((.*)\)", line).group(1).split())
        if t < td:
            return v1
        x = (t - td) % per
        if x < tr:
            return v1 + (v2 - v1) * x / tr
        if x < tr + pw:
            return v2
        if x < tr + pw + tf:
            return v2 + (v1 - v2) * (x - tr - pw) / tf
        return v1

    for phase in (0.0, 93.0):
        lines = st.clock_lines(phase_ps=phase)
        assert len(lines) == 8
        for k, nm in enumerate(st.PHASES):
            line, driver = lines[2 * k], lines[2 * k + 1]
            assert line.startswith(f"V{nm} {nm}_emf 0 PULSE(")
            assert driver == f"R{nm} {nm}_emf {nm} 50"
            rise = (phase * 1e-12 + k * st.UI) % st.CK_PERIOD
            fall = (rise + st.CK_PERIOD / 2) % st.CK_PERIOD
            for n in range(1, 4):      # after the first period, the 50 % crossings
                tr_ = rise + n * st.CK_PERIOD
                tf_ = fall + n * st.CK_PERIOD
                assert level(line, tr_ - 6e-12) < 0.05 and level(line, tr_ + 6e-12) > 0.95
                assert level(line, tf_ - 6e-12) > 0.95 and level(line, tf_ + 6e-12) < 0.05
            assert level(line, 0.0) == 1.0

