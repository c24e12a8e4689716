# Topvane link model (model/topvane/)

The link model is the statistical and bit-by-bit model of one Topvane lane. It judges the
eye_width row and the stretch rows xtalk_eye_loss and reach_20db, sets the front end's vertical
budget (design review R6, F2, G4), gives the lane its sampling instant (F5) and makes the held
samples on which the logic bench trains rx_core. It uses numpy, scipy and scikit-rf only. Each
module's docstring holds its equations, and the names in the code are their symbols.

## 1 Modules

Every module below is built and is used by the blocks and lane benches.

| Module | Block |
|---|---|
| `channel.py` | the coupled RLGC channel of channel/rlgc.py (the SPICE ladder's view, vectorised over frequency), closed by the bench transmitters (50 ohm, 150 fF x cscale) and the receivers (50 ohm x rterm, pad, ESD and wire x cscale, the CTLE's input), with the victim's through path and the FEXT of each aggressor, scaled to a level at 8 GHz for the sweep |
| `tx.py` | the bench transmitter, 400 mVppd with 15 ps 10-90 % linear edges, in benches/stimulus.py's time convention |
| `ctle.py` | pole-zero fit of the front end's measured .ac (ctle_ac.txt), printing its error |
| `th.py` | the T&H, t_s (th_ts.sp) and one track pole (th_bw.sp), with the pole's ramp delay taken out because t_s holds it |
| `adc.py` | the 3-bit transfer on the trip points measured in the assembled slice, clipping in the end codes, and case 2's threshold shifts |
| `dsp.py` | FFE and DFE bit-exact with rtl/ffe.sv and rtl/dfe.sv, vectorised (the DFE as a prefix scan), and the model's own least-squares taps |
| `link.py` | pulse responses at the ADC input (or held) by FFT, samples of any streams at any instant, PRBS7/11/15/31, Nyquist and 64/64 patterns |
| `stat.py` | ISI (exact over a PRBS7 period) and crosstalk (largest cursors enumerated, the rest Gaussian) through the quantiser with Gaussian noise and jitter, FFE and DFE with the previous decision correct, bathtub, eye width at 1e-9 and the tap search |
| `budget.py` | the vertical budget at the best instant +-0.15 UI and the post-equaliser eye height at 1e-9 |
| `bench.py` | the benches' entry points `blocks_figures` and `LaneModel`, bathtub.png and eye.png, and `case_samples` (held samples of a stated 16 or 20 dB case at a flat front-end gain) for tb/test_rx_core_train.py |
| `gain.py` | a flat gain after the CTLE, scanned, for the cursor and gain split |

Standalone, `python3 model/topvane/bench.py RUN_FOLDER` runs blocks_figures on decks already run
(the folder holds ctle_ac/ctle_ac.txt and a DECK.figs of `name = number` lines a deck, the last
part of its name the corner), and `python3 model/topvane/gain.py RUN_FOLDER` runs the gain scan.
A blocks_figures call costs 15-21 CPU s and building a LaneModel 6-14 s.

tests/test_model.py (about 3 s) holds dsp bit-exact against tb/models.py, the CTLE fit against a
known rational response, the vectorised ladder against rlgc.ladder_yparams (which
tests/test_channel.py holds against ngspice) and the statistical BER against a bit-by-bit Monte
Carlo within 3 %, and checks that a run without the CTLE's .ac fails.

## 2 Interfaces

`blocks_figures(results, folder, corner)` (benches/topvane_bench.py, end of `blocks()`):
- inputs: `results[deck][figure]` of this run's block decks; `folder/ctle_ac/ctle_ac.txt` (three
  columns: Hz, real, imaginary of v(ADC input)/v(pad), differential; written by ctle_ac.sp);
  `th_ts.t_s_ps`, `th_bw.th_bw_ghz`, `th_bw.th_ktc_mv` (kT/C of the hold nodes, differential),
  `return_loss.ctle_cin_ff` (the CTLE's input a side at 8 GHz); `ctle_noise_mv_rms` and/or
  `ctle_noise_hand_mv_rms` (the larger is used and named); optional `adc_trip_1_mv` ..
  `adc_trip_7_mv` (any deck, ADC input) and `ctle_offset_sigma_mv` (ctle_ac.sp, at the ADC
  input). A missing required input raises, and the bench fails.
- figures: `eye_width_ui` (the row: worst aggressor phase, case 1 and 2 offsets, 1e-9),
  `xtalk_eye_loss_pct`, `eye_width_20db_ui`, `eye_width_fext30_ui` .. `eye_width_fext39_ui`,
  `model_best_instant_ps`, `model_phase_ps` (= best - t_s), `model_h_m1_mv`, `model_h0_mv`,
  `model_h1_mv`, `budget_{h0,isi,clipping,quantisation,crosstalk,offset,ctle_offset,noise,margin}_mv`,
  `eye_width_linear_ui` (R6: no quantiser), `eye_width_noxtalk_ui`, `model_eye_width_phase0_ui` ..
  `phase7_ui` (the sweep, eighths of a UI), `model_worst_phase_ui`, `model_tap_cm1/cp1/h1`,
  `model_noise_mv_rms`, `model_ktc_mv`, `model_ctle_cin_ff`, `model_ctle_offset_3sigma_mv`,
  `model_ctle_fit_err_pct`, `model_cpu_s`.
- files: `folder/bathtub.png` (with and without the quantiser, and without aggressors),
  `folder/eye.png` (ADC input, noise off, aggressors at the worst phase).

`LaneModel(results, folder, corner)` (benches/topvane_bench.py, `lane_model`): the same inputs
as blocks_figures without the stated offsets (case 2 off, no 3-sigma CTLE offset: the lane's die
has its own). `best_s` is the best post-equaliser instant from a transmitter bit's start
(aggressors synchronous, DFE included; the lane's phase is this less t_s). `eye(bits, lead,
(first, end))` gives the R12 eye at the ADC input over those symbols (`eye_height_mv`,
`eye_best_instant_ps`, `mean_spread_mv`, `h_m1_mv`, `h0_mv`, `h1_mv`). `codes(bits, lead, n,
trips_mv, offset_mv, seed)` gives the comparator outputs that rx_core trains on: held samples at
`best_s` with the transmitter and clock jitter, the CTLE noise and kT/C, the die's CTLE offset and
1.5 mV of noise a comparator, through each slice's trip points (4 x 7, mV).

## 3 Assumptions

The model takes the stated noise and jitter below (stat.Impairments) beside the run's own CTLE
noise and offset.

| Item | Value |
|---|---|
| Transmitter random jitter | 0.3 ps rms |
| Sampling clock random jitter | 0.5 ps rms |
| kT/C | th_bw's th_ktc_mv of the run (hold nodes, differential), printed as model_ktc_mv |
| Comparator noise | 1.5 mV rms |
| Error rate | 1e-9, Q = 6.0 |
| Comparator offset (case 2) | 12 mV + abs(j - 4) x 1.5 mV on every threshold, towards closing the eye |
| CTLE offset (case 1) | 3 x ctle_offset_sigma_mv, moving all three samples towards the threshold |
| CTLE input capacitance | return_loss's ctle_cin_ff of the run, printed as model_ctle_cin_ff |

The model rests on these assumptions.
- The aggressors' bits are independent (PRBS11 and PRBS15 are long). Their four largest-effect
  cursors of the three samples that the FFE reads are enumerated, and the rest is a Gaussian, an
  upper bound in the tail. The victim's ISI is exact over its PRBS7 period.
- Noise is Gaussian and independent from sample to sample. Both random jitters act through the
  waveform's slope at the sampling instant, and the transmitter's jitter is not filtered by the
  channel, which is pessimistic.
- The offsets of cases 1 and 2 are worst cases, not draws, and the slices' comparators are taken
  as independent.
- The DFE's previous decision is correct (no error propagation) in the statistical eye.
- The statistical eye uses the model's own taps (least squares, then an integer search for the
  widest eye), not those that sslms adapts. The lane and the logic bench train through sslms.
- When a run lacks ctle_offset_sigma_mv, the CTLE's offset falls back to the stated mismatch rule
  on its input pair through its DC gain, printed as a note. Without adc_trip_j_mv the thresholds
  fall back to (j-4) x 30 mV, also with a note.
