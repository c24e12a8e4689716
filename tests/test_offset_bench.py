"""The offset bench's own parts without SPICE (benches/offset_bench.py, benches/offset_ctrl.sv):
the deck's names and ports against the front end, the controller's lines and their parsing,
and the controller with rtl/offset_cal.sv against a behavioural model of the four slices in
Icarus (benches/offset_ctrl_model_tb.sv, under a second a run).
"""
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch  # noqa: E402
import offset_bench as ob  # noqa: E402
import topvane_bench as tb  # noqa: E402

STEP_MV = 2.3                # the model's trim step (mV a code)
M = (1 << (ob.CTRL["TRIM_W"] - 1)) - 1


def offsets(seed=5):
    """28 model offsets (mV), sigma 20 mV, two beyond the trim range (+-M x STEP_MV)."""
    v = np.random.default_rng(seed).normal(0.0, 20.0, 28)
    v[5], v[12] = 80.0, -75.0
    return v


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    p = ob.params(True)
    p["DO_RANGE"] = 1            # the range phase (F6, run outside CI) is tested here too
    off = offsets()
    text = ob.run_model(str(tmp_path_factory.mktemp("offset_model")), p, ob.t0_ps("tt"), off,
                        STEP_MV)
    return p, off, text


# ---- the controller against the model --------------------------------------------------------
def test_bisection_finds_every_model_offset_within_half_its_resolution(model_run):
    p, off, text = model_run
    res = ob.results(ob.parse(text, p), p)
    half = 0.5 * 2 * p["B_HALF"] * ob.LSB_MV / 2 ** p["B_STEPS"]
    assert np.abs(res["before"] - off.reshape(4, 7)).max() <= half + 1e-9
    assert not res["edges"]


def test_offset_cal_trims_the_model_and_flags_the_two_out_of_range(model_run):
    p, off, text = model_run
    res = ob.results(ob.parse(text, p), p)
    # after trim, the model's trip point moves by trim x STEP_MV: the bench sees exactly that
    want = off.reshape(4, 7) + res["trim"] * STEP_MV
    half = 0.5 * 2 * p["R_HALF"] * ob.LSB_MV / 2 ** p["R_STEPS"]
    assert np.abs(res["after"] - want).max() <= half + 1e-9
    flagged = {(k, j) for k in range(4) for j in range(7) if res["oor"][k, j]}
    assert flagged == {(0, 5), (1, 5)}
    inside = res["oor"] == 0
    # noise-free decisions: offset_cal keeps the last code whose word was all ones, so every
    # residual of an in-range comparator lies within one step below zero
    assert (want[inside] <= 1e-9).all() and (want[inside] >= -STEP_MV - 1e-9).all()


def test_trim_range_is_m_steps_each_way(model_run):
    p, _, text = model_run
    res = ob.results(ob.parse(text, p), p)
    res_mv = p["F_SPAN"] * ob.LSB_MV / 2 ** p["F_STEPS"]
    for plus, minus in res["range"].values():
        assert abs(plus - M * STEP_MV) <= res_mv and abs(minus - M * STEP_MV) <= res_mv


def test_transient_is_long_enough_for_the_controller(model_run):
    p, _, text = model_run
    parsed = ob.parse(text, p)
    assert parsed["end"] * 1e-12 < ob.tstop_s(p, ob.t0_ps("tt"))
    for j, (a, b) in parsed["calwin"].items():
        assert b > a, j


def test_a_read_one_cycle_after_the_change_is_caught(tmp_path):
    """The model poisons decisions taken while the level or the trim had not settled; reading
    one posedge after the change (STEP_CYC = 1, SETTLE = 0) must then go wrong somewhere."""
    p = dict(ob.params(False), STEP_CYC=1, SETTLE=0)
    off = offsets()
    res = ob.results(ob.parse(ob.run_model(str(tmp_path), p, ob.t0_ps("tt"), off, STEP_MV), p), p)
    half = 0.5 * 2 * p["B_HALF"] * ob.LSB_MV / 2 ** p["B_STEPS"]
    assert np.abs(res["before"] - off.reshape(4, 7)).max() > half


# ---- parsing ------------------------------------------------------------------------------------
def test_parse_reads_lines_after_carriage_returns(model_run):
    p, _, text = model_run
    noisy = "\r Reference value :  1.0e-09\r" + text.replace("\n", "\n Reference value : 2e-9\r")
    assert ob.parse(noisy, p)["trips"] == ob.parse(text, p)["trips"]


def test_parse_fails_on_a_missing_trip(model_run):
    p, _, text = model_run
    cut = "\n".join(l for l in text.splitlines() if "trip after k=2 j=6 " not in l)
    with pytest.raises(ValueError, match="trip after k=2 j=6"):
        ob.parse(cut, p)


def test_parse_fails_on_an_unparsed_line(model_run):
    p, _, text = model_run
    with pytest.raises(ValueError, match="unparsed"):
        ob.parse(text + "\nOFS trip before k=0 j=1 lo=-3\n", p)
    with pytest.raises(ValueError, match="unparsed"):
        ob.parse(text + "\nOFS weird 1\n", p)


def test_parse_fails_without_the_end(model_run):
    p, _, text = model_run
    cut = "\n".join(l for l in text.splitlines() if "OFS end" not in l)
    with pytest.raises(ValueError, match="start or end"):
        ob.parse(cut, p)


def fake_run(parsed, p, seed="die-1"):
    return {"seed": seed, "parsed": parsed, "res": ob.results(parsed, p), "cpu_s": 1.0,
            "ladder_drift_mv": 0.0, "cal_settle_mv": 0.0, "sim_ui": 100.0, "retries": 0}


def test_a_trip_on_the_window_edge_fails_the_bench(model_run):
    p, _, text = model_run
    parsed = ob.parse(text, p)
    figs, failed = ob.figures([fake_run(parsed, p)], p, ob.t0_ps("tt"))
    assert not failed and figs["comparators_judged"] == 28
    lo, hi, _, lo0, hi0 = parsed["trips"][("after", 3, 7)]
    parsed["trips"][("after", 3, 7)] = (lo, hi, 1, lo0, hi0)
    _, failed = ob.figures([fake_run(parsed, p)], p, ob.t0_ps("tt"))
    assert any("window's edge" in f for f in failed)


def test_figures_name_every_seed_and_the_worst(model_run):
    p, off, text = model_run
    parsed = ob.parse(text, p)
    runs = [fake_run(parsed, p, "die-1"), fake_run(parsed, p, "die-2")]
    figs, _ = ob.figures(runs, p, ob.t0_ps("tt"))
    assert figs["comparators_judged"] == 56
    for n in ("before_mv_die_1", "residual_mv_die_2", "cpu_s_offset_die_1", "oor_count",
              "trim_range_min_mv", "before_rms_mv"):
        assert n in figs
    assert figs["before_mv"] == pytest.approx(np.abs(runs[0]["res"]["before"]).max())
    assert figs["oor_count"] == 4


# ---- settle checks ----------------------------------------------------------------------------
def test_cycle_means_and_the_ladder_drift_check():
    t0 = 1e-9
    t = np.arange(0, 30e-9, 1e-12)
    ripple = 0.7e-3 * np.sin(2 * np.pi * 4e9 * t)           # a kick a cycle averages out
    m = ob.cycle_means(t, 0.09 + ripple, 2e-9, 10e-9, t0)
    assert len(m) == 32 and np.abs(m - 0.09).max() < 1e-6
    parsed = {"phases": {"before": 2000, "cal": 10000, "after": 12000, "end": 29000},
              "calwin": {1: [10500, 11500]}}
    steady = {"time": t, "lad3": 0.09 + ripple, "lad1": 0.03 + ripple}
    drift, _ = ob.settle_checks(steady, parsed, ob.params(False), 1000, False)
    assert drift < 1e-3
    moving = dict(steady, lad3=0.09 + ripple + 0.6e-3 * np.exp(-t / 8e-9))
    drift, _ = ob.settle_checks(moving, parsed, ob.params(False), 1000, False)
    assert drift > ob.LADDER_DRIFT_MV


# ---- the deck against the front end ----------------------------------------------------------
def subckt_ports(name):
    text = open(os.path.join(ob.ROOT, "analog", f"{name}.sp")).read()
    lines = mismatch._logical_lines(text)
    for l in lines:
        tok = l.split()
        if tok[0] == ".subckt" and tok[1] == name:
            return tok[2:]
    raise KeyError(name)


def test_deck_instances_match_the_cells_ports():
    """The deck on the cells as they are (with or without the calibration path)."""
    cp = ob.calpath_present()
    text = ob.deck("die-1", "/nonexistent/ctrl.vvp", ob.params(cp), "2.5p", 1e-9, cp)
    insts = {l.split()[0].lower(): l.split() for l in text.splitlines() if l[:1] in "Xx"}
    assert {"xterm", "xctle", "xbias", "xlad", "xs0", "xs1", "xs2", "xs3"} <= set(insts)
    assert len(insts) == 8 + cp
    for name, sub in ob.tops(cp):
        assert insts[name][-1] == sub
        assert len(insts[name]) - 2 == len(subckt_ports(sub)), name


def test_deck_devices_draw_as_in_the_lane():
    """Every device of the deck has the key (and so the draw) of the same device in rx_afe."""
    cp = ob.calpath_present()
    lane = {mismatch.device_key(d[0]) for d in mismatch.flatten([("xafe", "rx_afe")])}
    deck = {mismatch.device_key(d[0]) for d in mismatch.flatten(ob.tops(cp))}
    assert deck == lane                           # the die's CTLE included
    text = ob.deck("die-1", "/x.vvp", ob.params(cp), "2.5p", 1e-9, cp)
    assert sum(1 for l in text.splitlines() if l.startswith("alter @n.")) == len(deck)


def test_trim_nets_follow_offset_cal_bits_and_the_slice_ports():
    tn = ob.trim_nets()
    assert len(tn) == 168 == len(set(tn))
    order = ["t0", "t1", "t2", "t3", "t4", "ts"]            # offset_cal: {ts, t4..t0}, ts the MSB
    for k in range(4):
        for j in range(1, 8):
            i = 7 * k + j - 1
            assert tn[6 * i: 6 * i + 6] == [f"s{k}c{j}{b}" for b in order]
    ports = subckt_ports("adc_slice")
    trims = [p_ for p_ in ports if re.fullmatch(r"c[1-7]t[s0-4]", p_)]
    assert trims == [f"c{j}{b}" for j in range(1, 8) for b in ("ts", "t4", "t3", "t2", "t1", "t0")]


def test_dcosim_ports_match_the_controller():
    cp = ob.calpath_present()
    p = ob.params(cp)
    text = ob.deck(None, "/x.vvp", p, "2.5p", 1e-9, cp)
    line = next(l for l in text.splitlines() if l.startswith("Actl "))
    ins, outs = [g.split() for g in re.findall(r"\[([^\]]*)\]", line)]
    sv = open(os.path.join(ob.ROOT, "benches/offset_ctrl.sv")).read()
    a = sv.index(") (\n")
    head = sv[a:sv.index(");", a)]
    widths = {"input": 0, "output": 0}
    for m in re.finditer(r"(input|output)\s+logic\s*(\[([^\]]+)\])?\s*([\w, ]+)", head):
        w = 1
        if m.group(3):
            hi = m.group(3).split(":")[0].replace("LW", str(p["LW"]))
            w = eval(hi) + 1                                   # noqa: S307 (a width like LW-1)
        assert w <= 32, "Icarus's d_cosim shim carries at most 32 bits a port"
        widths[m.group(1)] += w * len([n for n in m.group(4).split(",") if n.strip()])
    assert widths == {"input": len(ins), "output": len(outs)}


def test_calibration_path_deck_takes_the_new_ports():
    """The deck for the calibration path's ports (analog/cal_ref.sp; th, adc_slice and ladder
    as the plan gives them), named as the architecture names them until rx_afe has them."""
    names = [("xterm", "rx_term"), ("xctle", "ctle"), ("xbias", "bias"), ("xlad", "ladder"),
             ("xcal", "cal_ref")] + [(f"xs{k}", "adc_slice") for k in range(4)]
    text = ob.deck(None, "/x.vvp", ob.params(True), "2.5p", 1e-9, True, names=names)
    lines = {l.split()[0]: l.split() for l in text.splitlines() if l[:1] == "x"}
    assert lines["xcal"][1:] == ["cal", "ct2", "ct1", "ct0", "calp", "caln", "cop", "con",
                                 "nb_lad", "vsup", "0", "cal_ref"]
    assert lines["xctle"][1:] == ["padp", "padn", "cop", "con", "nb_ctle", "vsup", "0", "ctle"]
    assert "v(vcm_in)" not in text and "0.5*(v(cop) + v(con))" in text
    assert lines["xlad"][1:10] == ["rp3", "rp2", "rp1", "r0", "rm1", "rm2", "rm3", "vcm_lad",
                                   "nb_lad"]
    assert lines["xs2"][1:7] == ["inp2", "inn2", "calp", "caln", "cal", "ck180"]
    assert "v(calp)" in text and "Rct2 ct2 0" not in text


def test_step_caps_are_the_lanes():
    assert ob.STEP == tb.STEP


def test_dcosim_delay_is_over_every_step_cap(tmp_path):
    cp = ob.calpath_present()
    text = ob.deck(None, "/x.vvp", ob.params(cp), "2.5p", 1e-9, cp)
    line = next(l for l in text.splitlines() if l.startswith(".model ctl d_cosim"))
    assert re.search(r"delay=(\S+)", line).group(1) == f"{ob.COSIM_DELAY_S:g}"
    assert all(float(s.rstrip("p")) * 1e-12 < ob.COSIM_DELAY_S for s in ob.STEP.values())
    with pytest.raises(ValueError, match="d_cosim"):
        ob.run_part((None, str(tmp_path), ob.params(cp), "3p", ob.t0_ps("tt"), cp))


@pytest.mark.parametrize("report", [
    "Error: time reversal (2.667e-09->2.665867036e-09) in Icarus Shim VPI!",
    "Instance: actl   Message: XSPICE time is behind vtime:",
    "Instance: actl   Message: Warning simulated event is in the past:",
    "Instance: actl   Message: WARNING: output scheduled with impossible delay (-1e-13) at 1/1."])
def test_a_dcosim_report_fails_the_run(tmp_path, monkeypatch, report):
    """d_cosim reports a co-simulation out of step with SPICE and goes on; spice.run fails."""
    import spice
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{report}'\necho 'x_mv = 1'\necho DONE\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(ob.spice.tempfile, "tempdir", str(tmp_path))
    monkeypatch.setenv("TOPVANE_SLOTS", "1")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spice.run("* deck\n", str(tmp_path / "run"), "run")


def test_schedule_adds_up():
    for calpath in (False, True):
        p = ob.params(calpath)
        s = ob.schedule(p)
        assert s["total"] == sum(v for k, v in s.items() if k != "total") + ob.TAIL_CYCLES
        assert s["before"] == 7 * p["B_STEPS"] * p["STEP_CYC"]


def test_split_parts_give_the_whole_runs_trips(model_run, tmp_path):
    """The bench runs a seed as parallel transients: AFTER of one threshold with CAL's trims
    fixed (TRIM_FIX) finds the same trip points as the whole sequence does, and CAL alone the
    same trims."""
    p, off, text = model_run
    whole = ob.parse(text, p)
    fix = ob.trim_fix(whole["codes"], p["TRIM_W"])
    q = ob.part_params(p, DO_AFTER=1, J_LO=3, J_HI=3, TRIM_FIX=fix)
    part = ob.parse(ob.run_model(str(tmp_path / "after3"), q, ob.t0_ps("tt"), off, STEP_MV), q)
    for k in range(4):
        assert part["trips"][("after", k, 3)] == whole["trips"][("after", k, 3)]
    c = ob.part_params(p, DO_CAL=1)
    cal = ob.parse(ob.run_model(str(tmp_path / "cal"), c, ob.t0_ps("tt"), off, STEP_MV), c)
    assert cal["codes"] == whole["codes"]


def test_one_threshold_calibration_gives_the_whole_runs_trims(model_run, tmp_path):
    """The bench calibrates one threshold a transient (offset_cal's thr_first = thr_last = j,
    after BEFORE's bisection of the same comparators): comparator j's codes and flags equal the
    whole sequence's, and every other comparator stays at code 0."""
    p, off, text = model_run
    whole = ob.parse(text, p)
    for j in (1, 4, 7):
        c = ob.part_params(p, DO_BEFORE=1, DO_CAL=1, CAL_EXIT=0, J_LO=j, J_HI=j)
        part = ob.parse(ob.run_model(str(tmp_path / f"cal{j}"), c, ob.t0_ps("tt"), off, STEP_MV),
                        c)
        for i in range(28):
            if i % 7 == j - 1:
                assert part["codes"][i] == whole["codes"][i]
            else:
                assert part["codes"][i] == (0, 0)
        assert ob.schedule(c)["cal"] == ob.cal_cycles(c) < ob.cal_cycles(p)


def test_merged_before_and_calibration_give_the_whole_runs_trims(model_run, tmp_path):
    """The bench runs BEFORE and CAL of a group of thresholds in one transient (CAL_GROUPS):
    offset_cal walks the group with the settle hold after each cal_thr change, and the codes,
    flags and trips before trim equal the whole sequence's."""
    p, off, text = model_run
    whole = ob.parse(text, p)
    t0 = ob.t0_ps("tt")
    for lo, hi in ob.CAL_GROUPS:
        c = ob.group_params(p, lo, hi, DO_BEFORE=1, DO_CAL=1, CAL_EXIT=0)
        part = ob.parse(ob.run_model(str(tmp_path / f"cal{lo}"), c, t0, off, STEP_MV), c)
        for i in range(28):
            if lo <= i % 7 + 1 <= hi:
                assert part["codes"][i] == whole["codes"][i]
            else:
                assert part["codes"][i] == (0, 0)
        for k in range(4):
            for j in range(lo, hi + 1):
                assert part["trips"][("before", k, j)] == whole["trips"][("before", k, j)]
        assert sorted(part["calwin"]) == list(range(lo, hi + 1))
        for j in range(lo, hi):
            gap = part["calwin"][j + 1][0] - part["calwin"][j][1]
            assert gap >= c["CAL_SETTLE"] * ob.PERIOD_PS
        assert part["end"] * 1e-12 < ob.tstop_s(c, t0)


def test_calibration_holds_and_lengths_at_every_corner():
    """The settle holds grow at ss, and no calibration transient of the lane runs much past
    160 cycles."""
    for process in ("tt", "ss", "ff"):
        p = ob.params(True, process)
        assert (p["CAL_ENTRY"], p["CAL_SETTLE"]) == ob.CAL_HOLDS[process]
        for lo, hi in ob.CAL_GROUPS:
            assert ob.schedule(ob.group_params(p, lo, hi, DO_CAL=1, CAL_EXIT=0))["total"] <= 160
    assert ob.CAL_HOLDS["ss"][0] > ob.CAL_HOLDS["tt"][0]
    groups = [j for lo, hi in ob.CAL_GROUPS for j in range(lo, hi + 1)]
    assert groups == list(range(1, 8))
    assert [j for lo, hi in ob.AFTER_GROUPS for j in range(lo, hi + 1)] == list(range(1, 8))


def test_seeds_and_corners_of_the_signoff_run():
    assert ob.SEEDS_BY_PROCESS == {"tt": ["die-1"], "ss": ["die-1"], "ff": ["die-1"]}
    assert ob.SIGNOFF_CORNERS == ("tt", "ss")
    assert ob.EIGHT_DIES[:1] == ob.SEEDS_BY_PROCESS["tt"] and len(set(ob.EIGHT_DIES)) == 8


def test_a_trip_outside_the_narrow_windows_fails_loudly(tmp_path):
    """A comparator beyond BEFORE's window (+-128 mV) and one whose saturated trim leaves more
    than AFTER's window (+-32 mV) are judged on the window's edge and fail the bench."""
    p = ob.params(True)
    off = offsets()
    off[3], off[20] = 150.0, -130.0
    parsed = ob.parse(ob.run_model(str(tmp_path), p, ob.t0_ps("tt"), off, STEP_MV), p)
    res = ob.results(parsed, p)
    assert ("before", 0, 4) in res["edges"] and ("before", 2, 7) in res["edges"]
    assert ("after", 0, 4) in res["edges"] and ("after", 2, 7) in res["edges"]
    _, failed = ob.figures([fake_run(parsed, p)], p, ob.t0_ps("tt"))
    assert sum("window's edge" in f for f in failed) == len(res["edges"]) >= 4


def test_a_seed_assembles_its_groups_like_the_whole_run(model_run, tmp_path, monkeypatch):
    """run_seed's transients (BEFORE and CAL a group, then AFTER a group with every trim set),
    each run on the model, give the whole sequence's trims and trips."""
    from concurrent.futures import ThreadPoolExecutor
    p, off, text = model_run
    whole = ob.results(ob.parse(text, p), p)
    t0 = ob.t0_ps("tt")

    def model_part(args):
        seed, folder, q, step, t0_, calpath = args
        parsed = ob.parse(ob.run_model(folder, q, t0_, off, STEP_MV), q)
        return {"parsed": parsed, "cpu_s": 1.0, "ladder_drift_mv": 0.0, "cal_settle_mv": 0.0,
                "sim_ui": ob.tstop_s(q, t0_) / ob.UI_S, "retries": 0}

    monkeypatch.setattr(ob, "run_part", model_part)
    with ThreadPoolExecutor(4) as pool:
        run = ob.run_seed("die-1", str(tmp_path), ob.params(True), "2.5p", t0, True, pool)
    assert run["transients"] == len(ob.CAL_GROUPS) + len(ob.AFTER_GROUPS)
    for name in ("before", "after", "trim", "oor"):
        assert (run["res"][name] == whole[name]).all(), name
    assert not run["res"]["edges"] and not run["res"]["range"]


# ---- time-step retry ----
def test_a_time_step_stop_reruns_once_at_a_smaller_cap(monkeypatch, tmp_path):
    calls = []

    def attempt(args, stats):
        seed, folder, p, step, t0, calpath = args
        calls.append((folder, step))
        if len(calls) == 1:
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "offset.log"), "w") as f:
                f.write("doAnalyses: TRAN:  Timestep too small; time = 1.5903e-08, "
                        "timestep = 1.875e-24: trouble with node \"bck0#branch\"\n")
            stats["cpu_s"] = 700.0
            raise RuntimeError("ngspice failed in x.sp:\ndoAnalyses: TRAN:  Timestep too small")
        return {"parsed": {}, "cpu_s": 1000.0, "ladder_drift_mv": 0.0, "cal_settle_mv": 0.0,
                "sim_ui": 600.0}

    monkeypatch.setattr(ob, "run_attempt", attempt)
    folder = str(tmp_path / "cal_j1_4")
    r = ob.run_part(("die-1", folder, {}, "1.5p", 650, True))
    assert calls == [(folder, "1.5p"), (folder + "_retry", "1.2p")]
    assert r["retries"] == 1 and r["cpu_s"] == 1700.0
    assert abs(r["sim_ui"] - (600.0 + 15.903e-9 / ob.UI_S)) < 1e-6


def test_a_second_time_step_stop_or_another_failure_fails(monkeypatch, tmp_path):
    def always(args, stats):
        os.makedirs(args[1], exist_ok=True)
        open(os.path.join(args[1], "offset.log"), "w").close()
        raise RuntimeError("Timestep too small")

    monkeypatch.setattr(ob, "run_attempt", always)
    with pytest.raises(RuntimeError, match="Timestep too small"):
        ob.run_part(("die-1", str(tmp_path / "a"), {}, "1.5p", 650, True))

    def other(args, stats):
        raise RuntimeError("singular matrix")

    monkeypatch.setattr(ob, "run_attempt", other)
    with pytest.raises(RuntimeError, match="singular"):
        ob.run_part(("die-1", str(tmp_path / "b"), {}, "1.5p", 650, True))
