"""CPU cost of a channel ladder in a transient: the ladder alone, every port terminated in 50 ohm,
bench transmitters on all three pairs (victim PRBS7, aggressor 1 PRBS11, aggressor 2 PRBS15),
n UI at a 1 ps step, one ngspice thread.

    python3 channel/tran_cost.py [channel_16db|channel_20db] [n_ui=500]

Prints cpu_s (ngspice's CPU seconds, user + system) and the victim's eye-less peak for sanity.
"""
import os
import resource
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice  # noqa: E402
import stimulus as st  # noqa: E402


def body(variant, n_ui):
    lines = []
    for tx, pat, p, n in (("tv", "prbs7", "tvp", "tvn"), ("ta1", "prbs11", "ta1p", "ta1n"),
                          ("ta2", "prbs15", "ta2p", "ta2n")):
        lines += st.tx_lines(tx, st.pattern(pat, n_ui + 2), p, n, vcm=0.0, t0=20e-12)
    lines.append(f"Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n rvp rvn ra2p ra2n 0 {variant}")
    lines += [f"Rt_{nd} {nd} 0 50" for nd in "ra1p ra1n rvp rvn ra2p ra2n".split()]
    lines += [".control", f"tran 1p {n_ui * st.UI:.6g}",
              "meas tran rx_peak_v max v(rvp)", "echo DONE", ".endc"]
    return "\n".join(lines)


def main():
    variant = sys.argv[1] if len(sys.argv) > 1 else "channel_16db"
    n_ui = int(sys.argv[2]) if len(sys.argv) > 2 else 500
    folder = tempfile.mkdtemp(prefix="channel_cost_")
    spice.standalone_context(folder, "tt")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(body(variant, n_ui), folder, "cost", extra_includes=[f"channel/{variant}.sp"])
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime)
    print(f"variant = {variant}\nn_ui = {n_ui}\ncpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
