"""Generates doc/plots/adc_thresholds.png: trip-point error of the slice's seven comparators
against (j-4) x 30 mV, from the blocks bench runs quoted in doc/datasheet.md (section "ADC transfer
in the slice (design runs)"): `signoff sim signoff/topvane.toml blocks --corner tt` and `--corner ss`
(each also runs its wire x2 corner), deck benches/decks/adc_thresholds.sp."""
import os
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

TRIPS = {  # adc_trip_j_mv, j = 1..7 (mean of rising and falling)
    "tt": [-86.25, -57.75, -28.75, -0.25, 28.75, 57.25, 86.25],
    "tt, wire x2": [-88.75, -59.25, -29.75, -0.25, 29.75, 59.25, 88.75],
    "ss": [-93.75, -62.5, -31.25, -0.25, 31.25, 62.25, 93.25],
    "ss, wire x2": [-98.5, -65.75, -33.0, -0.25, 32.75, 65.75, 98.25],
}
fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
for name, trips in TRIPS.items():
    ax.plot(range(1, 8), [t - (j - 3) * 30 for j, t in enumerate(trips)], "o-", label=name)
ax.axhspan(-6, 6, color="0.9", zorder=0, label="row: +-6 mV")
ax.set_xlabel("comparator j")
ax.set_ylabel("trip - (j-4) x 30 mV (mV)")
ax.set_title("ADC trip points in the slice (trims 0)")
ax.legend(fontsize=7)
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(os.path.join(os.path.dirname(os.path.abspath(__file__)), "adc_thresholds.png"))
