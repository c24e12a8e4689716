"""The track-and-hold as the model carries it.

Effective sampling instant t_s (th_ts.sp, figure t_s_ps): the delay from a bench phase's falling
50 % crossing to the instant whose input value the T&H holds (R4).  The model works in the ADC
input's own time (a transmitter bit's start to the instant at the ADC input); the lane sets

    phase_ps = best instant - t_s.

Track bandwidth f_bw (th_bw.sp, figure th_bw_ghz): the hold node follows the ADC input through one
pole, tau = 1 / (2 pi f_bw).  t_s is measured on a ramp, so it already contains the pole's delay
tau; the model takes the pole's shape without that delay:

    H_th(f) = exp(+j 2 pi f tau) / (1 + j 2 pi f tau),

which passes a ramp with no delay (H_th = 1 + O(f^2)).
"""
from dataclasses import dataclass

import numpy as np


@dataclass
class TrackHold:
    t_s_ps: float          # effective sampling instant after the bench phase's falling edge
    bw_ghz: float          # one-pole track bandwidth

    def h(self, f):
        """H_th(f): the held value's transfer from the ADC input, the ramp delay taken out."""
        tau = 1 / (2 * np.pi * self.bw_ghz * 1e9)
        s = 2j * np.pi * np.asarray(f, dtype=float) * tau
        return np.exp(s) / (1 + s)

    def phase_ps(self, best_instant_ps):
        """The bench phase that puts the hold on the best instant (modulo a UI is the lane's)."""
        return best_instant_ps - self.t_s_ps
