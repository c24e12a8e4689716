"""Comparator offset alone: a small Monte Carlo, or each device's +1 sigma sensitivity.

Comparators on ideal sources at common mode vcm_lad = 0.25 V, threshold refp - refn = --thr mV,
trim code 0 (ts = 0, magnitude 0), q and qb on their 5 fF, the clock of comp_trim.sp.  A
bisection on each comparator's differential input (--steps decisions from reset, +-win mV)
finds its trip point, as comp_trim.sp does.

    --seed NAME --n N   N comparators xc1..xcN, DELVTRAND drawn by benches/mismatch.py from the
                        named seed (the same keys as any deck that names them alike); prints
                        trip_mv_<k>, offset_mean_mv, offset_rms_mv (about the nominal trip
                        point, which a nominal xc0 gives), offset_std_mv, offset_worst_mv.
    --sens              xc0 nominal; xc<k> carries +1 sigma (30 mV / sqrt(nfin x nf)) on its
                        k-th device only; prints each device's input-referred shift and their
                        root sum of squares (the predicted offset sigma; mirror pairs count twice
                        because each device draws on its own).

    python3 benches/comp_mc.py --seed comp_mc_a --n 32 --corner tt --keep /work/runs/comp/mc_a
    python3 benches/comp_mc.py --sens --corner tt --keep /work/runs/comp/sens
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mismatch  # noqa: E402
import spice     # noqa: E402

HEAD = """.param vcm=0.25
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 25p 10p 10p 115p 250p)
Vcm cm 0 {vcm}
Vrp rp cm {thr/2}
Vrn rn cm {-thr/2}
Vlo lo 0 0
.subckt qload q qb
Cw q 0 {4f*wire*cscale}
Cg q 0 {1f*cscale}
Cwb qb 0 {4f*wire*cscale}
Cgb qb 0 {1f*cscale}
.ends qload
.csparam vsup={vdd}
"""


def deck(n, alters, thr_mv, win_mv, steps):
    lines = [HEAD.replace("{thr/2}", f"{thr_mv / 2000:.6g}").replace("{-thr/2}",
                                                                      f"{-thr_mv / 2000:.6g}")]
    for k in range(n):
        lines += [f"Vd{k} d{k} 0 dc 0", f"Ep{k} ip{k} cm d{k} 0 0.5", f"En{k} in{k} cm d{k} 0 -0.5",
                  f"Xc{k} ip{k} in{k} rp rn ck lo lo lo lo lo lo q{k} qb{k} vdd 0 comparator",
                  f"Xl{k} q{k} qb{k} qload"]
    ks = " ".join(str(k) for k in range(n))
    c = lines + [".control"] + alters
    c += [f"let blo = vector({n})*0 + {(thr_mv - win_mv) / 1000:.6g}",
          f"let bhi = vector({n})*0 + {(thr_mv + win_mv) / 1000:.6g}",
          f"repeat {steps}",
          f"  foreach k {ks}",
          "    let m = (blo[$k] + bhi[$k])/2",
          "    alter vd{$k} dc = $&m",
          "  end",
          "  tran 1p 400p 0 1p uic",
          f"  foreach k {ks}",
          "    let m = (blo[$k] + bhi[$k])/2",
          "    let qe = v(q{$k})[length(v(q{$k}))-1]",
          "    if qe > vsup/2",
          "      let bhi[$k] = m",
          "    else",
          "      let blo[$k] = m",
          "    end",
          "  end",
          "  destroy all",
          "end",
          "let trip = (blo + bhi)/2*1000",
          f"foreach k {ks}",
          "  let t = trip[$k]",
          "  echo \"trip_mv_$k = $&t\"",
          "end",
          "echo DONE", ".endc"]
    return "\n".join(c)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed")
    ap.add_argument("--n", type=int, default=32)
    ap.add_argument("--sens", action="store_true")
    ap.add_argument("--thr", type=float, default=0.0, help="refp - refn, mV")
    ap.add_argument("--win", type=float, help="bisection half window, mV")
    ap.add_argument("--steps", type=int, default=13)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wire", type=float)
    ap.add_argument("--keep", required=True)
    a = ap.parse_args()
    devs = mismatch.flatten([("xc0", "comparator")])
    if a.sens:
        n = len(devs) + 1
        alters, names = [], []
        for k, (path, _, nfin, nf) in enumerate(devs, start=1):
            name = path.split(".")[-1]
            s = mismatch.sigma_v(nfin, nf)
            alters.append(f"alter @n.xc{k}.{name}[delvtrand] = {s:.6e}")
            names.append((name, nfin * nf, s))
        win = a.win or 30.0
    else:
        if not a.seed:
            raise SystemExit("--seed NAME or --sens")
        n = a.n + 1              # xc0 nominal, xc1..xcN drawn
        tops = [(f"xc{k}", "comparator") for k in range(1, n)]
        alters = mismatch.alter_lines(mismatch.draw(a.seed, mismatch.flatten(tops)))
        win = a.win or 250.0
    spice.standalone_context(a.keep, a.corner, a.wire)
    figs = spice.run(deck(n, alters, a.thr, win, a.steps), a.keep, "comp_mc")
    trip = [figs[f"trip_mv_{k}"] for k in range(n)]
    res = 2 * win / 2 ** a.steps
    print(f"corner = {a.corner}  thr = {a.thr} mV  bisection resolution = {res:.3f} mV")
    print(f"trip_mv_nominal = {trip[0]:.3f}")
    if a.sens:
        rss = 0.0
        rows = []
        for (name, fins, s), t in zip(names, trip[1:]):
            d = t - trip[0]
            rss += d * d
            rows.append((abs(d), name, fins, s, d))
        for _, name, fins, s, d in sorted(rows, reverse=True):
            print(f"  {name:6s} fins {fins:3d} sigma {s * 1e3:6.2f} mV  shift {d:+8.3f} mV")
        print(f"predicted_sigma_mv = {math.sqrt(rss):.3f}")
    else:
        off = [t - trip[0] for t in trip[1:]]
        m = sum(off) / len(off)
        rms = math.sqrt(sum(x * x for x in off) / len(off))
        std = math.sqrt(sum((x - m) ** 2 for x in off) / (len(off) - 1))
        for k, x in enumerate(off, start=1):
            print(f"  xc{k}: {x:+8.3f} mV")
        print(f"offset_mean_mv = {m:.3f}")
        print(f"offset_rms_mv = {rms:.3f}")
        print(f"offset_std_mv = {std:.3f}")
        print(f"offset_worst_mv = {max(abs(x) for x in off):.3f}")


if __name__ == "__main__":
    main()
