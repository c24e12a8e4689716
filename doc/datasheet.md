# Topvane datasheet

## 1 Design

### 1.1 Receiver

Topvane is the receive half of one 16 GBd NRZ lane for a network switch or retimer port, on the
ASAP7 predictive 7 nm FinFET PDK. It runs from 0.7 V +-5 % over -40 to 105 C and is a
pre-layout design. The front end is SPICE on the PDK's BSIM-CMG models, the logic is
synthesisable SystemVerilog and the link model is Python.

The receiver works at quarter rate. Four track-and-holds (T&H), each clocked by one of four
4 GHz bench phases a UI apart, sample the CTLE output in turn, so slice k holds symbol 4m+k.
Each slice has seven comparators against a resistor ladder, a 3-bit flash ADC whose threshold j
sits at (j-4) x 30 mV. The logic turns each slice's thermometer code into a count c (0..7),
maps it to x = 2c - 7, and equalises it with a 3-tap FFE and a 1-tap DFE:

    y_k = 16 x_k + c-1 x_{k+1} + c+1 x_{k-1}
    z_k = y_k - offset - h1 (2 d_{k-1} - 1),   d_k = (z_k >= 0)

The main tap c0 is fixed at +16, and c-1, h1, the data level and a slicer offset are adapted
by sign-sign LMS on the error e_k = z_k - level (2 d_k - 1). c+1 stays at its initial value
unless LMS_CTRL's en_cp1 is set. That suits only a channel whose first post-cursor is positive
at the sampling instant. With it set on the 16 dB channel, c+1 and h1 run to their rails and
the lane makes errors. Decisions leave as a 32-symbol word at 500 MHz on rx_clk, which is ck0
divided by 8.

### 1.2 Calibration and training

What sets Topvane apart is the way its quarter-rate flash ADC is made accurate. Each of the 28
comparators is calibrated closed loop at its own threshold, in mission bias, by the on-chip
logic, and sign-sign LMS then trains the equaliser on the same 3-bit codes. In calibration the
T&Hs open their inputs and hold cal_ref's level for threshold j while the ladder stays in
mission, so a comparator's trim absorbs its own offset, the gain mismatch of its pairs at the
outer thresholds and the ladder's tap error. offset_cal searches the four comparators of one
threshold (one a slice) at once, with a binary search of six trials on each signed trim, and
flags any trim that saturates (cal_oor). The bring-up sequencer seq first waits for the CTLE's
offset loop to settle, then calibrates all seven thresholds, trains sslms on live data, waits for
the PRBS checker to hold its lock and enters mission. A calibration started from the register
(CMD cal_start) in mission freezes sslms and holds the checker and seq's counts while it runs,
so it counts no error and no relock.

This scheme first ran in the self-calibrating lane, the third step of the work, and its first
sign-off run was made at commit 4df51ab. There the transistor lane calibrated its own
mismatched die, rx_core came up from power-on through calibration, training and lock, and the
checker counted 0 errors in 2112 bits at tt.

The bring-up steps and their limits, in clk_core cycles, are as follows.

| Step | Leaves when | Limit (reset value) |
|---|---|---|
| RESET | start, or seq_auto = 1 | - |
| WAIT | TO_WAIT cycles have passed (the CTLE's offset loop settles) | TO_WAIT 100,000 (200 us) |
| CAL | offset_cal reports cal_done (thresholds 1-7) | TO_CAL 4096, then FAIL |
| TRAIN | TO_TRAIN cycles have passed (fast gear for the first half) | TO_TRAIN 2048 |
| LOCK | the checker stays locked for 8 words in a row | TO_LOCK 256, then FAIL |
| MISSION | the checker loses lock (back to LOCK) | - |

A calibration of all seven thresholds takes 294 cycles (42 a threshold). Adaptation goes on in
LOCK and MISSION at the finest gear. TO_WAIT's reset value covers the offset loop's start-up from
an empty filter capacitor at ss on a die whose stage-1 tails sit 3 sigma apart: within 1 % of its
settled offset after 157 us, 0.03 mV left at 200 us (benches/decks/ctle_startup.sp, standalone
on 9b636d6).

### 1.3 Front end

The front end contains the blocks below, one SPICE subcircuit a file in analog/.

| Block | Function |
|---|---|
| rx_term | 2 x 50 ohm to vtt (5/7 vdd), 150 fF of pad and ESD a side |
| ctle | two stages, stage 1 peaking (RC source degeneration) and stage 2 gaining with a common-mode loop at 5/7 vdd. An offset loop (crossover 7-45 kHz) holds the output offset |
| th | CMOS switch onto hold capacitors and a source-follower buffer, the differential hold reset at each track start. In cal the input opens and the hold sides tie to cal_ref |
| clkbuf | hold edge on the bench phase's falling edge, rise delayed for a 45 % track, comparator clock about 25 ps after the hold edge |
| ladder | resistor ladder on vcm_lad held by a servo, taps 15 mV apart, so comparator j sees (j-4) x 30 mV differential |
| comparator | static preamplifier (signal pair 13/12 of the reference pair), StrongARM latch and SR latch, with a switched-capacitor trim of a sign and five binary bits |
| bias | mirrors the 50 uA bench current. vcm_in replicates the CTLE output common mode and vcm_lad the buffer output common mode |
| cal_ref | one 7 kohm string across the supply, calp - caln = (j-4) x 30 mV x vdd/0.70 on 5/7 vdd, one-hot transmission-gate mux |
| adc_slice, rx_afe | levels: one slice (th, clkbuf, seven comparators), and the whole front end |

The static preamplifier keeps the latch's kick off the buffer outputs, which had doubled every
threshold in the first lane (design review F1). Note that cal_ref's level is ratiometric, so at
vdd +-5 % it moves +-4.5 mV at thresholds 1 and 7 against the ladder's fixed steps, and the
trims follow it.

### 1.4 Logic

The logic contains the modules below, one a file in rtl/. rtl/README.md gives their ports,
latencies and the register map.

| Module | Function |
|---|---|
| rx_deser | each slice captured on its own phase and demultiplexed 1:8, then handed to clk_core, with every 4 GHz hop at least 125 ps |
| thermo_decode | bubble-tolerant count of ones, 7 bits to 3 |
| ffe | c0 = +16, c-1 and c+1 of 6 bits signed, 11-bit output |
| dfe | one tap h1, level and offset, the decision loop as a prefix scan over the word |
| sslms | sign-sign LMS of c-1, h1, level and offset, and of c+1 when LMS_CTRL enables it, with four gears and a freeze, its error slicer dithered by one ADC code while it adapts |
| offset_cal | the per-comparator search at each threshold, thresholds 1-7 for seq's calibration and CAL_CTRL's range for the register's |
| prbs_gen, prbs_chk | PRBS7/9/11/15/23/31, Nyquist clock and 64 ones + 64 zeros. The checker never locks on an all-zero register |
| eye_scan | a second decision at an offset threshold, counting disagreements with the main decision |
| regs | APB3 register block on pclk = rx_clk |
| seq | the bring-up sequencer of section 1.2 |
| rx_core | the top: every block wired, with near-end loopback from prbs_gen |

The FFE input to decision latency is 3 clk_core cycles, and word bit 0 reaches rx_data 146 UI
after its hold edge. The error slicer's dither exists because on 3-bit codes every sign-sign sum
is a staircase in the taps, and without it the loop settled on a quantiser edge.

### 1.5 Stated noise, jitter and mismatch

The link model and the benches use the values below, or a measured value where it is larger.

| Item | Value | Where it is used |
|---|---|---|
| Transmitter random jitter | 0.3 ps rms | model |
| Sampling clock random jitter | 0.5 ps rms | model, acting through the waveform's slope |
| CTLE noise at the ADC input | the larger of the run's ctle_noise_mv_rms and ctle_noise_hand_mv_rms | model |
| kT/C of the hold capacitor | 0.81 mV rms, fixed in the model | model |
| Comparator noise | 1.5 mV rms | model |
| Error rate | 1e-9, Q = 6.0 | model |
| Comparator offset | the offset row's 12 mV plus abs(j-4) x 1.5 mV of ladder tolerance, on every threshold in the direction that closes the eye | model |
| CTLE offset | 3 x ctle_offset_sigma_mv of the run | model |
| Aggressors | synchronous with the victim, the worst of eight phases | model |
| Threshold mismatch | sigma_vt = 30 mV / sqrt(nfin x nf), one draw a device from a named seed | schematic (offset and lane benches) |
| Wire loads | 0.15 fF a local net, 4 fF a net across a slice, 15 fF a net across the front end | schematic |

Noise is taken as Gaussian and independent from sample to sample, the aggressors' bits as
independent, and the DFE's previous decision as correct. The budget's noise line in section 3.2
gives 6 sigma of noise and jitter together at each corner. An error rate from the model is an
estimate under these assumptions. The transistor runs are noiseless transients, so they show a
count of bits, not a rate.

Mismatch is BSIM-CMG's instance parameter DELVTRAND, set by `alter` before the first analysis
(benches/mismatch.py). A device's draw comes from a generator seeded by the seed name and the
device's path, so one seed is one die in every deck. The lane's die is "lane" and the offset
bench's dies are "die-1" (in CI) to "die-8" (`make offset-dies`). Passives carry their corner spread and no mismatch.

## 2 Interface

### 2.1 Front end pins

The front end (analog/rx_afe.sp) has the pins below.

| Pin | Dir | Function |
|---|---|---|
| padp, padn | in | line input, 2 x 50 ohm to vtt (5/7 vdd) with 150 fF of pad and ESD a side. The far end's common mode is vtt |
| ck0, ck90, ck180, ck270 | in | the four sampling phases from the bench, 4 GHz, 0..vdd, 50 % duty, ck(90k) lagging ck0 by k UI |
| ibias | in | 50 uA DC from vdd, from the bench |
| cal | in | 1 opens the T&H inputs and ties their hold capacitors to cal_ref's level at threshold cal_thr, with the ladder in mission |
| ct2, ct1, ct0 | in | cal_thr from offset_cal (1..7 while comparator j is searched, 0 when idle) |
| trim (168) | in | 6 bits a comparator (ts sign, t4..t0 magnitude) from offset_cal |
| q0..q27 | out | comparator decisions, slice k comparator j at q(7k+j-1), valid 90..300 ps after the slice's hold edge |
| vdd, vss | | supply, 0.7 V +-5 % |

In an ngspice deck that instantiates rx_afe, the supply node must be named otherwise than vdd
(the lane and offset benches use vsup). The cells read the corner parameter vdd, and on
rx_afe's instance line ngspice takes a node of that name for the parameter, which leaves the
front end unpowered without an error.

### 2.2 Logic pins

The logic (rtl/rx_core.sv) has the pins below. Its registers are listed in rtl/README.md,
section "Register block".

| Pin | Dir | Function |
|---|---|---|
| ck_ph[3:0] | in | the four sampling phases |
| q[27:0] | in | the front end's decisions |
| por_n | in | power-on reset, the only clear of the clock divider |
| rst_n | in | soft reset of everything but the divider, synchronised to rx_clk, so rx_clk keeps running (design review F8) |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 slave on pclk = rx_clk |
| prdata[31:0], pready, pslverr | out | APB3 read data, ready (always 1) and error on an unmapped address or a read-only write |
| rx_clk | out | clk_core = ck0 / 8, 500 MHz |
| rx_data[31:0], rx_valid | out | 32 decisions a word, bit 0 the earliest, synchronous to rx_clk |
| rx_err[31:0] | out | the error signs of the same symbols |
| trim[167:0], cal, cal_thr[2:0] | out | to the front end, comparator i = 7k + j - 1 at trim[6i+5:6i] |
| chk_locked, chk_errors, chk_bits, chk_relocks | out | the PRBS checker's lock and counts |

### 2.3 IBIS-AMI model

Board and package teams see the receiver as an IBIS 7.0 model with an AMI library in ami/.
`make ami` builds the library with g++ -O2 -fPIC -shared and places it in ami/build beside
copies of the two text files, so that a host can load the three from one folder. The files are
listed below.

| File | Contents |
|---|---|
| topvane.ibs | component topvane, pins rxp and rxn as one differential pin, [Model] topvane_rx (Model_type Input) with C_comp, the termination and an [Algorithmic Model] naming the two files below |
| topvane_rx.ami | reserved parameters (AMI_Version 7.0, Init_Returns_Impulse True, GetWave_Exists True, Modulation NRZ) and the parameters of the table below |
| topvane_rx.so | AMI_Init, AMI_GetWave and AMI_Close, built from topvane_rx.cpp |

C_comp is what each pad carries in the lane: pad and ESD (150 fF) and the pad net's wire (15 fF),
both scaled by the corner's cscale, and the CTLE's input from the return_loss deck. The
termination, 50 ohm x rterm to vtt = 5/7 vdd, is written as clamp tables of 175 ohm to ground and
70 ohm to the supply (192.5 / 77 ohm at ss, 157.5 / 63 ohm at ff). The user's channel must carry
the package and everything up to the pads, and the library adds nothing analog there.

AMI_Init applies the front end's linear response to every column of the impulse matrix, the
aggressors' columns included. That response is the CTLE's pole-zero fit with its excess delay
and, when th_pole is True, the T&H's track pole with the pole's own delay removed, since t_s is
measured on a ramp (model/topvane/th.py). th_pole True returns the hold node and is the default
for users. The lane compares at the ADC input, so its row is judged with th_pole False (design
review K3). AMI_GetWave runs the same front end as a state-space recursion carried across calls,
exact for an input that is linear between samples. It samples the result once a UI at
sample_instant_ps modulo one UI, quantises each sample on the trip points (seven, or 28 taken
slice by slice from the first symbol), and runs rx_core's FFE, DFE and sign-sign LMS, error
slicer dither included, word by word with rx_core's pipeline. Each symbol's equalised sample
z_k x 0.9375 mV is held in the output wave for one UI, starting 72 UI after its sampling
instant, and clock_times hold those starts. The adapted taps return in AMI_parameters_out as
cm1, cp1, h1, level and offset.

The model has no CDR, so the sampling phase is a parameter. It models no noise (CTLE, kT/C,
comparators, clock jitter), no comparator metastability or offset beyond the trip points given,
no supply or bias variation, no offset loop and no large-signal compression of the CTLE.

The parameters are listed below. The front-end values are in Corner form, so the host's typ,
slow and fast corners select tt, ss and ff. They were printed by `python3 ami/corner_values.py
tt ss ff` at commit cb9a06a (the lane's phase decks and its link model at each corner, about
20 CPU s a corner). A lane run writes its own values into a copy of the file (section 4.2).

| Parameter | Typ (tt) | Slow (ss) | Fast (ff) | Meaning |
|---|---|---|---|---|
| ctle_dc_gain | 0.685061 | 0.681952 | 0.721617 | CTLE DC gain (V/V) |
| ctle_zeros_ghz | 1.39741 | 1.36129 | 1.65603 | CTLE zeros |
| ctle_poles_ghz | 8.95261 23.8641 62.7736 | 6.50607 20.6759 52.6033 | 12.5567 27.9554 78.208 | CTLE poles |
| ctle_delay_ps | 0.213264 | 0.153565 | 0.253453 | the fit's excess delay |
| th_bw_ghz | 48.8251 | 30.8946 | 75.6911 | T&H track bandwidth |
| t_s_ps | 22.4204 | 28.8893 | 18.0868 | T&H sampling instant after the phase's falling edge |
| sample_instant_ps | 288.01 | 293.739 | 283.806 | the link model's best held instant from a bit's start, through the 16 dB channel |
| C_comp (topvane.ibs) | 174.7 fF | 190.4 fF | 159.4 fF | pad, ESD, wire and CTLE input |
| th_pole | True | | | the T&H's track pole |
| thresholds_mv | -90 -60 -30 0 30 60 90 | | | trip points of comparators 1 to 7 at the ADC input |
| cm1_init, cp1_init, h1_init, level_init, offset_init | 0, 0, 0, 64, 0 | | | initial taps, as TAP_INIT0 and TAP_INIT1 after reset |
| adapt | True | | | sign-sign LMS on |
| adapt_taps | 29 | | | taps that adapt, bit 0 cm1 to bit 4 offset (29 is LMS_CTRL's reset: all but cp1) |
| gear | 0 | | | LMS step of 2^-(6 + 2 gear) of a tap's LSB (rx_core trains at 0, then 2, and runs at 3) |

AMI_Init takes a parameter string and never a file. A string that lacks a parameter, names an
unknown one, gives one twice or cannot be read makes AMI_Init return 0 with a message that starts
"topvane_rx: AMI_Init refused" and leaves the impulse matrix as it was. No parameter has a
default inside the library. PyIBIS-AMI 10.1.0 drops AMI_Init's return value, so a caller through
it reads the message.

The model was loaded through PyIBIS-AMI here (the lane bench and tests/test_ami.py) and was not
run in PyBERT. In PyBERT the receiver would be chosen from ami/build/topvane.ibs with its AMI
model enabled, PyBERT's own receiver CTLE and DFE turned off so that nothing is applied twice,
its corner set to typ, slow or fast, and sample_instant_ps set for the channel at hand, because
the values above hold for the 16 dB channel only.

## 3 Results

Every figure of sections 3.1 to 3.6 comes from one run, `signoff run signoff/topvane.toml` as
.ci/run made it on a clean clone at commit 0913272 (82 minutes on 8 cores, 02:57-04:20 UTC on
2026-12-23, verdict SIGNOFF OPEN, `make pytest` 103 passed beside it with 447.8 CPU s). Its tables
were written by `python3 doc/tables.py build/signoff/topvane` from the bench logs. In that run
the lane and the offset bench ran at tt and ss (die-1), so a dash marks a figure the run did not
print. The lane cost 2.459 CPU s a simulated UI at tt. "Schematic" is pre-layout transistor
simulation in ngspice 45 with BSIM-CMG through OSDI, with the stated wire loads. "Model" is the
link model (model/topvane/) on that run's block figures, and "RTL" is the logic in Icarus. Later
sections name their own runs.

### 3.1 Specification rows

The rows of the specification, with the figure that judges each, stand as follows in that run.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| prbs7_errors | 0 errors at every corner | lane.errors | schematic | met at tt and ss, not run at ff (0 errors standalone) |
| prbs7_errors_typical | 0 errors at tt | lane.errors | schematic | met |
| prbs7_bits | 2032 bits or more | lane.bits_checked | schematic | met at tt and ss, not run at ff |
| ctle_peaking | 6 dB or more | blocks.ctle_peaking_db | schematic | met at every corner |
| comparator_resolve | 60 ps or less | blocks.resolve_ps | schematic | met at every corner |
| adc_thresholds | 6 mV or less | blocks.adc_threshold_error_mv | schematic | met at every corner |
| offset_residual | 12 mV or less | offset.residual_mv | schematic | met at tt (5.75 mV) and ss (11.75 mV), not run at ff (5.25 mV standalone, section 3.4) |
| return_loss | 10 dB or more | blocks.return_loss_db | schematic | met at every corner |
| energy | 1.3 pJ/b or less at tt | lane.energy_pj_per_bit | schematic | met |
| eye_width | 0.30 UI or more | blocks.eye_width_ui | model | missed at ss |
| model_eye_agreement | 20 % or less | lane.model_eye_error_pct | model and schematic | met at tt and ss, not run at ff |
| ami_eye_agreement | 20 % or less | lane.ami_eye_error_pct | AMI model | met at tt (1.43 %) and ss (4.70 %) in the CI run at 9ad48c7, not run at ff |
| logic_failures | 0 tests | logic.failures | RTL | met |
| logic_tests | 8 tests or more | logic.tests | RTL | met |
| flow_setup_slack, flow_hold_slack | 0 ns or more | flow.setup_slack_ns, flow.hold_slack_ns | routed logic | met, +19.5 ps and +7.6 ps in the CI run at 9ad48c7 (section 3.11) |
| flow_violations | 0 | flow.drc_violations | routed logic | open: the router's count is 0, the final DRC is not run (section 3.11) |
| lane_cpu_per_ui (project gate) | 3 CPU s/UI or less at tt | lane.lane_cpu_s_per_ui | schematic | met |

The stretch rows are printed and gate nothing.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| offset_before_trim | none | offset.before_mv | schematic | printed at tt and ss (69.5 mV at ff standalone) |
| xtalk_eye_loss | 25 % or less | blocks.xtalk_eye_loss_pct | model | missed at every corner |
| reach_20db | 0.30 UI or more | blocks.eye_width_20db_ui | model | missed at every corner |
| afe_area | none | blocks.afe_area_um2 | | not built |
| logic_area | none | flow.core_area_um2 | routed logic | printed |
| ctle_peaking_wire2, comparator_resolve_wire2, adc_thresholds_wire2, return_loss_wire2 | as the rows above | the same, doubled wire loads | schematic | met |
| eye_width_wire2 | 0.30 UI or more | blocks.eye_width_ui, doubled wire loads | model | missed at ss |
| prbs7_errors_wire2, energy_wire2 | as the rows above | lane, doubled wire loads | schematic | met outside CI: 0 errors in 2048 bits, 0.615 pJ/b (section 3.6) |

### 3.2 Blocks

The blocks bench gave the figures below at every corner. The CTLE's gain is read at 1 MHz, above
its offset loop's crossover, because the loop holds the offset and not the data. The link
model's eye width is at 1e-9 with the stated noise, jitter and offsets of section 1.5, and its
budget lines are at the best instant +-0.15 UI. The rows from "Link model" down are model
figures and the rest are schematic figures.

<!-- generated: python3 doc/tables.py build/signoff/topvane in the CI clone at 0913272 -->

| Figure (blocks bench) | tt | ss | ff | tt_wire_2 | ss_wire_2 | ff_wire_2 |
|---|---|---|---|---|---|---|
| CTLE peaking, 8 GHz over the gain at 1 MHz (dB) | 12.18 | 10.79 | 11.94 | 12.05 | 10.6 | 11.86 |
| CTLE gain at 1 MHz, pad to ADC input (dB) | -3.261 | -3.319 | -2.774 | -3.261 | -3.319 | -2.774 |
| CTLE output common mode (V) | 0.5018 | 0.4834 | 0.5242 | 0.5018 | 0.4834 | 0.5242 |
| CTLE power (mW) | 5.411 | 4.328 | 6.761 | 5.411 | 4.328 | 6.761 |
| CTLE offset sigma at the ADC input, stated mismatch (mV) | 1.802 | 2.249 | 1.782 | 1.802 | 2.249 | 1.782 |
| CTLE noise at the ADC input, .noise (mV rms) | 0.7727 | 0.7709 | 0.7328 | 0.7594 | 0.753 | 0.7242 |
| CTLE noise at the ADC input, summed from .op gm and .ac transfers (mV rms) | 0.8391 | 0.8422 | 0.7912 | 0.8247 | 0.8224 | 0.7821 |
| Return loss at the pad, least 10 MHz..8 GHz (dB) | 13.38 | 12.13 | 14.27 | 12.69 | 11.48 | 13.64 |
| Comparator resolve, 20 mV, worst of alone and in the slice (ps) | 34.62 | 47.41 | 25.71 | 41.74 | 58.29 | 30.34 |
|   alone between ideal sources (ps) | 34.62 | 47.41 | 25.71 | 41.74 | 58.29 | 30.34 |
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
| T&H sampling instant t_s (ps) | 22.42 | 28.89 | 18.09 | 28.72 | 38.15 | 22.23 |
| T&H track bandwidth (GHz) | 48.83 | 30.89 | 75.69 | 47.66 | 30.23 | 73.73 |
| R1: buffer output CM, cal minus mission (mV) | 0.09981 | 0.2576 | 0.04984 | - | - | - |
| Calibration level at the hold nodes, worst error (mV) | 0.2495 | 0.5552 | 0.9504 | - | - | - |
|   at cal_thr = 1 (mV) | -90.2 | -89.53 | -90.93 | - | - | - |
|   at cal_thr = 2 (mV) | -60.17 | -59.76 | -60.63 | - | - | - |
|   at cal_thr = 3 (mV) | -30.08 | -29.89 | -30.32 | - | - | - |
|   at cal_thr = 4 (mV) | 3.174e-07 | 3.353e-06 | -7.07e-08 | - | - | - |
|   at cal_thr = 5 (mV) | 30.08 | 29.89 | 30.32 | - | - | - |
|   at cal_thr = 6 (mV) | 60.16 | 59.75 | 60.63 | - | - | - |
|   at cal_thr = 7 (mV) | 90.15 | 89.46 | 90.9 | - | - | - |
|   settling to 0.25 mV after a cal_thr change (ns) | 1.2 | 1.262 | 1.012 | - | - | - |
|   buffer output CM in cal against mission (mV) | 5.067 | 8.816 | 5.687 | - | - | - |
|   cal_ref supply (uW) | 1084 | 1006 | 1193 | - | - | - |
| Link model: eye width at 1e-9, worst aggressor phase (UI) | 0.3481 | 0.2611 | 0.3979 | 0.3383 | 0.2449 | 0.3907 |
|   worst aggressor phase (UI) | 0 | 0 | 0 | 0 | 0 | 0 |
|   without aggressors (UI) | 0.678 | 0.6416 | 0.7032 | 0.6733 | 0.6317 | 0.699 |
|   without the quantiser (R6) (UI) | 0.4848 | 0.4541 | 0.5537 | 0.4984 | 0.4332 | 0.5135 |
|   FEXT -30 dB (UI) | 0.3595 | 0.2678 | 0.4184 | 0.3509 | 0.2498 | 0.4093 |
|   FEXT -33 dB (UI) | 0.5055 | 0.4358 | 0.5638 | 0.499 | 0.4254 | 0.556 |
|   FEXT -36 dB (UI) | 0.5892 | 0.5265 | 0.6173 | 0.5818 | 0.5196 | 0.6159 |
|   FEXT -39 dB (UI) | 0.6187 | 0.581 | 0.664 | 0.6132 | 0.5655 | 0.657 |
|   20 dB channel (UI) | 0 | 0 | 0 | 0 | 0 | 0 |
|   eye height lost to the aggressors (%) | 61.49 | 63.63 | 62.02 | 60.98 | 62.47 | 61.88 |
|   cursor h0 at the ADC input (mV) | 102.9 | 99.6 | 97.17 | 102.1 | 98.42 | 96.7 |
| Budget at +-0.15 UI: h0 (mV) | 96.8 | 95.91 | 92.88 | 99.45 | 94.58 | 92.3 |
|   residual ISI (mV) | 22.37 | 27.46 | 16.76 | 25.78 | 20.68 | 18.29 |
|   clipping (mV) | 0 | 0 | 0 | 0 | 0.4559 | 0 |
|   quantisation (mV) | -0.5687 | -6.55 | 1.118 | -1.33 | 5.009 | -0.05254 |
|   crosstalk at 1e-9 (mV) | 46.55 | 43.75 | 46.95 | 46.05 | 44.55 | 46.25 |
|   comparator offset, the row's 12 mV (mV) | 12 | 12 | 12 | 12 | 12 | 12 |
|   CTLE offset, 3 sigma (mV) | 5.406 | 7.17 | 5.345 | 5.406 | 6.748 | 5.345 |
|   noise, 6 sigma (mV) | 12.87 | 13.27 | 12 | 12.43 | 13.29 | 12 |
|   margin (target >= 10) (mV) | -1.821 | -1.188 | -1.295 | -0.8894 | -8.146 | -1.535 |
| CTLE offset loop start-up to 1 %, 3-sigma die (us) | 45.85 | 156.5 | 21.18 | 45.85 | 156.5 | 21.18 |
|   left after seq's 200 us wait (mV) | 0 | 0.03304 | 4e-06 | 0 | 0.03304 | 4e-06 |
| Blocks bench CPU (s) | 1206 | 1246 | 1162 | 1035 | 962.5 | 870 |

### 3.3 Lane

The lane bench gave the figures below. At tt and ss the lane ran on its own die (mismatch on
1876 devices), calibrated in two transients (thresholds 1-4 and 5-7), and the trims were replayed
into rx_core's offset_cal. rx_core then came up from power-on through seq on the link model's codes of the same
corner (RESET and WAIT to cycle 100,018, CAL to 100,314, TRAIN to 102,362, LOCK to 102,377, then
MISSION), handed over to the transistors' codes at symbol 65,600 and checked 2048 bits of them.
The transistor deck simulated 2,080 symbols in four segments. The rows of the model's best
instant, kT/C, input capacitance and eye are model figures, the checker's counts are RTL on the
schematic's decisions, and the rest are schematic figures. In the reference machine's seconds
(benches/speed.py) the lane cost 5,223 at tt and 5,048 at ss against 6,000, and its calibration
1,433 at tt against 2,000. The budgets are printed and not gated yet (signoff/pending,
cpu_budgets).

| Figure (lane bench) | tt | ss | ff | tt_wire_2 |
|---|---|---|---|---|
| Transistor symbols simulated (lock word and checked) | 2080 | 2080 | - | - |
| Model symbols rx_core trained on | 6.563e+04 | 6.563e+04 | - | - |
|   hand-over to the transistors' codes (symbol) | 6.56e+04 | 6.56e+04 | - | - |
| Errors counted by prbs_chk | 0 | 0 | - | - |
| Bits compared after lock | 2048 | 2048 | - | - |
| Errors by direct comparison with the sent PRBS7 | 0 | 0 | - | - |
| Checker relocks | 0 | 0 | - | - |
| Decisions that move inside the valid window | 0 | 0 | - | - |
| Devices with mismatch (the lane's seed) | 1876 | 1876 | - | - |
| Calibration transients | 2 | 2 | - | - |
|   cycles of the longer transient | 134 | 148 | - | - |
|   entry hold (cycles) | 16 | 24 | - | - |
|   hold after each cal_thr change (cycles) | 10 | 12 | - | - |
|   calibration level movement while counted (mV) | 0.0573 | 0.0667 | - | - |
|   cal_oor flags (transient) | 0 | 0 | - | - |
|   largest trim magnitude (codes) | 15 | 13 | - | - |
| CTLE offset on the die, loop settled (mV) | -2.202 | -1.337 | - | - |
| seq leaves TRAIN (clk_core cycle) | 1.024e+05 | 1.024e+05 | - | - |
| Adapted c-1 at the end | -1 | -1 | - | - |
| Adapted h1 at the end | 0 | 4 | - | - |
| Adapted level at the end | 107 | 105 | - | - |
| Adapted slicer offset at the end | -1 | 0 | - | - |
| T&H t_s in the run (ps) | 22.42 | 28.89 | - | - |
| Model's best instant, bit start to ADC input (ps) | 288 | 293.7 | - | - |
| Bench phase_ps (model best instant less t_s) | 90.59 | 89.85 | - | - |
| Model's kT/C, from th_bw (mV rms) | 0.799 | 0.874 | - | - |
| Model's CTLE input capacitance, from return_loss (fF) | 9.664 | 8.85 | - | - |
| Eye height at the ADC input, R12 (mV) | 74.75 | 71.54 | - | - |
|   the lane's own best instant (ps) | 293 | 292.7 | - | - |
|   the model's, same symbols (mV) | 73.68 | 74.89 | - | - |
|   model against lane (%) | 1.44 | 4.68 | - | - |
|   victim alone, aggressors' fitted parts removed (mV) | 152 | 136.7 | - | - |
|   lost to crosstalk (mV) | 77.24 | 65.14 | - | - |
| Fitted cursor h0 (mV) | 98.93 | 89.43 | - | - |
| Fitted cursor h1 (mV) | -6.18 | 1.88 | - | - |
| 1 ps reference window: CTLE output, worst (mV) | 1.668 | 0.87 | - | - |
|   held values, worst (mV) | 0.938 | 0.504 | - | - |
|   code mismatches outside the guard | 0 | 0 | - | - |
|   decisions inside the guard (excluded) | 6 | 6 | - | - |
| Seam between segments, worst (mV) | 0.985 | 0.329 | - | - |
| Segments rerun at a 1 ps cap | 0 | 0 | - | - |
| CPU s a simulated UI (production step) | 2.459 | 2.148 | - | - |
| Time points a UI | 25 | 25 | - | - |
| Supply power, bench bias current included (mW) | 10.24 | 8.677 | - | - |
| Clock drive, C V^2 f of the bench phases (mW) | 0.1225 | 0.1219 | - | - |
| Energy (pJ/bit) | 0.6474 | 0.55 | - | - |
| Lane CPU: calibration (s) | 2402 | 2489 | - | - |
|   calibration in the reference machine's seconds | 1433 | 1587 | - | - |
|   segments (s) | 5554 | 4851 | - | - |
|   reference window (s) | 545.6 | 463.2 | - | - |
|   logic (s) | 155.6 | 162.6 | - | - |
| Lane CPU, all (s) | 8754 | 8044 | 0.3 | 0.2 |
|   in the reference machine's seconds | 5223 | 5048 | - | - |
|   budget (reference s) | 6000 | 6000 | - | - |

The eye at the ADC input of the tt lane is doc/plots/eye_tt.png, copied from the run's lane
folder.

The full lane at ff is not in CI because of its cost. It was run standalone at 02e86e9
(`python3 benches/topvane_bench.py lane --corner ff`), on the same die with its own calibration in
two transients, with the figures below. The checker's counts are RTL on the schematic's
decisions, the model's eye is a model figure, and the rest are schematic figures.

| Figure (lane, ff, standalone) | Value |
|---|---|
| Errors counted by prbs_chk, bits compared after lock | 0 in 2048 |
| Locked throughout, relocks, errors by direct comparison | yes, 0, 0 |
| Calibration CPU (s), level movement while counted (mV) | 3,316, 0.0379 |
| 1 ps reference window: CTLE output, held values, worst (mV) | 1.099, 0.841 |
| Seam between segments, worst (mV) | 1.073 |
| Eye height at the ADC input, lane and model (mV) | 74.09, 73.07 (1.38 %) |
| Energy (pJ/bit) | 0.7152 |
| CPU s a simulated UI (1.5 ps cap) | 3.665 |
| Lane CPU, all (s), in reference seconds (budget 9,000) | 12,425, 11,300 |

### 3.4 Offset

The offset bench gave the figures below on die-1 at tt and ss. Each die runs in four transients.
Two bisect the offsets before trim of thresholds 1-4 and 5-7 and then let offset_cal calibrate
the same thresholds, and two bisect the offsets after trim with every trim set. The bisection
windows are +-128 mV before trim and +-32 mV after it. The calibration's entry hold and its hold
after each cal_thr change are 16 and 10 cycles at tt, 24 and 12 at ss and 16 and 8 at ff. The deck
carries the die's own CTLE on the idle line, and cal_ref's level sits on that CTLE's output common
mode. The trim range (RANGE) runs only with `--range`, outside CI. Every figure is schematic, with
rtl/offset_cal.sv choosing the trims in Icarus through ngspice's d_cosim.

| Figure (offset bench) | tt | ss | ff |
|---|---|---|---|
| Mismatch seeds (die-1 at each corner) | 1 | 1 | - |
| Comparators judged | 28 | 28 | - |
| Offset before trim, worst (mV) | 75.5 | 89.5 | - |
|   rms (mV) | 33.11 | 43.06 | - |
| Offset after trim, worst (mV) | 5.75 | 11.75 | - |
|   rms (mV) | 2.644 | 5.414 | - |
|   mean (mV) | -1.393 | -3.607 | - |
|   worst at threshold 1 (mV) | 4.75 | 9.25 | - |
|   worst at threshold 2 (mV) | 4.25 | 3.25 | - |
|   worst at threshold 3 (mV) | 2.75 | 5.25 | - |
|   worst at threshold 4 (mV) | 5.75 | 10.25 | - |
|   worst at threshold 5 (mV) | 3.75 | 3.25 | - |
|   worst at threshold 6 (mV) | 4.25 | 11.25 | - |
|   worst at threshold 7 (mV) | 3.75 | 11.75 | - |
| Bisection resolution before trim (mV) | 1 | 1 | - |
|   after trim (mV) | 0.5 | 0.5 | - |
| cal_oor flags (trims saturated) | 0 | 0 | - |
| Largest trim magnitude (codes) | 21 | 13 | - |
| F6: comparators whose trim range RANGE measured (1 and 7, die-1) | - | - | - |
|   least trim range, either sign (mV) | - | - | - |
|   least range over 5 sigma of the offset before trim | - | - | - |
| Calibration level movement while counted (mV) | 0.06332 | 0.06917 | - |
|   entry hold (cycles) | 16 | 24 | - |
|   hold after each cal_thr change (cycles) | 10 | 12 | - |
| Ladder movement while bisecting (mV) | 0.0004548 | 0.000323 | - |
| Simulated UI, all transients | 1915 | 2021 | - |
| CPU s a simulated UI | 2.521 | 2.367 | - |
| ngspice CPU, all seeds (s) | 4827 | 4784 | - |
| Offset bench CPU (s) | 4843 | 4804 | 0.3 |
|   die-1 in the reference machine's seconds | 3584 | 2741 | - |
|   die-2 in the reference machine's seconds | - | - | - |
|   budget a die (reference s) | 3000 | 3000 | - |

The ff die is not in the sign-off run. Its transients stop on "timestep too small" at the
instant a controller output is due, and a stopped transient runs once more at 0.8 times the step
cap (doc/failures.md). Die-1 at ff needed two such retries in a standalone run at f6a835d
(`python3 benches/topvane_bench.py offset --corner ff --seeds die-1`), which took 95 minutes of
wall time. The standalone runs below were made on the same cells, the tt and ss dies at e598edd
before the 10 ps ramps and the tt hold of 10 cycles. All are schematic figures.

| Figure (offset, standalone) | tt, die-1 | tt, die-6 | ss, die-1 | ff, die-1 |
|---|---|---|---|---|
| Offset before trim, worst (mV) | 75.5 | 99.5 | 89.5 | 69.5 |
| Offset after trim, worst (mV) | 8.25 | 12.75 | 11.75 | 5.25 |
| Offset after trim, rms over the run's dies (mV) | 3.89 (both tt dies) | | 5.37 | 2.01 |
| cal_oor flags (trims saturated) | 0 | 0 | 0 | 1 |
| Calibration level movement while counted (mV) | 0.0958 | 0.0958 | 0.0689 | 0.0497 |
| Time-step retries | - | - | - | 2 |
| ngspice CPU (s) | 3,706 | 3,672 | 3,776 | 7,802 |
|   in the reference machine's seconds (budget 3,000, 4,500 at ff) | - | - | 3,124 | 6,271 |

Die-6 had missed by the most on the older cells (26.75 mV), and its residual is now systematic by
slice rather than by threshold (slice 2 reads +0.75 to +8.25 mV at every threshold).

The figures that follow were made on the cells before cal_ref followed the CTLE's common mode,
when its level sat on 5/7 vdd. They are kept for the comparison.

Six more dies were run once outside CI at tt, on the same cells (`python3
benches/topvane_bench.py offset --corner tt --seeds die-3,die-4,die-5,die-6,die-7,die-8` at
a69bbe5, 12,109 CPU s). That run ended as failed on its calibration settle check (0.105 mV
against 0.1 mV in one of its 42 transients), and the figures it printed are given here beside
the two CI dies. All are schematic figures. vcm_in is the common mode that mission rides on in
this bench, and cal_ref's level sits at 5/7 vdd = 0.500 V.

| Die | vcm_in (V) | vcm_lad (V) | Before trim, rms / worst (mV) | After trim, rms / worst (mV) | Largest trim (codes) | cal_oor |
|---|---|---|---|---|---|---|
| die-1 (CI) | 0.483 | 0.191 | 32.9 / 75.5 | 3.38 / 7.75 | 23 | 0 |
| die-2 (CI) | 0.502 | 0.237 | 25.3 / 66.5 | 2.79 / 5.25 | 23 | 0 |
| die-3 | 0.485 | 0.200 | 25.9 / 54.5 | 3.39 / 8.75 | 16 | 0 |
| die-4 | 0.507 | 0.225 | 41.9 / 105.5 | 4.52 / 8.25 | 28 | 0 |
| die-5 | 0.535 | 0.265 | 35.7 / 84.5 | 4.70 / 14.25 | 31 | 0 |
| die-6 | 0.465 | 0.196 | 32.5 / 98.5 | 7.87 / 26.75 | 29 | 0 |
| die-7 | 0.453 | 0.194 | 52.7 / 110.5 | 12.42 / 24.25 | 19 | 0 |
| die-8 | 0.547 | 0.260 | 24.7 / 55.5 | 3.97 / 9.25 | 16 | 0 |

offset_residual is missed on die-5, die-6 and die-7. Their residuals sit at the outer thresholds
with opposite signs on every slice (die-7: -1 to -24 mV at threshold 1, +17 to +21 mV at
threshold 7), which is a gain error between calibration and mission. They come with the largest
gaps between vcm_in and cal_ref's 5/7 vdd (+35 mV on die-5, -35 and -47 mV on die-6 and die-7),
as design review H5 predicts, because the calibration level does not follow the die's common
mode.

The standalone runs below were made at 02e86e9 on die-1 (`python3 benches/offset_bench.py
--corner tt --seeds die-1` and the same at ss), with the lane's calibration alone on its own die
(`--calibrate-only`) beside them. The ff offset run did not finish. All are schematic figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| Offset before trim, worst / rms (mV) | 75.5 / 32.9 | 89.5 / 42.4 | - |
| Offset after trim, worst / rms (mV) | 7.75 / 3.20 | 14.75 / 6.16 | - |
| Calibration level movement while counted (mV) | 0.0632 | 0.0426 | - |
| ngspice CPU, die-1 (s) | 4,819 | 4,521 | - |
|   in the reference machine's seconds (budget 3,000) | 3,167 | 3,151 | - |
| Lane's calibration alone: CPU (s) | 2,077 | 2,213 | 3,284 |
|   in the reference machine's seconds (budget 2,000 at tt) | 1,882 | 1,983 | - |
|   calibration level movement while counted (mV) | 0.0665 | 0.0432 | 0.0379 |

The lane's die at tt was also calibrated in the earlier seven transients (3,016 CPU s in the same
session). Of its 28 trims 26 agree with the two-transient calibration and two differ by one code.

The same two CI dies were run standalone at ss and ff on the cells of 4df51ab (`python3
benches/topvane_bench.py offset --corner ss` and `--corner ff`), with the schematic figures
below.

| Figure | ss | ff |
|---|---|---|
| Offset before trim, worst / rms (mV) | 89.5 / 38.7 | 69.5 / 26.5 |
| Offset after trim, worst / rms (mV) | 17.75 / 6.78 | 8.25 / 3.57 |
| cal_oor flags (trims saturated) | 0 | 3 |
| Least trim range at thresholds 1 and 7 (die-1), and its ratio to 5 sigma | 135 mV, 0.70 | 45 mV, 0.34 |
| ngspice CPU, both dies (s) | 11,381 | 16,974 |

At ss the residuals are systematic by threshold (about -10 mV at 6 and 7, +4 mV at 1). The
calibration level rides on 5/7 vdd while mission rides on the CTLE's output common mode, 14.79
mV apart at ss (section 3.2), and cal_ref's ratiometric level is 5 % low at ss against the
ladder's fixed steps.

### 3.5 Logic

The logic bench gave the figures below. Its training cases and their taps are in rtl/README.md,
section "Benches", and doc/training_trace.png shows the taps of two of them (16 dB at gain 1.0,
20 dB at gain 0.8) from this run.

| Figure (logic bench) | tt |
|---|---|
| Tests run | 114 |
| Failures, listed misses apart | 0 |
| Listed misses (failed, on signoff/pending) | 0 |
| Logic bench CPU (s) | 1806 |

### 3.6 Doubled wire loads

The margin of each row at its worst corner moves as follows when every wire load doubles. Each
margin is the distance of the worst figure of section 3.2 from the row's limit, a negative
margin being a miss. eye_width is a model figure and the others are schematic figures.

| Row | Margin, stated wire loads | Margin, doubled wire loads | Change |
|---|---|---|---|
| ctle_peaking | 4.79 dB (ss) | 4.60 dB (ss) | -0.19 dB |
| comparator_resolve | 12.59 ps (ss) | 1.71 ps (ss) | -10.88 ps |
| adc_thresholds | 1.75 mV (ff) | 1.25 mV (ss) | -0.50 mV |
| return_loss | 2.13 dB (ss) | 1.48 dB (ss) | -0.65 dB |
| eye_width | -0.039 UI (ss) | -0.055 UI (ss) | -0.016 UI |

The comparator's resolve time carries most of the change. The lane with doubled wire loads is
not in the sign-off run. It ran once outside CI (`make lane-wire2`, tt, on the lane's die with its
own calibration, the bench at b44fd6d) and checked 2048 bits with 0 errors, locked throughout with
no relock and a direct comparison of 0. Its calibration settled to 0.081 mV with no trim out of
range, its reference window gave 1.288 / 0.747 mV (CTLE output / held values) with 0 code
mismatches, and it drew 0.615 pJ/b (9.598 mW of supply and 0.241 mW of clock drive) in 8,616
CPU s.

### 3.7 Area

The routed logic's core area (logic_area) is 9,990.8 um2 (section "Routed logic"). The front
end's estimate from device and passive counts (afe_area) stands in signoff/pending.

### 3.8 Front end gain (design runs)

The cursor at the ADC input is set by the CTLE's second stage, and the figures below come from
design runs of the CTLE merged at 4b67cc7, each deck run alone by `.venv/bin/python
benches/spice.py benches/decks/DECK.sp --corner C [--wire 2]` (fe_pulse with `--include
channel/channel_16db.sp`). They are schematic figures without mismatch.

| fe_pulse.sp, at the ADC input (mV) | tt | ss | ff | tt, doubled wires |
|---|---|---|---|---|
| h0 (fe_h0_mv) | 101.4 | 95.1 | 95.9 | 100.6 |
| h-1 (fe_hm1_mv) | 2.94 | 4.01 | 1.95 | 3.49 |
| h1 (fe_h1_mv) | -1.64 | 4.85 | -2.56 | -1.55 |
| h2 (fe_h2_mv) | -3.49 | -2.65 | -1.23 | -3.41 |
| long run, offset loop held balanced (fe_long_run_mv) | 127.6 | 130.4 | 125.9 | 127.6 |
| run of 38 UI from the balanced state (fe_run_38ui_mv) | 114.9 | 118.9 | 112.9 | 114.9 |
| crosstalk of both aggressors over +-0.5 UI (fe_xtalk_peak_sum_mv) | 20.6 | 17.7 | 21.1 | 20.4 |

h0 spreads by +-3.2 % over the corners, and the spread is held by design. Stage 2's current
times its load resistance is fixed by its CM loop, so its gain follows gm/I (up when cold, down
when hot), while stage 1's high-frequency gain gm RL follows rscale (up at ss, down at ff).

The CTLE's offset loop and its common-mode loop gave the figures below in the same runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| ctle_gain_8g_db, pad to ADC input | 8.92 | 7.48 | 9.16 |
| ctle_peak_ghz | 13.7 | 10.8 | 17.6 |
| ctle_cin_ff, CTLE input a side at 8 GHz | 9.7 | 8.9 | 10.9 |
| ctle_offset_sigma_mv without the offset loop (commit a4cc319) | 9.57 | 6.68 | 12.48 |
| cm_vcmin_overshoot_mv, +20 mV supply step | 2.29 | 0.77 | 3.01 |
| cm_ofs_final_mv, 300 us after +10 mV at the pads (from 6.99 / 6.86 / 7.41) | 0.93 | 2.32 | 0.67 |
| offset loop gain T | 6.6 | 2.0 | 10 |
| cm_ofs_tau_us, 1/e settling of the offset loop | 6.8 | 22.8 | 3.5 |
| cm_ofs_overshoot_pct | 0.03 | 0 | 2.6 |

Every transient starts with each offset loop held balanced by an .ic in analog/ctle.sp on its
OTA's inputs, which is the state that mean-zero data keeps it in (.op, .ac and .noise ignore
it). Left to settle on a transient's DC state the loop would pull the outputs (fe_long_run_mv
69.9 mV at tt), an offset that a lane segment would keep. A transient with mismatch on the
CTLE's devices must therefore start without that .ic, and the lane settles the loop on its die
by an operating point first. The offset loop costs area, not power: 10.5 pF of loop capacitors,
6 Mohm of resistors and 6400 OTA fins for 14 uW. doc/plots/fe_gain.png (doc/plots/plot_fe.py)
shows the CTLE's gain and pulses before the offset loop, from runs on a4cc319, and the loop
moved the gain by under 0.25 dB and the tt pulses by under 0.6 mV.

### 3.9 Comparator offset alone (design runs)

A comparator alone between ideal sources (`benches/comp_mc.py --seed comp_mc_a --n 32 --corner
C`, 32 draws, and the deck comp_trim, standalone runs on 829d95a's cells) gave the schematic
figures below. They are the source of the rows f6_trim_range and comparator_trim in signoff/pending.

| Figure | tt | ss | ff |
|---|---|---|---|
| Offset before trim at threshold 0, rms / worst (mV) | 24.4 / 61.6 | 29.1 / 72.3 | 22.8 / 57.0 |
| Offset before trim at threshold +90 mV, rms / worst (mV) | 24.7 / 64.0 | | 23.0 / 59.0 |
| Trim mean step / range at threshold 0 (mV) | 2.40 / +-74.4 | 3.40 / +-105.2 | 1.73 / +-53.4 |
| Range over sigma at threshold 0 (F6 asks 5) | 3.0 | 3.6 | 2.3 |

The trim reaches further at ss than at ff (+-105.2 against +-53.4 mV), because its capacitors
scale the latch's integration and so follow the latch's corner. At tt the prediction with each
device at +1 sigma is 21.4 mV, of which the four pair devices give 16.3 mV and the latch 13.9
mV. In situ (section 3.4) the T&H and the ladder add to the comparator's own offset.

### 3.10 ADC transfer in the slice (design runs)

doc/plots/adc_thresholds.png (doc/plots/adc_thresholds_plot.py) shows the trip-point error of
the slice's seven comparators at tt and ss, with stated and doubled wire loads, from blocks
bench runs (`signoff sim signoff/topvane.toml blocks --corner tt` and `--corner ss`) at the
revision that added the comparator's preamplifier, before the tail change of 829d95a. Section
3.2 gives the trip points of the present cells.

### 3.11 Routed logic

rx_core is placed and routed by OpenROAD-flow-scripts' asap7 platform through flow/run.sh, with
flow/config.mk and flow/constraint.sdc. The flow synthesises at the slow corner and repairs
setup and hold at the slow and fast corners together. The settings are listed below.

| Setting | Value |
|---|---|
| clk_core | 500 MHz, ck_ph[0] divided by 8, generated on the gate after the divider's register |
| Bench phases | four 4 GHz clocks, 62.5 ps apart |
| Synthesis | Yosys with read_slang, slow corner libraries, ABC at 2,000 ps |
| Timing corners | slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C) |
| Derate | 5 %, early and late |
| Cells | SLVT throughout (ASAP7_USE_VT) |
| Utilization and placement density | 35 %, 0.50 |
| Hold margin | 5 ps |
| Seed | OR_SEED 7 |

The results below come from one run, build/flow2: the flow as at 2fa3ead on the RTL of 65d0e05
(`.venv/bin/python benches/flow_bench.py --work build/flow2`), with its final database timed
again by flow/report.tcl at b96872b. The bench `flow` of the CI run at 9ad48c7 gave the same
slack, violations, area and power, in 7,222 CPU s and 50.6 minutes beside the other benches. The slack is read one corner a session after a fresh RC
extraction.

| Figure | Value | Row |
|---|---|---|
| Setup slack, slow corner | +19.5 ps (s6 to a2, the 125 ps hop from ck_ph[0] to ck_ph[2]) | flow_setup_slack |
| Hold slack, fast corner | +7.6 ps (s7 to ld_3[0] on ck_ph[0]) | flow_hold_slack |
| Worst clk_core setup slack, slow corner | +133.1 ps | |
| Router violations after its last iteration | 0 | flow_violations, the router's part |
| Core area | 9,990.8 um2 | logic_area |
| Cell area | 3,695.4 um2 (29,814 cells) | |
| Power, typical corner, comparator outputs at 16 Gb/s | 12.28 mW (0.77 pJ/b) | |
| Flow cost | 6,816 CPU s (5,200 in detailed routing) and 47.0 minutes on 4 threads of a loaded machine | |

The power assumes that every comparator output toggles on half of its slice's symbols, with the
APB idle. The platform's KLayout DRC deck is not run by the bench, because on this block it had
not finished a third of its rules after 19 minutes. The bench therefore prints the router's count
as router_violations and leaves flow.drc_violations unprinted, so the row flow_violations stays
open until the final DRC runs (`benches/flow_bench.py --klayout-drc` adds it). doc/plots/layout.png shows metals M3 to M7 of that run's GDS
(`$PYTHON_EXE doc/plots/plot_layout.py build/flow2/results/asap7/rx_core/base/6_final.gds`).

![Routed logic, M3 to M7](plots/layout.png)

The layout fault (flow_skips_hold_repair) stops the flow after global routing and reads the hold
slack there, over both corners. Run at e3dd70c with NUM_CORES = 2
(`.venv/bin/python benches/flow_bench.py --work build/flow_fault --stage grt`), the clean tree gave
+8.4 ps and exit 0, and the patched copy -166.1 ps, exit 1 and the line `flow: hold slack negative
after global route`, each in about 1,500 CPU s and 16 to 18 minutes.

## 4 Verification

### 4.1 Sign-off run

CI runs .ci/run on a clean clone at every landing. It builds everything from source and runs
`signoff run signoff/topvane.toml` whole, which runs the benches below at the corners of the
specification and holds each figure to its row. signoff/topvane.limits.toml is the locked copy
of the specification's rows and corners.

The corners are these.

| Corner | vdd (V) | Temperature (C) | Termination | Other resistors | Capacitors |
|---|---|---|---|---|---|
| tt | 0.700 | 25 | x1.00 | x1.00 | x1.00 |
| ss | 0.665 | 105 | x1.10 | x1.15 | x1.10 |
| ff | 0.735 | -40 | x0.90 | x0.85 | x0.90 |

A corner named _wire_2 doubles every wire load of its base corner.

The benches, what they run in CI and their CPU budgets are these. The budgets are those of
"Topvane architecture", section "Benches and the model", in CPU seconds of the slower of the
machines measured.

| Bench | What it runs | Corners in CI | CPU budget |
|---|---|---|---|
| blocks | CTLE .ac and .noise, return loss, T&H t_s and bandwidth, comparator resolve alone and in the slice, trip points in the assembled slice, the R1 operating points, cal_ref's levels, then the link model | tt, ss, ff, and the three with doubled wires without the R1 and cal_ref decks | 1000 s a corner |
| offset | offsets before and after trim of every comparator on named dies in mission, offset_cal closed loop through d_cosim (F6's trim range with `--range` and the eight dies at tt with `make offset-dies`, outside CI) | tt, ss (die-1) | 3000 s a die, 4500 at ff |
| lane | the die's calibration, rx_core's bring-up on the model's samples of that corner, then the whole transistor deck with channel and aggressors for at least 2032 checked bits | tt, ss | 6000 s at tt and ss, 9000 at ff, calibration 2000 at tt, 3 s a simulated UI |
| logic | every unit's cocotb tests on Icarus, among them training from reset on codes the model makes | no corner | a time-out of 45 minutes |

CI aims at 30 minutes and must stay within 90 minutes on the slower machine. Machines of this
kind differ by more than 2 times in CPU seconds, so the budgets are stated in the reference
machine's seconds. benches/speed.py converts a bench's CPU seconds with a fixed probe (a 51-stage
ring oscillator of kit devices) run at the bench's start and end, and the lane prints its CPU in
reference seconds beside its budget. The probe's cost moves up to 1.7 times with the machine's
load, so the budgets are printed and not yet gated (signoff/pending, cpu_budgets).

The lane's checker counts errors after lock, and the run fails if the checker is not locked
throughout, relocks, or disagrees with a direct comparison of the decisions with the sent PRBS7
at the measured latency (design review R5). Its taps are trained by the real logic on the
model's samples, and training and long runs use the model, so a short transistor stream proves
no low error rate. The model is held against the transistors on the eye height at the ADC input
(design review R12).

### 4.2 Lane accuracy

Each lane segment runs in two transients. The channel with its transmitters, aggressors and the
receiver's linear input runs first at a 0.5 ps step cap, and the receiver follows, each pad
driven from e = v + 50 ohm x i through 50 ohm, at its corner's cap (2.5 ps at tt and ss, 1.5 ps
at ff). The split avoids the trapezoidal rule's delay error over the channel's 254 ps, which was
the largest error at the CTLE output (doc/failures.md). The phases and transmitters are
breakpoint-free B sources and the lane's decks use KLU.

Every lane run checks itself against the limits below and fails when one is missed.

| Check | Limit |
|---|---|
| 1 ps reference window (64 UI, channel at 0.25 ps), CTLE output | 2 mV |
| the same window, held values | 1 mV |
| the same window, comparator codes where the reference's held value lies more than 1 mV from every trip point | identical |
| seam between overlapping segments at the CTLE output | 2 mV |
| transistor eye height against mean1 - mean0 | 10 % or more |

The step caps were chosen from the scan below, made by `benches/lane_step_scan.py` on segment
1's reference window of the lanes of the CI run at 7065791. Each row is a schematic run against
the same window rerun at the reference steps. The CPU seconds come from runs made 2 to 8 at a
time, before the receiver's warm-up was cut to 32 UI. doc/plots/lane_step_error.png
(benches/plot_step_error.py) shows the CTLE output's error against the 1 ps reference, folded on
the phase period, for check-stream lanes at commit c386da1.

| Corner | Receiver cap | CPU s a UI | Points a UI | CTLE output, worst (mV) | Held values, worst (mV) |
|---|---|---|---|---|---|
| tt | 1.5 ps | 4.33 | 41.7 | 0.59 | 0.28 |
| tt | 2 ps | 3.45 | 31.3 | 1.02 | 0.51 |
| tt | 2.5 ps | 3.00 | 25.1 | 1.56 | 0.65 |
| tt | 3 ps | 2.77 | 20.9 | 2.34 | 1.41 |
| ss | 2.5 ps | 2.49 | 25.1 | 0.81 | 0.49 |
| ss | 3 ps | 2.20 | 20.9 | 1.29 | 0.83 |
| ff | 1.5 ps | 3.55 | 41.7 | 1.11 | 0.68 |
| ff | 1.75 ps | 3.21 | 35.8 | 1.50 | 1.05 |
| ff | 2 ps | 3.31 | 31.3 | 1.78 | 1.31 |
| ff | 2.25 ps | 3.22 | 27.8 | 2.46 | 1.76 |
| ff | 2.5 ps | | | | stopped, "timestep too small" |

Every lane run also builds the IBIS-AMI library into its own folder, writes a .ami file with
its own CTLE fit, t_s, best instant and trip points, and loads both through PyIBIS-AMI. The
returned impulse matrix (th_pole False) is convolved with the lane's PRBS7 victim and both
aggressors in phase, as the lane's transmitters send them, and its R12 eye at its best of 63
instants 1 ps apart is printed beside the model's (ami_eye_error_pct). A refused AMI_Init fails
the run. The lane at tt, run standalone at 71caa78 (`python3 benches/topvane_bench.py lane
--corner tt --dir build/lane_tt --jobs 3`, 5,190 CPU s), gave the figures below.

| Eye height at the ADC input, R12 | mV | Best instant (ps) | Against the lane |
|---|---|---|---|
| transistor lane | 74.75 | 293.01 | |
| link model | 73.68 | 293.01 | 1.44 % |
| IBIS-AMI model | 73.69 | 293.01 | 1.43 % |

The AMI eye cost 0.3 CPU s of that run, with the library's build beside it.

A segment that ngspice cannot carry at its cap runs once more at 1 ps, and the lane prints how
many did (lane_segments_rerun_at_1ps). The two-transient split was compared with one transient
of channel and receiver together (design review H7) by `make lane-split`
(benches/lane_split_check.py), a 64-UI window at each corner without mismatch and every
transient at 1 ps, run once standalone at 5d9c4f8. The table below gives the worst differences.

| Corner | Held values (mV) | CTLE output (mV) | Codes that differ |
|---|---|---|---|
| tt | 0.024 | 0.024 | 0 |
| ss | 0.028 | 0.033 | 0 |
| ff | 0.113 | 0.488 | 0 |

### 4.3 Logic

The logic bench closes its loops around the model. tb/run_logic.py counts every testcase of
each results.xml, fails a skip and checks its totals against cocotb's own summary. A failing
case that stays in is named in tb/listed_misses with its pending key and printed apart as a
miss, and a listed case that passes or does not run is a failure (design review H12). The cases
where calibration cannot succeed (q stuck at 0 or 1) are tb/test_offset_cal.py::test_dead_front_end
and tb/test_rx_core.py::test_seq_timeouts. tb/test_rx_core.py::test_reset_outputs_resolvable and tb/test_rx_core_reset.py are the reset
tests. The first from an all-unknown simulator and fails on any unknown or floating bit of any output port
of rx_core, checked every half cycle for 440 cycles through reset, seq's start-up wait and into
calibration. The second, a unit of its own so that it starts all-unknown, checks every port
after every edge of the four phases, clk_core, por_n and rst_n for 3000 clk_core cycles through
bring-up and mission. The routed logic's timing is given in section 3.11.

### 4.4 Planted faults

The four planned faults are built. Each is a slip that a designer could make, held as a
patch under tests/faults/ whose first lines say that it is a deliberate test bug, and the sign-off
run plants it in a copy of the project. Each is caught by a short command of its own (at tt
where a corner applies), because a fault that names a row would rerun that row's whole bench at every corner.
`benches/topvane_bench.py blocks --row ROW` runs only the decks behind the row (for eye_width the
six decks that the link model reads, then the model) and judges the row's bound as the locked
limits give it. `tb/run_logic.py unit.test` runs one cocotb test case.

The table below lists the faults. The figures and CPU seconds come from standalone runs of each
command with the patch applied to a copy and on the clean tree: the first three on the tree of
c78c530, the layout fault on the flow of 2fa3ead on 2 threads (16 to 18 minutes a run).

| Fault | What it plants | Command | What catches it | CPU s, fault / clean |
|---|---|---|---|---|
| ctle_cs_tenfold | the CTLE's stage-1 degeneration capacitor at 1850 fF for 185 fF (fitted zero 0.142 GHz for 1.40) | `blocks --row eye_width --corner tt` | eye_width_ui = 0 UI against its minimum of 0.30 (clean 0.348) | 192 / 217 |
| vcm_lad_low | the vcm_lad replica's follower at 15 fins for 20, so vcm_lad sits 20.0 mV low in mission (208.7 mV for 228.7 mV) | `blocks --row adc_thresholds --corner tt` | adc_threshold_error_mv = 7.25 mV against its maximum of 6 (clean 3.25), thresholds 1 and 7 moved 4 mV inward | 167 / 175 |
| prbs_chk_zero_lock | the checker locking on an all-zero word (design review R5) | `tb/run_logic.py prbs_chk.test_zeros_never_lock` | the test fails on the first zero word, which locks | 1.7 / 1.8 |
| flow_skips_hold_repair | flow/run.sh skipping every hold repair, after the clock tree and after global route (a hold margin of -1 us) | `benches/flow_bench.py --work build/flow_fault --stage grt` | the hold slack after global route, -166.1 ps (clean +8.4 ps) | about 1,500 / 1,500 |

The direction of the vcm_lad move matters. With the replica's sink at 8 fins for 11, vcm_lad sits
19.3 mV high and adc_threshold_error_mv falls to 1.25 mV (thresholds 1 and 7 at -88.75 and
88.75 mV), so the row holds and that move would not be caught. With the sink at 15 fins, 21.7 mV
low, the error is 7.75 mV. The planted fault is therefore the downward move of 20 mV.

`signoff run signoff/topvane.toml --only faults -j 2` at c78c530 planted the three faults in
copies of the project and ran each command with and without its fault. All three were caught in
481 s of wall time (902 CPU s, the copies included), with the same figures as the table.

### 4.5 Open rows and parts

signoff/pending holds every row and part that is not met or not built, with its reason, and CI
prints it. After the CI run at 9ad48c7 it stands as follows.

| Key | State |
|---|---|
| prbs7_errors, prbs7_bits, model_eye_agreement | the lane runs at tt and ss in the sign-off run, ff standalone (0 errors in 2048 bits) |
| offset_residual | met at tt and ss on die-1 in CI, not run at ff in CI (5.25 mV standalone, its transients retried on time steps), the eight dies at tt not rerun on the new cal_ref (die-6 12.75 mV standalone) |
| eye_width | missed at ss (0.262 UI) after three recorded attempts, crosstalk the largest line of the budget |
| ami_eye_agreement | met at tt and ss, not run at ff (the lane's cost) |
| flow_violations | the bench does not run the final DRC (KLayout's asap7 deck is too slow on this block), so drc_violations is not printed; the router's count is 0 |
| flow_cpu | the flow costs about 6,800 CPU s, against an aim of about 20 minutes |
| offset_cal, eye_scan, regs | built and tested, with fields still missing (eye_scan's mask, seq's flag_lol and mission, sslms's moved and upd_count) |
| offset_bench | built, without its own run with vcm_lad moved 20 mV (the planted fault vcm_lad_low is caught by adc_thresholds) |
| offset_cpu, cpu_budgets | the offset bench at tt and ff and the ff lane are over their CPU budgets, which are printed and not gated |
| f6_trim_range | F6's 5 sigma not met after five recorded attempts |
| offset_before_trim | printed at tt and ss |
| prbs7_errors_wire2, energy_wire2 | the doubled-wire lane's figures, run once outside CI |
| comparator_trim | the trim step leaves 2-4 mV at ss and ff |
| th_comparator_load | the T&H decks load each comparator input with a fixed 1 fF |
| netlist_parasitics | wire loads on every net, diffusion capacitance, next-stage loads in the block decks and real clock drivers are built on a branch, not merged (resolve at ss with doubled wires 65.6 ps) |
| review_H4, review_H5, review_H11 | the ladder and CM-loop resize (on a branch, th_bw fails at ff), the CM loops under cal_ref's level and ff in CI are open |
| corners | the lane and the offset bench at tt and ss in CI, ff outside it, the PDK's whole grid not built |
| budget_margin | the vertical budget's 10 mV margin is not met at any corner |
| xtalk_eye_loss, reach_20db | stretch rows missed |
| afe_area | not built |
| review_J1, review_J5 | the offset bench's q margins cannot go negative, and the model's front end from the transistor pulse is not built |
| review_R6, review_R10, review_R13 | the peaking sweep, the model's 1e6-UI adaptation run and the model's phase scan are not built |
| case1_ctle_offset, calibration_ctle | the CTLE's offset is held by its own loop, outside the comparators' calibration, and the 3-sigma lane is not in CI |
| comp_cm_deck | comp_cm.sp's 526 ps resolve figure is not explained |
