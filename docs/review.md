# Review table

Each finding of the plan's design review ("Design review of the Topvane plan", R1 to R13) and of
the second review of the plan (cases 1 to 3), with the test or run that shows it in this project,
or the part of the work that will. "Run" names a bench of `signoff run signoff/topvane.toml` or a
test of `make test`; figures quoted elsewhere name the run that made them.

## Design review of the plan (R1-R13)

| Finding | Test or run that shows it | State |
|---|---|---|
| R1 Calibration at the wrong common mode | benches/decks/slice_r1.sp in the blocks bench: .op of rx_term + ctle + bias + ladder + one adc_slice in mission and in cal; prints r1_buf_cm_mission, r1_buf_cm_cal, r1_buf_cm_diff_mv (target <= 10 mV), r1_ladder_vs_buf_mv, r1_vcm_in_vs_ctle_mv | built; a row of its own in the configuration is still to come (listed in signoff/pending) |
| R2 Offset measured in the state it was trimmed in | the offset bench (mission-mode bisection before and after trim; a run with vcm_lad moved 20 mV) | not built: the offset bench and offset_cal come with the next issue (signoff/pending) |
| R3 The lane could not carry its bring-up | first cut: the lane trains on its first 1024 UI (a least-squares fit of the taps to the training window's codes, said so in the lane's output) and checks only the later symbols, never used in training; seq, offset_cal and sign-sign LMS, and the cocotb bring-up from reset, are not built | partly built (signoff/pending) |
| R4 The sampling instant ignored the clock path | benches/decks/th_r4.sp (held value against the input at edge + t_s); th_ts.sp measures t_s in the blocks and lane runs; the lane sets its phase from its own pulse less its own t_s and prints lane_t_best_ps, lane_t_s_ps, lane_phase_ps and its own best instant eye_best_instant_ps (the model's, beside it, comes with the model) | built at tt |
| R5 The PRBS checker locks on all zeros | tb/test_prbs_chk.py: 4,000 zeros leave prbs_chk unlocked with 0 bits checked; tb/test_rx_core.py and tb/test_lane_replay.py: q stuck low / a dead front end stays unlocked; tests/test_lane_rules.py: a decision stream stuck at 0 or out of step fails the lane's direct comparison; the lane fails its run when the checker is not locked throughout, relocks, or disagrees with the direct comparison | built; the planted patch forcing q low in a whole lane run is not (a lane rerun at every corner costs hours; listed in signoff/pending) |
| R6 The vertical eye budget did not close | the blocks bench's link model (model/topvane/bench.py blocks_figures): bathtub.png with and without the quantiser (eye_width_ui, eye_width_linear_ui), the budget lines budget_*_mv at best +- 0.15 UI, the FEXT sweep eye_width_fext30..39_ui; model/topvane/gain.py scans a flat gain after the CTLE | built; the budget does not close (budget_margin_mv -14.8 mV at tt with the one-stage CTLE, +3.6 mV with the two-stage CTLE and its offset calibrated out); a peaking sweep is not built (signoff/pending) |
| R7 Track start collides with a neighbour's hold edge | benches/decks/th_r7.sp: two slices through the CTLE's output resistance at 45, 50 and 53 % bench duty, held error per slice | built at tt |
| R8 The benches did not fit CI | every bench prints its CPU seconds (blocks_cpu_s, lane_cpu_s); CI time is recorded in the closing note of each landing | built; the lane costs about 5 CPU s a UI with eight segments at once, over the 1 CPU s a bit planned, so CI holds one full stream (tt) and runs short streams at ss, ff and doubled wire loads (signoff/pending: lane_cost, prbs7_bits) |
| R9 No comparator margin to 60 ps at ss | benches/decks/comp_resolve.sp (every threshold, both signs, trim 0; thresholds 1 and 7 at the largest trim code; q on its 4 fF wire plus the logic's input); benches/decks/comp_trim.sp (trim step and range) | built; the trim sweep at ss and ff is run by hand, not in a row |
| R10 Sign-sign LMS has no scale | model.dsp with adaptation on for 1e6 UI on ss codes | not built: c0 is fixed at +16 in rtl/ffe.sv; sslms and the model come next (signoff/pending) |
| R11 Segment seams of the split lane run | the lane prints seam_mv (overlapping segments' CTLE outputs over the 16 UI before each seam, after 64 UI of warm-up from a transmitter that has sent 1024 bits before) and fails its run above 2 mV | built; at ff it failed the run (3.19 mV between a segment rerun at a 1 ps step cap and one at 3 ps: signoff/pending, docs/failures.md) |
| R12 The eye-height agreement divided by a closed eye | the lane prints eye_height_mv (noise off, split by the previous sent bit, best instant), eye_mean_spread_mv and the fitted cursors lane_h_m1_mv, lane_h0_mv, lane_h1_mv, and fails its run when the eye is under 10 % of mean1 - mean0 | built for the transistor view; the model and AMI views come with them (signoff/pending) |
| R13 The eye scan's phase axis moves the main decision | a model scan over +-0.5 UI with both counts | not built: eye_scan and the model come next (signoff/pending) |

## Second review of the plan (cases 1-3)

| Case | What this project does | State |
|---|---|---|
| 1 CTLE offset is neither calibrated, budgeted nor judged | held for the plan: calibration shorts the T&H inputs, so CTLE offset is invisible to it, and no row judges it. The rule for the parts still to build: sslms adapts an offset term at the slicer, the vertical budget gets a CTLE-offset line, and the lane and the eye-width model apply its 3-sigma value | model part built: the model applies the 3-sigma value (stated rule on the input pair until a deck prints ctle_offset_sigma_mv) and budgets it (budget_ctle_offset_mv); sslms, the lane's run and the offset bench are not built (signoff/pending) |
| 2 The eye-width row has no source for the comparator offsets it must include | held for the plan: the blocks bench, which makes eye_width, measures no offsets. The rule for the model: eye_width uses the offset row's 12 mV limit on every threshold, in the direction that closes the eye, plus the ladder's step tolerance | built: model/topvane/stat.py moves every threshold of the three samples the FFE reads by 12 mV + |j-4| x 1.5 mV towards closing (adc.case2_shift_mv); eye_width_ui carries it |
| 3 The received word and the APB have no clock that the user can reach | held for the plan. Fixed: rtl/rx_core.sv brings clk_core out as rx_clk; rx_data and rx_valid are synchronous to it, and the APB of the register block will take pclk = rx_clk (the flow's constraints will time those ports against it) | fixed in the logic; the flow constraint comes with the flow |
