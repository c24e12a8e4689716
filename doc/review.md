# Review table

Each finding of the plan's design review ("Design review of the Topvane plan", R1 to R13) and of
the second review of the plan (cases 1 to 3), with the test or run that shows it in this project,
or the part of the work that will. "Run" names a bench of `signoff run signoff/topvane.toml` or a
test of `make test`; figures quoted elsewhere name the run that made them.

## Design review of the plan (R1-R13)

| Finding | Test or run that shows it | State |
|---|---|---|
| R1 Calibration at the wrong common mode | benches/decks/slice_r1.sp in the blocks bench: .op of rx_term + ctle + bias + ladder + cal_ref + one adc_slice in mission and in cal (the T&H tied to cal_ref's level, the ladder in mission); prints r1_buf_cm_mission, r1_buf_cm_cal, r1_buf_cm_diff_mv (target <= 10 mV), r1_ladder_vs_buf_mv, r1_vcm_in_vs_ctle_mv; benches/decks/cal_levels.sp (the four T&Hs clocked, cal_thr stepped): cal_cm_vs_mission_mv | built; cal_cm_vs_mission_mv misses 10 mV at ss (14.5-14.8 mV: the CTLE's common mode above 5/7 vdd and the hold edge's injection, which cal has not; signoff/pending: cal_cm_ss) |
| R2 Offset measured in the state it was trimmed in | the offset bench (benches/offset_bench.py, command bench `offset`): per named seed, all 28 comparators with delvtrand on every device; the offset before trim and after offset_cal's trims by bisection of a differential level at each slice's T&H inputs in mission (cal = 0, ladder on, on vcm_in), each bisection inside one transient; offset_cal chooses the trims closed loop through d_cosim (seven transients a die, one threshold each through offset_cal's range, after BEFORE's bisection of the same comparators; AFTER with every trim set, thresholds 1-4 and 5-7); prints before_mv, residual_mv and the per-seed figures (rows offset_residual, offset_before_trim) | built; run at tt in the sign-off run (two seeds), not at ss and ff (cost; signoff/pending); the run with vcm_lad moved 20 mV is a planted fault of the corners work, not built yet |
| R3 The lane could not carry its bring-up | the lane bench: the calibration of the lane's own die (offset_bench.calibrate: the front end in cal, offset_cal closed loop, one threshold a transient, seven at once), whose record tb/lane_replay.py replays into rx_core's own offset_cal (cal_trims_match); rx_core from power-on with seq in charge, training through sslms on the first 1024 UI replayed pass after pass until seq leaves TRAIN, lock, then the held-out symbols only (seq_<state>_end_cycle, training_passes, the taps at the gear step, at TRAIN's end and at the end); tb/test_lane_replay.py on the link model's codes; tb/test_rx_core_train.py in the logic bench (16 and 20 dB, gain 0.8, 1.0, 1.2) | built; the full stream with mismatch and its own calibration at tt; the lanes at ss, ff and doubled wires are not run in the sign-off run (cost: signoff/pending, prbs7_errors, corners); a check-stream lane at tt with the lane's die (standalone, 4df51ab's tree before the comparator change: 0 errors in 352 bits, seq reset -> cal -> train -> lock -> mission) |
| R4 The sampling instant ignored the clock path | benches/decks/th_r4.sp (held value against the input at edge + t_s); th_ts.sp measures t_s in the blocks and lane runs; the lane sets its phase from the link model's best instant less its own t_s and prints model_best_instant_ps, lane_t_s_ps, lane_phase_ps and its own best instant eye_best_instant_ps beside the model's model_eye_best_instant_ps | built at every corner |
| R5 The PRBS checker locks on all zeros | tb/test_prbs_chk.py: 4,000 zeros leave prbs_chk unlocked with 0 bits checked; tb/test_rx_core.py and tb/test_lane_replay.py: q stuck low / a dead front end stays unlocked; tests/test_lane_rules.py: a decision stream stuck at 0 or out of step fails the lane's direct comparison; the lane fails its run when the checker is not locked throughout, relocks, or disagrees with the direct comparison | built; the planted patch forcing q low in a whole lane run is not (a lane rerun at every corner costs hours; listed in signoff/pending) |
| R6 The vertical eye budget did not close | the blocks bench's link model (model/topvane/bench.py blocks_figures): bathtub.png with and without the quantiser (eye_width_ui, eye_width_linear_ui), the budget lines budget_*_mv at best +- 0.15 UI, the FEXT sweep eye_width_fext30..39_ui; model/topvane/gain.py scans a flat gain after the CTLE | built; the budget does not close (budget_margin_mv -14.8 mV at tt with the one-stage CTLE, +3.6 mV with the two-stage CTLE and its offset calibrated out; with the CTLE's offset loop, see README, Results); a peaking sweep is not built (signoff/pending) |
| R7 Track start collides with a neighbour's hold edge | benches/decks/th_r7.sp: two slices through the CTLE's output resistance at 45, 50 and 53 % bench duty, held error per slice | built at tt |
| R8 The benches did not fit CI | every bench prints its CPU seconds (blocks_cpu_s, lane_cpu_s); CI time is recorded in the closing note of each landing | built; every bench prints its CPU seconds and each deck's (cpu_s_<deck>); every ngspice run takes one of the machine's slots (one a core), the longest chains first (slot priority: lane, offset, blocks, tests); the lane costs 2.3-3.6 CPU s a UI (CI at 674f715: tt 2.59, ff 3.60 at its 1.5 ps cap), so CI holds one full stream (tt) beside the offset bench's two dies; the lanes at ss, ff and doubled wire loads are not run there (signoff/pending: prbs7_errors, prbs7_bits) |
| R9 No comparator margin to 60 ps at ss | benches/decks/comp_resolve.sp (every threshold, both signs, trim 0; thresholds 1 and 7 at the largest trim code; q on its 4 fF wire plus the logic's input); benches/decks/comp_trim.sp (trim step and range) | built; the trim sweep at ss and ff is run by hand, not in a row |
| R10 Sign-sign LMS has no scale | tb/test_sslms.py (gears 2^-(6+2g) of a tap LSB a sign; no c0 port: ffe keeps +16); the logic bench's training tests from reset on the model's codes (tb/test_rx_core_train.py); the lane trains through sslms; model.dsp with adaptation for 1e6 UI on ss codes | built in the logic and the lane; c+1 resets held (LMS_CTRL 0x1D01: with h1 on the first post-cursor it ran to its rail with h1, doc/failures.md); the error slicer is dithered by one code while sslms adapts, so the taps leave the quantiser's edges; the model's 1e6-UI run on ss codes is not built (signoff/pending: review_R10) |
| R11 Segment seams of the split lane run | the lane prints seam_mv (overlapping segments' CTLE outputs over the 16 UI before each seam; the channel's transient starts 64 UI and the receiver's 32 UI before a segment's symbols, from a transmitter that has sent 1024 bits before) and fails its run above 2 mV | built; at ff it failed the run (3.19 mV between a segment rerun at a 1 ps step cap and one at 3 ps: signoff/pending, doc/failures.md) |
| R12 The eye-height agreement divided by a closed eye | the lane prints eye_height_mv (noise off, split by the previous sent bit, best instant), eye_mean_spread_mv and the fitted cursors lane_h_m1_mv, lane_h0_mv, lane_h1_mv, and fails its run when the eye is under 10 % of mean1 - mean0; the link model's view of the same symbols (model_eye_height_mv, its own best instant, its cursors) and model_eye_error_pct (row model_eye_agreement) | built for the transistor and model views; the AMI view comes with the AMI model (signoff/pending) |
| R13 The eye scan's phase axis moves the main decision | a model scan over +-0.5 UI with both counts; tb/test_eye_scan.py (the scan's second decision never moves d: voff = 0 gives 0 mismatches with d = z >= 0) | eye_scan built and tested alone (vertical); the model's phase scan is not built (signoff/pending: review_R13) |

## Second review of the plan (cases 1-3)

| Case | What this project does | State |
|---|---|---|
| 1 CTLE offset is neither calibrated, budgeted nor judged | held for the plan: calibration shorts the T&H inputs, so CTLE offset is invisible to it, and no row judges it. The rule for the parts still to build: sslms adapts an offset term at the slicer, the vertical budget gets a CTLE-offset line, and the lane and the eye-width model apply its 3-sigma value | the model applies and budgets 3 x ctle_offset_sigma_mv; the CTLE's offset loop holds its sigma to 1.8-2.3 mV; sslms adapts a slicer offset term (the lane prints lane_tap_offset); the lane carries the CTLE's mismatch on its die and settles the loop on it (lane_ctle_offset_mv); the lane's option --ctle-3sigma puts the input pair and the loop's OTA pair at 3 sigma: a short-stream lane at tt on the lane's die with them (standalone on 4df51ab's cells: CTLE offset -5.56 mV, calibrated, trained from power-on, 0 errors in 352 bits; not in the sign-off run: signoff/pending, case1_ctle_offset) |
| 2 The eye-width row has no source for the comparator offsets it must include | held for the plan: the blocks bench, which makes eye_width, measures no offsets. The rule for the model: eye_width uses the offset row's 12 mV limit on every threshold, in the direction that closes the eye, plus the ladder's step tolerance | built: model/topvane/stat.py moves every threshold of the three samples the FFE reads by 12 mV + |j-4| x 1.5 mV towards closing (adc.case2_shift_mv); eye_width_ui carries it |
| 3 The received word and the APB have no clock that the user can reach | held for the plan. Fixed: rtl/rx_core.sv brings clk_core out as rx_clk; rx_data and rx_valid are synchronous to it, and the APB of the register block will take pclk = rx_clk (the flow's constraints will time those ports against it) | fixed in the logic; the flow constraint comes with the flow |

## Review of the first lane (F1-F9)

| Finding | Test or run that shows it | State |
|---|---|---|
| F1 The ADC's thresholds sit at twice their design values | the blocks bench's deck benches/decks/adc_thresholds.sp: one assembled adc_slice (T&H, clkbuf, the real ladder, seven comparators switching, trims 0), every trip point referred to the ADC input by bisection from below and above; prints adc_trip_1_mv .. adc_trip_7_mv, adc_hyst_max_mv, adc_kick_cm_mv and adc_threshold_error_mv (rows adc_thresholds and adc_thresholds_wire2, every corner); benches/decks/slice_resolve.sp runs the resolve measurement inside the slice (resolve_ps is the worse of it and comp_resolve) | fixed at the cause: a static preamplifier ahead of each StrongARM (analog/comparator.sp) takes the latch's kick off the buffer outputs (doc/failures.md) |
| F2 The eye at the ADC input is half the vertical budget | benches/decks/fe_pulse.sp (cursor, long run and crosstalk at the ADC input, every corner); the link model's vertical budget in the blocks bench (budget_*_mv, budget_margin_mv at every corner); the lane's eye_height_mv and fitted cursors | the CTLE has a second (gain) stage: cursor 95-102 mV at the ADC input over corners; the budget's 10 mV margin is not met (crosstalk; signoff/pending: eye_width) |
| F3 The lane costs 5.6 CPU s a UI | the lane prints lane_cpu_s_per_ui and lane_points_per_ui; the project row lane_cpu_per_ui (signoff/topvane.toml, at most 3 at tt) judges it | breakpoint-free sources, KLU, the channel in its own transient at 0.5 ps ahead of the receiver's at 2.5 ps (tt, ss) or 1.5 ps (ff), one input device a side in each comparator; the row's state is in signoff/pending or met (README, Results) |
| F4 Crosstalk takes half the eye | the model's eye_width_ui at the worst aggressor phase with the phase sweep (model_eye_width_phase0_ui .. phase7_ui), xtalk_eye_loss_pct and the FEXT sweep eye_width_fext30_ui .. fext39_ui; the lane's eye split (eye_victim_alone_mv, xtalk_eye_loss_mv) | reported; the channel keeps -30 dB FEXT |
| F5 The lane samples at the pulse peak | the lane takes phase_ps from the link model's best instant (post-equaliser, crosstalk and DFE included) less its own t_s, and prints model_best_instant_ps beside its own eye_best_instant_ps | fixed |
| F6 Offset spread against trim range | the offset bench: the offset before trim over two seeds (before_rms_mv, before_mv), offset_cal's cal_oor flags (oor_count) and trim codes (trim_code_abs_max); its RANGE phase (comparators 1 and 7 at +-M, bisected: trim_range_min_mv, trim_range_over_5sigma), on die-1 in the sign-off run; benches/comp_mc.py (a comparator's offset over named draws, and each device's share at +1 sigma) | the preamp's split tails, the largest source (8.9 mV a device), replaced by one tail a pair (829d95a): 24.4 mV rms alone at tt against +-74.4 mV of trim (3.0 sigma; ss 3.6, ff 2.3); a seventh trim bit with a faster latch gave 1.10 / 1.49 / 0.79 of 5 sigma and its largest code failed at ss (a comparator-level study, doc/failures.md): F6 not met after five attempts (signoff/pending: f6_trim_range, comparator_trim) |
| F7 A 62.5 ps hop in rx_deser | tb/test_rx_deser.py test_deser_hop_lengths (every cross-phase hop >= 125 ps); tb/sta_rx_deser.py (a pre-route timing estimate on the asap7 cells, run by hand; figures in rtl/README.md) | fixed; the flow's SDC and routed timing come with the flow (signoff/pending: flow) |
| F8 rx_clk stops in reset | tb/test_rx_core.py test_rx_clk_runs_in_soft_reset (rx_clk toggles with rst_n low; the divider is cleared by por_n only); tb/test_rx_deser.py test_deser_soft_reset | fixed |
| F9 The logic runner passes failing tests | tests/test_run_logic.py plants a failing test with decorator arguments and a skipped test in a copy of a test module and asserts both fail and the exit code is non-zero; tb/run_logic.py counts every testcase of results.xml against cocotb's own totals | fixed |

## Re-review of the revised plan (G1-G5)

| Finding | Test or run that shows it | State |
|---|---|---|
| G1 CI cannot hold three full lanes and the offset bench at today's cost | each bench prints its CPU seconds (blocks_cpu_s, lane_cpu_s, lane_cpu_s_per_ui, offset_cpu_s, cpu_s_offset_seeds, lane_cal_cpu_s); the row lane_cpu_per_ui; CI's minutes in each closing note | lane_cpu_per_ui met at tt; a die's calibration runs as seven transients at once (offset_cal's range), so neither the lane's nor the offset bench's calibration is one long transient; the sign-off run holds the full lane and two offset dies at tt only; three full lanes come with the corners work |
| G2 The ADC work as first drafted held three sessions of work | the work split in three: ADC, margin, cost and model; logic, mismatch and calibration; corners, flow and AMI | taken |
| G3 Calibration runs where the outer thresholds' errors cannot be seen | the front end's calibration path: analog/cal_ref.sp (a ratiometric string, 5/7 vdd +- (j-4) x 15 mV, decode and one-hot mux) on the T&Hs' cal tie, the ladder in mission during cal; benches/decks/cal_levels.sp in the blocks bench (cal_level_j_mv, cal_level_error_mv, cal_settle_ns, cal_cm_vs_mission_mv); the offset bench's residual at every threshold (residual_j1_mv .. residual_j7_mv) | built for the comparators; the CTLE's offset is not inside the calibrated path (its own offset loop holds it; signoff/pending: calibration_ctle) |
| G4 The vertical budget contradicts the ADC's range | the model's budget with clipping (budget_clipping_mv), largest held levels of PRBS7/31, Nyquist and 64/64 victims (model_levels_*), the gain scan (model/topvane/gain.py, run by hand) | the model sets the cursor; a gain code is not built |
| G5 The 1 ps reference window fails at random | every lane run simulates a window of 64 UI at a 1 ps cap beside the production step: ref_ctle_max_mv (<= 2), ref_held_max_mv (<= 1), ref_code_mismatches (0 outside a 1 mV guard around the trip points this run's own decisions bracket), ref_excluded_decisions counted; the run fails on a miss | built at every corner |

## Review of the self-calibrating lane (H1-H13)

| Finding | Test or run that shows it | State |
|---|---|---|
| H1 A soft reset after a partial calibration leaves comparators untrimmed | tb/test_rx_core.py (today it asserts the faulty outcome: CAL_CTRL's range survives the soft reset and seq calibrates that range only) | open: seq's calibration over thresholds 1-7 is not built yet |
| H2 A calibration started from the register in MISSION ends in FAIL | none yet (a cocotb case of cal_start in MISSION counting no error or relock) | open |
| H3 Bring-up finishes before the CTLE's offset loop settles | none yet (a start-up transient of the loop from an empty Cx at each corner, and seq's timing) | open: every lane run starts with the loop settled |
| H4 The ladder's own mismatch spends the trim range | the offset bench's offset before trim (it includes the ladder's tap errors); none yet for the ladder's step and centre under mismatch | open: servo and bias devices not resized |
| H5 Calibration and mission sit at different common modes on a mismatched die | benches/decks/slice_r1.sp and cal_levels.sp without mismatch (signoff/pending: cal_cm_ss); the offset bench over eight dies at tt, once outside CI (datasheet, offset section): offset_residual missed on the three dies whose vcm_in sits 35-47 mV from 5/7 vdd | open: cal_ref rides on 5/7 vdd; the calibrating decks carry no CTLE |
| H6 Two block decks drive a fixed common mode at every corner | th_ts.sp, th_bw.sp, comp_resolve.sp | open |
| H7 The lane's two-transient split is never compared with one transient | none yet (64 UI a corner both ways, once) | open |
| H8 Figures that cannot fail | the lane's cal_trims_match and lane_q_window_disagreements | open |
| H9 Model constants where the run has figures | the blocks bench's link model (kT/C and the CTLE's input capacitance) | open |
| H10 The datasheet's training trace shows a failing run | tb/plot_training_trace.py on the logic bench's traces | fixed: doc/training_trace.png drawn from the traces of the sign-off run at c0d6418 (16 dB at gain 1.0, 20 dB at gain 0.8; no tap on a rail) |
| H11 Every corner does not fit CI | each bench's CPU seconds; CI's minutes | open: the lane and the offset bench run at tt only |
| H12 A failing test case counts against the logic bench's row | tb/run_logic.py with tb/listed_misses: a listed case prints apart as MISS and stays out of failures; a listed case that passes or does not run is a failure (tests/test_run_logic.py plants both on a copy of a test module, and checks every listed case against signoff/pending) | fixed: the mechanism is built; no case is listed (the 20 dB, gain -20 % case, listed first, passes since sslms dithers its error slicer) |
| H13 The full lane with its die does not start at ss or ff | `benches/topvane_bench.py lane --corner ss or ff --stream full --seed lane` | open |
