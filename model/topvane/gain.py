"""The cursor and the gain split that the model wants (design review R6, F2, G4).

The present front end's fitted CTLE H(s) (ctle.py) is followed by a flat gain G,

    H_G(s) = G H(s),

which scales the cursor h0, the ISI and the crosstalk together while the thresholds (30 mV steps),
the offsets and the comparator and kT/C noise stay; the CTLE's own noise scales with G.  For each
G the model chooses its taps (least squares, then the integer search) at the aggressors' worst
phase among PHASES_UI and reports the eye width at 1e-9 and the vertical budget (budget.py).  The
least G with eye width >= 0.30 UI and margin >= 10 mV is what the front end needs; h0 there is
the cursor to design for, and the taps are the DSP's share.

    python3 model/topvane/gain.py RUN_FOLDER [RUN_FOLDER ...] [--gains 0.8,1.0,1.2]

RUN_FOLDER holds the block decks' run folders (ctle_ac/ctle_ac.txt) and one file a deck,
DECK.figs, of `name = number` lines (the figures that benches/spice.py prints).
"""
import copy
import os
import sys

import numpy as np

if __package__ in (None, ""):       # run as a script: model/ on the path, not model/topvane/
    here = os.path.dirname(os.path.abspath(__file__))
    sys.path[:] = [p for p in sys.path if os.path.abspath(p or ".") != here]
    sys.path.insert(0, os.path.dirname(here))

from topvane import bench, budget  # noqa: E402

PHASES_UI = (0.0, 0.125, 0.875)          # the worst phases of the sweep at every corner so far
GAINS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.5)
EYE_MIN_UI = 0.30
MARGIN_MIN_MV = 10.0


def at_gain(fe, g):
    """The front end with a flat gain g after the CTLE."""
    out = copy.copy(fe)            # shares the built channels: the gain is after the pads
    out.ctle = copy.copy(fe.ctle)
    out.ctle.k = fe.ctle.k * g
    out.imp = copy.copy(fe.imp)
    out.imp.ctle_noise_mv = fe.imp.ctle_noise_mv * g
    return out


def evaluate(fe, g, phases=PHASES_UI):
    f = at_gain(fe, g)
    pl, _ = f.pulses("16db")
    worst = None
    for ph in phases:
        bt = bench.best_eye(pl, f, ph)
        if worst is None or bt.width_ui < worst[1].width_ui:
            worst = (ph, bt)
    ph, bt = worst
    eye_w, bt = bench.final_eye(pl, f, ph, bt.taps)
    eye_n = bench.stat.Eye(pl, f.thr, f.imp, 0.0, False, 3)
    lines, btaps = budget.best_budget(eye_n, bt.taps, bt.best_s, eye_w)
    p = pl.cursors(pl.v, [bt.best_s], [-1, 0, 1])[0]
    return {"gain": g, "phase_ui": ph, "eye_width_ui": bt.width_ui, "h0_mv": p[1], "h1_mv": p[2],
            "long_run_mv": float(pl.v.sum() / len(pl.v) * bench.link.N_W * bench.link.P7),
            "taps": bt.taps.key(), "margin_taps": btaps.key(), **{f"budget_{k}_mv": v for k, v in lines.items()}}


def read_run(folder):
    results = {}
    for name in os.listdir(folder):
        if name.endswith(".figs"):
            figs = {}
            for line in open(os.path.join(folder, name)):
                if "=" in line and not line.startswith("#"):
                    k, v = line.split("=", 1)
                    figs[k.strip()] = float(v)
            results[name[:-5]] = figs
    return results


def main(args):
    gains = GAINS
    if "--gains" in args:
        i = args.index("--gains")
        gains = tuple(float(g) for g in args[i + 1].split(","))
        args = args[:i] + args[i + 2:]
    folders = args
    bench.one_blas_thread()
    sys.path.insert(0, os.path.join(bench.ROOT, "benches"))
    import spice
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder)).split("_")[-1]
        process, vdd, temp, params = spice.corner_params(name)
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp, **params}
        fe = bench.FrontEnd(read_run(folder), folder, corner)
        print(f"# corner {name}: gain, worst phase (UI), eye width (UI), h0, h1, long run (mV), "
              f"taps (c_m1, c_p1, h1), budget margin (mV)")
        need = None
        for g in gains:
            r = evaluate(fe, g)
            ok = r["eye_width_ui"] >= EYE_MIN_UI and r["budget_margin_mv"] >= MARGIN_MIN_MV
            print(f"{name} G={g:.2f} phase={r['phase_ui']:.3f} eye={r['eye_width_ui']:.3f} "
                  f"h0={r['h0_mv']:.1f} h1={r['h1_mv']:.1f} long={r['long_run_mv']:.1f} "
                  f"taps={r['taps']} margin taps={r['margin_taps']} margin={r['budget_margin_mv']:.1f} "
                  + " ".join(f"{k[7:-3]}={v:.1f}" for k, v in r.items()
                             if k.startswith("budget_") and k != "budget_margin_mv")
                  + ("  <- meets both" if ok else ""), flush=True)
            if ok and need is None:
                need = r
        if need is None:
            print(f"{name}: no gain up to {gains[-1]} meets eye >= {EYE_MIN_UI} UI and margin >= "
                  f"{MARGIN_MIN_MV} mV")
        else:
            print(f"{name}: least gain {need['gain']:.2f}: h0 {need['h0_mv']:.1f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
