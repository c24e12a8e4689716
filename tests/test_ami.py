# ----------------------------------------------------------------------------
# test_ami.py  the IBIS-AMI model at its own boundary
# ----------------------------------------------------------------------------
import ctypes
import os
import re
import sys
import types
from ctypes import c_double

import numpy as np
import pytest
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "tb"), os.path.join(ROOT, "benches")]

import ami_eye  # noqa: E402
import models  # noqa: E402  (tb/models.py)
import topvane_bench  # noqa: E402
from pyibisami.ami.configurator import AMIParamConfigurator  # noqa: E402
from pyibisami.ami.model import AMIModel, AMIModelInitializer, ami_params_string  # noqa: E402
from pyibisami.ibis.file import IBISModel  # noqa: E402
from topvane import bench, channel, link  # noqa: E402

UI = 62.5e-12
LATENCY_UI = 72             # GetWave shows symbol k's equalised sample from its instant + 72 UI
KEYS = ("ctle_dc_gain", "ctle_zeros_ghz", "ctle_poles_ghz", "ctle_delay_ps", "th_pole",
        "th_bw_ghz", "t_s_ps", "sample_instant_ps", "thresholds_mv", "cm1_init", "cp1_init",
        "h1_init", "level_init", "offset_init", "adapt", "adapt_taps", "gear")


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    return ami_eye.build(tmp_path_factory.mktemp("ami"))


@pytest.fixture(scope="module")
def conf():
    return AMIParamConfigurator(open(ami_eye.AMI_FILE).read())


def params(conf, **values):
    p = dict(conf.input_ami_params)
    p.update(values)
    return p


def initialize(lib, conf, p, cols, dt):
    """AMI_Init through PyIBIS-AMI: (model, returned columns)."""
    cols = np.atleast_2d(cols)
    flat = np.ascontiguousarray(cols, dtype=float).ravel()
    ini = AMIModelInitializer(p, info_params=conf.info_ami_params,
                              channel_response=(c_double * flat.size)(*flat),
                              row_size=cols.shape[1], num_aggressors=cols.shape[0] - 1,
                              sample_interval=c_double(dt), bit_time=c_double(UI))
    m = AMIModel(lib)
    m.initialize(ini)
    return m, np.array(m.initOut).reshape(cols.shape)


def init_return(lib, text, n=64, dt=1e-12):
    """AMI_Init called directly: (return value, message)."""
    dll = ctypes.CDLL(lib)
    dll.AMI_Init.restype = ctypes.c_long
    dll.AMI_Close.argtypes = [ctypes.c_void_p]
    col = (c_double * n)(*([1.0] + [0.0] * (n - 1)))
    out, handle, msg = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
    rc = dll.AMI_Init(col, ctypes.c_long(n), ctypes.c_long(0), c_double(dt), c_double(UI),
                      ctypes.c_char_p(text.encode()), ctypes.byref(out), ctypes.byref(handle),
                      ctypes.byref(msg))
    text_msg = msg.value.decode()
    dll.AMI_Close(handle)
    return rc, text_msg


# ---- known pulse ------------------------------------------------------------------------------
def closed_form(t, k, zeros_hz, poles_hz, tau_c):
    """Impulse response of K prod(1 + s/wz) / prod(1 + s/wp) behind the channel
    exp(-t / tau_c) / tau_c, distinct real poles, by residues."""
    wz = 2 * np.pi * np.asarray(zeros_hz)
    wp = np.append(2 * np.pi * np.asarray(poles_hz), 1 / tau_c)
    gain = k * np.prod(wp) / np.prod(wz)
    y = np.zeros_like(t)
    for i, p in enumerate(wp):
        r = gain * np.prod(wz - p) / np.prod(np.delete(wp, i) - p)
        y += r * np.exp(-p * np.clip(t, 0, None)) * (t >= 0)
    return y


@pytest.mark.parametrize("th_pole", [False, True])
def test_known_pulse(lib, conf, th_pole):
    k, zeros, poles, delay_ps, th_bw = 0.5, [2e9], [10e9, 30e9], 0.6, 50e9
    dt, n, tau_c = 0.25e-12, 6000, 20e-12
    t = np.arange(n) * dt
    h = np.exp(-t / tau_c) / tau_c
    p = params(conf, ctle_dc_gain=k, ctle_zeros_ghz="2", ctle_poles_ghz="10 30",
               ctle_delay_ps=delay_ps, th_pole=th_pole, th_bw_ghz=th_bw / 1e9)
    m, out = initialize(lib, conf, p, np.stack([h, -0.3 * h]), dt)
    assert not m.msg.decode().startswith(ami_eye.REFUSED)

    # the T&H pole with its delay taken out (th.py), then the fit's excess delay
    tau_th = 1 / (2 * np.pi * th_bw)
    shift = delay_ps * 1e-12 - (tau_th if th_pole else 0.0)
    all_poles = poles + ([th_bw] if th_pole else [])
    ref = closed_form(t - shift, k, zeros, all_poles, tau_c)
    tol = 2e-4 * np.abs(ref).max()
    assert np.abs(out[0] - ref).max() < tol
    assert np.abs(out[1] + 0.3 * ref).max() < tol           # the aggressor column too

    # the same check would see a factor of 2 and a zero swapped with a pole
    assert np.abs(out[0] - closed_form(t - shift, 2 * k, zeros, all_poles, tau_c)).max() > 100 * tol
    swapped = closed_form(t - shift, k, [poles[0]], [zeros[0]] + all_poles[1:], tau_c)
    assert np.abs(out[0] - swapped).max() > 100 * tol


# ---- the lane's comparison ----------------------------------------------------------------------
def test_swapped_polarity_is_rejected(lib, tmp_path):
    fe = bench.stated_front_end()
    pl = link.pulses(fe.channel("16db"), fe.ctle)
    best = pl.peak_s()
    bits = topvane_bench.lane_bits(512)
    lead, kk = topvane_bench.LEAD, np.arange(32, 512)
    vic = bits[0][lead:].astype(int)
    trips = np.tile((np.arange(1, 8) - 4) * 30.0, (4, 1))
    path = ami_eye.write_ami(tmp_path / "run.ami", ami_eye.run_values(fe, best, trips))
    cols, dt = ami_eye.columns(fe)
    taus = best + np.arange(-31, 32, 1.0) * 1e-12

    def eye(c):
        out, _ = ami_eye.init(lib, path, c, dt, UI)
        p = ami_eye.pulses(out, dt, UI, 0.4)
        v = ami_eye.samples(p, dt, UI, bits, taus, lead + kk)
        return max(topvane_bench.eye_r12(x, vic, kk) for x in v) * 1e3

    straight = eye(cols)
    model = bench.LaneModel.eye(types.SimpleNamespace(best_s=best, pl_input=pl), bits, lead,
                                (32, 512))
    assert ami_eye.error_pct(straight, model["eye_height_mv"]) < 1.0
    crossed = eye(-cols)                                     # p and n crossed at the pads
    assert ami_eye.error_pct(crossed, straight) > 20.0


def test_missing_parameter_file(lib, tmp_path):
    fe = bench.stated_front_end()
    cols, dt = ami_eye.columns(fe)
    with pytest.raises(FileNotFoundError):
        ami_eye.init(lib, str(tmp_path / "absent.ami"), cols[:, :256], dt, UI)
    with pytest.raises(FileNotFoundError):
        ami_eye.write_ami(tmp_path / "run.ami", {}, template=str(tmp_path / "absent.ami"))


# ---- refused parameter strings -----------------------------------------------------------------
@pytest.mark.parametrize("key", KEYS)
def test_missing_key_is_refused(lib, conf, key):
    p = params(conf)
    del p[key]
    h = np.exp(-np.arange(64) / 8.0)
    m, out = initialize(lib, conf, p, h, 1e-12)
    msg = m.msg.decode()
    assert msg.startswith(ami_eye.REFUSED) and f"missing parameter {key}" in msg
    assert np.array_equal(out[0], h)                         # nothing filtered, no default
    rc, direct = init_return(lib, ami_params_string(p))
    assert rc == 0 and direct == msg


@pytest.mark.parametrize("values, words", [
    ({"ctle_dc_gain": "fast"}, "not a number"),
    ({"ctle_poles_ghz": "8.9 abc"}, "not a number"),
    ({"ctle_poles_ghz": ""}, "1 to 6 poles"),
    ({"ctle_zeros_ghz": "1 2 3", "ctle_poles_ghz": "8 9"}, "no more zeros than poles"),
    ({"ctle_zeros_ghz": "-1.4"}, "not above 0"),
    ({"thresholds_mv": "-90 -60 -30 0 30 60"}, "7 or 28"),
    ({"thresholds_mv": "90 60 30 0 -30 -60 -90"}, "does not rise"),
    ({"th_pole": "yes"}, "neither True nor False"),
    ({"h1_init": 300}, "outside"),
    ({"gear": 1.5}, "not an integer"),
    ({"ctle_dc_gain)": 1.0}, "holds both values and parameters"),
])
def test_malformed_is_refused(lib, conf, values, words):
    p = params(conf, **values)
    h = np.exp(-np.arange(64) / 8.0)
    m, out = initialize(lib, conf, p, h, 1e-12)
    msg = m.msg.decode()
    assert msg.startswith(ami_eye.REFUSED) and words in msg, msg
    assert np.array_equal(out[0], h)
    assert init_return(lib, ami_params_string(p))[0] == 0


@pytest.mark.parametrize("text", [
    "(topvane_rx (ctle_dc_gain 0.6851)",
    "(topvane_rx (ctle_dc_gain 0.6851)) (more 1)",
    "topvane_rx (ctle_dc_gain 0.6851)",
    '(topvane_rx (ctle_zeros_ghz "1.397))',
    "(topvane_rx (ctle_dc_gain 0.6851 0.7))",
    "",
])
def test_malformed_syntax_is_refused(lib, text):
    rc, msg = init_return(lib, text)
    assert rc == 0 and msg.startswith(ami_eye.REFUSED)


def test_given_twice_and_unknown_are_refused(lib, conf):
    text = ami_params_string(params(conf))
    assert init_return(lib, text)[0] == 1
    rc, msg = init_return(lib, text[:-1] + "(gear 1))")
    assert rc == 0 and "given twice" in msg
    rc, msg = init_return(lib, text[:-1] + "(ctle_zero_ghz 1))")
    assert rc == 0 and "unknown parameter" in msg


# ---- GetWave bit-exact with tb/models.py ------------------------------------------------------
def rx_core_words(counts, init, gear, mask, adapt=True):
    """rx_core's data path around sslms, one word a cycle (tb/test_sslms.py's Link): in cycle t
    the FFE makes word t's y with the taps of cycle t, the DFE decides word t-1 with the taps of
    cycle t-1 (level = err_level), and word t-2's d and err reach sslms.  Returns (z, taps)."""
    m = models.SsLms()
    m.clock(load=1, init=init)
    nwords = (len(counts) - 1) // 32
    prev, y_prev, taps_prev, d_last, out, z = 3, None, None, 0, None, []
    for t in range(nwords):
        taps = m.taps()
        taps["level"] = m.err_level(en=adapt)
        c = counts[32 * t: 32 * t + 33]
        y = models.ffe(c, taps["cm1"], taps["cp1"], prev_last=prev)
        prev = int(counts[32 * t + 31])
        feed, out = out, None
        if y_prev is not None:
            d, e, zw = models.dfe(y_prev, taps_prev["h1"], taps_prev["level"], d_init=d_last,
                                  offset=taps_prev["offset"], with_z=True)
            d_last = int(d[-1])
            out = (models.bits_to_words(d)[0], models.bits_to_words(e)[0])
            z.extend(int(v) for v in zw)
        y_prev, taps_prev = y, dict(taps)
        en_taps = tuple((mask >> i) & 1 for i in range(5))
        if feed:
            m.clock(in_valid=1, d=feed[0], err=feed[1], gear=gear, en=int(adapt), en_taps=en_taps)
        else:
            m.clock()
    return np.array(z), m.taps()


def test_getwave_bit_exact(lib, conf):
    fe = bench.stated_front_end()
    c = fe.ctle
    dt = UI / 32
    nsym = 32 * 160
    rng = np.random.default_rng(3)

    # the stored stream: PRBS7 through a one-pole channel at 32 samples a UI, a little noise
    bits = models.prbs_stream(7, 6, nsym)
    emf = np.repeat(0.4 * (2.0 * bits - 1.0), 32)
    pad = signal.lfilter([1 - np.exp(-dt / 25e-12)], [1, -np.exp(-dt / 25e-12)], emf)
    wave = 0.5 * pad + 2e-3 * rng.standard_normal(len(pad))

    thresholds = ((np.arange(1, 8) - 4) * 30.0 + rng.normal(0, 3, (4, 7))).ravel()
    tau_th = 1 / (2 * np.pi * fe.th.bw_ghz * 1e9)
    delay = c.td_ps * 1e-12 - tau_th
    t0 = 20 * dt + delay                  # the instants land on the stream's own samples
    init = {"cm1": -3, "cp1": 0, "h1": 12, "level": 40, "offset": -1}
    p = params(conf, ctle_dc_gain=c.k, ctle_zeros_ghz=" ".join(map(str, c.fz_ghz)),
               ctle_poles_ghz=" ".join(map(str, c.fp_ghz)), ctle_delay_ps=c.td_ps,
               th_pole=True, th_bw_ghz=fe.th.bw_ghz, sample_instant_ps=t0 * 1e12,
               thresholds_mv=" ".join(f"{v:.3f}" for v in thresholds),
               **{f"{k}_init": v for k, v in init.items()}, adapt=True, adapt_taps=29, gear=0)
    m, _ = initialize(lib, conf, p, np.eye(1, 256)[0] / dt, dt)
    assert m.msg.decode().startswith("topvane_rx: front end")
    out, _, params_out = m.getWave(wave, bits_per_call=77)

    # the reference: the front end by scipy's first-order hold (time in ps), the codes,
    # tb/models.py
    wz = 2e-3 * np.pi * np.asarray(c.fz_ghz)
    wp = 2e-3 * np.pi * np.append(c.fp_ghz, fe.th.bw_ghz)
    zpk = signal.ZerosPolesGain(-wz, -wp, c.k * np.prod(wp) / np.prod(wz))
    t = np.arange(len(wave)) * dt * 1e12
    _, y, _ = signal.lsim(zpk.to_ss(), wave, t, interp=True)
    first = 20
    idx = first + 32 * np.arange((len(wave) - first) // 32 - 1)
    v_mv = y[idx] * 1e3
    trips = thresholds.reshape(4, 7)[np.arange(len(idx)) % 4]
    assert np.abs(v_mv[:, None] - trips).min() > 1e-6      # every code is unambiguous
    counts = (v_mv[:, None] > trips).sum(axis=1)
    z_ref, taps_ref = rx_core_words(counts, init, gear=0, mask=29)

    shown = np.round((t0 + (np.arange(len(z_ref)) + LATENCY_UI + 0.5) * UI) / dt)
    shown = shown[shown < len(out)].astype(int)
    z = out[shown] / (30e-3 / 32)
    assert np.abs(z - np.round(z)).max() < 1e-6
    assert len(shown) > 4500
    assert np.array_equal(np.round(z).astype(int), z_ref[:len(shown)])
    assert (z_ref < 0).any() and (z_ref >= 0).any()
    final = {k: int(v) for k, v in re.findall(r"\((\w+) (-?\d+)\)", params_out[-1])}
    assert final == taps_ref
    assert taps_ref["offset"] != init["offset"] or taps_ref["level"] != init["level"]


# ---- the IBIS file ------------------------------------------------------------------------------
def test_ibs_c_comp_and_library():
    ibs = IBISModel(os.path.join(ROOT, "ami", "topvane.ibs"))
    assert ibs.ibis_parsing_errors.startswith("Success")
    model = ibs.model_dict["models"]["topvane_rx"]
    pad = channel.C_PAD_F + channel.C_WIRE_PAD_F
    assert model.c_comp[0] == pytest.approx(pad + bench.STATED_CTLE_CIN_FF * 1e-15, abs=0.1e-15)
    assert model._zin == pytest.approx(50.0)
    gnd, power = (model.iv_data.curves[k] for k in ("gnd_clamp", "power_clamp"))
    r_gnd = gnd.v[-1] / gnd.i_typ[-1]
    r_power = -power.v[-1] / power.i_typ[-1]
    assert model.vrange[0] * r_gnd / (r_gnd + r_power) == pytest.approx(5 / 7 * model.vrange[0])
    assert (ibs.dll_file, ibs.ami_file) == ("topvane_rx.so", "topvane_rx.ami")


def test_corners_and_run_values(tmp_path):
    conf = AMIParamConfigurator(open(ami_eye.AMI_FILE).read())
    gains = {}
    for corner in ("typ", "min", "max"):
        conf.sim_corner = corner
        gains[corner] = conf.input_ami_params["ctle_dc_gain"]
    assert len(set(gains.values())) == 3
    fe = bench.stated_front_end()
    trips = np.tile((np.arange(1, 8) - 4) * 30.0, (4, 1))
    path = ami_eye.write_ami(tmp_path / "run.ami", ami_eye.run_values(fe, 290e-12, trips))
    run = AMIParamConfigurator(open(path).read())
    for corner in ("typ", "min", "max"):
        run.sim_corner = corner
        p = run.input_ami_params
        assert p["ctle_dc_gain"] == pytest.approx(fe.ctle.k, rel=1e-5)
        assert p["sample_instant_ps"] == pytest.approx(290.0)
        assert p["th_pole"] is False
