======================
Topvane design review
======================

The plan was reviewed before design work began and again after it was revised, and the first
lane and the self-calibrating lane were reviewed as built. Every finding was shown by a worked
failing case, and its fix is written into the architecture ("Topvane architecture"). No limit of
the specification was eased.

Severity is judged by the effect on a binding row of the specification. A finding is high when
the row would be missed, or passed on a wrong figure. It is medium when a figure, or the run
that makes it, would be wrong or too slow without touching a binding row, and low otherwise. An
open finding names the key under which it stands in signoff/pending, where it has one. Figures
in the table name the run that made them.

1 Review of the plan (R1 to R13)
================================

The thirteen findings on the plan are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - In cal the T&H input was tied to the buffer's output common mode (0.2-0.3 V), not the
       0.45-0.55 V of mission, so every trim was found at another operating point.
     - high
     - Two references, vcm_in for the cal tie and vcm_lad for the ladder. Since G3 the T&Hs hold
       cal_ref's level.
     - blocks.r1_buf_cm_diff_mv (slice_r1.sp), blocks.cal_cm_vs_mission_mv (cal_levels.sp)
     - fixed with H5's cal_ref: cal_cm_vs_mission 5.07 / 8.82 / 5.69 mV at tt / ss / ff in the
       CI run at 0913272
   * - R2
     - The offset bench measured with the T&H in cal, input open and ladder collapsed, so every
       comparator was seen at threshold 0 and outer errors of 9-18 mV went unseen.
     - high
     - Offsets before and after trim found in mission by bisection at the T&H inputs, offset_j =
       trip point - (j-4) x 30 mV at all seven thresholds.
     - offset.residual_mv, offset.before_mv
     - fixed at tt, ss and ff not in the sign-off run (offset_residual)
   * - R3
     - The lane simulated about 95 clk_core cycles while calibration, training and lock are
       allowed 4096, 2048 and 256, so the checked bits ran on untrained taps.
     - high
     - Calibration transients replayed into offset_cal, training on the first 1024 UI replayed
       until seq leaves TRAIN, checked bits kept out of training.
     - lane.training_passes, tb/test_lane_replay.py::test_bringup_link_model,
       tb/test_rx_core_train.py
     - fixed at tt, open at ss and ff (prbs7_errors, corners)
   * - R4
     - phase_ps ignored the clock path's delay, 0.15-0.4 UI apart between ss and ff, so the lane
       sampled off a 0.30 UI eye.
     - high
     - t_s measured at each corner and wire load and carried by the model, phase_ps = best
       instant - t_s.
     - tests/test_review_runs.py::test_r4_held_value_follows_the_input_at_the_sampling_instant,
       blocks.t_s_ps
     - fixed
   * - R5
     - A dead front end gives all zeros, the LFSR's stuck state, so the checker counted 0 errors
       on a dead receiver.
     - high
     - No lock on an all-zero register. The lane also compares its decisions with the sent PRBS7
       and fails on a relock.
     - tb/test_prbs_chk.py::test_zeros_never_lock, tb/test_rx_core.py::test_dead_receiver_unlocked,
       tests/test_lane_rules.py::test_direct_comparison_catches_a_stream_stuck_at_zero
     - fixed, the planted lane fault that forces q low is not built (faults)
   * - R6
     - With 7.5 dB of peaking the cursor was 64-70 mV against 59-77 mV of unbudgeted
       impairments, which leaves no 0.30 UI eye at 1e-9.
     - high
     - A vertical budget at the ADC input, CTLE peaking of 9 dB or more at ss, a ladder step
       independent of rscale, and a statistical eye through the 3-bit transfer.
     - blocks.budget_margin_mv, blocks.eye_width_ui, blocks.eye_width_linear_ui
     - open, eye_width 0.263 UI at ss in the CI run at c0d6418 (eye_width, budget_margin,
       review_R6)
   * - R7
     - At 50 % duty slice k+2 starts tracking as slice k samples, and its hold capacitor kicks
       the CTLE output by tens of mV.
     - medium
     - Hold on the bench phase's falling edge, rise delayed, track 45 +- 1.5 % of the period.
     - tests/test_review_runs.py::test_r7_neighbour_track_start_leaves_the_held_slice_alone
     - fixed, run at tt only
   * - R8
     - Offset ramps over 24 decks cost 31,000-61,000 CPU s against 57,600 CPU s of CI.
     - medium
     - Bisection of all 28 comparators at once, calibration replayed into the RTL, a CPU budget
       for each bench.
     - blocks.blocks_cpu_s, lane.lane_cpu_s, offset.offset_cpu_s
     - open, the offset bench is over its budget (offset_cpu)
   * - R9
     - The 60 ps target equalled the row and left out the full trim code, q's wire and the
       outer thresholds, and a 4-bit trim allowed a step of only 4-6 mV.
     - high
     - 38 ps (tt) and 50 ps (ss) at thresholds 1 and 7, largest trim code, q on its wire. Trims
       of a sign and 5 bits, 2-4 mV a step.
     - blocks.resolve_ps (comp_resolve.sp, slice_resolve.sp), comp_trim.sp
     - fixed, 47.27 ps at ss in the CI run at c0d6418. The trim step leaves 2-4 mV at ss and ff
       (comparator_trim).
   * - R10
     - Adapting c0 with the level leaves every sign unchanged along their common scale, so both
       drift down until the side taps round to 0.
     - high
     - c0 fixed at +16, the other taps and the level adapted, the FFE output kept at 11 bits.
     - tb/test_sslms.py::test_sslms_no_c0, tb/test_sslms.py::test_sslms_closed_loop,
       tb/test_rx_core_train.py
     - fixed in the logic, the model's 1e6-UI run on ss codes is not built (review_R10)
   * - R11
     - 64 UI of overlap leaves part of a step in the skin-effect tail, so each segment starts on
       another waveform than a continuous run.
     - medium
     - Overlapping segments compared at the CTLE output, the run failed above 2 mV.
     - lane.seam_mv
     - fixed, 1.38 mV worst at tt in the CI run at c0d6418 (0.998 mV at ff in the CI run at
       674f715)
   * - R12
     - The raw CTLE eye is near zero where the DSP equalises, so a 1 mV difference reads as 20 %
       and the agreement rows pass or fail on noise.
     - high
     - Noise off, eye split by the previous sent bit at each view's best instant, the run failed
       below 10 % of mean1 - mean0, fitted cursors printed.
     - lane.eye_height_mv, lane.model_eye_error_pct
     - fixed for the model, 1.4 % at tt in the CI run at c0d6418. The AMI view is not built
       (ami_eye_agreement).
   * - R13
     - Offsetting the bench phases moves the main decision with the scan, so far from the centre
       the reference of the count errs itself.
     - low
     - The model prints where the main decision errs and counts disagreements only where it
       does not.
     - tb/test_eye_scan.py::test_dfe_decisions, a model phase scan over +-0.5 UI
     - open, the model's phase scan is not built (review_R13)

2 Second review of the plan (cases 1 to 3)
==========================================

The three cases of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - Case 1
     - Calibration shorts the T&H inputs, so the CTLE's offset (about 15 mV at 3 sigma at its
       output) is neither calibrated, budgeted nor judged.
     - high
     - An offset loop in the CTLE (output sigma 1.8-2.3 mV), its 3 sigma in the model's budget,
       and a slicer offset term in sslms.
     - blocks.ctle_offset_sigma_mv, blocks.budget_ctle_offset_mv, the lane with ``--ctle-3sigma``
       (standalone at c0d6418, 0 errors in 352 bits)
     - open, the 3-sigma lane is not in the sign-off run (case1_ctle_offset, calibration_ctle)
   * - Case 2
     - The blocks bench, which makes eye_width, measures no comparator offsets, and benches share
       no results.
     - high
     - eye_width moves every threshold by the offset row's 12 mV plus the ladder's step
       tolerance, in the direction that closes the eye.
     - blocks.eye_width_ui (model/topvane/adc.py)
     - fixed
   * - Case 3
     - The received word and the APB had no clock that the user can reach.
     - medium
     - rx_core brings clk_core out as rx_clk, and rx_data, rx_valid and the APB are synchronous
       to it.
     - tb/test_rx_core.py::test_rx_clk_runs_in_soft_reset
     - fixed in the logic, the port constraints come with the flow (flow)

3 Review of the first lane (F1 to F9)
=====================================

The first whole lane (tt, no mismatch, trims at code 0) gave the nine findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - F1
     - In the assembled slice comparators 1 and 7 tripped at -190 and +190 mV for +-90 mV,
       because the latch's kick lifted the buffer outputs by 67 mV.
     - high
     - A static preamplifier ahead of each StrongARM. The row adc_thresholds measures the trips
       in the slice at every corner.
     - blocks.adc_threshold_error_mv (adc_thresholds.sp)
     - fixed, 4.25 mV worst at ff in the CI run at c0d6418
   * - F2
     - The lane's eye at the ADC input was 56.4 / 54.9 / 43.8 mV (tt / ss / ff), with h0 at
       54.5 mV against 90 mV in the budget.
     - high
     - A second (gain) stage in the CTLE, and the budget closed in the model at every corner.
     - blocks.budget_h0_mv, blocks.budget_margin_mv
     - open, h0 97-103 mV but the margin is -3.2 mV at ss in the CI run at c0d6418
       (eye_width, budget_margin)
   * - F3
     - The lane cost 5.6 CPU s a UI, so one full stream took 83 of CI's 120 minutes.
     - medium
     - Breakpoint-free sources, KLU, the channel in its own transient and a step cap for each
       corner, for 3 CPU s a UI or less.
     - lane.lane_cpu_s_per_ui (row lane_cpu_per_ui)
     - fixed, 0.634 CPU s a UI at tt in the CI run at c0d6418
   * - F4
     - With both aggressors the lane's eye fell from 108 to 53 mV (FEXT -29.5 dB each,
       synchronous).
     - high
     - The receiver's share (phase, FFE, offset, ISI). The model reports the eye width against
       FEXT and aggressor phase, and the channel keeps -30 dB.
     - blocks.eye_width_fext30_ui to blocks.eye_width_fext39_ui, blocks.xtalk_eye_loss_pct,
       lane.xtalk_eye_loss_mv
     - open, crosstalk is the largest line of the budget (eye_width, xtalk_eye_loss)
   * - F5
     - The lane took its phase from the lone pulse's peak (290 ps) while the eye's best instant
       moves over 263-293 ps with the aggressors.
     - medium
     - phase_ps is the model's best post-equaliser instant less t_s, and the lane prints its
       own best instant beside it.
     - lane.model_best_instant_ps, lane.eye_best_instant_ps
     - fixed
   * - F6
     - 20.8 mV rms of offset before trim against +-70 mV of trim at ff, measured at threshold 0
       only, gives a 16-88 % chance that one of 224 comparators is out of range.
     - high
     - A trim range of 5 sigma or more at thresholds 1 and 7 at every corner, or less offset.
     - offset.trim_range_over_5sigma, offset.oor_count, benches/comp_mc.py
     - open after five attempts, 0.53 of 5 sigma at tt in the CI run at c0d6418 (f6_trim_range)
   * - F7
     - Slice 2 moved from ck_ph[3] to ck_ph[0] in one UI, with -15 ps (tt) and -56 ps (ss) of
       slack on RVT flops.
     - high
     - Every 4 GHz hop at least 125 ps (a 1:8 demultiplexer a slice on its own phase), SLVT
       flops, multicycle paths stated.
     - tb/test_rx_deser.py::test_deser_hop_lengths, tb/sta_rx_deser.py
     - fixed in the RTL, routed timing comes with the flow (flow_setup_slack, flow_hold_slack)
   * - F8
     - rst_n stopped clk_core, so the APB on rx_clk could not be reached in reset and a soft
       reset stopped its own clock.
     - medium
     - Only por_n clears the clock divider.
     - tb/test_rx_core.py::test_rx_clk_runs_in_soft_reset, tb/test_rx_deser.py::test_deser_soft_reset
     - fixed
   * - F9
     - A test with decorator arguments and a failing assert, and a skipped test, gave "3 passed,
       0 failed" and exit 0.
     - high
     - Every testcase of results.xml counts, a skip fails, and the totals must equal cocotb's.
     - tests/test_run_logic.py::test_failure_with_decorator_arguments_and_skip_both_fail
     - fixed

4 Review of the revised plan (G1 to G5)
=======================================

The revised plan gave the five findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - G1
     - Three lanes at 5.6 CPU s a UI need 55,000 CPU s against 43,200 in 90 minutes on 8 cores,
       and the offset bench costs about 2,500 CPU s a seed.
     - medium
     - 3 CPU s a UI or less, the offset bisection inside one transient, two dies a corner in CI,
       and every bench printing its CPU seconds.
     - lane.lane_cpu_s_per_ui, offset.offset_cpu_s, the CI minutes of each run
     - open, the lane and the offset bench run at tt and ss, not at ff (offset_cpu, corners)
   * - G2
     - The ADC step as planned held the ADC fix, a gain stage, a 2.8x speed-up, six logic
       blocks, the logic bench, the model and the self-training lane, which depended on all of
       them.
     - low
     - The work split in three steps (ADC, margin, cost and model; logic, mismatch and
       calibration; corners, flow, AMI and faults).
     - "Topvane architecture", section "Order of work"
     - fixed
   * - G3
     - With the ladder collapsed in cal each trim nulled at 0 mV, while in mission pair mismatch
       moves the outer thresholds by 4.5-6.8 mV sigma (11-16 mV for the worst of 64).
     - high
     - Each comparator nulled at its own threshold in mission bias, the T&Hs holding cal_ref's
       level (j-4) x 30 mV with the ladder in mission.
     - blocks.cal_level_error_mv (cal_levels.sp), offset.residual_mv
     - fixed for the comparators, the CTLE's offset stays outside the calibrated path
       (calibration_ctle)
   * - G4
     - h0 of 90 mV or more with h1/h0 of 0.42-0.52 puts long runs in the top code, and clipping
       biases the adapted level.
     - medium
     - The model sets h0 and the gain split with clipping included. A gain code set by seq may
       hold it.
     - blocks.budget_clipping_mv, model/topvane/gain.py
     - open, the gain code is not built (budget_margin)
   * - G5
     - Identical codes over 64 UI with held values 0.5 mV apart give about one legitimate flip a
       window, so the reference window fails at random.
     - medium
     - Codes compared only where the reference's held value lies more than 1 mV from every trip
       point, the excluded decisions counted.
     - lane.ref_code_mismatches,
       tests/test_lane_rules.py::test_reference_check_excludes_decisions_near_a_trip_point
     - fixed

5 Review of the self-calibrating lane (H1 to H13)
=================================================

The lane that calibrates and trains itself at tt (commit 19b9383) gave the thirteen findings
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - H1
     - CAL_CTRL = 0x0707 and then a soft reset: seq calibrates threshold 7 only and reaches
       MISSION with flag_done while comparators 1-6 stay at code 0.
     - high
     - seq's calibration always covers thresholds 1-7. A register range applies only to a
       calibration started from the register.
     - tb/test_rx_core.py::test_soft_reset_after_partial_cal, test_cal_range (reversed to the
       rule)
     - fixed
   * - H2
     - CMD cal_start in MISSION holds cal for 294 cycles, the checker locks on calibration words
       (about 441 errors and 63 relocks), and seq ends in FAIL.
     - medium
     - sslms, the lock count and prbs_chk held while offset_cal is busy, or cal_start taken only
       outside MISSION.
     - tb/test_rx_core.py::test_cal_in_mission (0 errors, 0 relocks; 595 errors and 85 relocks
       with the hold tied off), tb/test_prbs_chk.py::test_hold, tb/test_seq.py::test_hold
     - fixed
   * - H3
     - MISSION comes 4.7 us after reset while the CTLE's offset loop settles in 6.8 / 22.8 /
       3.5 us (tt / ss / ff), which leaves 3 sigma of 11-18 mV against 5.4-6.7 mV budgeted.
     - high
     - A start-up wait of at least 3 time constants at ss in seq, or a fast-settle mode of the
       loop.
     - benches/decks/ctle_startup.sp at tt, ss, ff (3-sigma die at ss: 1 % at 157 us, 0.03 mV
       left at 200 us), tb/test_seq.py::test_wait_reset_value (CAL from cycle 100,001)
     - fixed (seq's WAIT, TO_WAIT reset 200 us)
   * - H4
     - The ladder's servo and bias devices give 18 mV rms at threshold 7, which beside the
       comparator's 24.7 mV saturates three trims at ff.
     - high
     - Servo and bias devices sized for mismatch, one servo tail.
     - the ladder's step and centre under the stated mismatch in the blocks bench
     - open (review_H4, f6_trim_range); the resize on branch wip-h4 brings the ladder's step
       error under mismatch from 40-43 % to 5-6 % and its centre within 3.5 mV on nine seeds, but
       th_bw's operating point then fails at ff, so it is not in the cells
   * - H5
     - On a mismatched die the CTLE's output common mode sits up to 27 mV from cal_ref's 5/7
       vdd, about 12 mV at the outer thresholds, and no calibrating deck carries the die's CTLE.
     - high
     - cal_ref centred on the CTLE's own output common mode, the CM loops sized for mismatch,
       the calibrating decks carrying the die's CTLE.
     - offset.residual_mv at every corner, blocks.r1_buf_cm_diff_mv with mismatch
     - fixed for cal_ref and the decks: offset_residual 5.75 / 11.75 mV at tt / ss on die-1 in
       the CI run at 0913272 (14.75 mV at ss before), 5.25 mV at ff standalone at f6a835d, die-6
       12.75 mV at tt standalone at e598edd (26.75 before); open for the CM loops (review_H4,
       review_H5)
   * - H6
     - th_ts and th_bw drive the T&H at 0.5 V and comp_resolve at 0.25 V at every corner,
       while the T&H input sits at 0.475-0.525 V and vcm_lad at 0.17 V at ss.
     - medium
     - Each deck drives its block at the corner's own common mode: th_ts and th_bw from the
       replica vcm_in, comp_resolve from vcm_lad's operating point through 350 ohm and 4 fF.
     - blocks.t_s_ps, blocks.th_bw_ghz, blocks.resolve_ps
     - fixed: t_s 22.42 / 28.89 / 18.09 ps and resolve 34.62 / 47.41 / 25.71 ps at tt / ss / ff
       (the CI run at aeca24b)
   * - H7
     - The lane's split into a channel transient and a receiver transient is never compared with
       one transient of both.
     - medium
     - A 64-UI window at each corner run both ways once, held values within 1 mV.
     - ``make lane-split`` (benches/lane_split_check.py), every transient at 1 ps: held values
       0.024 / 0.028 / 0.113 mV apart at tt / ss / ff, no code differs
     - fixed
   * - H8
     - cal_trims_match compares rx_core's trims with a record rebuilt from the same trims, and
       lane_q_window_disagreements is printed but never judged.
     - medium
     - Independent quantities compared, or the figure dropped, and the disagreements judged.
     - lane.lane_q_window_disagreements must be 0; lane_cal_trims_match is dropped
     - fixed
   * - H9
     - The model fixes kT/C at 0.81 mV and the CTLE's input capacitance at 19 fF where the run
       has figures.
     - low
     - Both taken from the run's block figures.
     - th_bw's th_ktc_mv and return_loss's ctle_cin_ff, printed by the model as model_ktc_mv
       and model_ctle_cin_ff
     - fixed
   * - H10
     - The datasheet's training trace showed a failing run, with c+1 and h1 on their rails.
     - low
     - The plot made from the run of the landing commit.
     - tb/plot_training_trace.py
     - fixed, doc/training_trace.png from the CI run at 0913272
   * - H11
     - At tt the offset bench costs 10,780 CPU s and the lane 8,400, and ss and ff add about
       50,000, past CI's 120 minutes. Machines of this kind differ about 2.3x.
     - high
     - The transistor lane runs its die's calibration and the checked stream only, two offset
       dies at tt and one at ss and ff, CPU budgets for each bench and corner, CI within 90
       minutes on the slower machine.
     - the CPU seconds that each bench prints, the CI minutes of each run
     - open: the lane trains on the model's codes and simulates only its checked stream, and
       its calibration runs in two transients (1,433 reference s at tt against 2,000 in the CI run
       at 0913272, 82 minutes); the offset bench runs one die a corner in CI and eight at tt
       outside it, over its budget at tt, and the lane and the offset bench run at tt and ss in
       CI, not at ff (review_H11, cpu_budgets, offset_cpu)
   * - H12
     - The 20 dB, gain -20 % case left 3 errors in 33,056 bits, and counted in logic_failures it
       would hold that row open and hide a new failure.
     - medium
     - A failing case stays in as a listed miss under its own pending key. A listed case that
       passes or does not run is a failure.
     - tests/test_run_logic.py::test_listed_case_that_passes_or_does_not_run_is_a_failure,
       tests/test_run_logic.py::test_every_listed_miss_stands_on_the_pending_list
     - fixed, no case is listed since sslms dithers its error slicer
   * - H13
     - At ss the lane's calibration stops on its settle check (0.109 mV against 0.1 mV), and at
       ff the die's operating point fails on a singular matrix.
     - high
     - Holds a corner (ss 24 cycles on entry and 12 after each cal_thr change), the balance
       point solved with the trims at code 0 and the ff segments raising their trims after it.
     - ``benches/topvane_bench.py lane --corner ss`` (in CI) and ``--corner ff`` (standalone)
     - fixed, full lanes at 02e86e9: ss and ff each 0 errors in 2048 bits, calibration settled
       to 0.043 and 0.038 mV

6 Review of the corners lane (J1 to J5)
=======================================

The corners lane (commit 553e94e, with a fresh clone's sign-off run beside it) gave the five
findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - J1
     - Comparator 4 of slice 1 flipped at symbol 529, 146 mV from its trip point: the bracket
       built from the production run's own decisions widens to hold it, 15 symbols are excluded
       and the reference window reports 0 mismatches.
     - high
     - Brackets from the production symbols outside the reference window, a bracket whose ends
       cross by more than the 1 mV guard fails, at most a quarter of the window excluded.
     - tests/test_lane_rules.py::test_a_wrong_decision_in_the_window_does_not_excuse_itself,
       test_guard_bands_that_exclude_most_of_the_window_fail; lane.ref_bracket_cross_max_mv
     - fixed at 4414b0d: 0.708 mV of crossing at tt (the check at 4414b0d replayed on the
       standalone lane run at 71caa78) and 0.341 mV at ss (standalone lane at 4414b0d), 6 symbols
       excluded and 0 mismatches at both; open for the offset bench's q_margin_before_ps and q_margin_after_ps, which are
       measured modulo the period and cannot go negative
   * - J2
     - A version with a wire load on every net, diffusion capacitance, next-stage loads and
       the bench phases through 50 ohm holds every binding row, and is kept out of the tree for
       a stretch row (comparator_resolve_wire2 66.1 ps at ss).
     - high
     - Merge it, the stretch row's miss printed.
     - the blocks bench at every corner on the branch wip-j2
     - open (netlist_parasitics): on wip-j2 th_bw's and slice_resolve's ff operating points
       fail with the real comparators and the 50 ohm phases
   * - J3
     - Calibration misses offset_residual on die-5, die-6 and die-7 (14.25, 26.75 and
       24.25 mV) because cal_ref rides on 5/7 vdd while mission rides on the CTLE's output
       common mode.
     - high
     - H5 first: calibration levels on the CTLE's own output common mode with steps that track
       the ladder's.
     - offset.residual_mv on the CI dies at every corner, ``make offset-dies`` at tt
     - fixed for cal_ref (H5): die-6 12.75 mV standalone at e598edd; the eight dies were not
       rerun on it (offset_residual)
   * - J4
     - The ff lane (6,846 CPU s, 0 errors in 2048 bits) and an ff offset die stay out of CI,
       so four rows are never measured at ff in CI.
     - high
     - The ff lane's cost cut and both benches run at ff within CI's budget (K1).
     - prbs7_errors, prbs7_bits, offset_residual, model_eye_agreement at ff
     - open (prbs7_errors, offset_residual, corners)
   * - J5
     - Cursors fitted to the ss lane's own CTLE output give about 10 % less main cursor than
       the model's pulse, and less ISI and crosstalk, so eye_width is judged on a pulse the
       transistors do not produce.
     - high
     - The model's front end from the corner's transistor pulse, the lane's fitted cursors
       printed beside the model's, the eye width from both.
     - lane.lane_h0_mv beside lane.model_h0_mv (printed); the eye width from the transistor
       pulse is not built
     - open (review_J5)

7 Review of the plan for the AMI model, the flow, the faults and CI (K1 to K6)
==============================================================================

The plan as revised for J1-J5, with the IBIS-AMI model, the routed logic, the planted faults and
CI's budget still to build, gave the six findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - K1
     - With the ff lane, an ff offset die, the flow and four faults the sign-off run comes to
       about 34,000 CPU s, about 135 minutes on the landing machine, past CI's 120.
     - high
     - A budget table, CI within 100 minutes on the landing machine, faults as short own
       commands at one corner, cuts measured before ff, the flow and the faults go in.
     - the CPU seconds that each bench and fault prints, the CI minutes of each run
     - open: the CI run at 9ad48c7 took 89 minutes on 8 cores with the flow and the four
       faults (the faults 1,322 s of wall time as own commands), the ff lane and offset die are still outside CI, and the flow costs
       7,222 CPU s in the CI run at 9ad48c7 (flow_cpu, corners, cpu_budgets)
   * - K2
     - offset_residual reads a figure that only the offset bench prints, and benches share no
       results, so the lane's calibration cannot serve the offset bench.
     - medium
     - Each bench calibrates its own die, both calibrations budgeted, the extra tt die and the
       eight dies as make targets.
     - lane.lane_cpu_calibration_s, offset.offset_cpu_s, ``make offset-dies``
     - fixed
   * - K3
     - An AMI_Init that applies the T&H's track pole returns the hold node, one pole after the
       ADC input where the lane takes its eye (1-6 % of h0), and C_comp leaves out the CTLE's
       input and the pad net's wire.
     - medium
     - The row's eye from AMI_Init with the T&H pole off (a Model_Specific switch, on for
       users), C_comp = pad and ESD + CTLE input + wire.
     - tests/test_ami.py::test_known_pulse (pole off and on), test_ibs_c_comp_and_library;
       lane.ami_eye_error_pct
     - fixed: 1.43 % at tt in the standalone lane at 71caa78, C_comp 174.7 fF at tt
   * - K4
     - A library that falls back to default poles and zeros passes the planned tests, and
       GetWave was to match model.dsp, which has no sign-sign adaptation and no offset term.
     - high
     - Tests at the library's boundary (a parameter string without the CTLE fit or malformed
       makes AMI_Init return 0 with its message), GetWave bit-exact with tb/models.py on a stream
       with a nonzero offset.
     - tests/test_ami.py::test_missing_key_is_refused, test_malformed_is_refused,
       test_malformed_syntax_is_refused, test_given_twice_and_unknown_are_refused,
       test_getwave_bit_exact
     - fixed
   * - K5
     - rx_deser's worst strobe path (ld_1 to 112 hold flops through three buffers) has +3.5 ps
       with SLVT and -15.5 ps with RVT at SS before a 5 % derate of 11.9 ps.
     - high
     - Strobes split so that no ld flop drives more than one slice's hold bits, ASAP7_USE_VT in
       config.mk, tb/sta_rx_deser.py with the derate.
     - tb/sta_rx_deser.py (+46.9 ps at SLVT SS with the derate), flow.setup_slack_ns
     - fixed: two strobe flops a slice of 28 enables each; flow setup slack +19.5 ps at the
       slow corner (build flow2 at 2fa3ead)
   * - K6
     - The stock flow closed setup at -823 ps (clk_core at 354 MHz) on prbs_chk's error count,
       added 3,713 hold buffers at a late clk_core, and cost 8,226 CPU s.
     - high
     - The error count pipelined, SLVT for the 4 GHz stage, a strong driver after the divider,
       the hand-off's hold multicycle from its margin, the synthesis period for clk_core, the
       flow's cost within CI's budget.
     - flow.setup_slack_ns, flow.hold_slack_ns, flow.router_violations
     - fixed for timing: clk_core's worst setup slack +133.1 ps, hold +7.6 ps, 769 hold
       buffers, 0 router violations (build flow2); open for the cost, about 6,800 CPU s
       (flow_cpu)
