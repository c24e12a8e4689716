# Topvane datasheet (first lane, typical corner)

Receive half of one 16 GBd NRZ lane, ASAP7 predictive 7 nm FinFET, 0.7 V. Pre-layout: every
figure comes from SPICE (ngspice 45, BSIM-CMG through OSDI) on the schematics with their stated
wire loads, or from the logic's RTL simulation. Every figure below comes from the sign-off run
`signoff run signoff/topvane.toml` made by .ci/run on a clean clone at commit 26fc0e6 (its bench
logs, build/signoff/topvane/spec/BENCH/CORNER/command.log); tt is 0.70 V 25 C, ss 0.665 V 105 C
(termination x1.10, other resistors x1.15, capacitors x1.10), ff 0.735 V -40 C (x0.90, x0.85,
x0.90); _wire_2 doubles every wire load. The eye at the ADC input of that run's tt lane:
docs/plots/eye_tt.png.

## Interface

| Port | Dir | What |
|---|---|---|
| padp, padn | in | line input, 2 x 50 ohm to vtt (5/7 vdd), 150 fF pad + ESD a side; the far end's common mode is vtt |
| ck0, ck90, ck180, ck270 | in | the four bench sampling phases, 4 GHz, 0..vdd, 50 %; ck(90k) lags ck0 by 1 UI |
| ibias | in | 50 uA DC from vdd (bench) |
| cal | in | 1: the T&Hs tie their hold capacitors to vcm_in and the ladder collapses onto vcm_lad |
| trim (168) | in | 6 b a comparator: sign and 5-bit magnitude (code 0 in this lane) |
| q0..q27 | out | comparator decisions, slice k comparator j at q(7k+j-1), valid 90..300 ps after the slice's hold edge |
| rx_clk | out | clk_core = ck0 / 8, 500 MHz: rx_data, rx_valid and the checker's counts are synchronous to it |
| rx_data[31:0], rx_valid | out | 32 decisions a word, bit 0 the earliest |

## Blocks

| Figure (blocks bench) | tt | ss | ff | tt_wire_2 | ss_wire_2 | ff_wire_2 |
|---|---|---|---|---|---|---|
| CTLE peaking, 8 GHz over DC (dB) | 10.38 | 9.334 | 9.968 | 10.19 | 9.073 | 9.846 |
| CTLE DC gain (dB) | -5.063 | -4.325 | -5.376 | -5.063 | -4.325 | -5.376 |
| CTLE peak frequency (GHz) | 14.78 | 11.34 | 19.78 | 13.64 | 10.45 | 18.27 |
| CTLE output common mode (V) | 0.4992 | 0.4444 | 0.5605 | 0.4992 | 0.4444 | 0.5605 |
| CTLE power (mW) | 3.347 | 3.038 | 3.593 | 3.347 | 3.038 | 3.593 |
| CTLE output noise to 16 GHz (mV rms; see note 1) | 0.369 | 0.4088 | 0.3152 | 0.3599 | 0.3962 | 0.3097 |
| Return loss at the pad, least 10 MHz..8 GHz (dB) | 12.92 | 11.7 | 13.77 | 12.27 | 11.05 | 13.17 |
| Comparator resolve, 20 mV, worst (ps) | 33.33 | 45.9 | 24.53 | 41.1 | 57.71 | 29.47 |
|   at trim code 0 (ps) | 28.32 | 39.1 | 20.97 | 35.94 | 50.68 | 25.91 |
|   thresholds 1 and 7 at the largest trim code (ps) | 33.33 | 45.9 | 24.53 | 41.1 | 57.71 | 29.47 |
| Comparator energy a decision (fJ) | 7.536 | 6.992 | 8.57 | 10.05 | 9.502 | 11.06 |
| T&H sampling instant t_s (ps) | 22.42 | 29.27 | 17.85 | 28.71 | 38.6 | 21.96 |
| T&H track share of the period (%) | 45.36 | 43.77 | 46.45 | 43.67 | 41.1 | 45.35 |
| Hold edge to comparator clock (ps) | 21.85 | 31.76 | 15.41 | 27.43 | 40.83 | 18.86 |
| Buffer settled within 1 mV after the hold edge (ps) | 6.127 | 9.941 | 3.691 | 8.424 | 13.24 | 5.129 |
| Droop in the hold (mV) | 0.1307 | 0.4813 | 0.04636 | 0.4005 | 0.8424 | 0.1489 |
| T&H track bandwidth (GHz) | 48.93 | 31.49 | 75.56 | 47.76 | 30.8 | 73.53 |
| Buffer output common mode, held (V) | 0.2322 | 0.2233 | 0.2414 | 0.2301 | 0.2214 | 0.2391 |
| T&H power a slice (mW) | 0.3035 | 0.2784 | 0.3271 | 0.307 | 0.2823 | 0.3303 |
| Clock buffer power a slice (mW) | 0.07876 | 0.07342 | 0.08707 | 0.1063 | 0.1004 | 0.1144 |
| R1: buffer output CM in mission (V) | 0.2263 | 0.1717 | 0.2921 | 0.2263 | 0.1717 | 0.2921 |
| R1: buffer output CM, cal minus mission (mV) | 0.03557 | 0.08003 | 0.01546 | 0.03557 | 0.08003 | 0.01546 |
| R1: ladder centre against buffer output CM (mV) | 0.2439 | 0.2329 | 0.5918 | 0.2439 | 0.2329 | 0.5918 |
| R1: vcm_in against CTLE output CM (mV) | 0.03856 | 0.09672 | 0.01651 | 0.03856 | 0.09672 | 0.01651 |
| Blocks bench CPU (s) | 146.5 | 138.7 | 148.6 | 144.2 | 140.3 | 185.2 |

Notes. (1) The CTLE's .noise runs on BSIM-CMG through OSDI, whose noise gave a flat, unphysical
floor in the T&H's own .noise (docs/failures.md); the figure is printed, not yet trusted. (2) At
ss the buffer output common mode, and so vcm_lad, is 0.172 V, under the 0.20..0.30 V the
architecture plans, because the CTLE output common mode is 0.444 V there (planned 0.45..0.55 V).
(3) With doubled wire loads at ss, the track share (41.1 %) leaves the planned 45 +- 1.5 % and the
comparator takes 57.7 ps, inside the row's 60 ps but past its 50 ps design target. (4) Ladder
step, tap error and kickback recovery, the comparator's trim step and range, and the T&H's
R4 and R7 figures come from their own decks (benches/decks/ladder_*, comp_trim, th_r4, th_r7),
run while designing; R4 and R7 also run at tt in `make test`.


## Lane

| Figure (lane bench) | tt | ss | ff | tt_wire_2 |
|---|---|---|---|---|
| Symbols simulated (training + checked) | 3168 | 768 | 768 | 768 |
| Training symbols (never checked) | 1024 | 512 | 512 | 512 |
| Errors counted by prbs_chk | 0 | 0 | 0 | 0 |
| Bits compared after lock | 2112 | 224 | 224 | 224 |
| Checker locked throughout (1) / relocks | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| Errors by direct comparison with the sent PRBS7 | 0 | 0 | 0 | 0 |
| Sampling: pulse peak after the bit start (ps) | 290.0 | 295.7 | 286.0 | 292.0 |
| Sampling: t_s of the T&H (ps) | 22.4 | 29.3 | 17.9 | 28.7 |
| Bench phase_ps | 92.6 | 91.4 | 93.2 | 88.3 |
| Eye height at the ADC input, split by previous bit (mV) | 56.4 | 54.9 | 43.8 | 52.7 |
| Eye's own best instant (ps) | 263.0 | 266.7 | 257.0 | 263.0 |
| mean1 - mean0 (mV) | 108.3 | 116.9 | 80.3 | 103.8 |
| Fitted cursors h-1 / h0 / h1 (mV) | 0.1 / 54.5 / 23.1 | 0.4 / 58.7 / 29.6 | -0.0 / 40.3 / 21.0 | 0.2 / 52.1 / 25.3 |
| FFE/DFE taps cm1 / cp1 / h1 / level (LSB of the FFE output) | 0 / 3 / 7 / 38 | -1 / 2 / 8 / 44 | 0 / 2 / 4 / 22 | 0 / 2 / 4 / 44 |
| Seam between segments, worst (mV) | 0.50 | 0.46 | 3.19 | 0.46 |
| Segments rerun at a 1 ps step cap | 0 | 0 | 1 | 0 |
| Comparator outputs changed inside 120..260 ps | 0 | 0 | 0 | 0 |
| Front-end power, clock buffers and bench bias current included (mW) | 5.78 | 5.17 | 6.34 | 6.00 |
| Energy (pJ/bit) | 0.361 | 0.323 | 0.397 | 0.375 |
| Lane CPU (s) | 18952 | 5058 | 6394 | 5471 |

ss, ff and tt with doubled wire loads run the short stream (see README, State).

## Doubled wire loads

| Margin | tt | tt, wire x2 | ss | ss, wire x2 | ff | ff, wire x2 |
|---|---|---|---|---|---|---|
| CTLE peaking (dB, row >= 6) | 10.38 | 10.19 | 9.33 | 9.07 | 9.97 | 9.85 |
| Return loss (dB, row >= 10) | 12.92 | 12.27 | 11.70 | 11.05 | 13.77 | 13.17 |
| Comparator resolve (ps, row <= 60) | 33.33 | 41.10 | 45.90 | 57.71 | 24.53 | 29.47 |
| Lane errors / energy (pJ/b) at tt | 0 / 0.361 | 0 / 0.375 (short stream) | | | | |

The eye-width margin with doubled wire loads comes with the link model.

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

Plot: docs/plots/adc_thresholds.png (made by docs/plots/adc_thresholds_plot.py from the figures above).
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

## Not yet measured or met

See signoff/pending (printed by CI) for every row and part not yet built or met, with its reason.
