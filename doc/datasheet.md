# Topvane datasheet

Receive half of one 16 GBd NRZ lane, ASAP7 predictive 7 nm FinFET, 0.7 V. Pre-layout: every
figure comes from SPICE (ngspice 45, BSIM-CMG through OSDI) on the schematics with their stated
wire loads, from the link model (model/topvane/) on those simulations, or from the logic's RTL
simulation. The tables of the sections Blocks, Lane and Doubled wire loads come from the sign-off
run `signoff run signoff/topvane.toml` made by .ci/run on a clean clone at commit 674f715 (61
minutes on 8 cores; its bench logs, build/signoff/topvane/spec/BENCH/CORNER/command.log, turned
into tables by `python3 doc/tables.py build/signoff/topvane`); tt is 0.70 V 25 C, ss 0.665 V
105 C (termination x1.10, other resistors x1.15, capacitors x1.10), ff 0.735 V -40 C (x0.90,
x0.85, x0.90); _wire_2 doubles every wire load. No mismatch is drawn and every comparator trim is
at code 0 (offset calibration came later). The later sections give design runs,
each naming its own; the latest sign-off run, at c0d6418 (the lane's die calibrated and trained,
the offset bench's two dies), has its own section, "CI run at c0d6418". A dash: the run printed
no such figure.

## Interface

| Port | Dir | What |
|---|---|---|
| padp, padn | in | line input, 2 x 50 ohm to vtt (5/7 vdd), 150 fF pad + ESD a side; the far end's common mode is vtt |
| ck0, ck90, ck180, ck270 | in | the four bench sampling phases, 4 GHz, 0..vdd, 50 %; ck(90k) lags ck0 by 1 UI |
| ibias | in | 50 uA DC from vdd (bench) |
| cal | in | 1: the T&Hs open their inputs and tie their hold capacitors to cal_ref's level at threshold cal_thr (calp - caln = (cal_thr - 4) x 30 mV x vdd/0.70 on 5/7 vdd); the ladder stays in mission |
| ct2, ct1, ct0 | in | cal_thr from offset_cal (1..7 while it searches comparator j's trim, 0 when idle) |
| trim (168) | in | 6 b a comparator: sign and 5-bit magnitude, from offset_cal |
| q0..q27 | out | comparator decisions, slice k comparator j at q(7k+j-1), valid 90..300 ps after the slice's hold edge |
| por_n | in | power-on reset: clears the clock divider and all the logic (the only asynchronous clear of the divider) |
| rst_n | in | soft reset: everything but the clock divider, caught and synchronised to rx_clk; rx_clk keeps running (design review F8) |
| rx_clk | out | clk_core = ck0 / 8, 500 MHz: rx_data, rx_valid and the checker's counts are synchronous to it |
| rx_data[31:0], rx_valid | out | 32 decisions a word, bit 0 the earliest |

## Blocks

| Figure (blocks bench) | tt | ss | ff | tt_wire_2 | ss_wire_2 | ff_wire_2 |
|---|---|---|---|---|---|---|
| CTLE peaking, 8 GHz over the gain at 1 MHz (dB) | 12.18 | 10.79 | 11.94 | 12.05 | 10.6 | 11.86 |
| CTLE gain at 1 MHz, pad to ADC input (dB) | -3.261 | -3.319 | -2.774 | -3.261 | -3.319 | -2.774 |
| CTLE output common mode (V) | 0.5018 | 0.4834 | 0.5242 | 0.5018 | 0.4834 | 0.5242 |
| CTLE power (mW) | 5.411 | 4.328 | 6.761 | 5.411 | 4.328 | 6.761 |
| CTLE offset sigma at the ADC input, stated mismatch (mV) | 1.802 | 2.249 | 1.782 | 1.802 | 2.249 | 1.782 |
| CTLE noise at the ADC input, .noise (mV rms) | 0.7727 | 0.7709 | 0.7328 | 0.7594 | 0.753 | 0.7242 |
| CTLE noise at the ADC input, hand count (mV rms) | 0.8391 | 0.8422 | 0.7912 | 0.8247 | 0.8224 | 0.7821 |
| Return loss at the pad, least 10 MHz..8 GHz (dB) | 13.38 | 12.13 | 14.27 | 12.69 | 11.48 | 13.64 |
| Comparator resolve, 20 mV, worst of alone and in the slice (ps) | 34.81 | 47.78 | 26.23 | 41.95 | 58.63 | 30.89 |
|   alone between ideal sources (ps) | 34.71 | 46.81 | 26.23 | 41.93 | 57.81 | 30.89 |
|   inside adc_slice behind its T&H (ps) | 34.81 | 47.78 | 25.77 | 41.95 | 58.63 | 30.38 |
| ADC trip points, worst distance from (j-4) x 30 mV (mV) | 3.75 | 0.25 | 4.25 | 1.25 | 4.75 | 2.25 |
|   trip point of comparator 1 (mV) | -86.25 | -90.25 | -85.75 | -88.75 | -94.5 | -87.75 |
|   trip point of comparator 2 (mV) | -57.75 | -60.25 | -57.25 | -59.25 | -63.25 | -58.75 |
|   trip point of comparator 3 (mV) | -28.75 | -30.25 | -28.75 | -29.75 | -31.75 | -29.25 |
|   trip point of comparator 4 (mV) | -0.25 | -0.25 | -0.25 | -0.25 | -0.25 | -0.25 |
|   trip point of comparator 5 (mV) | 28.75 | 30.25 | 28.75 | 29.75 | 31.75 | 29.25 |
|   trip point of comparator 6 (mV) | 57.25 | 60.25 | 57.25 | 59.25 | 63.25 | 58.75 |
|   trip point of comparator 7 (mV) | 86.25 | 90.25 | 85.75 | 88.75 | 94.25 | 87.75 |
|   worst hysteresis, rising against falling (mV) | 0 | 0 | 0 | 0 | 0.5 | 0 |
|   kick on the buffer outputs' common mode (mV) | 10.27 | 9.223 | 9.931 | 5.415 | 5.079 | 4.554 |
| T&H sampling instant t_s (ps) | 22.42 | 29.27 | 17.85 | 28.71 | 38.6 | 21.96 |
| T&H track bandwidth (GHz) | 48.93 | 31.49 | 75.56 | 47.76 | 30.8 | 73.53 |
| R1: buffer output CM, cal minus mission (mV) | 0.009432 | 0.2302 | 0.02717 | 0.009432 | 0.2302 | 0.02717 |
| Link model: eye width at 1e-9, worst aggressor phase (UI) | 0.3479 | 0.2631 | 0.3964 | 0.338 | 0.2472 | 0.389 |
|   worst aggressor phase (UI) | 0 | 0 | 0 | 0 | 0 | 0 |
|   without aggressors (UI) | 0.6779 | 0.6426 | 0.7025 | 0.6732 | 0.6365 | 0.6982 |
|   without the quantiser (R6) (UI) | 0.5058 | 0.3437 | 0.5224 | 0.4768 | 0.4276 | 0.5482 |
|   FEXT -30 dB (UI) | 0.3594 | 0.2695 | 0.4168 | 0.3507 | 0.2517 | 0.4076 |
|   FEXT -33 dB (UI) | 0.5054 | 0.4371 | 0.5626 | 0.4989 | 0.4263 | 0.5548 |
|   FEXT -36 dB (UI) | 0.589 | 0.5274 | 0.6179 | 0.5817 | 0.5207 | 0.6148 |
|   FEXT -39 dB (UI) | 0.619 | 0.5807 | 0.6629 | 0.6171 | 0.5657 | 0.6558 |
|   20 dB channel (UI) | 0 | 0 | 0 | 0 | 0 | 0 |
|   eye height lost to the aggressors (%) | 61.5 | 63.62 | 62.09 | 60.99 | 62.04 | 61.94 |
|   cursor h0 at the ADC input (mV) | 102.9 | 99.65 | 97.17 | 102.1 | 98.46 | 96.7 |
| Budget at +-0.15 UI: h0 (mV) | 96.8 | 95.06 | 92.87 | 99.45 | 93.68 | 92.31 |
|   residual ISI (mV) | 22.37 | 25.63 | 16.6 | 24.84 | 20.11 | 18.29 |
|   clipping (mV) | 0 | 0 | 0 | 0 | 0.5977 | 0 |
|   quantisation (mV) | -0.5627 | -3.695 | 2.205 | 0.5448 | 5.47 | -0.04165 |
|   crosstalk at 1e-9 (mV) | 46.55 | 43.85 | 46.95 | 46.05 | 45.15 | 46.25 |
|   comparator offset, the row's 12 mV (mV) | 12 | 12 | 12 | 12 | 12 | 12 |
|   CTLE offset, 3 sigma (mV) | 5.406 | 6.748 | 5.011 | 5.406 | 6.326 | 5.345 |
|   noise, 6 sigma (mV) | 12.89 | 13.09 | 12.22 | 12.47 | 13.12 | 12.21 |
|   margin (target >= 10) (mV) | -1.845 | -2.563 | -2.117 | -1.863 | -9.096 | -1.738 |
| Blocks bench CPU (s) | 1038 | 967.9 | 1116 | 1058 | 918.9 | 1092 |

Notes. (1) The CTLE's "DC" gain is read at 1 MHz, above its offset loop's 7-45 kHz crossover
(analog/ctle.sp; the loop holds the offset, not the data). (2) The link model's eye width is at
1e-9 with the stated noise and jitter, the offset row's 12 mV on every threshold in the closing
direction plus the ladder's step tolerance (case 2), 3 sigma of the CTLE's offset (case 1), both
aggressors synchronous at the worst of eight phases; its budget lines are at the best instant
+-0.15 UI (architecture, "Budgets"). (3) The T&H, ladder and trim decks that are not in the blocks
bench (th_r4, th_r7, ladder_*, comp_trim, comp_cin, cm_loop, fe_pulse) are design decks, run
while designing (th_r4 and th_r7 also in `make pytest`): their figures are in the sections below
with their runs.

## Lane

| Figure (lane bench) | tt | ss | ff | tt_wire_2 |
|---|---|---|---|---|
| Symbols simulated (training + checked) | 3168 | 512 | 512 | 512 |
| Training symbols (never checked) | 1024 | 256 | 256 | 256 |
| Errors counted by prbs_chk | 0 | 0 | 0 | 0 |
| Bits compared after lock | 2112 | 224 | 224 | 224 |
| Errors by direct comparison with the sent PRBS7 | 0 | 0 | 0 | 0 |
| Checker relocks | 0 | 0 | 0 | 0 |
| T&H t_s in the run (ps) | 22.42 | 29.27 | 17.85 | 28.71 |
| Model's best instant, bit start to ADC input (ps) | 288.2 | 294.8 | 281.9 | 289.6 |
| Bench phase_ps (model best instant less t_s) | 90.83 | 90.58 | 89.07 | 85.89 |
| Eye height at the ADC input, R12 (mV) | 78.34 | 79.22 | 78.04 | 78.96 |
|   the lane's own best instant (ps) | 292.2 | 293.8 | 289.9 | 293.6 |
|   the model's, same symbols (mV) | 73.54 | 76.22 | 74.55 | 75.11 |
|   model against lane (%) | 6.13 | 3.79 | 4.47 | 4.88 |
|   victim alone, aggressors' fitted parts removed (mV) | 161 | 146.4 | 153.6 | 156.5 |
|   lost to crosstalk (mV) | 82.65 | 67.22 | 75.53 | 77.57 |
| Fitted cursor h0 (mV) | 102.1 | 94.72 | 96.71 | 101.2 |
| Fitted cursor h1 (mV) | -5.3 | 1.79 | -6.38 | -5.9 |
| 1 ps reference window: CTLE output, worst (mV) | 1.562 | 0.815 | 1.095 | 1.049 |
|   held values, worst (mV) | 0.645 | 0.488 | 0.712 | 0.767 |
|   code mismatches outside the guard | 0 | 0 | 0 | 0 |
|   decisions inside the guard (excluded) | 6 | 10 | 5 | 10 |
| Seam between segments, worst (mV) | 0.623 | 0.517 | 0.998 | 0.734 |
| Segments rerun at a 1 ps cap | 0 | 0 | 0 | 0 |
| CPU s a simulated UI (production step) | 2.586 | 2.28 | 3.604 | 2.297 |
| Time points a UI | 25 | 25 | 41.7 | 25.1 |
| Supply power, bench bias current included (mW) | 10.18 | 8.43 | 12.43 | 10.43 |
| Clock drive, C V^2 f of the bench phases (mW) | 0.1208 | 0.1241 | 0.1218 | 0.2419 |
| Energy (pJ/bit) | 0.6438 | 0.5346 | 0.7846 | 0.6668 |
| Lane CPU (s) | 1.005e+04 | 2246 | 2976 | 2207 |

tt runs the full stream (1024 training symbols, 2144 checked); ss, ff and tt_wire_2 the short
stream (256 training symbols, 256 checked, two segments). Taps: the first cut's least-squares fit
to the training window's codes, made by the bench (674f715: before the lane calibrated and
trained itself). The eye at the ADC input of the tt lane on its calibrated die, from the CI run
at c0d6418: doc/plots/eye_tt.png.

## Doubled wire loads

How each margin moves when every wire load doubles: the columns _wire_2 of the tables above (the
rows *_wire2 of the specification; the lane with doubled wires runs at tt only).

## Link model (model/topvane/, one-stage CTLE of 26fc0e6)

Run: the decks ctle_ac (a copy that also writes ctle_ac.txt with wrdata; the committed deck gains
that output with the CTLE's second stage), th_ts, th_bw and ctle_noise, one at a time with
`benches/spice.py DECK --corner C --keep build/blk_C/DECK > build/blk_C/DECK.figs`, then
`python3 model/topvane/bench.py build/blk_C` (blocks_figures) and
`python3 model/topvane/gain.py build/blk_C` (gain scan); worktree wip-model at the commit that adds
this section. Thresholds nominal ((j-4) x 30 mV: no deck prints adc_trip_j_mv yet); CTLE offset
by the stated rule on its input pair (3 sigma 2.6-3.0 mV at the ADC input; the whole-CTLE figure
ctle_offset_sigma_mv, 4.0 mV a sigma at tt for this CTLE, came later, so the table is optimistic
by about 9 mV in that line); wire x1.

| Figure | tt | ss | ff |
|---|---|---|---|
| eye_width_ui (worst aggressor phase, case 1 and 2 offsets, 1e-9) | 0.250 | 0 | 0 |
| worst aggressor phase (UI) | 0 | 0 | 0.125 |
| eye width at phases 0, 1/8 .. 7/8 (UI, 2 cursors a side enumerated) | 0.23 0.24 0.38 0.38 0.37 0.36 0.34 0.29 | 0 0 0.27 0.26 0.33 0.34 0.27 0.18 | 0.10 0 0.26 0.32 0.32 0.32 0.29 0.17 |
| eye width without aggressors (UI) | 0.636 | 0.634 | 0.606 |
| eye width without the quantiser, same taps (UI, R6) | 0.315 | 0.188 | 0.376 |
| xtalk_eye_loss_pct (eye height at 1e-9, each eye's best linear equaliser) | 64.8 | 58.6 | 76.7 |
| eye_width_fext30 / 33 / 36 / 39_ui | 0.274 / 0.437 / 0.528 / 0.582 | 0.141 / 0.401 / 0.517 / 0.557 | 0.095 / 0.415 / 0.513 / 0.559 |
| eye_width_20db_ui | 0 | 0 | 0 |
| model_best_instant_ps (bit start to ADC input) / model_phase_ps (less t_s) | 290.3 / 267.9 | 291.3 / 262.0 | 287.7 / 269.8 |
| cursors h-1 / h0 / h1 at the best instant (mV) | 3.0 / 71.4 / 2.5 | 3.0 / 77.4 / 9.6 | 2.3 / 61.0 / 2.5 |
| taps of the eye c-1 / c+1 / h1 | 2 / 0 / 0 | 2 / 0 / 0 | 0 / 2 / 3 |
| budget at best +-0.15 UI: h0 / ISI / clipping / quantisation / crosstalk / offset / CTLE 3 sigma / 6 sigma noise (mV) | 67.3 / 17.6 / 0 / 6.6 / 31.9 / 12.0 / 2.6 / 11.5 | 71.1 / 17.2 / 0 / 2.3 / 33.9 / 12.0 / 2.8 / 11.5 | 59.6 / 17.5 / 0 / -2.0 / 27.7 / 12.0 / 2.6 / 10.6 |
| budget_margin_mv (target >= 10) | -14.8 | -8.6 | -8.8 |
| CTLE noise at the ADC input (mV rms, ctle_noise_mv_rms) | 0.37 | 0.41 | 0.32 |
| largest held level, PRBS7 / PRBS31 / Nyquist / 64x64 victim (mV) | 113 / 120 / 96 / 126 | 129 / 135 / 96 / 142 | 100 / 108 / 84 / 114 |
| decision errors, noise off, those victims (4096 symbols each) | 0 | 0 | 0 |
| CPU of blocks_figures (s) | 21 | 19 | 19 |

The ADC-input eye as the lane measures it (lane_model, R12; nominal thresholds; over the lane's
checked symbols, 1024..3168 at tt and 512..768 at ss and ff): 54.9 / 52.9 / 42.7 mV at tt / ss / ff
against 56.4 / 54.9 / 43.8 mV of the lane in the CI run at 26fc0e6: -2.7 / -3.6 / -2.6 %. Its own
best instant 290.3 / 290.0 / 257.6 ps against the lane's 263.0 / 266.7 / 257.0 ps (the eye against
the instant has two humps of nearly equal height at tt and ss, 51 and 55 mV at 265 and 290 ps at
tt); fitted h-1 / h0 / h1 at ff 0.0 / 41.8 / 23.9 mV against the lane's -0.0 / 40.3 / 21.0 mV.

Gain the model wants (gain.py: a flat gain G after the present CTLE, taps searched at the worst of
phases 0, 1/8, 7/8): eye width >= 0.30 UI from G = 1.25 at tt (h0 89 mV, 0.339 UI), G = 1.5 at ss
(h0 117 mV, 0.384 UI; long runs 179 mV, in the top code) and G = 1.5 at ff (h0 92 mV, 0.319 UI).
No G up to 2.5 gives a budget margin of 10 mV (best +5.4 mV at ss G 1.25, +5.2 at ff G 1.5, +4.1
at tt G 1.75): the crosstalk's 1e-9 quantile at the aligned phase is about 0.45 h0 and grows with
G, and the budget stacks it with the peak ISI, the offsets and 6 sigma of noise.

With the two-stage CTLE merged on main (a4cc319; its ctle_ac, th_ts, th_bw and ctle_noise decks
run from a read-only copy of main under build/ with benches/spice.py, then
`python3 model/topvane/bench.py build/new_C`): the fit is three poles and one zero within 0.05 %,
the cursor h0 is 102.5 / 99.7 / 92.1 mV (tt / ss / ff), the model takes the CTLE noise from
ctle_noise_hand_mv_rms (0.85 / 0.85 / 0.80 mV, larger than the .noise figure) and the CTLE offset
from ctle_offset_sigma_mv (9.57 / 6.68 / 12.48 mV a sigma at the ADC input). Its 3 sigma, 29 / 20 /
37 mV against the eye (case 1), closes the eye: eye_width_ui 0 / 0 / 0, budget_margin_mv -25.7 /
-15.8 / -45.2. With that offset taken by calibration (the same runs with ctle_offset_sigma_mv set
to 0: what G3's CTLE inside the calibrated path would give) the eye opens:

| Figure (two-stage CTLE, CTLE offset calibrated) | tt | ss | ff |
|---|---|---|---|
| eye_width_ui (worst phase) | 0.419 | 0.365 | 0.473 |
| eye width at phases 0 .. 7/8 (UI) | 0.39 0.46 0.46 0.45 0.45 0.46 0.48 0.45 | 0.33 0.35 0.42 0.42 0.41 0.44 0.38 0.38 | 0.46 0.55 0.50 0.48 0.48 0.51 0.55 0.49 |
| eye width without aggressors / without the quantiser (UI) | 0.712 / 0.569 | 0.690 / 0.544 | 0.732 / 0.558 |
| xtalk_eye_loss_pct | 57.0 | 53.7 | 57.4 |
| eye_width_fext30 / 33 / 36 / 39_ui | 0.430 / 0.566 / 0.622 / 0.671 | 0.368 / 0.517 / 0.589 / 0.636 | 0.485 / 0.607 / 0.671 / 0.703 |
| eye_width_20db_ui | 0 | 0 | 0 |
| budget: ISI / crosstalk / 6 sigma noise (mV); budget_margin_mv | 22.2 / 46.5 / 12.9; 3.6 | 25.9 / 44.1 / 13.0; 5.0 | 17.8 / 46.6 / 12.3; 3.2 |

Gain scan on the two-stage CTLE, its offset calibrated out (`python3 model/topvane/gain.py
build/cal0_tt build/cal0_ss build/cal0_ff --gains 0.8,0.9,1.0,1.1,1.2,1.4`, c_in 19 fF): eye width
>= 0.30 UI at every gain from 0.8 (h0 80 / 82 / 77 mV at tt / ss / ff gives 0.36 / 0.30 / 0.41 UI).
The budget margin swings with where h0 falls against the 30 mV steps (its quantisation line moves
between -14 and +14 mV from one gain to the next): +8.6 / -7.0 / +8.1 mV at G 0.9, +3.6 / +3.3 /
+3.2 at G 1.0, >= 10 mV only at G 1.4 at tt and ff (h0 144 / 135 mV, long runs 177 / 176 mV) and
at no gain up to 1.4 at ss (+5.0 there). Crosstalk at its 1e-9 quantile (37-65 mV, about 0.47 h0)
is the largest line at every gain.

The whole blocks bench on this branch after the merge (benches/topvane_bench.py blocks at tt, ss
and ff, its decks run one at a time by a wrapper that replaces its process pool with a sequential
one; return_loss now also gives the CTLE's input capacitance, ctle_cin_ff 9.7 / 8.9 / 10.9 fF, in
place of the model's 19 fF default): eye_width_ui 0 / 0 / 0; model_best_instant_ps 286.3 / 295.9 /
296.0; model_phase_ps 263.9 / 266.6 / 278.1; model_h0_mv 102.2 / 99.9 / 92.1; budget_margin_mv
-23.4 / -15.8 / -47.0 (CTLE offset line 25.1 / 18.8 / 32.8 mV); xtalk_eye_loss_pct 92.6 / 78.7 /
110.3 (over 100: the eye with aggressors has no height left); eye_width_fext33_ui 0.206 / 0.267 /
0; model_cpu_s 18.5 / 18.5 / 14.8; blocks_cpu_s 178 / 118 / 191. No deck or model failure.
## ADC transfer and resolve in the slice (design review F1)

Runs of the blocks bench at the revision that added the comparator's preamplifier (`signoff sim
signoff/topvane.toml blocks --corner ss`, which runs ss and ss_wire_2, and `--corner tt`);
ff is from the design probe only (comparators 1 and 7, benches/decks/adc_thresholds.sp cut to
six cycles a step, `benches/spice.py --corner ff`), not from the bench. Deck adc_thresholds:
trip points of one assembled slice (bias, ladder, clkbuf, T&H, seven comparators switching, trims
0), referred to the T&H input; slice_resolve: resolve inside that slice, thresholds 1 and 7 at
the largest trim code, 4 at code 0, 20 mV beyond (2.5 mV search).

| Figure | tt | ss | ff (probe) | tt_wire_2 | ss_wire_2 |
|---|---|---|---|---|---|
| Trip points 1..7 (mV; (j-4) x 30) | -86.25 -57.75 -28.75 -0.25 28.75 57.25 86.25 | -93.75 -62.5 -31.25 -0.25 31.25 62.25 93.25 | -85.5 . . . . . 85.5 | -88.75 -59.25 -29.75 -0.25 29.75 59.25 88.75 | -98.5 -65.75 -33 -0.25 32.75 65.75 98.25 |
| adc_threshold_error_mv (row <= 6) | 3.75 | 3.75 | 4.5 | 1.25 | 8.75 |
| Hysteresis, worst (mV) | 0 | 0.5 | 0 | 0 | 0.5 |
| Kick on the buffer outputs, CM (mV; 65-70 before) | 10.33 | 9.95 | 12.1 | 5.46 | 5.60 |
| slice_resolve_ps (thresholds 1, 7 at the largest code) | 34.85 | deck failed (see below) | | 41.99 | 66.79 |
| slice_resolve_ps_c4 (trim 0) | 29.93 | | | 36.93 | 52.87 |
| comp_resolve resolve_ps (ideal sources) | 34.71 | 46.81 | | 41.93 | 57.81 |
| Comparator energy a decision, trim 0 (fJ) | 26.89 | 22.64 | | 29.41 | 25.15 |
| Blocks bench CPU (s) | 1064 | 945.5 | | 1018 | 900.1 |

Plot: doc/plots/adc_thresholds.png (made by doc/plots/adc_thresholds_plot.py from the figures above).
Preamp supply current 113 uA tt (97 ss, 137 ff) a comparator (op, threshold 7), 2.2 mW for the 28
at tt. Trim at tt (comp_trim): mean step 2.33 mV (single steps 1.62..3.45), range +-72 mV.
T&H buffer DC gain in the slice (op, d = +-100 mV): 0.927 tt, 0.827 ss, 0.957 ff; the preamp's
13/12 signal pair takes out the tt/ff part, not the ss part.
Open: at ss_wire_2 the error is 8.75 mV (the buffer's gain) and the slice's resolve at the
largest trim code 66.8 ps (row 60); at ss (wire x1) slice_resolve stopped on a measure (q did not
toggle: in the slice at ss the largest trim code moves thresholds 1 and 7 past the deck's
+-160 mV search window, to about -+250 mV, so the comparators never toggled); that rerun, standalone
at ss, still stopped on a measure. With the window widened to -+250 mV (8 steps) the deck runs at
ss (`benches/spice.py benches/decks/slice_resolve.sp --corner ss`, standalone): trimmed trips
-300 / +300 mV (configuration A), slice_resolve_ps 48.4 (42.1 at trim 0); not yet rerun in the
bench, nor at ss_wire_2 with the wider window. The blocks bench costs about 1000 CPU s a corner with both
slice decks (the architecture budgets 400).

## Comparator offset: one tail a pair (design review F6)

The preamplifier's signal and reference pairs each had two current-source tails with a
degeneration resistor between the sources; a tail's current mismatch crossed that resistor and
reached the input (8.9 mV a tail device at +1 sigma, the largest of 27.7 mV predicted). Since
829d95a each pair has one tail (24 / 26 fins) and a resistor in each source leg (the same
degeneration and K = 13/12): the tail's mismatch is common mode (under 0.02 mV). Standalone runs
(`benches/spice.py benches/decks/DECK.sp --corner C [--wire 2]`; offsets `benches/comp_mc.py
--seed comp_mc_a --n 32 --corner C [--thr 90]`, 32 comparators alone between ideal sources;
"before": the same commands on a55dfae's cells):

| Figure | tt | ss | ff | ss_wire_2 | before (tt) |
|---|---|---|---|---|---|
| Offset before trim, threshold 0, rms / worst (mV) | 24.4 / 61.6 | 29.1 / 72.3 | 22.8 / 57.0 | | 33.4 / 64.3 |
| Offset before trim, threshold +90 mV, rms / worst (mV) | 24.7 / 64.0 | | 23.0 / 59.0 | | 35.0 / 69.8 |
| Predicted sigma, each device at +1 sigma in quadrature (mV) | 21.4 | | | | 27.7 |
| Trim mean step / range at threshold 0, comp_trim (mV) | 2.40 / +-74.4 | 3.40 / +-105.2 | 1.73 / +-53.4 | | 2.33 / +-72.1 |
| Range over sigma at threshold 0 (F6 asks 5) | 3.0 | 3.6 | 2.3 | | 2.2 |
| comp_resolve resolve_ps | 34.21 | 46.29 | 25.81 | 57.14 | 34.71 |
| slice_resolve_ps | 34.42 | 47.27 | 25.37 | 58.02 | 34.85 |
| adc_threshold_error_mv | 3.25 | 0.75 | 4.25 | | 3.75 |
| Input capacitance a pin, comp_cin (fF) | 0.354 / 0.356 | | | | 0.354 / 0.354 |
| Preamp current, all inputs at 0.25 V (uA) | 106 | 90 | 130 | | 113 |

What is left (21.4 mV predicted at tt): the four pair devices (16.3 mV) and the latch (13.9 mV).
Tried and not kept: pairs of 24 / 26 fins (19.1 mV rms, but 0.66 fF a pin and adc_thresholds
5.75 mV at tt), larger latch devices (23.9, 23.5 mV), a larger trim unit (0.13 fF: comp_resolve
at ss stopped). In situ (the offset bench's first parts, BEFORE and CAL of one threshold, tt,
78f62f5's cells): die-1 and die-2 at thresholds 1 and 7, 34.6 mV rms over 16 comparators, worst
-75.5 mV, every trim in range (the largest 23 codes): the T&H and the ladder add to the
comparator's own offset. The sign-off run's offset bench gives the figures over both dies.

## Mismatch, offset calibration and the offset bench

Mismatch: every transistor of a deck carries its own threshold offset, BSIM-CMG's instance
parameter DELVTRAND set by `alter` before the first analysis, normal with

    sigma_vt = 30 mV / sqrt(nfin x nf)

(1 fin: 30 mV; a comparator's 24-fin input device: 6.1 mV). The draws come from named seeds
(benches/mismatch.py: a device's variate from PCG64 seeded by the SHA-256 of "seed/device path
below the front end", so one seed is one die in every deck): the lane's die is "lane", the offset
bench's dice "die-1" and "die-2". Passives carry their corner spread, no mismatch.

Calibration: offset_cal raises cal and steps cal_thr through 1..7 (or the range CAL_CTRL names,
thr_first..thr_last, reset 1..7); for each j the four comparators
j (one a slice) are searched at once, a binary search of six trials on their signed trims, each
trial's decisions taken with the T&H holding cal_ref's level at threshold j (see the next
section). The offset bench runs it closed loop: the product's rtl/offset_cal.sv in Icarus through
ngspice's d_cosim, clocked once a slice period, one decision a trial (the transient has no noise).
Offsets before and after trim are trip points found by bisection of a differential level at each
slice's T&H inputs in mission (cal = 0, ladder on, on vcm_in), comparator j of the four slices at
once, each bisection inside one transient: offset_j = trip point - (j-4) x 30 mV.

The sign-off runs at 4df51ab and c0d6418 (section "CI run at c0d6418"; the same cells and figures)
measured both dies at tt: offsets before trim 29.3 mV rms, worst 75.5 mV; after offset_cal's trims
3.1 mV rms, worst 7.75 mV (row offset_residual, 12 mV: met at tt; at thresholds 1 and 2 the worst,
7.75 mV; the architecture's target is 5 mV); no trim saturated (largest 23 codes); F6's trim range
at thresholds 1 and 7 (die-1, 8 comparators) at least 78 mV, 0.53 of 5 sigma (signoff/pending:
f6_trim_range). The bench runs a die as seven transients of BEFORE and CAL of one threshold
(offset_cal's range, CAL_CTRL), then AFTER of thresholds 1-4 and 5-7 with every trim set, and RANGE
in two more on die-1: 10,782 ngspice CPU s for the two dies at 4df51ab, 4,114 at c0d6418 (the
same transients on a faster machine). Earlier: the first transistor run (tt, two seeds, on the cells before the calibration path
and before the comparator's tail change, stopped at 80 of 208 ns) gave 43.5 and 35.4 mV rms (worst
104.5 mV) against +-72 mV of trim.

Eight dies at tt: die-1 and die-2 from the sign-off run at c0d6418, die-3 to die-8 from one
standalone run on the same cells (`python3 benches/topvane_bench.py offset --corner tt --seeds
die-3,die-4,die-5,die-6,die-7,die-8`, at a69bbe5, 12,109 CPU s). That run ended as failed on its
calibration settle check (cal_settle_mv 0.105 against 0.1 in one of its 42 calibration
transients); its figures were printed and are given here. vcm_in is the common mode that mission
rides on in this bench (bias.sp's replica of the CTLE's output common mode, with the die's
mismatch), and cal_ref's level sits at 5/7 vdd = 0.500 V.

| Die | vcm_in (V) | vcm_lad (V) | Before trim, rms / worst (mV) | After trim, rms / worst (mV) | Largest trim (codes) | cal_oor |
|---|---|---|---|---|---|---|
| die-1 | 0.483 | 0.191 | 32.9 / 75.5 | 3.38 / 7.75 | 23 | 0 |
| die-2 | 0.502 | 0.237 | 25.3 / 66.5 | 2.79 / 5.25 | 23 | 0 |
| die-3 | 0.485 | 0.200 | 25.9 / 54.5 | 3.39 / 8.75 | 16 | 0 |
| die-4 | 0.507 | 0.225 | 41.9 / 105.5 | 4.52 / 8.25 | 28 | 0 |
| die-5 | 0.535 | 0.265 | 35.7 / 84.5 | 4.70 / 14.25 | 31 | 0 |
| die-6 | 0.465 | 0.196 | 32.5 / 98.5 | 7.87 / 26.75 | 29 | 0 |
| die-7 | 0.453 | 0.194 | 52.7 / 110.5 | 12.42 / 24.25 | 19 | 0 |
| die-8 | 0.547 | 0.260 | 24.7 / 55.5 | 3.97 / 9.25 | 16 | 0 |

The row offset_residual (12 mV) is met on five dies and missed on three (die-5, die-6, die-7).
The misses sit at the outer thresholds with opposite signs on every slice of a die (die-7:
-1 to -24 mV at threshold 1, +17 to +21 mV at threshold 7), which is a gain error between the
calibration and mission. They come with the largest gaps between vcm_in and cal_ref's 5/7 vdd
(-35 and -47 mV on die-6 and die-7, +35 mV on die-5; +47 mV on die-8 left 9.25 mV). This is
design review H5 seen at tt: the review estimates about 0.4 mV of threshold a mV of common mode
at +-90 mV (not measured here), and the calibration level does not follow the die's common mode (signoff/pending:
offset_residual, cal_cm_ss).

Standalone on 4df51ab's cells (`python3 benches/topvane_bench.py offset --corner ss|ff`, the same
two dies; not in the sign-off run):

| Figure | ss | ff |
|---|---|---|
| Offset before trim, worst / rms (mV) | 89.5 / 38.7 | 69.5 / 26.5 |
| Offset after trim, worst / rms (mV; row 12) | 17.75 / 6.78 | 8.25 / 3.57 |
| cal_oor flags (trims saturated) | 0 | 3 |
| F6: least trim range at thresholds 1 and 7 (die-1), over 5 sigma | 135 mV, 0.70 | 45 mV, 0.34 |
| ngspice CPU, both dies (s) | 11,381 | 16,974 |

At ss the residuals are systematic by threshold (about -10 mV at 6 and 7, +4 mV at 1): the
calibration level rides on cal_ref's 5/7 vdd while mission rides on the CTLE's output common mode,
14.8 mV apart at ss (cal_levels, R1), and the comparator's threshold moves about 8 mV a 10 mV of
common mode (comp_cm); cal_ref's level is also ratiometric (5 % low at ss) against the ladder's
fixed steps. offset_residual is missed at ss (signoff/pending). The CTLE's input pair and its
offset loop's OTA pair at 3 sigma (second review, case 1): a short-stream lane at tt on the lane's
die (`benches/topvane_bench.py lane --corner tt --stream short --seed lane --ctle-3sigma`,
standalone at c0d6418, with sslms's dithered error slicer): CTLE offset -5.56 mV on the die,
calibration 0 of 28 saturated, rx_core from power-on through training to mission, 0 errors in
352 checked bits, no relock, model_eye_error_pct 3.96 (the same figures as on 4df51ab's logic).

## Calibration level at each threshold (cal_ref; design review G3)

cal_ref (analog/cal_ref.sp) makes the level that offset_cal nulls each comparator at. In cal the
four T&Hs open their inputs, turn off their track-start reset and tie their hold sides to calp and
caln, with calp - caln = (j - 4) x 30 mV x vdd/0.70 for cal_thr = j (1..7; 0 mV at j = 0) on 5/7
vdd; the ladder stays in mission (it no longer has a cal state), so comparator j is trimmed at its
own threshold in mission bias. The level comes from one 7 kohm resistor string across the supply
(ratiometric: at vdd +-5 % the level at j = 1, 7 moves +-4.5 mV against the ladder's fixed +-90 mV,
and the trims follow it), 0.5 pF across each mirror pair of taps, and a decode + one-hot mux of
transmission gates a side. The string carries its current in mission too: 70 uW at tt (55 ss, 91
ff), so its taps stand at their levels when cal rises.

Since c28b26c, whose runs the table and the next paragraph give, two changes (the CI run at e722bdb
measures them; its cal_levels figures are in the Blocks table): the footer that cut the string's
current in mission is gone (with it the level took 38-62 ns to come down from vdd on entering cal,
longer than offset_cal waits and about 200 comparator cycles of every calibration transient), and
the pair decoupling went from 6 pF to 0.5 pF (a cal_thr change now moves a pair about 1 mV and the
string returns it in 0.2-0.5 ns: settling to 0.25 mV 1.1 ns at tt and 1.2 ns at ss against 0.45 and
0.70 ns before; cal_level_error_mv 0.11 / 0.24 mV, cal_cm_vs_mission_mv 5.1 / 14.8 mV at tt / ss;
standalone runs of cal_levels.sp on those cells).

Runs: tt and tt_wire_2 from `signoff sim signoff/topvane.toml blocks --corner tt` at c28b26c (deck
cal_levels in the blocks bench); ss and ff from `benches/spice.py benches/decks/cal_levels.sp
--corner ss|ff` on the same commit (the header that benches/spice.py writes, equal to signoff's).
Levels: the held differential at the hold nodes, 45 ps after each hold edge, mean of the four
slices over the last 1 ns of each 3 ns dwell, cal_thr stepped 1..7..1 with the phases running.

| Figure (cal_levels) | tt | ss | ff | tt_wire_2 |
|---|---|---|---|---|
| Level at j = 1..7 (mV) | -89.77 -59.88 -29.95 0.00 29.95 59.86 89.72 | -85.17 -56.82 -28.43 0.00 28.42 56.80 85.13 | -94.27 -62.88 -31.45 0.00 31.44 62.85 94.22 | -89.76 -59.88 -29.96 0.00 29.95 59.86 89.70 |
| (j-4) x 30 mV x vdd/0.70 at j = 7 (mV) | 90.00 | 85.50 | 94.50 | 90.00 |
| Worst error against it, cal_level_error_mv (mV) | 0.29 | 0.39 | 0.29 | 0.32 |
| Settling after a cal_thr change to 0.25 mV, cal_settle_ns (ns) | 0.45 | 0.70 | 0.33 | 0.51 |
| Buffer output CM, cal against mission, cal_cm_vs_mission_mv (R1: <= 10) (mV) | 4.81 | **14.52** | 3.27 | 8.78 |
|   in mission / in cal at j = 4 (V) | 0.2322 / 0.2274 | 0.2125 / 0.1980 | 0.2617 / 0.2584 | 0.2361 / 0.2273 |
| Ladder span rp3 - rm3 in cal (mV) | 90.10 | 89.20 | 91.04 | 90.10 |
| cal_ref supply in cal / in mission (uW) | 69.9 / 0.049 | 54.9 / 0.47 | 90.7 / 0.0065 | 69.9 / 0.049 |
| Deck CPU (s) | 288 | | | 275 |

cal_ref alone (design deck cal_ref_op, `benches/spice.py benches/decks/cal_ref_op.sp --corner C`,
cal_ref of c28b26c, ideal stand-ins of the hold sides): levels within 0.13 / 0.17 / 0.12 mV of the
ratiometric value at tt / ss / ff (the footer's 0.15 %), common mode within 0.30 / 0.34 / 0.28 mV
of 5/7 vdd; lines parked at vdd in mission. Entering cal from mission the taps come down from vdd
through the string: the level is within 0.25 mV after 49 / 62 / 38 ns, and 875 ps after cal rises
it is still 82 / 79 / 84 mV short.

Open (doc/failures.md, signoff/pending cal_cm_ss): R1 at ss, 14.5 mV (the CTLE's CM 8.4 mV over
5/7 vdd and the hold edge's injection, 7.5 mV, which cal does not have). Entering cal, which
offset_cal (cal and cal_thr together, first summed word 875 ps later) did not wait for, is closed by
the string running in mission.

Mission before and after (blocks bench at tt: before, `benches/topvane_bench.py blocks --corner tt`
on an export of cc5b887; after, the sign-off run above). Every row as before: ctle_peaking 12.18 dB,
comparator_resolve 34.81 ps, adc_thresholds 3.75 mV, return_loss 13.38 dB, eye_width 0.348 UI
(tt_wire_2: 12.05, 41.95, 1.25, 12.69, 0.338). The T&H's tie grew from 2 to 4 fins: t_s 22.42 ->
22.39 ps, track bandwidth 48.93 -> 48.76 GHz, hold node 12.69 -> 12.89 fF, kT/C 0.805 -> 0.799 mV,
input capacitance 13.92 -> 13.96 fF, buffer settling 6.13 -> 6.12 ps, droop 0.131 -> 0.133 mV, held
CM pedestal 4.68 -> 4.66 mV, power 0.3035 -> 0.3036 mW; the review runs of `pytest
tests/test_review_runs.py` (14 passed with tests/test_lane_rules.py): R4's held error 0.455 -> 0.444
mV, R7's worst 0.0084 -> 0.0083 mV. In adc_thresholds comparator 2's falling trip moved one
bisection step (-57.75 -> -57.25 mV; hysteresis 0 -> 0.5 mV); in the link model the tap search chose
c-1 = -1, h1 = -3 (was 0, 0): eye_width_ui 0.34792 -> 0.34787, without the quantiser 0.506 -> 0.484
UI. R1's operating-point check (slice_r1, tracking): 1.44 mV at tt (0.01 with the old tie to
vcm_in), 6.99 mV at ss (`benches/spice.py benches/decks/slice_r1.sp --corner ss`). Ladder
(ladder_op, tt): step 30.033 mV, centre 0.21 mV and power 0.122 mW as before. Gone with the ladder's
cal state: ladder_cal.sp and its ladder_cal_exit_ns, ladder_cal_entry_ns, ladder_span_mv;
ladder_op's ladder_cal_spread_mv, ladder_cal_dev_mv, ladder_cal_power_mw; slice_r1's
r1_cal_ladder_spread_mv (now r1_cal_ladder_shift_mv, 0.00 mV). None was in a table above.
Blocks bench CPU at tt: 1577 s (958 before; cal_levels 288 s, and every other deck ran 1.2 to 1.4
times its earlier CPU in this run, beside other helpers' benches).

## CI run at c0d6418 (SIGNOFF OPEN)

The tables below were made by `python3 doc/tables.py build/signoff/topvane` from the sign-off
run of .ci/run on a clean clone at c0d6418 (23 minutes on 8 cores, 22:27-22:51 UTC on 2026-12-21;
`make pytest` 85 passed beside it; SIGNOFF OPEN). The cells are those of 4df51ab; the logic has
sslms's dithered error slicer. A dash means that the run printed no such figure: the lane and the
offset bench run at tt only in the sign-off run (signoff/pending). The lane at tt is the full
stream on the lane's die (mismatch on its 1858 devices), calibrated in seven transients (one
threshold each, 0 of 28 trims saturated, largest 14 codes) and replayed into rx_core's
offset_cal; rx_core then comes up from power-on through seq (RESET to cycle 18, CAL to 314, TRAIN
to 2362, LOCK to 2407, then MISSION), trains through sslms on the replayed window and checks 2112
bits with 0 errors. The offset bench runs dies die-1 and die-2, every threshold's BEFORE and CAL
in its own transient and AFTER in two, and RANGE on die-1's comparators 1 and 7 (F6: least range
78 mV against 5 x 29.3 mV, ratio 0.53). The logic bench ran 104 tests with no failure and no
listed miss.

The measured block figures equal those of the run at 4df51ab to every printed digit, and so do
the lane's calibration, the offset bench's offsets and the energy. CPU seconds are about 2.6
times lower than in that run (lane 0.634 against 1.67 CPU s a UI, offset bench 4,126 against
10,797 s), on a machine of the same kind. Some of the link model's secondary figures differ from
that run's table (at ss the eye without the quantiser is 0.237 UI against 0.441, and at ss_wire_2
the budget's residual ISI is 20.1 mV against 34.9) while eye_width itself does not. Two
standalone blocks runs at ss on this commit reproduce this run's figures exactly, so the model
is repeatable on one installation. The cause of the difference is not established (the package
versions of the earlier CI clone were not recorded; this one has numpy 2.4.6, scipy 1.17.1 and
scikit-rf 2.3.0).

<!-- generated: python3 doc/tables.py build/signoff/topvane in the CI clone at c0d6418 -->

| Figure (blocks bench) | tt | ss | ff | tt_wire_2 | ss_wire_2 | ff_wire_2 |
|---|---|---|---|---|---|---|
| CTLE peaking, 8 GHz over the gain at 1 MHz (dB) | 12.18 | 10.79 | 11.94 | 12.05 | 10.6 | 11.86 |
| CTLE gain at 1 MHz, pad to ADC input (dB) | -3.261 | -3.319 | -2.774 | -3.261 | -3.319 | -2.774 |
| CTLE output common mode (V) | 0.5018 | 0.4834 | 0.5242 | 0.5018 | 0.4834 | 0.5242 |
| CTLE power (mW) | 5.411 | 4.328 | 6.761 | 5.411 | 4.328 | 6.761 |
| CTLE offset sigma at the ADC input, stated mismatch (mV) | 1.802 | 2.249 | 1.782 | 1.802 | 2.249 | 1.782 |
| CTLE noise at the ADC input, .noise (mV rms) | 0.7727 | 0.7709 | 0.7328 | 0.7594 | 0.753 | 0.7242 |
| CTLE noise at the ADC input, hand count (mV rms) | 0.8391 | 0.8422 | 0.7912 | 0.8247 | 0.8224 | 0.7821 |
| Return loss at the pad, least 10 MHz..8 GHz (dB) | 13.38 | 12.13 | 14.27 | 12.69 | 11.48 | 13.64 |
| Comparator resolve, 20 mV, worst of alone and in the slice (ps) | 34.42 | 47.27 | 25.81 | 41.38 | 58.02 | 30.43 |
|   alone between ideal sources (ps) | 34.21 | 46.29 | 25.81 | 41.35 | 57.14 | 30.43 |
|   inside adc_slice behind its T&H (ps) | 34.42 | 47.27 | 25.37 | 41.38 | 58.02 | 29.92 |
| ADC trip points, worst distance from (j-4) x 30 mV (mV) | 3.25 | 0.75 | 4.25 | 0.75 | 4.75 | 1.75 |
|   trip point of comparator 1 (mV) | -86.75 | -90.75 | -86 | -89.25 | -94.75 | -88.25 |
|   trip point of comparator 2 (mV) | -57.75 | -60.5 | -57.25 | -59.25 | -63.25 | -58.75 |
|   trip point of comparator 3 (mV) | -28.75 | -30.25 | -28.75 | -29.75 | -31.75 | -29.25 |
|   trip point of comparator 4 (mV) | -0.25 | -0.25 | -0.25 | -0.25 | -0.25 | -0.25 |
|   trip point of comparator 5 (mV) | 28.75 | 30.25 | 28.75 | 29.75 | 31.75 | 29.25 |
|   trip point of comparator 6 (mV) | 57.75 | 60.25 | 57.25 | 59.25 | 63.25 | 58.75 |
|   trip point of comparator 7 (mV) | 86.75 | 90.75 | 85.75 | 89.25 | 94.75 | 88.25 |
|   worst hysteresis, rising against falling (mV) | 0 | 0.5 | 0.5 | 0 | 0 | 0 |
|   kick on the buffer outputs' common mode (mV) | 10.51 | 9.328 | 10.42 | 5.472 | 5.074 | 4.789 |
| T&H sampling instant t_s (ps) | 22.39 | 29.21 | 17.83 | 28.69 | 38.54 | 21.98 |
| T&H track bandwidth (GHz) | 48.76 | 31.39 | 75.27 | 47.6 | 30.71 | 73.26 |
| R1: buffer output CM, cal minus mission (mV) | 1.715 | 7.275 | 0.771 | - | - | - |
| Calibration level at the hold nodes, worst error (mV) | 0.1088 | 0.2408 | 0.08951 | - | - | - |
|   at cal_thr = 1 (mV) | -89.93 | -85.32 | -94.43 | - | - | - |
|   at cal_thr = 2 (mV) | -59.98 | -56.93 | -62.96 | - | - | - |
|   at cal_thr = 3 (mV) | -29.99 | -28.47 | -31.48 | - | - | - |
|   at cal_thr = 4 (mV) | -3.885e-07 | 2.729e-06 | 7.617e-08 | - | - | - |
|   at cal_thr = 5 (mV) | 29.99 | 28.47 | 31.48 | - | - | - |
|   at cal_thr = 6 (mV) | 59.97 | 56.93 | 62.96 | - | - | - |
|   at cal_thr = 7 (mV) | 89.9 | 85.27 | 94.41 | - | - | - |
|   settling to 0.25 mV after a cal_thr change (ns) | 1.075 | 1.2 | 0.95 | - | - | - |
|   buffer output CM in cal against mission (mV) | 5.082 | 14.79 | 3.523 | - | - | - |
|   cal_ref supply (uW) | 70 | 54.97 | 90.78 | - | - | - |
| Link model: eye width at 1e-9, worst aggressor phase (UI) | 0.3479 | 0.263 | 0.3963 | 0.338 | 0.2471 | 0.389 |
|   worst aggressor phase (UI) | 0 | 0 | 0 | 0 | 0 | 0 |
|   without aggressors (UI) | 0.6779 | 0.6423 | 0.7025 | 0.6732 | 0.6355 | 0.6982 |
|   without the quantiser (R6) (UI) | 0.5058 | 0.2369 | 0.5224 | 0.478 | 0.4276 | 0.5287 |
|   FEXT -30 dB (UI) | 0.3593 | 0.2694 | 0.4168 | 0.3507 | 0.2516 | 0.4076 |
|   FEXT -33 dB (UI) | 0.5053 | 0.4369 | 0.5626 | 0.4988 | 0.4262 | 0.5547 |
|   FEXT -36 dB (UI) | 0.5891 | 0.5274 | 0.6165 | 0.5816 | 0.5198 | 0.6119 |
|   FEXT -39 dB (UI) | 0.6188 | 0.5819 | 0.6629 | 0.6172 | 0.5727 | 0.6558 |
|   20 dB channel (UI) | 0 | 0 | 0 | 0 | 0 | 0 |
|   eye height lost to the aggressors (%) | 61.5 | 63.61 | 62.09 | 60.99 | 62.03 | 61.94 |
|   cursor h0 at the ADC input (mV) | 102.9 | 99.64 | 97.17 | 102.1 | 98.46 | 96.7 |
| Budget at +-0.15 UI: h0 (mV) | 96.8 | 94.16 | 92.86 | 99.44 | 93.67 | 92.31 |
|   residual ISI (mV) | 22.37 | 25.7 | 16.6 | 24.84 | 20.11 | 18.29 |
|   clipping (mV) | 0 | -0.3524 | 0 | 0 | 0.5659 | 0 |
|   quantisation (mV) | -0.5706 | -4.316 | 2.2 | 0.5406 | 5.489 | -0.04571 |
|   crosstalk at 1e-9 (mV) | 46.55 | 45.35 | 46.95 | 46.05 | 45.15 | 46.25 |
|   comparator offset, the row's 12 mV (mV) | 12 | 12 | 12 | 12 | 12 | 12 |
|   CTLE offset, 3 sigma (mV) | 5.406 | 6.326 | 5.011 | 5.406 | 6.326 | 5.345 |
|   noise, 6 sigma (mV) | 12.89 | 12.69 | 12.22 | 12.47 | 13.12 | 12.21 |
|   margin (target >= 10) (mV) | -1.846 | -3.237 | -2.117 | -1.863 | -9.096 | -1.738 |
| Blocks bench CPU (s) | 358.7 | 331.9 | 382.3 | 268.5 | 262.1 | 312.5 |

| Figure (offset bench) | tt | ss | ff |
|---|---|---|---|
| Mismatch seeds (die-1, die-2) | 2 | - | - |
| Comparators judged | 56 | - | - |
| Offset before trim, worst (mV) | 75.5 | - | - |
|   rms (mV) | 29.34 | - | - |
| Offset after trim, worst (mV) | 7.75 | - | - |
|   rms (mV) | 3.1 | - | - |
|   mean (mV) | -1.312 | - | - |
|   worst at threshold 1 (mV) | 7.75 | - | - |
|   worst at threshold 2 (mV) | 7.75 | - | - |
|   worst at threshold 3 (mV) | 4.75 | - | - |
|   worst at threshold 4 (mV) | 3.25 | - | - |
|   worst at threshold 5 (mV) | 5.25 | - | - |
|   worst at threshold 6 (mV) | 4.75 | - | - |
|   worst at threshold 7 (mV) | 5.75 | - | - |
| Bisection resolution before trim (mV) | 1 | - | - |
|   after trim (mV) | 0.5 | - | - |
| cal_oor flags (trims saturated) | 0 | - | - |
| Largest trim magnitude (codes) | 23 | - | - |
| F6: comparators whose trim range RANGE measured (1 and 7, die-1) | 8 | - | - |
|   least trim range, either sign (mV) | 78 | - | - |
|   least range over 5 sigma of the offset before trim | 0.5317 | - | - |
| Calibration level movement while counted (mV) | 0.02145 | - | - |
| Ladder movement while bisecting (mV) | 0.001626 | - | - |
| Simulated UI, all transients | 5797 | - | - |
| CPU s a simulated UI | 0.7097 | - | - |
| ngspice CPU, all seeds (s) | 4114 | - | - |
| Offset bench CPU (s) | 4126 | 0.4 | 0.4 |

| Figure (lane bench) | tt | ss | ff | tt_wire_2 |
|---|---|---|---|---|
| Symbols simulated (training + checked) | 3168 | - | - | - |
| Training symbols (never checked) | 1024 | - | - | - |
| Errors counted by prbs_chk | 0 | - | - | - |
| Bits compared after lock | 2112 | - | - | - |
| Errors by direct comparison with the sent PRBS7 | 0 | - | - | - |
| Checker relocks | 0 | - | - | - |
| Devices with mismatch (the lane's seed) | 1858 | - | - | - |
| Calibration transients' CPU, all seven (s) | 1164 | - | - | - |
|   simulated UI of the longest of them | 218.7 | - | - | - |
|   cal_oor flags (transient; rx_core prints the same name after) | 0 | - | - | - |
|   largest trim magnitude (codes) | 14 | - | - | - |
| rx_core's trims equal the calibration transient's | 1 | - | - | - |
| CTLE offset on the die, loop settled (mV) | -2.203 | - | - | - |
| Training passes of the replayed window | 65 | - | - | - |
| Adapted c-1 at the end | 0 | - | - | - |
| Adapted h1 at the end | -2 | - | - | - |
| Adapted level at the end | 104 | - | - | - |
| Adapted slicer offset at the end | -1 | - | - | - |
| T&H t_s in the run (ps) | 22.39 | - | - | - |
| Model's best instant, bit start to ADC input (ps) | 288.2 | - | - | - |
| Bench phase_ps (model best instant less t_s) | 90.76 | - | - | - |
| Eye height at the ADC input, R12 (mV) | 74.59 | - | - | - |
|   the lane's own best instant (ps) | 293.2 | - | - | - |
|   the model's, same symbols (mV) | 73.55 | - | - | - |
|   model against lane (%) | 1.4 | - | - | - |
|   victim alone, aggressors' fitted parts removed (mV) | 151.9 | - | - | - |
|   lost to crosstalk (mV) | 77.29 | - | - | - |
| Fitted cursor h0 (mV) | 98.1 | - | - | - |
| Fitted cursor h1 (mV) | -5.84 | - | - | - |
| 1 ps reference window: CTLE output, worst (mV) | 1.574 | - | - | - |
|   held values, worst (mV) | 0.864 | - | - | - |
|   code mismatches outside the guard | 0 | - | - | - |
|   decisions inside the guard (excluded) | 5 | - | - | - |
| Seam between segments, worst (mV) | 1.38 | - | - | - |
| Segments rerun at a 1 ps cap | 0 | - | - | - |
| CPU s a simulated UI (production step) | 0.634 | - | - | - |
| Time points a UI | 25 | - | - | - |
| Supply power, bench bias current included (mW) | 9.338 | - | - | - |
| Clock drive, C V^2 f of the bench phases (mW) | 0.1211 | - | - | - |
| Energy (pJ/bit) | 0.5912 | - | - | - |
| Lane CPU (s) | 3702 | 0.4 | 0.3 | 0.4 |

| Figure (logic bench) | tt |
|---|---|
| Tests run | 104 |
| Failures, listed misses apart | 0 |
| Listed misses (failed, on signoff/pending) | 0 |
| Logic bench CPU (s) | 607.7 |

The eye at the ADC input of the tt lane in this run (the lane's die, calibrated) is
doc/plots/eye_tt.png, copied from the run's lane folder. doc/training_trace.png shows the logic
bench's training traces from the same run (16 dB at gain 1.0 and 20 dB at gain 0.8).

## Not yet measured or met

See signoff/pending (printed by CI) for every row and part not yet built or met, with its reason.

## Front end gain (two-stage CTLE with its offset loop; design runs on branches wip-gain and wip-ctleoff, not a sign-off run)

The CTLE is two stages inside analog/ctle.sp (same ports): stage 1 peaks (source-degenerated,
RC degeneration, half the one-stage CTLE's size), stage 2 gains, its tails set by a common-mode
loop that holds its output at 5/7 vdd; bias.sp's vcm_in replicates both stages and the loop (R1).
Since branch wip-ctleoff (second review, case 1) an offset loop holds its output offset: the
outputs' difference, low-passed (1 Mohm, 0.5 pF), drives an OTA of 1600-fin devices whose output,
filtered to 4 kHz (2 x 2 Mohm, 10 pF), steers two sinks on stage 1's sources (30 of each tail's
132 fins moved into them; stage 1's pair current within -3..+2 % of before over the corners and
the same CM, so bias.sp is unchanged).
The tables above predate it. Every figure here was printed by
`.venv/bin/python benches/spice.py benches/decks/DECK.sp --corner C [--wire 2]` (fe_pulse with
`--include channel/channel_16db.sp`) at this branch's final state; "before" is the same deck with
the two-stage CTLE without the offset loop (commit a4cc319; fe_pulse's fe_run_38ui_mv and
cm_loop's cm_ofs_* are new in this branch, run on a4cc319's cells with this branch's deck).
The one-stage CTLE (commit 5b77f60) had h0 70.9 / 74.8 / 61.0 mV tt/ss/ff (its table: a4cc319's
datasheet).

| fe_pulse.sp, at the ADC input (mV), now / before | tt | ss | ff | tt wire 2 |
|---|---|---|---|---|
| h0 (fe_h0_mv) | 101.4 / 101.5 | 95.1 / 95.3 | 95.9 / 95.2 | 100.6 / 100.7 |
| h-1 (fe_hm1_mv) | 2.94 / 2.95 | 4.01 / 4.00 | 1.95 / 1.94 | 3.49 / 3.03 |
| h1 (fe_h1_mv) | -1.64 / -2.19 | 4.85 / 4.90 | -2.56 / -3.06 | -1.55 / -1.49 |
| h2 (fe_h2_mv) | -3.49 / -3.77 | -2.65 / -2.53 | -1.23 / -1.56 | -3.41 / -3.83 |
| long run, DC state, offset loop held balanced (fe_long_run_mv) | 127.6 / 126.0 | 130.4 / 130.2 | 125.9 / 123.5 | 127.6 / 126.0 |
| run of 38 UI from the balanced state (fe_run_38ui_mv) | 114.9 / 113.5 | 118.9 / 118.7 | 112.9 / 110.8 | 114.9 / 113.5 |
| crosstalk, both aggressors, +-0.5 UI (fe_xtalk_peak_sum_mv) | 20.6 / 20.7 | 17.7 / 17.8 | 21.1 / 21.1 | 20.4 / 20.5 |
| output CM (V) | 0.502 | 0.483 | 0.524 | 0.502 |

With doubled wire loads at ss and ff: h0 94.0 / 95.4 mV (before 94.1 / 94.7), h1 5.22 / -2.24,
long run 130.4 / 125.9, crosstalk sum 17.4 / 20.9 mV, ctle_peaking_db 10.60 / 11.86 (before
10.70 / 12.03); return_loss_db at ss with doubled wire loads 11.48 dB (before 11.47).
h0 spread over corners: 95.1..101.4 mV (+-3.2 %). It is held by design: stage 2's I RL is fixed by
its CM loop, so its gain (gm/I)(I RL) loses the resistor spread and follows gm/I (up when cold,
down when hot), against stage 1's high-frequency gain gm RL, which follows rscale (up at ss, down
at ff).
Every transient (fe_pulse, the lane's pulse and segments) starts with each offset loop held
balanced by an .ic in analog/ctle.sp on its OTA's inputs, the state mean-zero data keeps it in
(.op, .ac and .noise ignore it). Left to settle on a transient's DC state (the first bit held for
ever) the loop pulls the outputs: fe_long_run_mv 69.9 mV, h0 99.4, crosstalk sum 22.2 at tt
(without the .ic), an offset a lane segment would keep. A transient with mismatch drawn on the
CTLE's devices (a future offset bench) must start without that .ic, from the pads at 0 V.

| Block deck, now / before | tt | ss | ff | tt wire 2 |
|---|---|---|---|---|
| ctle_offset_sigma_mv (one-stage: 4.0 tt, 3.1 ss) | 1.80 / 9.57 | 2.25 / 6.68 | 1.78 / 12.48 | 1.80 / 9.57 |
| ctle_peaking_db (8 GHz over DC, pad to ADC input) | 12.18 / 12.35 | 10.79 / 10.89 | 11.94 / 12.11 | 12.05 / 12.22 |
| ctle_dc_gain_db | -3.26 / -3.40 | -3.32 / -3.37 | -2.77 / -2.98 | -3.26 / -3.40 |
| ctle_gain_8g_db | 8.92 / 8.95 | 7.48 / 7.52 | 9.16 / 9.13 | 8.79 |
| ctle_peak_ghz | 13.7 / 13.7 | 10.8 / 10.8 | 17.6 / 17.5 | 12.9 / 12.9 |
| ctle_out_cm (V) | 0.502 / 0.502 | 0.483 / 0.484 | 0.524 / 0.524 | 0.502 |
| ctle_power_mw (one-stage: 3.35 / 3.04 / 3.59) | 5.41 / 5.42 | 4.33 / 4.35 | 6.76 / 6.71 | 5.41 |
| ctle_noise_mv_rms (.noise) | 0.773 / 0.778 | 0.771 / 0.777 | 0.733 / 0.734 | 0.759 / 0.765 |
| ctle_noise_hand_mv_rms (white sources, .op gm, .ac transfers) | 0.839 / 0.848 | 0.842 / 0.850 | 0.791 / 0.797 | 0.825 / 0.833 |
| return_loss_db (10 MHz..8 GHz) | 13.38 / 13.38 | 12.13 / 12.13 | 14.27 / 14.27 | 12.69 / 12.69 |
| ctle_cin_ff (8 GHz) | 9.7 / 9.7 | 8.9 / 8.9 | 10.9 / 10.9 | 9.7 |
| r1_vcm_in_vs_ctle_mv (slice_r1) | 0.010 / 0.043 | 0.264 / 0.307 | 0.028 / 0.011 | 0.010 |
| r1_buf_cm_diff_mv (slice_r1) | 0.009 / 0.040 | 0.230 / 0.269 | 0.027 / 0.011 | 0.009 |
| cm_vcmin_overshoot_mv (cm_loop, +20 mV supply step) | 2.29 / 2.29 | 0.77 / 0.77 | 3.01 / 3.01 | 2.29 |
| cm_ctle_pp_tail_mv, cm_vcmin_pp_tail_mv (cm_loop) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| cm_ofs_jump_mv (cm_loop: +10 mV at the pads, offset loop) | 6.99 | 6.86 | 7.41 | 6.99 |
| cm_ofs_final_mv (left after 300 us; jump/final - 1 = loop gain T) | 0.93 (T 6.6) | 2.32 (T 2.0) | 0.67 (T 10) | 0.93 |
| cm_ofs_tau_us (1/e settling; crossover 1/(2 pi tau)) | 6.8 (23 kHz) | 22.8 (7 kHz) | 3.5 (45 kHz) | 6.8 |
| cm_ofs_overshoot_pct | 0.03 | 0 | 2.6 | 0.03 |
| bias_power_mw (bias_op; bias.sp unchanged) | 0.282 | | | |

Offset (ctle_ac.sp, each device at +sigma in turn, root-sum-square; the .op is the loop's settled
state): now the loop OTA's four devices, ctle_offset_na1/na2/na4/na5_mv 0.65 mV each at tt (0.52
ss, 0.68 ff), stage 1's tails n3/n4 0.73 tt (1.16 / 1.04 ss, 0.69 ff), the steering sinks nc1/nc2
0.32 tt (0.44 ss), stage 2's pair n5/n6 0.34 tt (0.70 ss), stage 1's pair 0.15 tt (0.35 ss).
Before: the tails 6.16 mV each at tt (4.02 ss, 8.24 ff), stage 2's pair 2.51 (2.20 ss, 2.81 ff),
stage 1's pair 1.10. Three sigma at the ADC input: 5.4 / 6.7 / 5.3 mV tt/ss/ff, against 28.7 mV
before at tt. The loop settles the offset, not the data: its crossover (7..45 kHz) is far below
the 1 MHz point of ctle_dc_gain_db, and 38-UI runs and the pulses see the CTLE without it.
Noise: the link model should take ctle_noise_hand_mv_rms (the larger; it takes gamma = 1 and
counts the source, termination, both pairs, Rs1 with the tails and the steering sinks, and both
loads; the loop's OTA is filtered to 4 kHz ahead of the sinks and is under 0.1 % in .noise). The
two agree within 9 % at every corner.
Power: the CTLE is 5.41 mW at tt (the offset loop moved 30 tail fins a side into its sinks and adds
only its OTA's 20 uA, 14 uW; +0.05 mW at ff, where stage 1's pair runs 2 % above its old current), against the architecture's 4.0 mW line (+1.4 mW; +2.1 mW on the first lane's one-stage
CTLE, +0.1 mW in bias): about 0.13 pJ/b more, inside the 0.9 pJ/b target. Its cost is area:
10.5 pF of loop capacitors, 6 Mohm of resistors and 6400 OTA fins.
Retuning (analog/ctle.sp header): Rs2 moves the whole response (fe_pulse tt, before the offset
loop: 34 ohm 90.1 mV, 42 ohm 84.8, 9.5 ohm 112.6, 5 ohm 118.2; so about 40 ohm for -15 % and 6 ohm
for +15 %); Cs1 moves the peaking; the OTA's fins set the offset that is left. The CTLE's table
for the link model is ctle_ac.sp's ctle_ac.txt (frequency in Hz, real, imaginary of v(ADC input
diff)/v(pad diff), 10 MHz..100 GHz, 50 points a decade; unchanged in format).
Plot: doc/plots/fe_gain.png (generator doc/plots/plot_fe.py): CTLE gain at tt, ss, ff and
before; victim and aggressor pulses at tt, before and after. It shows the CTLE before the offset
loop (not regenerated on this branch; the gain moved by under 0.25 dB, the tt pulses by under 0.6 mV).
