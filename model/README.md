# Topvane link model (model/topvane/)

The statistical and bit-by-bit model of one Topvane lane: it judges the eye_width row (and the
stretch rows xtalk_eye_loss and reach_20db), sets the front end's vertical budget (design review
R6, F2, G4) and gives the lane its sampling instant (F5). numpy, scipy and scikit-rf only. Each
module's docstring holds its equations; the names in the code are their symbols.

| Module | Block |
|---|---|
| `channel.py` | the coupled RLGC channel of channel/rlgc.py (the SPICE ladder's view, vectorised over frequency), closed by the bench transmitters (50 ohm, 150 fF x cscale) and the receivers (50 ohm x rterm; pad, ESD and wire x cscale, the CTLE's input); victim through and FEXT from each aggressor; FEXT scaled to a level at 8 GHz for the sweep |
| `tx.py` | the bench transmitter: 400 mVppd, 15 ps 10-90 % linear edges, benches/stimulus.py's time convention |
| `ctle.py` | pole-zero fit of the front end's measured .ac (ctle_ac.txt: Hz, real, imaginary of v(ADC input)/v(pad)); prints its error |
| `th.py` | the T&H: t_s (th_ts.sp) and one track pole (th_bw.sp), the pole's ramp delay taken out (t_s holds it) |
| `adc.py` | the 3-bit transfer (measured trip points adc_trip_j_mv when a deck prints them, else (j-4) x 30 mV with a note), clipping in the end codes, case 2's threshold shifts |
| `dsp.py` | FFE and DFE bit-exact with rtl/ffe.sv and rtl/dfe.sv, vectorised (the DFE as a prefix scan); least-squares taps (the model's own tap fit; the lane trains through sslms) |
| `link.py` | pulse responses at the ADC input (or held) by FFT; samples of any streams at any instant; PRBS7/11/15/31, Nyquist, 64/64 |
| `stat.py` | ISI (exact over a PRBS7 period) and crosstalk (largest cursors enumerated, the rest Gaussian) through the quantiser with Gaussian noise and jitter; FFE, DFE with the previous decision correct; bathtub; eye width at 1e-9; tap search |
| `budget.py` | the vertical budget at best +- 0.15 UI; the post-equaliser eye height at 1e-9 |
| `bench.py` | the benches' entry points `blocks_figures` and `LaneModel`; bathtub.png and eye.png; `case_samples`, held samples of a stated case (16 or 20 dB channel, a flat front-end gain) for the logic bench's training tests (tb/test_rx_core_train.py) |
| `gain.py` | the cursor and gain split the model wants: a flat gain after the CTLE, scanned |

Standalone: `python3 model/topvane/bench.py RUN_FOLDER` (blocks_figures on decks already run: the
folder holds ctle_ac/ctle_ac.txt and a DECK.figs of `name = number` lines a deck, its last name
part the corner) and `python3 model/topvane/gain.py RUN_FOLDER` (the gain scan). Cost: 15-21 CPU s
a blocks_figures call, 6-14 s to build a LaneModel.

Checks: `tests/test_model.py` (about 3 s): dsp bit-exact against tb/models.py, the CTLE fit on a
known rational response, the vectorised ladder against rlgc.ladder_yparams (which
tests/test_channel.py holds against ngspice), the statistical BER against a bit-by-bit Monte
Carlo (within 3 %), and a run without the CTLE's .ac failing.

## Interfaces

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

## What the model assumes (and what it does not do)

- The aggressors' bits are independent (PRBS11 and PRBS15 are long); their four largest-effect
  cursors of the three samples the FFE reads are enumerated, the rest is a Gaussian (an upper bound
  in the tail). The victim's ISI is exact over its PRBS7 period.
- Noise is Gaussian and independent from sample to sample; both random jitters act through the
  waveform's slope at the sampling instant (the transmitter's jitter is not filtered by the channel:
  pessimistic).
- Case 2: every threshold of each of the three samples moves by 12 mV + |j - 4| x 1.5 mV in the
  direction that closes the eye (the main sample towards the sent symbol, a neighbour by its tap's
  sign; the slices' comparators are independent). Case 1: the CTLE's 3-sigma offset moves all three
  samples towards the threshold. Both are worst cases, not draws.
- The DFE's previous decision is correct (no error propagation) in the statistical eye.
- The CTLE's offset, until a deck prints ctle_offset_sigma_mv, is the stated mismatch rule on its
  input pair through its DC gain; the tails' and loads' mismatch is not counted.
- The taps are the model's own (least squares, then an integer search for the widest eye), not the
  sign-sign LMS's (sslms is not built).
