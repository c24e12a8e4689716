#!/usr/bin/env python3
"""Writes the datasheet's figure tables (markdown) from one sign-off run's bench logs.

    python3 doc/tables.py build/signoff/topvane > build/tables.md

Reads SPEC/BENCH/CORNER/command.log under the run's spec/ folder (the `name = number` lines each
bench printed) and prints one table a bench, a row a figure, a column a corner.  A figure a run
did not print shows as a dash.  The datasheet's tables are pasted from this output, which names
the run folder it read.
"""
import glob
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ORDER = ["tt", "ss", "ff", "tt_wire_2", "ss_wire_2", "ff_wire_2"]

ROWS = {
    "blocks": [
        ("ctle_peaking_db", "CTLE peaking, 8 GHz over the gain at 1 MHz (dB)"),
        ("ctle_dc_gain_db", "CTLE gain at 1 MHz, pad to ADC input (dB)"),
        ("ctle_out_cm", "CTLE output common mode (V)"),
        ("ctle_power_mw", "CTLE power (mW)"),
        ("ctle_offset_sigma_mv", "CTLE offset sigma at the ADC input, stated mismatch (mV)"),
        ("ctle_noise_mv_rms", "CTLE noise at the ADC input, .noise (mV rms)"),
        ("ctle_noise_hand_mv_rms", "CTLE noise at the ADC input, summed from .op gm and .ac transfers (mV rms)"),
        ("return_loss_db", "Return loss at the pad, least 10 MHz..8 GHz (dB)"),
        ("resolve_ps", "Comparator resolve, 20 mV, worst of alone and in the slice (ps)"),
        ("comp_resolve_ps", "  alone between ideal sources (ps)"),
        ("slice_resolve_ps", "  inside adc_slice behind its T&H (ps)"),
        ("adc_threshold_error_mv", "ADC trip points, worst distance from (j-4) x 30 mV (mV)"),
        *[(f"adc_trip_{j}_mv", f"  trip point of comparator {j} (mV)") for j in range(1, 8)],
        ("adc_hyst_max_mv", "  worst hysteresis, rising against falling (mV)"),
        ("adc_kick_cm_mv", "  kick on the buffer outputs' common mode (mV)"),
        ("t_s_ps", "T&H sampling instant t_s (ps)"),
        ("th_bw_ghz", "T&H track bandwidth (GHz)"),
        ("r1_buf_cm_diff_mv", "R1: buffer output CM, cal minus mission (mV)"),
        ("cal_level_error_mv", "Calibration level at the hold nodes, worst error (mV)"),
        *[(f"cal_level_{j}_mv", f"  at cal_thr = {j} (mV)") for j in range(1, 8)],
        ("cal_settle_ns", "  settling to 0.25 mV after a cal_thr change (ns)"),
        ("cal_cm_vs_mission_mv", "  buffer output CM in cal against mission (mV)"),
        ("cal_ref_power_uw", "  cal_ref supply (uW)"),
        ("eye_width_ui", "Link model: eye width at 1e-9, worst aggressor phase (UI)"),
        ("model_worst_phase_ui", "  worst aggressor phase (UI)"),
        ("eye_width_noxtalk_ui", "  without aggressors (UI)"),
        ("eye_width_linear_ui", "  without the quantiser (R6) (UI)"),
        ("eye_width_fext30_ui", "  FEXT -30 dB (UI)"),
        ("eye_width_fext33_ui", "  FEXT -33 dB (UI)"),
        ("eye_width_fext36_ui", "  FEXT -36 dB (UI)"),
        ("eye_width_fext39_ui", "  FEXT -39 dB (UI)"),
        ("eye_width_20db_ui", "  20 dB channel (UI)"),
        ("xtalk_eye_loss_pct", "  eye height lost to the aggressors (%)"),
        ("model_h0_mv", "  cursor h0 at the ADC input (mV)"),
        ("budget_h0_mv", "Budget at +-0.15 UI: h0 (mV)"),
        ("budget_isi_mv", "  residual ISI (mV)"),
        ("budget_clipping_mv", "  clipping (mV)"),
        ("budget_quantisation_mv", "  quantisation (mV)"),
        ("budget_crosstalk_mv", "  crosstalk at 1e-9 (mV)"),
        ("budget_offset_mv", "  comparator offset, the row's 12 mV (mV)"),
        ("budget_ctle_offset_mv", "  CTLE offset, 3 sigma (mV)"),
        ("budget_noise_mv", "  noise, 6 sigma (mV)"),
        ("budget_margin_mv", "  margin (target >= 10) (mV)"),
        ("ofs_t1_big_us", "CTLE offset loop start-up to 1 %, 3-sigma die (us)"),
        ("ofs_left_wait_big_mv", "  left after seq's 200 us wait (mV)"),
        ("blocks_cpu_s", "Blocks bench CPU (s)"),
    ],
    "offset": [
        ("seeds", "Mismatch seeds (die-1 at each corner)"),
        ("comparators_judged", "Comparators judged"),
        ("before_mv", "Offset before trim, worst (mV)"),
        ("before_rms_mv", "  rms (mV)"),
        ("residual_mv", "Offset after trim, worst (mV)"),
        ("residual_rms_mv", "  rms (mV)"),
        ("residual_mean_mv", "  mean (mV)"),
        *[(f"residual_j{j}_mv", f"  worst at threshold {j} (mV)") for j in range(1, 8)],
        ("resolution_before_mv", "Bisection resolution before trim (mV)"),
        ("resolution_after_mv", "  after trim (mV)"),
        ("oor_count", "cal_oor flags (trims saturated)"),
        ("trim_code_abs_max", "Largest trim magnitude (codes)"),
        ("trim_range_comparators", "F6: comparators whose trim range RANGE measured (1 and 7, die-1)"),
        ("trim_range_min_mv", "  least trim range, either sign (mV)"),
        ("trim_range_over_5sigma", "  least range over 5 sigma of the offset before trim"),
        ("cal_settle_mv", "Calibration level movement while counted (mV)"),
        ("cal_entry_cycles", "  entry hold (cycles)"),
        ("cal_settle_cycles", "  hold after each cal_thr change (cycles)"),
        ("ladder_drift_mv", "Ladder movement while bisecting (mV)"),
        ("simulated_ui", "Simulated UI, all transients"),
        ("cpu_s_per_ui", "CPU s a simulated UI"),
        ("cpu_s_offset_seeds", "ngspice CPU, all seeds (s)"),
        ("offset_cpu_s", "Offset bench CPU (s)"),
        ("cpu_reference_s_offset_die_1", "  die-1 in the reference machine's seconds"),
        ("cpu_reference_s_offset_die_2", "  die-2 in the reference machine's seconds"),
        ("cpu_budget_s_offset_die", "  budget a die (reference s)"),
    ],
    "lane": [
        ("lane_symbols", "Transistor symbols simulated (lock word and checked)"),
        ("lane_model_symbols", "Model symbols rx_core trained on"),
        ("lane_handover_symbol", "  hand-over to the transistors' codes (symbol)"),
        ("errors", "Errors counted by prbs_chk"),
        ("bits_checked", "Bits compared after lock"),
        ("lane_errors_direct", "Errors by direct comparison with the sent PRBS7"),
        ("lane_relocks", "Checker relocks"),
        ("lane_q_window_disagreements", "Decisions that move inside the valid window"),
        ("lane_mismatch_devices", "Devices with mismatch (the lane's seed)"),
        ("lane_cal_transients", "Calibration transients"),
        ("lane_cal_cycles", "  cycles of the longer transient"),
        ("lane_cal_entry_cycles", "  entry hold (cycles)"),
        ("lane_cal_settle_cycles", "  hold after each cal_thr change (cycles)"),
        ("lane_cal_settle_mv", "  calibration level movement while counted (mV)"),
        ("lane_cal_oor_count", "  cal_oor flags (transient)"),
        ("lane_cal_trim_abs_max", "  largest trim magnitude (codes)"),
        ("lane_ctle_offset_mv", "CTLE offset on the die, loop settled (mV)"),
        ("lane_seq_train_end_cycle", "seq leaves TRAIN (clk_core cycle)"),
        ("lane_tap_cm1", "Adapted c-1 at the end"),
        ("lane_tap_h1", "Adapted h1 at the end"),
        ("lane_tap_level", "Adapted level at the end"),
        ("lane_tap_offset", "Adapted slicer offset at the end"),
        ("lane_t_s_ps", "T&H t_s in the run (ps)"),
        ("model_best_instant_ps", "Model's best instant, bit start to ADC input (ps)"),
        ("lane_phase_ps", "Bench phase_ps (model best instant less t_s)"),
        ("model_ktc_mv", "Model's kT/C, from th_bw (mV rms)"),
        ("model_ctle_cin_ff", "Model's CTLE input capacitance, from return_loss (fF)"),
        ("eye_height_mv", "Eye height at the ADC input, R12 (mV)"),
        ("eye_best_instant_ps", "  the lane's own best instant (ps)"),
        ("model_eye_height_mv", "  the model's, same symbols (mV)"),
        ("model_eye_error_pct", "  model against lane (%)"),
        ("ami_eye_height_mv", "  the IBIS-AMI model's, T&H pole off (mV)"),
        ("ami_eye_best_instant_ps", "  the IBIS-AMI model's best instant (ps)"),
        ("ami_eye_error_pct", "  IBIS-AMI model against lane (%)"),
        ("eye_victim_alone_mv", "  victim alone, aggressors' fitted parts removed (mV)"),
        ("xtalk_eye_loss_mv", "  lost to crosstalk (mV)"),
        ("lane_h0_mv", "Fitted cursor h0 (mV)"),
        ("lane_h1_mv", "Fitted cursor h1 (mV)"),
        ("ref_ctle_max_mv", "1 ps reference window: CTLE output, worst (mV)"),
        ("ref_held_max_mv", "  held values, worst (mV)"),
        ("ref_code_mismatches", "  code mismatches outside the guard"),
        ("ref_excluded_decisions", "  decisions inside the guard (excluded)"),
        ("seam_mv", "Seam between segments, worst (mV)"),
        ("lane_segments_rerun_at_1ps", "Segments rerun at a 1 ps cap"),
        ("lane_cpu_s_per_ui", "CPU s a simulated UI (production step)"),
        ("lane_points_per_ui", "Time points a UI"),
        ("supply_power_mw", "Supply power, bench bias current included (mW)"),
        ("clock_drive_power_mw", "Clock drive, C V^2 f of the bench phases (mW)"),
        ("energy_pj_per_bit", "Energy (pJ/bit)"),
        ("lane_cpu_calibration_s", "Lane CPU: calibration (s)"),
        ("lane_calibration_cpu_reference_s", "  calibration in the reference machine's seconds"),
        ("lane_cpu_segments_s", "  segments (s)"),
        ("lane_cpu_reference_window_s", "  reference window (s)"),
        ("lane_cpu_logic_s", "  logic (s)"),
        ("lane_cpu_s", "Lane CPU, all (s)"),
        ("lane_cpu_reference_s", "  in the reference machine's seconds"),
        ("lane_cpu_budget_s", "  budget (reference s)"),
    ],
    "logic": [
        ("tests", "Tests run"),
        ("failures", "Failures, listed misses apart"),
        ("listed_misses", "Listed misses (failed, on signoff/pending)"),
        ("logic_cpu_s", "Logic bench CPU (s)"),
    ],
}


def figures(log):
    out = {}
    for line in open(log, errors="replace"):
        m = FIGURE.match(line)
        if m and m.group(1) not in out:
            out[m.group(1)] = float(m.group(2))
    return out


def fmt(v):
    return "-" if v is None else f"{v:.4g}"


def main(run):
    print(f"<!-- from {run}: python3 doc/tables.py {run} -->")
    for bench, rows in ROWS.items():
        logs = {os.path.basename(os.path.dirname(p)): figures(p)
                for p in glob.glob(os.path.join(run, "spec", bench, "*", "command.log"))}
        corners = [c for c in ORDER if c in logs] + sorted(set(logs) - set(ORDER))
        if not corners:
            print(f"\n(no {bench} logs in {run})")
            continue
        print(f"\n| Figure ({bench} bench) | " + " | ".join(corners) + " |")
        print("|---|" + "---|" * len(corners))
        for key, label in rows:
            print(f"| {label} | " + " | ".join(fmt(logs[c].get(key)) for c in corners) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/topvane")
