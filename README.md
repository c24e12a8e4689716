# Topvane

Topvane is the receive half of one 16 GBd NRZ lane for a network switch or retimer port, on the
ASAP7 predictive 7 nm FinFET kit at 0.7 V (+-5 %, -40 to 105 C). It is a quarter-rate,
ADC-based receiver: a 50 ohm termination, a source-degenerated CTLE, four track-and-holds and a
resistor ladder feeding 28 StrongARM comparators (a four-way interleaved 3-bit flash ADC), then
SystemVerilog logic (deserialiser, thermometer decode, 3-tap FFE, 1-tap DFE with sign-sign LMS,
offset calibration at each threshold, PRBS generator and checker, eye scan, APB registers and a
bring-up sequencer) that delivers a 32-symbol word at 500 MHz with its clock, rx_clk.

```
 bench TX (PRBS7) --+                                            4 x 4 GHz phases (bench)
 aggressor PRBS11 --+-- coupled channel, 16 dB @ 8 GHz --+             |
 aggressor PRBS15 --+                                    |         clkbuf x4 (track ~45 %)
                                          pad + ESD 150 fF/side        |
                         rx_term 2 x 50 ohm --> ctle (2 stages) ---+--> th[0..3] --> 7 x comparator --> q[0..27]
                                                                   |  (cal: hold = cal_ref) ^  ^ trim 6 b each (offset_cal)
                                  bias (bench I) --> all           |  ladder on vcm_lad; cal_ref: (cal_thr-4) x 30 mV
   q[0..27] --> rx_deser (4 GHz -> 500 MHz) --> thermo_decode --> ffe (3 tap) --> dfe (1 tap) --> 32 sym @ 500 MHz
                 offset_cal (trims, cal_thr)   sslms (taps)   seq   regs (APB)   eye_scan   prbs_chk (errors, bits)
```

## State

The lane of the true 3-bit ADC (design review F1-F9, G1-G5): every data-path block is a transistor circuit
(analog/), PRBS7 runs through the coupled channel with both aggressors switching, and the logic's
PRBS checker counts the errors on the comparators' outputs. Since the first lane:

- **ADC transfer (F1).** Each comparator has a static preamplifier ahead of its StrongARM, so
  the latch's kick no longer moves the thresholds; the blocks bench measures every trip point in
  the assembled slice (benches/decks/adc_thresholds.sp, row adc_thresholds) and the resolve time
  inside the slice (slice_resolve.sp).
- **Margin (F2, G4).** The CTLE has a second (gain) stage and a DC offset loop: cursor 95-102 mV
  at the ADC input over corners (benches/decks/fe_pulse.sp), offset sigma 1.8-2.3 mV.
- **The link model** (model/topvane/, model/README.md): channel, CTLE fit of the run's own .ac,
  T&H, ADC with the measured trip points, FFE/DFE bit-exact with the RTL, bit-by-bit link and a
  statistical eye through the quantiser. The blocks bench prints eye_width_ui, the vertical
  budget, the crosstalk loss and its aggressor-phase sweep, the FEXT sweep and the 20 dB reach;
  the lane takes its sampling phase from the model and prints model_eye_error_pct.
- **Lane cost and accuracy (F3, G1, G5).** Breakpoint-free sources, KLU, the channel in its own
  transient at 0.5 ps ahead of the receiver's (whose cap is 2.5 ps at tt and ss, 1.5 ps at ff),
  and a 1 ps reference window of 64 UI in every lane run (below); the cost is the project row
  lane_cpu_per_ui.
- **Logic (F7, F8, F9).** rx_deser hops >= 125 ps; rx_clk runs through a soft reset (por_n);
  prbs_chk clears its lock on a change of sel; tb/run_logic.py counts every testcase of
  results.xml and a skip fails.
- **The logic, complete** (rtl/README.md): sslms (sign-sign LMS of c-1, c+1, h1, the level and a
  slicer offset, step gears, freeze; no c0; c+1 held at reset; its error slicer dithered by one
  ADC code while it adapts, because on 3-bit codes the sign-sign sums are staircases in the taps
  and the loop parked on a quantiser edge: 3 errors in 33,056 bits on the 20 dB, gain -20 % case
  before, none after), offset_cal (a search at each
  comparator's own threshold), eye_scan, regs (APB3), seq (reset, cal, train, lock, mission with
  count time-outs) and rx_core with near-end loopback. The command bench `logic` runs every unit's
  cocotb tests, among them training from reset on codes that the link model makes (16 and 20 dB,
  gain +-20 %), and prints tests and failures (rows logic_tests, logic_failures). A failing case
  that stays in is named in tb/listed_misses, printed apart and kept out of failures (H12); none
  is listed today.
- **Mismatch and calibration (G3, R2, R3).** Every transistor carries a threshold offset from a
  named seed (benches/mismatch.py: DELVTRAND, sigma = 30 mV / sqrt(nfin x nf)). In cal the T&Hs
  hold cal_ref's level at each comparator's own threshold with the ladder in mission, and
  offset_cal trims each comparator there. The offset bench (benches/offset_bench.py) measures the
  offsets before and after trim in mission by bisection, offset_cal closed loop through d_cosim;
  the lane calibrates its own die the same way, replays the record into rx_core's offset_cal,
  and trains through sslms from reset on its training window (no tap from the sent bits).
  offset_cal calibrates a chosen range of thresholds (register CAL_CTRL, reset 1..7), so the
  benches run a die's calibration as seven transients at once, one threshold each.
- **Comparator offset (F6).** The preamplifier's pairs each have one tail and a resistor in each
  source leg (the split tails' current mismatch had crossed the degeneration resistor, 8.9 mV a
  device): 24.4 mV rms alone at threshold 0 at tt (benches/comp_mc.py, 32 draws; 33.4 before),
  against +-74.4 mV of trim; F6's 5 sigma is not met after five recorded attempts, the last a
  seventh trim bit with a faster latch (1.10 / 1.49 / 0.79 of 5 sigma at tt / ss / ff, and the
  largest code fails at ss): the trim's reach is about 2.4x larger at ss than at ff
  (signoff/pending: f6_trim_range).
- **ngspice slots.** Every ngspice run of the benches and tests takes one of the machine's slots
  (a file lock a core, benches/spice.py) before it starts, so CI runs one ngspice a core; a run
  takes a free slot only while no run of a higher priority waits (the lane at tt 3, the offset
  bench 2, the blocks 1, tests 0), so the sign-off run's longest chains start first.

Not built or not met yet, each with its figure and reason, in signoff/pending (CI prints it):
the offset bench at ss and ff in the sign-off run (cost; standalone, offset_residual is missed
at ss, 17.75 mV, by the calibration level's common mode, and met at ff, 8.25 mV) and F6's trim
range; the offset bench's cost (about 5,400 CPU s a die at tt); the CTLE's offset inside the
calibration; the lanes at ss, ff and tt with doubled wires (not run in the sign-off run); the eye
width at ss; the IBIS-AMI model and the flow.

In the sign-off run the lane runs at tt with the stated wire loads only: the full stream (1024
symbols of training, then 2112 checked bits) on the lane's die with its own calibration. With
the offset bench's two dies that took 56 minutes of CI's 90 on the slower of the machines
measured (23 minutes at c0d6418 on a faster one), so the short-stream lanes that
earlier runs made at ss, ff and tt with doubled wires (the last at 931707c: 0 errors in 352 bits
each, without mismatch) are not run there; their rows stand in signoff/pending
(benches/topvane_bench.py, LANE_SIGNOFF; standalone, `--corner` and `--wire` run them).

### The lane bench (design review F3, G1, G5)

The lane's segments run breakpoint-free sources (the four phases as B sources, tanh of a sine
with the same 50 % crossings and 8 ps 10-90 %, each behind a 0 V source that carries its current;
the transmitters as B sources with pwl(time, ...), the same waveform), KLU (`.options klu`, in the
lane's decks only), the channel in a transient of its own ahead of the receiver's, and the
corner's step cap ("The lane's step", below). Each run first runs ctle_ac, th_ts, th_bw and
adc_thresholds at its corner and takes its sampling phase from the link model's lane_model: the
model's best post-equaliser instant (both aggressors synchronous, DFE included) less the run's
own t_s. Every lane run also simulates one reference window, the first 64 UI after the warm-up of
segment 1, with the channel at 0.25 ps and the receiver at a 1 ps cap, default tolerances, and
fails if the production segment's CTLE
output is more than 2 mV off, its held values (each slice's hold-capacitor differential at its
comparators' decision, cmpck's 50 % crossing) more than 1 mV off, or a comparator code differs
where the reference's held value lies more than 1 mV outside the interval in which the run's own
decisions place that slice's trip point (`--trip-points run`, the default; a JSON file of trip
points may be given instead). Figures: ref_window_ui, ref_ctle_max_mv, ref_held_max_mv,
ref_code_mismatches, ref_excluded_decisions (symbols), lane_cpu_s_per_ui (the production
segments' own ngspice CPU, both transients, over the UI the receiver simulates, its warm-up
included; the row lane_cpu_per_ui holds it to 3 at tt), lane_channel_cpu_s_per_ui (the
channel's transients' part of it), lane_points_per_ui, cpu_s_<deck> (each phase deck's CPU), supply_power_mw, clock_drive_power_mw (vdd times the
charge each phase delivers while it rises, per second: what a driver spends on the clock buffers'
inputs), front_end_power_mw (the two), energy_pj_per_bit, eye_victim_alone_mv and
xtalk_eye_loss_mv (least squares of the ADC-input samples at the eye's best instant on the
victim's symbols at offsets -1..2 and each aggressor's at -2..3; the eye with the aggressors'
fitted parts removed), model_best_instant_ps, model_eye_height_mv and model_eye_error_pct.
`--stream check` (128 symbols of training, 96 checked bits, two segments) tries the bench while
designing; `--jobs N` caps the parallel ngspice runs. Each segment's seg.txt (wrdata, named
columns): time, vd (CTLE output), idd (supply current), ick*/uck* (each phase's current and
voltage), h0..h3 (hold-capacitor differential of slice k), c0..c3 (slice k's cmpck), v(q0)..v(q27).

#### The lane's step

The step error was the channel's (doc/failures.md, "The lane's step error came from the
channel"): the trapezoidal rule delays each frequency by T (w h)^2 / 12 over a line of delay T,
and the channel's 254 ps made that the largest error at the CTLE output. Each segment now runs
in two transients: the channel with its transmitters, aggressors and the receiver's linear input
(rx_term, pad wire, 10 fF x cscale of CTLE input, measured by .ac) at 0.5 ps, which records the
pad voltages v and the currents i it delivers; then the receiver, each pad driven from
e = v + 50 ohm x i through 50 ohm, at its corner's cap (STEP in benches/topvane_bench.py). The
receiver's transient starts 32 UI before a segment's symbols (RX_WARM; the channel's still 64
UI, WARM). The reference window runs the channel at 0.25 ps and the receiver at 1 ps.

Rows below: `benches/lane_step_scan.py` on the reference window (segment 1's first 64 UI after
its warm-up) of the CI run at 7065791's lanes (tt full stream, ss and ff short), each variant
against the window rerun at the reference steps ("new reference") or against that CI run's own
1 ps single-transient window ("old reference"); CPU s a UI from runs side by side on this
machine (2 to 8 at once; the same deck varied by about 15 % with the load). The receiver rows
predate RX_WARM (64 UI of receiver warm-up).

| Corner | Channel | Receiver cap | Against | CPU s a UI | Points a UI | CTLE max (mV) | Held max (mV) |
|---|---|---|---|---|---|---|---|
| tt | in the transient | 1.5 ps | old reference | 3.78 | 41.7 | 1.21 | 0.53 |
| tt | in the transient | 2.5 ps | old reference | 2.59 | 25.1 | 4.97 | 1.46 |
| tt | in the transient, breakpoints 36 ps after each phase edge | 2.5 ps | old reference | 2.81 | 28.1 | 4.69 | 1.40 |
| tt | in the transient, Gear order 2-4 | 2.5 ps | old reference | | 25.1 | 16.9 | 6.74 |
| tt | 0.5 ps | 1.5 ps | new reference | 4.33 | 41.7 | 0.59 | 0.28 |
| tt | 0.5 ps | 2 ps | new reference | 3.45 | 31.3 | 1.02 | 0.51 |
| tt | 0.5 ps | 2.5 ps | new reference | 3.00 (2.66 with one other run) | 25.1 | 1.56 | 0.65 |
| tt | 0.5 ps | 3 ps | new reference | 2.77 | 20.9 | 2.34 | 1.41 |
| tt | 0.25 ps | 2.5 ps | new reference | 3.19 | 25.1 | 1.54 | 0.63 |
| ss | 0.5 ps | 2.5 ps | new reference | 2.49 | 25.1 | 0.81 | 0.49 |
| ss | 0.5 ps | 3 ps | new reference | 2.20 | 20.9 | 1.29 | 0.83 |
| ff | 0.5 ps | 1.5 ps | new reference | 3.55 | 41.7 | 1.11 | 0.68 |
| ff | 0.5 ps | 1.75 ps | new reference | 3.21 | 35.8 | 1.50 | 1.05 |
| ff | 0.5 ps | 2 ps | new reference | 3.31 | 31.3 | 1.78 | 1.31 |
| ff | 0.5 ps | 2.25 ps | new reference | 3.22 | 27.8 | 2.46 | 1.76 |
| ff | 0.5 ps | 2.5 ps | | | | | "timestep too small": reran at 1 ps |

The channel alone (three pairs, 50 ohm and 150 fF at every far end, 200 UI): 0.30, 0.70 and
1.96 mV off a 0.25 ps run at 1, 1.5 and 2.5 ps; it costs 0.15 CPU s a UI at 0.5 ps. Committed:
2.5 ps at tt and ss, 1.5 ps at ff (each passes its window with margin; doubled wires take their
process's cap), KLU, default tolerances. Earlier rows (the single transient on the tree before
the preamps and the second CTLE stage: 1.94 CPU s a UI at 3 ps, 2.86 at 2 ps; tolerances
loosened without a lasting gain; trtol 1 and 2) are in the README of 7065791. The "rerun at
1 ps" fallback stays, counted in lane_segments_rerun_at_1ps. Not tried: a shared preamp bias
per slice (24 devices fewer of 1832), a receiver cap that follows the corner's measured error.

In CI (`signoff run` by .ci/run on a clean clone; CPU s a simulated UI, warm-up included, both
transients; reference window CTLE / held values off in mV): at 766ca63, every ngspice run at once
(about 18 on the 8 cores), tt 2.814, ss 2.503, ff 4.177, tt wire x2 2.801; at 674f715, one run a
core (ngspice slots, benches/spice.py), tt 2.586 (1.56 / 0.65), ss 2.280 (0.82 / 0.49), ff 3.604
at 1.5 ps (1.10 / 0.71), tt wire x2 2.297 (1.05 / 0.77); 0 errors at every corner, seams at most
1.0 mV. The run at 766ca63 ended SIGNOFF FAIL only because lane_cpu_per_ui was met while still on
the pending list (doc/failures.md).

## Results

**Latest CI run: commit c0d6418, SIGNOFF OPEN** (.ci/run on a clean clone, 23 minutes on this
8-core machine; `make pytest` 85 passed beside it). Every open row stands in signoff/pending with
its reason. At tt the lane on its own die (mismatch on every device, seed "lane") calibrated
itself in seven transients, one threshold each (0 of 28 trims saturated, largest 14 codes).
rx_core came up from power-on with seq in charge (reset, cal, train through sslms on the
replayed window, lock, mission), and its checker counted 0 errors in 2112 bits
(prbs7_errors_typical met, prbs7_bits 2112 at tt). model_eye_error_pct is 1.4 %, the energy
0.591 pJ/b and lane_cpu_s_per_ui 0.634. The offset bench (die-1 and die-2, 56 comparators) gives
a worst offset after trim of 7.75 mV (offset_residual met at tt, not run at ss and ff) and 29.3 mV
rms before trim, worst 75.5 mV. F6's range at thresholds 1 and 7 is 0.53 of 5 sigma. Six more
dies run once outside CI at tt miss offset_residual on three (die-6 26.75 mV worst): where the
die's common mode sits 35-47 mV from cal_ref's 5/7 vdd, calibration and mission disagree in gain
at the outer thresholds (design review H5; datasheet, offset section). The logic
bench ran 104 tests with 0 failures and no listed miss (logic_failures and logic_tests met). The
table shows "not measured" for a row that some corner did not measure (the lane and the offset
bench at ss and ff). The run's tables are in doc/datasheet.md, "CI run at c0d6418". The run at
4df51ab (56 minutes, same cells) had the same analog figures at 2.6 times the CPU seconds, and
logic_failures missed on the 20 dB, gain -20 % case that sslms's dither fixed.

From `signoff run signoff/topvane.toml`, made by .ci/run on a clean clone at commit c0d6418; its
verdict: **SIGNOFF OPEN**. The table is that run's spec/table.md
(build/signoff/topvane/spec/table.md).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 at 16 GBd through the 16 dB channel, both aggressors switching (PRBS11, PRBS15); transistors, counted by the logic's PRBS checker | at most 0 |  | errors |  |  |  | not measured |
| the same run at the typical corner alone: the first lane closes here before the corners | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| bits that the PRBS checker compared after lock in the same run (16 periods of PRBS7) | at least 2032 |  | bits |  |  |  | not measured |
| CTLE gain at 8 GHz over its gain at DC; transistors (the specification names the slow corner; held at every corner) | at least 6 | 10.794 | dB | ss | 10.794 | 12.179 | met on the schematic |
| worst comparator of the 28: clock edge to a resolved latch output with 20 mV beyond its threshold, either sign; transistors | at most 60 | 47.272 | ps | ss | 25.81 | 47.272 | met on the schematic |
| worst distance of a comparator's trip point from (j-4) x 30 mV at the ADC input (the T&H input), in the assembled slice with its T&H, ladder, clocks and seven comparators switching; trims at code 0, no mismatch; transistors (the specification's 30 mV code steps) | at most 6 | 4.25 | mV | ff | 0.75 | 4.25 | met on the schematic |
| worst input-referred comparator offset after trim, over every comparator and fixed mismatch seed; transistors | at most 12 |  | mV |  |  |  | not measured |
| least differential return loss at the pad from 10 MHz to 8 GHz; transistors (the specification names the slow corner; held at every corner) | at least 10 | 12.129 | dB | ss | 12.129 | 14.274 | met on the schematic |
| front-end supply energy per bit, clock buffers included, over the checked bits of the lane run; transistors | at most 1.3 | 0.5912 | pJ/b | tt | 0.5912 | 0.5912 | met on the schematic |
| post-equaliser eye width at an estimated 1e-9 error rate, stated random jitter and noise, both aggressors on; the link model | at least 0.3 | 0.26304 | UI | ss | 0.26304 | 0.39633 | missed on the schematic |
| the link model's eye height at the ADC input against the transistor lane's, as a share of the latter | at most 20 |  | % |  |  |  | not measured |
| the IBIS-AMI model's eye height at the ADC input against the transistor lane's, as a share of the latter | at most 20 |  | % |  |  |  | not measured |
| failed tests of the SystemVerilog bench: every block, training, calibration, PRBS, eye scan, registers, bring-up | at most 0 | 0 | tests | tt | 0 | 0 | met |
| tests that the logic bench ran: at least one for each of the seven logic blocks and one for the whole core | at least 8 | 104 | tests | tt | 104 | 104 | met |
| worst setup slack of the routed logic at the flow's slow corner | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the flow's fast corner | at least 0 |  | ns |  |  |  | not measured |
| router and DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| worst input-referred comparator offset before trim, over the same comparators and seeds | no limit |  | mV |  |  |  | not measured (stretch) |
| post-equaliser eye height lost to the two aggressors; the link model | at most 25 | 63.614 | % | ss | 61.504 | 63.614 | missed on the schematic (stretch) |
| post-equaliser eye width at 1e-9 over the 20 dB variant of the channel; the link model | at least 0.3 | 0 | UI | tt | 0 | 0 | missed on the schematic (stretch) |
| estimated front-end area from device and passive counts (nothing analog is drawn on this kit) | no limit |  | um2 |  |  |  | not measured (stretch) |
| core area of the routed logic | no limit |  | um2 |  |  |  | not measured (stretch) |
| ctle_peaking_wire2 | at least 6 | 10.602 | dB | ss wire=2 | 10.602 | 12.05 | met on the schematic (stretch) |
| comparator_resolve_wire2 | at most 60 | 58.017 | ps | ss wire=2 | 30.434 | 58.017 | met on the schematic (stretch) |
| adc_thresholds_wire2 | at most 6 | 4.75 | mV | ss wire=2 | 0.75 | 4.75 | met on the schematic (stretch) |
| return_loss_wire2 | at least 10 | 11.476 | dB | ss wire=2 | 11.476 | 13.639 | met on the schematic (stretch) |
| eye_width_wire2 | at least 0.3 | 0.24706 | UI | ss wire=2 | 0.24706 | 0.38898 | missed on the schematic (stretch) |
| prbs7_errors_wire2 | at most 0 |  | errors |  |  |  | not measured (stretch) |
| energy_wire2 | at most 1.3 |  | pJ/b |  |  |  | not measured (stretch) |
| ngspice CPU seconds of the lane's production segments over the UI they simulate, warm-up included, at the step that passes the 1 ps reference window (project gate, design review G1) | at most 3 | 0.634 | CPU s/UI | tt | 0.634 | 0.634 | met on the schematic |

The eye at the ADC input of the tt lane in that run (the lane's die, calibrated): doc/plots/eye_tt.png (written by the lane bench, benches/topvane_bench.py, into its run folder; copied from that run).

## Commands

Two commands do all the set-up they need on a fresh machine (a Python venv with the packages of
requirements.txt):

- `make lane`: the lane at the typical corner (the whole transistor deck, the logic on its
  comparator outputs) in build/lane_tt/, with its eye plot at build/lane_tt/eye.png.
- `make test`: every test and the sign-off run, side by side (`make -j2`, each one's output
  printed whole when it ends): `make pytest` (the channel against its analytic S-parameters, the
  link model, the lane bench's own rules, the logic runner's planted failures, the mismatch
  draws, the design-review runs R4 and R7 at tt) and `make signoff` (`signoff run
  signoff/topvane.toml`, whose command bench `logic` runs the logic's cocotb benches through
  tb/run_logic.py; `make logic` runs them alone). Their run times in the CI run named under
  Results: see there.

.ci/run installs what the project uses, runs `make test`, prints signoff/pending and fails on a
sign-off verdict of FAIL or ERROR.

## Tools the project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: only a last
  line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands on the
  pending list. signoff/topvane.toml holds the cells and benches; it includes
  signoff/topvane.limits.toml, the locked copy of the specification's rows and corners.
- ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT (models/ngspice and the BSIM-CMG OSDI
  file), Icarus Verilog 13, Python 3.11 (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb).

## The tree

| Folder | What |
|---|---|
| analog/ | one transistor block a file: rx_term, ctle, th, ladder, comparator, clkbuf, bias (the sign-off cells); the levels adc_slice and rx_afe; behavioural/ the same ports as ideal models |
| channel/ | the coupled RLGC description (rlgc.py), its generated SPICE ladders (16 dB, 20 dB) and their generator |
| benches/ | topvane_bench.py (the one bench script: blocks, lane), decks/ (plain ngspice decks), spice.py (runs a deck at a corner), stimulus.py (PRBS, transmitters, phases, bias) |
| rtl/ | the logic, one module a file |
| tb/ | cocotb benches of the logic, and the lane's replay of comparator outputs into rx_core |
| model/ | the link model (model/topvane/, model/README.md) |
| tests/ | pytest: channel, model, lane rules, logic runner, review runs |
| signoff/ | topvane.toml, the locked limits copy, pending |
| doc/ | datasheet.md, conventions.md, design_review.rst (the review table), failures.md (design failures, cause and fix), tables.py (the datasheet's tables from a sign-off run), plots/ |
