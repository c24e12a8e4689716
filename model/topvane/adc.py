"""The 3-bit flash ADC at its input (the ADC input = the T&H input = the CTLE output).

Threshold j (j = 1..7) sits at V_j; the thermometer count and the level are

    c = #{j : v > V_j}  (0..7),     x = 2 c - 7   (odd, -7..7),

so everything above V_7 reads 7 and everything below V_1 reads -7 (the end codes clip).  V_j are
the trip points measured in the assembled slice (figures adc_trip_1_mv .. adc_trip_7_mv, referred
to the ADC input); while those are absent, the design values V_j = (j - 4) 30 mV.

With Gaussian noise sigma about a mean mu, the code probabilities are

    P(c) = Phi((V_{c+1} - mu) / sigma) - Phi((V_c - mu) / sigma),   V_0 = -inf, V_8 = +inf.

Case 2 (the eye-width row): every threshold moves by

    delta_j = 12 mV (the offset row) + |j - 4| 1.5 mV (the ladder's 30 mV +- 5 % a step)

in the direction that closes the eye (stat.py chooses the direction a sample at a time).
"""
import numpy as np

LSB_MV = 30.0
OFFSET_ROW_MV = 12.0        # the offset_residual row's limit
LADDER_TOL = 0.05           # ladder step tolerance: 30 mV +- 5 % a step
J = np.arange(1, 8)


def nominal_mv():
    return (J - 4) * LSB_MV


def case2_shift_mv():
    """delta_j (7,): the offset row plus the ladder's step tolerance, accumulated from the centre."""
    return OFFSET_ROW_MV + np.abs(J - 4) * LSB_MV * LADDER_TOL


def thresholds_from(results, log=print):
    """V_j (mV) from the run's figures adc_trip_j_mv (any deck), else nominal with a note."""
    figs = {}
    for deck in results.values():
        figs.update(deck)
    names = [f"adc_trip_{j}_mv" for j in J]
    if all(n in figs for n in names):
        return np.array([figs[n] for n in names], dtype=float), "measured"
    log("# model: adc_trip_1_mv .. adc_trip_7_mv absent from this run: nominal thresholds "
        "(j - 4) x 30 mV")
    return nominal_mv(), "nominal"


def counts(v_mv, thr_mv):
    """c for samples v (mV): the number of thresholds below."""
    v = np.asarray(v_mv, dtype=float)
    return (v[..., None] > np.asarray(thr_mv)).sum(axis=-1)


def levels(v_mv, thr_mv):
    """x = 2 c - 7."""
    return 2 * counts(v_mv, thr_mv) - 7
