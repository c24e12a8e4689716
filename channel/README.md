# Topvane channel

The lane's channel is three differential pairs side by side over a ground plane (aggressor 1,
the victim, aggressor 2), modelled as a coupled RLGC line with skin and dielectric loss. It is
written out as a SPICE ladder for the transistor lane and kept as equations for the link model.
The folder holds the files below.

| File | What |
|---|---|
| `rlgc.py` | the RLGC model (equations, parameters), the analytic 12-port line, the fits and the ladder layout |
| `gen_ladder.py` | writes `channel_16db.sp` and `channel_20db.sp` (generated, committed; regenerate after any change) |
| `channel_16db.sp`, `channel_20db.sp` | the ladders |
| `plot_channel.py` | `doc/plots/channel_loss.png` from the ladders' ngspice `.ac` |
| `tran_cost.py` | CPU seconds of a ladder transient with PRBS on all three pairs |

Checks: `tests/test_channel.py` (ngspice; about 20 s). Decks: `benches/decks/channel_ac.sp`,
`benches/decks/channel_pulse.sp` (run with `--include channel/channel_16db.sp`).

## 1 Ports

```
.subckt channel_16db ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n rvp rvn ra2p ra2n ref
.subckt channel_20db (same order)
```
t* = transmitter end, r* = receiver end, a1 = aggressor 1, v = victim, a2 = aggressor 2,
ref = the ground plane (tie to the lane's 0). The line is DC-coupled: the common mode at the
receiver is whatever the transmitter and the termination set (6.8 ohm of DC resistance a
conductor). Each end presents about 50 ohm a side (Zdiff 100 ohm); the ladder has no pad
capacitance of its own (the transmitter's 150 fF is in `benches/stimulus.py`, the receiver's in
`analog/rx_term.sp`).

## 2 Model

Per metre, six conductors: Z(w) = R(w) + jwL, Y(w) = jwC(w) (`rlgc.py` states the equations).
L by image theory of wires over a plane; C from the air capacitance mu0 eps0 L^-1, its plane part
in er_g = 4.0 and its mutual part in er_m = 1.6 (fringe field mostly in air), so inductive
coupling exceeds capacitive coupling and FEXT does not cancel, as in microstrip.
Skin: R(w) = R_dc + (1 + j) R_s sqrt(f / 1 GHz). Dielectric: a causal wideband-Debye plane
capacitance with a flat loss tangent (G ~ f). The line's parameters are these.

| Parameter | Value | Sets |
|---|---|---|
| h, r | 150 um, 47.86 um | Zdiff |
| s (in a pair), p (pair pitch) | 150 um, 316.8 um | coupling inside a pair, FEXT |
| er_g, er_m | 4.0, 1.6 | delay, FEXT sign and size |
| R_dc | 150 ohm/m (6.8 ohm a conductor) | DC loss 0.57 dB |
| R_s at 1 GHz | 1130.6 ohm/m | 85 % of the loss at 8 GHz |
| tan_d (effective), band | 0.0532, 10 MHz..1 THz | 15 % of the loss at 8 GHz |
| length | 45.198 mm (16 dB), x 1.25 (20 dB) | loss, delay |

The delay is short (254 ps) so that the lane can afford the ladder; the loss per metre is set for
the target loss at that length, so tan_d and R_s are effective figures, not a laminate's. A
consequence: at low frequency R is comparable with wL, so |Zdiff| rises below 3 GHz (122 ohm at
1 GHz).

## 3 Ladder

64 sections of 4 ps (80 for 20 dB), LC cut-off 80 GHz; full 6 x 6 coupling (K elements and mutual
capacitors). Skin loss in 16 series lumps (5 R-L poles, fit within 1.6 % over 30 MHz..25 GHz),
each carrying 4 sections and spaced 3 and 5 sections apart in turn. Each lump's internal
inductance at 25 GHz moves into the plain sections, so the lumps are mostly resistive. Dielectric
loss in 8 shunt lumps (4 R-C poles, within 3 % of G). 2041 circuit equations (16 dB).

## 4 Figures

The ladder gave the figures below in ngspice at tt (the ladder has no corner parameters).

| Figure | 16 dB | 20 dB | Target | Deck |
|---|---|---|---|---|
| victim SDD21 at 8 GHz | -16.00 dB | -19.99 dB | -16.0 / -20.0 +- 0.3 dB | channel_ac.sp |
| SDD21 at 4 / 16 GHz | -10.31 / -24.06 dB | -12.83 / -29.85 dB | | channel_ac.sp |
| DC loss | -0.57 dB | -0.71 dB | | channel_ac.sp |
| FEXT aggressor 1, 2 at 8 GHz | -29.50, -29.50 dB | -31.08, -31.08 dB | -30 +- 2 dB | channel_ac.sp |
| Zdiff at 8 GHz (sqrt(Zopen Zshort), aggressors in 50 ohm) | 100.0 ohm | 100.2 ohm | 100 +- 5 % | channel_ac.sp |
| Zdiff within +-5 % | 3.2..15.6 GHz | 2.8..15.6 GHz | | channel_ac.sp |
| victim delay (phase, 8 GHz) | 254 ps | 318 ps | <= 1.2 ns | rlgc.Line.delay |
| pulse peak (1 V EMF, 62.5 ps, 15 ps edges, first edge at 50 ps) | 0.1704 V at 342 ps | | | channel_pulse.sp |
| pulse against FFT of analytic S21 | peak -0.48 %, RMS 0.24 % of peak | | 3 %, 1 % | test_channel.py |
| pulse against FFT of the ladder's own S21 (1 ps step) | peak -0.05 %, RMS 0.04 % of peak | | 0.5 %, 0.2 % | test_channel.py |
| step still missing after 8 / 32 / 96 / 256 UI (pulse cursors at the peak phase) | 18.4 / 10.5 / 6.0 / 3.2 % | 22.2 / 12.7 / 7.3 / 4.0 % | | rlgc.pulse_response(kind="ladder") |
| CPU, 500 UI at 1 ps, PRBS on all pairs | 54 s | 73 s | about 60 s | tran_cost.py |

The long tail comes from the skin loss (85 % of the loss at 8 GHz, R ~ sqrt(f) down to low
frequency); a line 2.5 or 5 times longer, with R and G scaled down to match, has the same tail. It
matters to lane segments that start mid-sequence: `benches/stimulus.py` holds the mean of the
previous bits before a segment's first bit for that reason.

CPU seconds were measured with the machine shared (load 5..6 on 8 cores). Zdiff dips to 87.6 ohm
at 17.6 GHz, where the lumps' 32 ps repeat acts as a weak grating; SDD21 at 16 GHz is within 0.1 dB of
the distributed line. The ladder's SDD21 follows the analytic line's within 0.31 dB to 8 GHz and
0.55 dB to 25 GHz (rlgc.ladder_yparams, which equals ngspice's .ac, against rlgc.sdd); the
committed line was tuned on the ladder, so the analytic line itself reads -15.69 dB at 8 GHz.

## 5 For the link model

`rlgc.Line()` (16 dB) and `gen_ladder.variant("channel_20db")[0]` are the lines. Each has two views:

- analytic (the equations): `rlgc.sdd(line, f, src, dst)`, `rlgc.network(line, f, "analytic")`,
  `rlgc.pulse_response(line, t)`;
- the SPICE ladder, which is what the transistor lane simulates:
  `rlgc.ladder_sdd(line, f, src, dst)`, `rlgc.network(line, f, "ladder")`,
  `rlgc.pulse_response(line, t, kind="ladder")`.

They differ by 0.31 dB at 8 GHz, and the ladder view matches ngspice (0.04 % RMS on a pulse). For
agreement with the transistors, use the ladder view. The pairs are `rlgc.AGGR1`, `rlgc.VICTIM`
and `rlgc.AGGR2`; `network()` orders its ports ta1p ta1n tvp tvn ta2p ta2n, then the r ends.
