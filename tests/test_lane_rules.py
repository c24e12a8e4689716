"""The lane bench's own rules, on made-up decision streams (no simulation).

R5: a decision stream stuck at 0 (a dead front end) or out of step must disagree with the sent
PRBS7 in the lane's direct comparison, whatever the checker says.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stimulus  # noqa: E402
import topvane_bench as tb  # noqa: E402


def sent(n=3200):
    return stimulus.prbs(7, n).astype(int)


def test_direct_comparison_clean_stream_has_no_errors():
    s = sent()
    assert tb.direct_errors(s.copy(), s, 0, 1024) == 0


def test_direct_comparison_catches_a_stream_stuck_at_zero():
    s = sent()
    errors = tb.direct_errors(np.zeros_like(s), s, 0, 1024)
    # PRBS7 is balanced: about half of the checked symbols are ones
    assert errors > 0.45 * (len(s) - 1024)


def test_direct_comparison_catches_a_stream_one_symbol_late():
    s = sent()
    late = np.concatenate([[0], s[:-1]])
    assert tb.direct_errors(late, s, 0, 1024) > 0.3 * (len(s) - 1024)


def test_tap_fit_recovers_a_known_channel():
    rng = np.random.default_rng(7)
    b = 2 * stimulus.prbs(7, 1024).astype(float) - 1
    # ADC input 2.0 b_k + 0.6 b_{k-1} + 0.3 b_{k+1} (in LSB), quantised to odd levels -7..7
    v = 2.0 * b + 0.6 * np.roll(b, 1) + 0.3 * np.roll(b, -1) + rng.normal(0, 0.1, b.size)
    x = np.clip(2 * np.floor(v / 2) + 1, -7, 7)
    cm1, cp1, h1, level = tb.fit_taps(x, b)
    # equalised with these taps, every decision is right
    y = 16 * x[1:-1] + cm1 * x[2:] + cp1 * x[:-2] - h1 * b[:-2]
    assert np.all(np.sign(y) == b[1:-1])
