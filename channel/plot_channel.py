"""Plot the channel's loss and crosstalk, from the SPICE ladders, to doc/plots/channel_loss.png.

    python3 channel/plot_channel.py

Runs benches/decks/channel_ac.sp in ngspice (typical corner header; the ladder has no corner
dependence) on channel/channel_16db.sp and channel/channel_20db.sp and draws the victim's SDD21 of
both variants and the FEXT of both aggressors (aggressor differential input to victim differential
far-end output), every port in 50 ohm, to 16 GHz.  The curves are the ladders', not the analytic
line's.
"""
import os
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice  # noqa: E402


def run(variant, folder):
    with open(os.path.join(ROOT, "benches/decks/channel_ac.sp")) as f:
        body = f.read().replace("channel_16db", variant)
    sub = os.path.join(folder, variant)
    figs = spice.run(body, sub, "ac", extra_includes=[f"channel/{variant}.sp"])
    curves = {k: np.loadtxt(os.path.join(sub, k + ".txt")) for k in ("sdd21", "fext1", "fext2")}
    return figs, curves


def main(out=os.path.join(ROOT, "doc/plots/channel_loss.png")):
    folder = tempfile.mkdtemp(prefix="channel_plot_")
    spice.standalone_context(folder, "tt")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for variant, col in (("channel_16db", "C0"), ("channel_20db", "C3")):
        figs, c = run(variant, folder)
        f = c["sdd21"][:, 0] / 1e9
        keep = f <= 16.0
        tag = variant.split("_")[1].replace("db", " dB")
        ax.plot(f[keep], c["sdd21"][keep, 1], col, lw=1.8,
                label=f"SDD21, {tag} ({figs['sdd21_db_8g']:.2f} dB at 8 GHz)")
        ax.plot(f[keep], c["fext1"][keep, 1], col, lw=1.0, ls="--",
                label=f"FEXT aggressor 1, {tag} ({figs['fext1_db_8g']:.1f} dB)")
        ax.plot(f[keep], c["fext2"][keep, 1], col, lw=1.0, ls=":",
                label=f"FEXT aggressor 2, {tag} ({figs['fext2_db_8g']:.1f} dB)")
    ax.axvline(8.0, color="0.6", lw=0.8)
    ax.set_xlim(0, 16)
    ax.set_ylim(-45, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title("Topvane channel ladders (ngspice .ac, every port 50 ohm)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right", framealpha=0.9)
    fig.tight_layout()
    fig.savefig(out)
    print(out, os.path.getsize(out), "bytes")


if __name__ == "__main__":
    main()
