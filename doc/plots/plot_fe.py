#!/usr/bin/env python3
"""Generator of doc/plots/fe_gain.png: the front end's gain and pulse, before and after the
second CTLE stage.  Inputs are run folders of benches/spice.py (kept with --keep):
  ctle_ac.sp runs (their ctle_ac.txt) and fe_pulse.sp runs (their fe_pulse.txt).
    plot_fe.py OUT.png AC_tt AC_ss AC_ff AC_before_tt FE_tt FE_before_tt
"""
import sys
import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

UI = 62.5e-12
out, ac_tt, ac_ss, ac_ff, ac_old, fe_new, fe_old = sys.argv[1:8]
fig, ax = plt.subplots(1, 2, figsize=(10, 3.8), dpi=80)
for d, lab, st in ((ac_tt, "two stages, tt", "-"), (ac_ss, "two stages, ss", "-"),
                   (ac_ff, "two stages, ff", "-"), (ac_old, "one stage (before), tt", "k--")):
    a = np.loadtxt(d + "/ctle_ac.txt")
    ax[0].semilogx(a[:, 0] / 1e9, 20 * np.log10(np.abs(a[:, 1] + 1j * a[:, 2])), st, label=lab)
ax[0].axvline(8, color="grey", lw=0.5)
ax[0].set(xlim=(0.01, 100), ylim=(-25, 15), xlabel="frequency (GHz)",
          ylabel="gain, pad to ADC input (dB)")
ax[0].set_title("CTLE (ctle_ac.sp, 65 fF a side)", fontsize=9)
ax[0].grid(True, which="both", lw=0.3)
ax[0].legend(fontsize=8)
for d, lab, st in ((fe_new, "after", "-"), (fe_old, "before", "--")):
    p = np.loadtxt(d + "/fe_pulse.txt")
    t, v, a, b = p[:, 0], p[:, 1], p[:, 2], p[:, 3]
    tpk = t[np.argmax(v)]
    x = (t - tpk) / UI
    ax[1].plot(x, v, "C0" + st, label=f"victim, {lab}")
    ax[1].plot(x, a, "C3" + st, lw=0.8, label=f"aggressor 1, {lab}")
    ax[1].plot(x, b, "C2" + st, lw=0.8, label=f"aggressor 2, {lab}")
ax[1].set(xlim=(-4, 10), xlabel="UI from the victim's cursor", ylabel="response to a +-1 symbol (mV)")
ax[1].set_xticks(range(-4, 11))
ax[1].set_title("pulse at the ADC input, tt (fe_pulse.sp, channel_16db)", fontsize=9)
ax[1].grid(True, lw=0.3)
ax[1].legend(fontsize=7)
fig.tight_layout()
fig.savefig(out)
