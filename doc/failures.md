# Design failures and their fixes

Each entry gives what failed, the figure that showed it, its cause and its fix, in a few lines.
An entry whose fix is not made says so. Entries are grouped by block, front end first, then the
channel, the logic, the model and the benches, with the newest entry last in each group.

## 1 CTLE and termination

- **Too little peaking at ss.** The first CTLE (288 input fins a side, 130 ohm loads, 1.3 mA a side)
  gave 6.8 dB of peaking at ss: the load resistance and capacitance both grow at ss (x1.27 in
  RC), pulling the output pole down onto 8 GHz. Fix: lower loads (84 ohm) at more current for the
  same drop, a larger pair for more gm per ampere and a larger degeneration resistor: 9.3 dB at ss
  (ctle_ac deck).
- **Return loss 0.1 dB above its target at ss.** The 680-fin pair showed 31 fF a side at 8 GHz,
  mostly Cgd multiplied by the stage's high-frequency gain of 1.8, giving 11.1 dB at ss. Fix: a
  16 fF neutralising capacitor from each input to its in-phase output; the input falls to 18-22 fF
  and the return loss at ss rises to 11.7 dB, for 0.1 dB of peaking.
- **A measure at the sweep's end point.** `meas ... at=8e9` on a sweep ending at 8 GHz failed "out
  of interval". Fix: sweep to 10 GHz, take the least of the band minimum and the 8 GHz point.
- **No measure after .noise.** ngspice's `meas` is not available on a noise plot. Fix: read
  onoise_total from the noise2 plot.

## 2 Front end gain (two-stage CTLE, design review F2, G4)

- **The CM loop's OTA had no headroom.** First cut of the stage-2 common-mode loop: output CM
  0.574 V at tt against its 0.500 V reference (ctle_ac.sp, tt). The pmos_rvt 2-fin mirror diode
  needed 0.42 V of Vsg, which left the sense-side nmos 50 mV of Vds (triode), so the loop had no
  gain. Fix: mirror of pmos_slvt, 4 fins (Vsg about 0.25 V): CM 0.502 / 0.484 / 0.524 V tt/ss/ff.
- **More Rs1 did not add peaking.** Rs1 588 -> 760 ohm with Cs1 scaled to keep the zero moved
  ctle_peaking_db only 10.46 -> 10.58 dB (tt): with 8 GHz below wp1 = (1 + gm Rs/2) wz, the 8 GHz
  gain falls with the DC gain. Fix: the zero moved down instead (Cs1 143 -> 200 fF, then Rs1 820 /
  Cs1 185 fF): 12.3 dB tt, 10.9 dB ss; Cs1 is the peaking knob (analog/ctle.sp header).
- **Tail degeneration did not cut the offset (open).** ctle_offset_sigma_mv is 9.6 mV at tt (6.7
  ss, 12.5 ff) against 4.0 mV for the one-stage CTLE (same deck and mismatch); the stage-1 tails
  give 6.2 mV each (two tails with Rs between them turn tail mismatch into a differential offset,
  and stage 2 multiplies it). Tried: 3 x tail fins with 31 then 54 ohm source resistors: 8.8 mV at
  tt, but ss peaking fell to 9.35 dB (6.4 dB with 31 ohm) and stage 2's CM loop lost its range at
  ss (0.492 V). Reverted; the offset stays in the calibrated path (architecture, "Calibration").
- **The offset loop's OTA had no gain at ss.** First loop's OTA of slvt devices (800 fins, 10 uA a
  side): ctle_offset_sigma_mv 2.9 tt but 5.4 ss (ctle_ac.sp). The slvt mirror sat 24 mV under vdd
  at ss (triode, gds 283 uS): OTA gain about 1. Fix: nmos_rvt pair and pmos_rvt mirror (0.1 V of
  headroom at ss): gain 11 ss, 19 tt.
- **The OTA's noise reached the output.** With the loop's only filter ahead of the OTA,
  ctle_noise_mv_rms rose 0.778 -> 1.074 mV at tt, 0.37 mV rms from each OTA device (.noise per
  device): its wide-band output drove the steering gates. Fix: the dominant pole after the OTA
  (2 x 2 Mohm, 10 pF: 4 kHz), a 160 kHz filter ahead of it: 0.778 mV.
- **Steering into stage 1's loads added noise.** Steering drains on stage 1's loads: ctle_noise_mv_rms
  0.820 mV at tt (Nc1, Nc2 0.165 mV each): a load current reaches the output at the full
  high-frequency gain. Fix: sinks on stage 1's sources, where Cs1 makes their noise common mode
  above the zero, as the tails' is: 0.777 mV.
- **20-fin sinks ran hot at ff.** They carried 344 uA each at ff against the 283 uA of tail fins
  they replaced: ctle_noise_mv_rms 0.7381 against 0.7336 mV at ff. The sinks' gate (the OTA's
  mirror) tracks the bias unit only roughly. Fix: 18 fins (0.31 mA ff, 0.26 tt): 0.7328 mV.
- **Transients started with the loop pulled.** A transient's operating point is a DC state, so the
  loop cancelled half of fe_pulse's long run (126 -> 70 mV at tt) and kept that offset under the
  pulses (h0 99.4, crosstalk sum 22.2 mV); lane segments start the same way. Fix: an .ic in
  analog/ctle.sp holds the OTA's inputs equal in that state: 101.4 mV, 20.6 mV, 127.6 mV.
- **The open tail offset (above) is closed by the loop:** ctle_offset_sigma_mv 9.6 / 6.7 / 12.5 ->
  1.8 / 2.2 / 1.8 mV tt/ss/ff (ctle_ac.sp), the stage-1 tails 0.7..1.2 mV each, at no power.

## 3 Ladder and bias

- **Mirrored sink at the ladder's bottom.** The first ladder tied r0 to vcm_lad with a pmos source
  on top and an nmos mirror below; at ss rm3 sits at 0.13 V, the nmos mirror left saturation, the
  two currents differed by up to 8 % and up to 8 uA flowed into vcm_lad (6 mV shift, tap errors
  1.2-1.6 mV). Fix: the bottom device is driven by a servo that holds r0 on vcm_lad, so one current
  passes every resistor.
- **Calibration tie switches inverted.** The nmos tie switches had their gates on calb: on in
  mission, the step read 24 mV. Fix: nmos gate on cal, pmos gate on calb.
- **Slow exit from calibration.** Pulling the servo output to vss in cal made every exit a loop
  start-up: 130 mV overshoot, 175-340 ns to settle within 1 mV. Fix: switch only the bottom
  device's gate and the source's cascode gate, and return the servo's compensation capacitor to r0
  (which does not jump): exit within 47 ns.
- **Step moved with vcm_lad.** The short-gate pmos source's current followed its drain voltage:
  +-2 % of step over vcm_lad 0.17-0.30 V. Fix: cascode the reference branch and the ladder source at
  equal Vsd: the step spans 29.84-30.26 mV over the corners.
- **Servo offset at ss.** Single-device inputs left a servo gain of about 5 and 1.6 mV of centre
  error at ss; stacked loads made it worse (7 mV). Fix: three input devices in series: 0.6 mV.
- **Ladder centre servo at ss, a resize for mismatch (not in the tree).** Large slvt and lvt input
  stacks ran in deep subthreshold at 105 C with 50-85 mV across them, so the servo's gain
  collapsed and the centre error at ss was 4.6-7.5 mV. Fix: rvt inputs and lvt loads with 100 mV
  of degeneration (-0.45 / 0.07 / -0.63 mV at tt / ss / ff). The resized servo then overshoots
  36-48 % on a 5 mV step of vcm_lad (under 3 % before), and its mismatched operating point fails
  at ff on two dies: not fixed, so the resize waits (signoff/pending, review_H4).
- **Ladder OTA offset at ss, the same resize.** A 256-fin slvt pair left about 35 mV across itself
  at ss, 16.8 mV of offset (step +7 %). Fix: rvt pair, 200 mV of degeneration on the copy mirrors
  and 100 mV on the loads (about 2 mV at ss).
- **CTLE CM OTA, the same resize.** An 800-fin slvt pair at 20 uA sat at Vgs 72 mV and left N10 in
  triode, moving the nominal CM by -8 mV. Fix: rvt pair and lvt mirror (-0.6 to -0.8 mV).

## 4 T&H and clock buffer

- **Slow lvt clock path.** With lvt gates the hold edge came 38 ps after the bench phase and the
  track was 28 % of the period. Fix: all-slvt gates and shorter chains: 21.6 ps and 45.4 %.
- **Vector name clash.** ngspice vector names ignore case: `let dib = deriv(v(diB))` overwrote
  the node vector (errors near 1e11 mV in th_r4). Fix: distinct names.
- **R4 too large with a 24-fin switch.** 1.34 mV at tt on steep samples (40 GHz track bandwidth).
  Fix: a 32-fin switch (49 GHz): 0.46 mV.
- **Dummy size sets the held gain.** Held gain minus track gain moves about 0.43 % a dummy fin, and
  any change to the hold node moves it (the reset shifted it 0.9 %). Fix: 14 fins, re-tuned
  against the DC gain.
- **Gain read from an unsettled track.** Reading gain and offset 5 ps before the bench edge caught
  an unsettled track at ss (9 % gain error). Fix: gain from a DC sweep of a second th, switch on.
- **Kick onto the neighbour without reset.** A track start put the old held value onto the
  shared CTLE line: 5.5 mV of ISI three symbols back at slice k+1, which no tap covers. Fix: the
  differential hold voltage is reset at each track start: 0.65 mV.
- **Reset pulse too short.** An 8 ps reset cleared only about 75 % and delayed the track: 6.3 mV
  of three-symbol ISI, worse than none. Fix: a 3-stage pulse of about 16 ps.
- **Unusable .noise.** `.noise` with the kit's BSIM-CMG through OSDI gave a flat floor of
  3.7 uV/sqrt(Hz) up to 10 THz (28 mV of "kT/C"). Fix: kT/C from the hold-node capacitance,
  measured at vcm_in in cal. (The CTLE's .noise figure is open to the same doubt.)
- **max()/min() on vectors.** In ngspice control they fail with "no such function". Fix:
  maximum() and minimum().
- **Droop test missed leakage.** The first droop hold sat at 0 V differential, so leakage between
  the hold sides did not show. Fix: an extra hold at -100 mV.
- **th_ts's operating point with its seven comparators (not in the tree).** With the real
  comparators on the T&H, the bench phase started low, so cmpck was high and seven latches were
  evaluating in the operating point: gmin and source stepping failed. Fix: the phase starts high
  with the same edges from its first fall. th_bw at ff needed KLU and rshunt = 1e12, and
  cal_levels at ff rshunt, once the phases came through 50 ohm drivers.
- **th_ts and th_bw drove the T&H at a fixed 0.50 V (design review H6).** The T&H's input sits
  on the CTLE's output common mode (0.484 V at ss, 0.524 V at ff), so t_s and the track bandwidth
  that the link model and the lane's phase take came from another operating point. Fix: the input
  common mode from bias.sp's replica vcm_in through a B source, still 400 ohm and 15 fF a side:
  t_s 29.21 -> 28.89 ps and bandwidth 31.39 -> 30.89 GHz at ss (17.83 -> 18.09 ps and 75.27 ->
  75.69 GHz at ff, tt within 0.07), the model's eye width 0.2616 -> 0.2611 UI at ss.

## 5 Comparator

- **The NOR SR latch repeated its last decision.** Fed straight from the StrongARM outputs, the
  held state left a pmos channel on under one side's gate, loading that output more. Fix: drive
  the latch through inverters.
- **2.9 mV of hysteresis.** Pull-downs gated straight by the StrongARM outputs, drains on q, had
  gate-drain capacitance that depended on q. Fix: a second inverter a side: under 0.01 mV, for
  1-2 ps of delay.
- **Single-decision trip points.** The first decision after .op or uic starts from another
  tail-node voltage than repeated operation. Fix: each bisection step uses the second of two
  decisions.
- **Offset before trim 32.6 mV rms** with slvt 8-fin inputs: the integration gain is about 1, so
  the latch pairs' mismatch passes almost undivided. Fix: lvt 16-fin inputs and larger latch pairs
  (10/6 fins): 20.8 mV rms (24 draws, one seed, exploration outside the benches); resolve improved.
- **Weak low trim bits.** With a binary trim, code 1 gave 0.85 mV at ff (the off switch's drain
  capacitance in series with a small capacitor). Fix: the two low bits at 1.2 and 2.1 units and
  the MSB at 17; over-weighting the low bits had made code 15 to 16 non-monotonic (-7 mV).
- **.op failed at ff with 16 comparators.** Bistable keepers and leakage-only nodes, made worse by
  `.nodeset`. Fix: `tran ... uic` in the comparator decks.
- **Offset too large for the trim (design review F6).** With a tail a side and the degeneration
  resistor between the sources, each tail's current mismatch crossed that resistor (dI x Rd / 2,
  8.9 mV a tail at +1 sigma): 27.7 mV predicted (+1 sigma a device, in quadrature), 33.4 mV rms on
  32 draws (benches/comp_mc.py, tt), against +-72 mV of trim. Fix: one tail a pair and a resistor
  in each source leg (the same degeneration, 59 mV of DC drop): the tail's mismatch is common mode
  (under 0.02 mV). 24.4 mV rms on the same draws, range +-74.4 mV: 3.0 sigma at tt, 2.3 at ff
  (22.8 mV against +-53.4 mV), not F6's 5. Left (21.4 mV predicted): the four pair devices
  (16.3 mV) and the latch (13.9 mV). Larger pairs (24/26 fins) gave 19.1 mV but doubled the
  T&H's load and took 2 mV from adc_thresholds (5.75 mV tt); larger latch pairs did not lower it
  (23.9, 23.5 mV).
- **Resolve time with diffusion capacitance and real loads (not in the tree).** With 0.0153 fF a
  fin on every drain and source (fitted from the kit's extracted inverters), the stated wire load
  on every net and comp_resolve driven through 400 ohm at vcm_lad's own common mode, resolve rose
  to 39.2 ps at tt and 54.6 ps at ss (38 and 50 budgeted), and to 66.1 ps at ss with doubled
  wires, over comparator_resolve_wire2's 60 ps (58.0 before). Cause: the latch nodes carry 0.5-1.2
  fF more and ss's common mode is 0.205 V, not the fixed 0.25 V. Not fixed: a stronger latch tail
  or a higher preamp output common mode is the candidate (signoff/pending, netlist_parasitics).
- **comp_resolve drove the comparators at 0.25 V on ideal sources (design review H6).** vcm_lad
  is 0.229 V at tt, 0.205 V at ss and 0.257 V at ff. Fix: vcm_lad from bias.sp's replica in an
  operating point with the comparators unpowered, inputs through 350 ohm and 4 fF, references
  through 150 ohm and 15 fF: resolve alone 46.29 -> 47.41 ps at ss (34.21 -> 34.62 at tt, 25.81 ->
  25.71 at ff), now the worst of comp_resolve and slice_resolve (47.27) at ss.

## 6 ADC transfer (design review F1)

- **Every threshold about twice its value.** In the assembled slice (adc_thresholds deck, tt, at
  the first cut 5b77f60; design probe of thresholds 1 and 7 only) comparators 1 and 7 tripped at
  -208.5 / +211 mV for -+90 mV. Cause: at each cmpck rise the seven StrongARM tails kicked the
  buffer outputs (the inp/inn nets) 65-70 mV up in common mode (adc_kick_cm_mv 69.9) while the 4 pF
  ladder taps stayed put; the input pair then integrated with about half the reference pair's gm.
  Fix: a static preamplifier in the comparator (signal and reference pairs on separate
  current-source tails, the latch on its two equal-load outputs): kick on the buffer outputs
  10-12 mV, trips -86.5 / +87.5 mV (tt), -85.5 / +85.5 (ff), -92 / +97.5 (ss) in the same probe.
  Tried first and dropped: slvt inputs (kick 83 mV), a ckb neutraliser (the kick is bipolar,
  -47 then +45 mV), the latch's tail split per pair (still +-139..148 mV).
- **The buffer's gain is 0.93, not 1.** With the kick gone, every trip was still 7-8 % wide
  (+-97.5 mV, tt): the T&H source follower's DC gain is 0.927 tt, 0.957 ff, 0.827 ss (its sink,
  nmos_rvt on nb_th, is in triode at the 0.17 V output CM of ss), and the ladder's 30 mV step is
  set at the buffer output. Fix: the preamp's signal pair and tail are 13/12 of the reference
  pair's (gm ratio at equal current density). Open at ss: there 0.827 x 13/12 = 0.90 leaves
  about 8 mV at thresholds 1 and 7; the output CM is low because the CTLE output CM is 0.444 V at
  ss (under its 0.45..0.55 V range), which moves only with the CTLE or the bias replica.
- **Resolve 70 ps at ss, wire x2, largest trim code, behind the preamp** (comp_resolve): the
  latch's inputs (8 lvt fins) carried half the old current, and at the trimmed trip points the
  preamp is far from balance. Fix: slvt 12-fin latch inputs, a 30-fin latch tail and 54 uA
  preamp tails: 57.2 ps (51.5 ps at trim 0).
- **The operating point of the slice failed at ff** in adc_thresholds with the bench phase low at
  t = 0 (the first design and the new one alike): in hold the T&H's hold nodes float. Fix: the
  bench phase starts high, so the operating point has the T&H tracking.
- **The deck's first run read no trips.** ngspice evaluated `if qr_{$s}_{$j} > ...` as false
  whatever the measure held, and a vector named `hi` in slice_resolve was the node `hi` after
  each transient. Fix: copy each measure into a plain vector before the test; no vector shares
  a node's name.
- **A figure named `*_error_*` failed the run**: benches/spice.py took any log line with "error"
  for an ngspice error. Fix: a printed figure line is never an error line.
- **KLU stopped the slice decks at a clock edge.** With `.options klu`, adc_thresholds and
  slice_resolve stopped at tt ("timestep too small" at 150 or 184 ps, at the first hold or
  comparator clock edge; ep/en/vck branches), while the same decks ran at tt with doubled wires.
  A 1 ps step cap did not help. Fix: the default sparse solver (the same deck ran through).

## 7 Comparator offset against its trim (design review F6)

- **Offsets in situ at thresholds 1 and 7 reached +-104 mV** (the offset bench's BEFORE and CAL of
  one threshold, die-1 at tt, on a55dfae's cells plus the split calibration: threshold 7 +70.5,
  +33.5, -104.5, -87.5 mV; two comparators saturated at +31). Cause and fix: the comparator entry
  above (one tail a pair). The same runs on 78f62f5's cells: die-1 threshold 1 +20.5, -16.5, +2.5,
  +60.5 mV, threshold 7 +1.5, -24.5, -42.5, -75.5 mV; die-2 threshold 1 -8.5, -38.5, -41.5, -20.5,
  threshold 7 -13.5, -11.5, -44.5, +27.5 mV (34.6 mV rms over the 16, mean -14 mV: the T&H and the
  ladder add to the comparator's 24.4 mV); every trim in range, the largest 23 codes (-75.5 mV).
- **Offset after trim at ss: 17.75 mV worst (row 12 mV)** (the offset bench standalone on
  4df51ab's cells, `benches/topvane_bench.py offset --corner ss`; no trim saturated). The residuals
  sit by threshold (about -10 mV at 6 and 7, +4 mV at 1). Cause: the calibration level rides on
  cal_ref's 5/7 vdd, mission on the CTLE's output common mode, 14.8 mV apart at ss (cal_levels,
  R1), and the comparator's threshold moves about 8 mV for 10 mV of common mode (comp_cm); the
  level is also ratiometric (5 % low at ss) against the ladder's fixed steps. Fix: cal_ref's level
  on the CTLE's own output common mode with V_z-referenced steps (section 8): 11.75 mV at ss in
  the CI run at 0913272. At ff on the older cells: 8.25 mV, three trims saturated (F6).
- **A seventh trim bit missed F6 at ff and broke resolve at ss** (a comparator-level study at
  19b9383's cells, decks comp_trim, comp_resolve, comp_mc and comp_cin copied for 7 bits, seed
  comp_mc_a, 32 draws; nothing committed). Candidate A: sign + 6 bits (MSB 34 cu, 8-fin switch),
  24-fin sign switches, 4-fin xp/xn resets, 48-fin latch tail, a doubled output stage: range at
  threshold 0 135 / 220 / 90 mV at tt / ss / ff, 1.10 / 1.49 / 0.79 of 5 sigma; at ss thresholds
  1 and 7 never trip at code 63 pushing outward (trips bisected to -412 / +423 mV). Candidate B
  (A with 4 kohm preamp loads): 1.29 / 1.29 / 1.04, but code 63 then fails at tt and ss too.
  Cause: the trim's reach is about 2.4x larger at ss than at ff (preamp gain 0.83 against 1.10,
  capacitors +-10 %, the latch's own spread), and the preamp's swing at threshold 1 (pa - pb
  saturates near 0.17 V at ss) cannot carry a code sized for ff. Fix: not found; a trim whose
  reach tracks the corner, or more preamp swing (signoff/pending: f6_trim_range).
- **The held input moves the trip point through the reset phase** (found in the same study): at
  ss the input held during the reset moves the trip point by +-1.6 mV at code 0 and spreads it
  5.5 mV at code 31; comp_trim's DC input cannot show it. Fix: not made; the offset
  bench measures its trip points in the assembled front end, where the effect is included.
- **comp_resolve aborts instead of printing 1e6** when a comparator never toggles q: its later
  meas statements fail and benches/spice.py stops the run. The figure is then missing, which fails
  the bench (never a pass), but the deck's own wrong-decision figure is never printed. Fix: not made.
- **offset_residual missed on three of eight dies at tt** (die-5 14.25, die-6 26.75, die-7 24.25
  mV worst; the offset bench standalone on die-3 to die-8 at a69bbe5, beside die-1 and die-2 of the
  CI run at c0d6418, 7.75 and 5.25 mV). The misses are gain errors between calibration and
  mission, opposite at thresholds 1 and 7 on every slice of a die, and they come with the largest
  gaps between the die's vcm_in (the mission common mode of this bench, bias.sp's replica, 0.453
  to 0.547 V over the eight dies) and cal_ref's 5/7 vdd (0.500 V). Cause: design review H5 (the
  calibration level does not follow the die's common mode; the CM replica's devices are not sized
  for mismatch). Fix: not made (cal_ref centred on the CTLE's own output common mode and the CM
  loops resized, with every corner in CI). The CI seeds die-1 and die-2 sit 17 and 2 mV off.

## 8 Calibration at each threshold (cal_ref, design review G3)

- **The level took 40 ns to come down on entering cal.** The first cal_ref (R_u = 100 ohm, 1 pF
  from each tap to vss) read -82.2 mV for -90 at j = 1 40 ns after cal rose (a design run of
  cal_ref alone on ideal hold stand-ins): the taps' common mode comes down from vdd through the
  string's 2.3 kohm onto all seven grounded capacitors (a 16 ns time constant). Fix: R_u = 50 ohm, 0.25 pF to vss
  a tap, and the decoupling that a cal_thr change needs put across each mirror pair (floating),
  where the line charges land.
- **A cal_thr change left the level 0.25 mV off for 3 ns.** cal_levels (tt) with 3 pF across each
  pair: 0.40 mV off the ideal 1 ns after the change 6 -> 7 and 0.24 mV at 2.9 ns, a tail of about 3.8 ns from
  the outer pair's 784 ohm; the deck's first settling figure read 0.0625 ns all the same (see the
  next entry). Fix: 6 pF a pair (0.2 mV differential dip), the mux's pmos 8 -> 12 fins and the
  T&H's tie 2 -> 4 fins: 0.45 ns at tt, 0.70 ns at ss (1.1 ns at ss before).
- **Two deck figures that read what they were not.** In cal_levels `if abs(x[n] - y[4*m + $k]) gt
  0.25` was never true (ngspice's if took the expression wrongly, silently), so the settling read
  one sample interval while the waveform was 8 mV off at 200 ps; and `vector(7)` is 0..6, not
  zeros, so the running sums gave cal_level_2_mv = -53.1. Fix: the difference into a variable
  first, then `if dv gt 0.25`; `vector(n)*0`. Both checked against the written waveform.
- **The deck with four whole slices cost an hour.** cal_levels with four adc_slices (28
  comparators) ran about 70 CPU s a simulated ns (53 ns). Fix: the four T&Hs with their clkbufs
  and the comparators as loads (adc_thresholds keeps their kicks), breakpoint-free phases and KLU:
  about 7 CPU s a ns, 38 ns in cal and 2 ns in mission.
- **ff stopped with "timestep too small".** At ibias 0.6 ns into cal_levels' cal transient at a
  5 ps cap (it passes at 3 ps, the cap now); at cal_ref's cp3 when a 20 ps edge of cal switched
  the 512-fin footer's gate (cal_ref_op; a 200 ps edge or gear passed). Fix: the 3 ps cap; the
  footer's gate through 10 kohm (the cal net's driver no longer sees it); cal_ref_op steps
  cal_thr in one transient (a sweep of .op at each j failed gmin and source stepping at j = 4, 5).
- **Open: R1 at ss.** cal_levels gives the buffer outputs' common mode in cal 14.5 mV under
  mission at ss (4.8 tt, 3.3 ff; R1 asks 10): the CTLE's output CM sits 8.4 mV over 5/7 vdd at ss
  (slice_r1: 6.99 mV at the buffer, tracking) and the hold edge's charge injection lifts the held
  common mode a further 7.5 mV (3.3 mV at tt), which a tie in cal does not have. Not fixed: the
  level's common mode is 5/7 vdd by design (cal_ref's ports carry no vcm_in).
- **Open: entering cal.** The level is 0.25 mV from its value 38 / 49 / 62 ns (ff / tt / ss)
  after cal rises (cal_ref_op); offset_cal raises cal and cal_thr = 1 together and sums its first
  word 875 ps later, when the level is still 82 mV short at tt. A string that carries no mission
  current cannot get there in 875 ps; the wait belongs in offset_cal (rtl/, not this branch).
- **The lane's calibration transient failed its own settle check (75 mV).** CI at 931707c: the
  lane at tt stopped after its calibration transient ("the calibration level moved 75.114 mV
  while offset_cal counted words"); the offset bench runs the same check. Cause: each
  threshold's window ran to the posedge that sees cal_thr move, so its last cycle already held the
  next level (the check had only run on the cells before the calibration path, whose level never
  moved). Fix: the window ends a cycle earlier; on that run's own waveforms the check then gives
  0.27 mV, in the cycle before comparator 1's first counted word (entering cal kicks the string
  three times harder than a cal_thr step, tail about 1.2 ns): the entry hold grows from 2 to
  4 ns (not yet rerun).
- **The level sat on 5/7 vdd while mission sat on the die's CTLE (design review H5).** An .op of
  bias, rx_term, ctle and cal_ref at tt put the CTLE's output common mode at 0.475, 0.502, 0.500,
  0.431 and 0.482 V on die-1, die-2, die-5, die-6 and die-7 against the old level's 0.500 V, and
  the level followed vdd (4.5 mV at j = 1, 7 at ss). Cause: a device-free string across the supply,
  and decks that calibrated on vcm_in, a replica, so no bench saw the gap. Fix: the level centred
  by a servo on the CTLE outputs' resistor average (c0 within 3.9 mV at tt, 6.9 mV at ss on those
  dies), its steps from a V_z reference of the ladder's kind, and the CTLE in every deck that
  calibrates or measures. That cal_ref (commit d255675) entered the cells with the nulling
  resistor below, after the offset bench ran on it at tt, ss and ff.
- **The first V_z reference lost its loop at ss.** The same .op without mismatch gave j = 7 at
  80.7 mV at ss (R_ref 2.41 kohm), R_ref's node 28 mV under V_z. Cause: at 105 C the slvt pmos
  pair of the V_z OTA had 25 mV of Vsd (its tail node at 0.247 V) and the centre servo's slvt
  pair 50 mV of Vds. Fix: rvt input pairs, lighter load degeneration and R_ref 2.44 kohm.
- **Levels 6 and 7 wrong in cal_levels (82.2 and 80.5 mV at tt).** The .op at j = 1 and 7 had
  passed. Cause: the V_z OTA's second-stage source was named s2, the decoder's select of j = 6, so
  the select line drove that source. Fix: the net renamed (sv2); cal_ref alone on hold stand-ins
  then steps -90.3 to +90.2 mV at tt, and the .op gives j = 7 at 89.7 / 90.3 / 91.0 mV (ss / tt /
  ff).
- **The V_z loop oscillated at ff.** cal_levels at ee39a18: tt and ss held every level within
  0.25 / 0.55 mV, settled in 1.26 ns and kept the buffers' common mode 5.1 / 8.8 mV from mission;
  ff read 87.0 mV at j = 7 (cal_level_error_mv 11.1, never settled), and cal_ref alone on hold
  stand-ins at ff showed R_ref's node swinging about V_z with a growing amplitude (0.2 mV at 2 ns,
  10.7 mV at 20 ns). Cause: the Miller capacitor's right-half-plane zero, gm / Cc of the
  degenerated second stage (about 0.3 mS on 2 pF, 24 MHz), sat at the loop's unity gain. Fix
  (2b1ebb1): 4 kohm in series with the Miller capacitor, over 1/gm of that stage; cal_ref alone
  then holds R_ref's node steady at -0.18 / -0.36 / -1.41 mV from V_z at ff / tt / ss, and
  cal_levels at ff gives 0.95 mV of level error and 1.01 ns of settling once the deck carries
  rshunt (without it the ff operating point stopped at ibias, as H13's did).
- **Open: the level's spread is the bias unit's.** On those five dies j = 7 sits +3.6 to -3.2 mV
  from 90 at tt. Cause: bias.sp's unit diode (Nm0, 5 fins, 13.4 mV sigma) sets V_z's feed current,
  and 1 sigma there moves V_z by 2.4 %; the ladder's V_z moves with it. Fix: not made (the unit
  diode sized for mismatch in bias.sp).
- **The level still moved 0.096 mV while counted at tt.** On the cells with the new cal_ref the
  offset bench's die-1 and die-6 at tt (wip-h5b at e598edd) both gave 0.0958 mV at threshold 7
  against the check's 0.1 mV, falling 22 % a cycle from the first counted word (ss 0.069 mV with
  its 12-cycle hold, ff 0.033 mV). Cause: the string's slow tail after the 30 mV step to j = 7.
  Fix: the hold after each cal_thr change is 10 cycles at tt (8 before), about 0.06 mV left.

## 9 Integration of the new front end

- **slice_r1 lost its ff operating point.** With the comparators' preamps (analog/comparator.sp)
  the blocks bench stopped at ff and ff with doubled wires: "singular matrix: check nodes
  n.xs.xth.ndpp#di", dynamic gmin stepping failed, "Transient op failed" (signoff sim blocks
  --corner ff). Fix: `.options klu` in slice_r1.sp, an operating-point deck only: r1_buf_cm 0.2574
  V in mission and in cal at ff (benches/spice.py slice_r1.sp --corner ff); `.options rshunt=1e12`
  found the same point.

## 10 Channel

- **Dielectric loss came out zero.** Subtracting the complex Debye value at the reference
  frequency cancelled the loss term. Fix: subtract only its real part.
- **A grating from lumped loss.** Loss lumped every 32 ps made a periodic structure with a stop
  band near 15.6 GHz: -17.5 dB at 8 GHz and Zdiff 44 ohm at 16 GHz. Fix: smaller lumps, spaced
  alternately 3 and 5 sections.
- **FEXT 1 dB off.** The model kept small negative second-neighbour mutual capacitances (from
  inverting the thin-wire L) that the netlist writer dropped. Fix: the model sets them to zero and
  both share one C.
- **Reflections from moved DC resistance.** Moving R_dc to the line ends to save equations gave
  +-0.3 dB ripple every 2 GHz and Zdiff 108 ohm at 4 GHz. Fix: R_dc back inside each lump.
- **Skin lumps added loss.** Each lump, about 0.2 of Zdiff, added 0.5 dB at 8 GHz and 2 dB at
  16 GHz. Fix: each lump's internal inductance at 25 GHz moves into the plain sections (at 16 GHz
  the lump section's L matrix was not positive definite; the generator now checks it).
- **Too costly a ladder.** The first ladder (3600 equations) would have cost 110 CPU s per 500 UI.
  Fix: 254 ps of delay, 4 ps sections, fewer lumps: 2041 equations, 54 CPU s.
- **FEXT could not reach -30 dB** at a 550 um pair pitch, even with zero mutual capacitance. Fix:
  a 317 um pitch.
- **A measure the runner could not read.** `meas ... max` prints `at=` after the value. Fix: echo
  the figure.
- **Segment history.** A segment whose transmitter held bit i0's level before its start carried
  that wrong history through the channel's long skin tail (a step still lacks 6 % of its final
  value 96 UI later): about 11 mV at the channel output after 96 UI of PRBS7. Fix: before t0 the
  transmitter holds the mean of the 1024 bits before i0 (0.4 mV).

## 11 Logic

- **FFE: X on symbol 0 of the first word.** The previous-symbol register loaded from a word
  register not yet loaded. Fix: hold count 3 (x = -1) until the first word arrives.
- **Lane replay: symbol 0's decision was X.** rst_n set to 0 by an initialiser at time 0 gives no
  negedge, and clk_core has no edges in reset, so its flops were never reset. Fix: the bench
  asserts rst_n with an edge at 1 ps.
- **FFE rewrite: wrong sign extension.** The 16x-level term was 10 bits, zero-extended (y = -688
  for 336). The FFE and rx_core tests caught it. Fix: 11 bits, sign-extended.
- **rx_core test channel too easy.** The first ISI channel (post-cursor 0.45) was open without
  equalisation, so the test could not show the taps working; its guard assertion failed. Fix: a
  channel (0.2, 1, 0.7, 0.2) at 55 mV: 162 errors raw, 0 equalised.
- **Checker window test with wrong boundaries.** The test assumed words 10 and 11 in different
  windows, but a relock at word 4 had moved the window edges. Fix in the test: words 11 and 12
  (RTL and model agreed every cycle).
- **Deserialiser alignment.** The first drive timing put 4 padding symbols at the start of the
  first word. Fix: symbol 0 held 4 slots earlier; test_rx_deser checks it.
- **Lint false positive on the LFSR loop.** Verilator's ALWCOMBORDER on a module-level vector inside
  the unrolled loop. Fix: a local variable, and a lint pragma in prbs_chk.
- **regs test wrote a status input in the ReadOnly phase.** test_regs_ro_follow_inputs failed
  ("Attempting settings a value during the ReadOnly phase"): the APB master returns from a
  transfer inside ReadOnly (it samples pslverr and prdata there) and the next round set the
  inputs at once. Fix in the test: one idle cycle (a falling edge) before new status values.
- **offset_cal: its test let a stale word through.** The test's comparator bank dated the word
  sampled at edge n as put on sym at edge n, one cycle late, so SETTLE = 1 (words mixing two
  trial codes) passed all 6 tests. Fix: the word sampled at n was put on sym at n - 1, and every
  summed word is checked against rx_deser's 50 UI latency; SETTLE = 1 now fails all 8
  (`tb/offset_cal_params.py 6,1,4`), SETTLE = 2 passes.
- **offset_cal missed 500 MHz at SS.** First cut (ddec2b4), tb/sta_offset_cal.py (RVT, placed,
  buffered, no routing): setup slack +260.5 ps TT, -631.4 ps SS. Cause: count, adders, the next
  mid's adder and its sign-magnitude conversion in series in one cycle. Fix: every candidate
  code from registers beside the count, an input stage for the count: +897.7 / +336.1 ps.
- **sslms: cp1 never found its own value.** With the regressor a_{k-1} for cp1 (cp1 -= mu
  s_k a_{k-1}) and h1 (h1 += mu s_k a_{k-1}) every word moves both by the same amount in
  opposite directions, so cp1 + h1 stays where it was loaded: on h = (0.1, 1, 0.35, 0) x 2 LSB
  the loop from zero taps ends at cp1 -5, h1 4 against zero forcing's 0 and 22.4
  (test_sslms_closed_loop_no_h2, models.SsLms with cp1_lag=1). Fix: cp1 adapts on the second
  post-cursor, regressor a_{k-2}: over words 1024..1535 the DUT holds cp1 within 0.0 and h1
  within 2.4 of zero forcing.
- **dfe: z and the offset slowed the decision loop.** Selecting z with the 32-select chain
  (12 more loads on every chain node) and subtracting the offset ahead of every compare took
  the worst setup arrival from 1888 to 2719 ps at RVT TT (4150 ps at RVT SS; tb/sta_logic.py dfe,
  pre-route, 2000 ps clock). Fix: six per-word thresholds registered from the tap ports, one
  compare a symbol, and a 5-level prefix scan for the loop: 1174 / 1792 ps (the dfe before
  that change: 1888 / 2866 ps, 900 ps short at RVT SS).

## 12 Logic repairs (design review F7, F8, F9)

- **F7: a 62.5 ps hop in rx_deser.** Slice 2 moved from ck_ph[3] to ck_ph[0] one UI after its
  capture: -15 ps (tt) and -56 ps (ss) of slack with RVT flops (the review's OpenSTA run). Cause:
  every slice was retimed into ck_ph[0] at 4 GHz. Fix: each slice captures and demultiplexes 1:8
  on its own phase; clk_core takes the 2 ns-still hold registers as a multicycle path (750..937.5
  ps), strobes cross phases in hops of 125 ps or more (test_deser_hop_lengths measures them).
- **F8: rx_clk stopped in reset.** rst_n cleared the divider, so clk_core had no edge while rst_n
  was low. Fix: only por_n clears the divider; test_rx_clk_runs_in_soft_reset counts 10 rx_clk
  rising edges in 18.75 ns of rst_n low (Icarus, `make logic`).
- **Soft reset moved rx_valid between rx_clk edges.** The first F8 cut still cleared the clk_core
  flops asynchronously from rst_n: rx_valid fell at 31.2775 ns of the test, off every rx_clk edge
  (test_rx_clk_runs_in_soft_reset). Fix: rst_n caught by one asynchronously cleared flop and
  synchronised to clk_core; only por_n clears asynchronously.
- **prbs_chk counted errors after a sel change.** Locked on PRBS7 and switched to PRBS15 while
  enabled, it predicted the new polynomial from the old register: 7 errors and one relock
  (test_sel_change_clears_lock on the previous RTL). Cause: no change detection on sel. Fix: sel
  one cycle late in sel_q; a difference clears lock and window, counts nothing, checks no word.
- **F9: the logic runner passed failing tests.** A test with decorator arguments and `assert
  False`, and a skipped test, gave "3 passed, 0 failed" and exit 0 (review); the previous runner
  on tests/test_run_logic.py's planted copy of test_prbs_chk.py: "10 passed, 0 failed", exit 0. Cause: test names came from a
  regex that saw only a bare `@cocotb.test()`, and a skipped testcase (no failure element) read as
  a pass. Fix: every testcase of results.xml counts, a skip fails, totals must equal cocotb's own
  summary line; tests/test_run_logic.py plants both cases in a copy of a test module.
- **The runner printed nothing under pytest.** Run from tests/test_run_logic.py, cocotb's runner saw
  PYTEST_CURRENT_TEST, judged the results itself and called sys.exit ("ERROR: Failed 1 of 12
  tests." on stderr, empty stdout); it does the same on any simulator failure. Fix: the runner
  drops PYTEST_CURRENT_TEST and catches SystemExit, which then fails the unit's tests.
- **rx_deser's strobes in the first timing estimate.** Mapped without placement or buffering, the
  same-phase paths failed by -252.7 ps (RVT TT): each ld_k flop drove 112 enable pins (QN 400 ps).
  Eight copies of ld_k a slice in the RTL were merged back into one by Yosys (opt_merge, `keep`
  on the register did not stop it) and were dropped. Fix: the estimate places the cells and
  buffers high-fanout nets as the flow will (tb/sta_rx_deser.py): +3.5 ps worst at SLVT SS.
- **rx_data and rx_err unknown after power-on.** test_reset_outputs_resolvable, which checks
  every output port of rx_core for X or Z on every half cycle from power-on, found rx_data and
  rx_err unknown for the first cycles. Cause: dfe's d and err had no reset and loaded on every
  cycle. Fix: both cleared by rst_n and loaded on valid words only.
- **A register calibration in MISSION counted errors (design review H2).** With the hold tied off,
  CMD cal_start in MISSION counted 595 errors and 85 relocks. Fix: while offset_cal is busy, and
  16 cycles after, sslms freezes, prbs_chk skips the words (staying in phase) and, for a register
  calibration, seq's counts stop: 0 errors, 0 relocks.
- **The logic bench doubled in cost with seq's start-up wait.** The lane replay's runs each
  simulate 100,000 clk_core cycles of WAIT (1,095 CPU s for 8 tests). Cause: the replay shifted a
  168-bit trim history every UI. Fix: a ring written only while cal is high (435.8 CPU s); the
  logic bench is still 1,077 CPU s against 580 before.

## 13 Logic: eye scan (rtl/eye_scan.sv)

- **Synthesis of the first count stage did not finish.** The first eye_scan took its symbols with
  an if inside the 32-symbol loop (rank, compare, then a conditional add of the count and of the
  mismatches a symbol); `yosys ... synth -top eye_scan` kept yosys-abc busy for 10 minutes (killed).
  Cause: 64 chained conditional 6 b adders, each behind a compare on the chain. Fix: a take mask
  from the ranks, count = min(eligible, remaining), a popcount of mismatch & take: ABC in 1 s.
- **Setup failed at RVT SS, 500 MHz** (tb/sta_eye_scan.py): -433.2 ps through the 32-step rank
  chain, then -248.9 ps through left -> min(left, 32) -> popcount -> 32 b mismatch add (an
  unplaced OpenSTA run had first shown -533.8 ps at RVT TT through n_bits - bits, a 32 b ripple).
  Fix: left = n_bits - taken as its own register, ranks in two levels (byte chains plus byte
  offsets) in stage 1, a third stage for the count adds (latency 3): +302.3 ps at RVT SS.
- **A test could not see a missing stop.** test_gaps_and_zero_count asked for 120 bits from 6
  words of about 16 eligible symbols each, so the stop never came; a mutant without the exact
  stop passed it. Fix: 80 bits (the stop falls inside a word); the mutant then fails 5 of 7 tests.

## 14 Logic: rx_core wiring (rtl/rx_core.sv, tb/test_rx_core.py)

- **A CMD write held the lane in soft reset.** test_apb_errors_and_soft_reset: rx_valid and
  seq's state stayed 0 for 16 cycles after CMD soft_rst (test_seq_timeouts: seq restarted CAL
  every cycle after seq_start). Cause: the test's APB master held psel & penable after the access
  phase, so regs took the write, and its pulse, every cycle. Fix: the master idles after a write;
  rtl/README.md warns a host.
- **The second eye-scan point read 7 mismatches in 0 bits.** test_bringup: SCAN_STATUS was read
  in the cycle of scan_start's pulse, so it returned the previous scan's done and the counts
  were read mid-scan. Cause: the poll's setup phase sampled the status before eye_scan took the
  start. Fix: two idle cycles after the CMD write before polling (said in rtl/README.md for a host).

## 15 Training on the 20 dB channel at gain -20 % (tb/test_rx_core_train.py)

- **3 errors in 33,056 mission bits** (test_train_20db_gain_0_8; the CI runs at 4df51ab and
  931707c): seq reaches MISSION and the taps converge, but sslms settles at h1 15, c-1 0, level
  64, offset 2 where zero forcing is h1 7, level 66, c-1 -1. Attempt 1, c+1 enabled (LMS_CTRL
  0x1F01, a test copy): h1 18, c+1 1, still 3 errors. Cause: with small side taps z moves in steps
  of one code (32), so every sign-sign sum is a staircase in the taps, flat between quantiser
  edges, and the loop stops on an edge where gear-3 mission steps move counts 3 and 4 between the
  0 mV and +-30 mV comparators. rx_core's loop in Python (models.SsLms, bit-exact with the RTL
  trace) gave 144 errors in 692,544 bits on the 3-bit codes and none on unquantised samples;
  clipping, TO_TRAIN 8192 and the gears did not move it; fixed taps 0 0 15 offset 2 gave 3 errors
  where the link model predicts 3.6. Fix (attempt 2): sslms dithers its error slicer by one code
  while it adapts (err_level = level + u, u uniform -16..15 from a PRBS15): the case ends TRAIN at
  -1 0 8 66 5 with 0 errors, and the logic bench passes 104 of 104 (b073647). The loop settles at
  the linear taps, not the widest eye's.

## 16 Lane bring-up (design review R3; tb/lane_replay.py)

- **sslms on the lane's codes: cp1 and h1 ran to their rails.** On the link model's lane (16 dB
  channel, both aggressors, the CTLE fitted to ctle_ac.sp at tt, the best post-equaliser instant)
  with LMS_CTRL at its reset value (every tap adapting), TRAIN took cp1 to 28 by its gear step
  and h1 to its rail 127; the held-out bits gave 113 checker errors, 4 relocks and seq MISSION ->
  LOCK three times (`python3 tb/test_lane_replay.py --lms-ctrl 0x1F01`). Cause: cp1 adapts on
  a_{k-2} through the first post-cursor (16 p_2 + cp1 p_1 = 0), and this CTLE leaves p_1 at
  -2.0 mV against a 103 mV cursor (codes: x cursors 0.079, 6.36, -0.075, -0.19 from a_{k+1} to
  a_{k-2}), so cp1's correction has the wrong sign and grows without bound. Fix for the lane
  (registers only; rtl/ unchanged): LMS_CTRL = 0x1D01, cp1 held at 0: cm1 0, h1 0, level 112,
  offset 0 at the end of TRAIN (the codes' zero forcing -0.10, -1.55, mean |z| 102.4), 0 errors
  in 2112 held-out bits (test_bringup_link_model). The same on the logic bench's model-made
  codes (tb/test_rx_core_train.py): at 16 dB, gain 0.8 / 1.0 / 1.2, h1 ended on its +127 rail and
  cp1 at 28-31, 468 to 1159 direct errors. Design fix (rtl/regs.sv): LMS_CTRL resets to 0x1D01,
  en_cp1 = 0 (with h1 on the first post-cursor, c+1 is redundant; a host may enable it where the
  first post-cursor is positive, as rx_core's test_bringup does); the time-outs reset to the
  architecture's budgets (TO_CAL 4096, TO_TRAIN 2048, TO_LOCK 256; they were 2^20, 2^16, 2^12).
  After it the three 16 dB cases pass; 20 dB at gain 0.8 keeps 3 errors in 33,056 bits.
- **The ff operating point with the calibrated trims (design review H13).** The balance point and
  the segments' operating point failed at ff (singular matrix, then timestep too small at ibias),
  even with rshunt. Cause: a calibrated trim's open side is defined only by leakage. Fix: the
  balance point uses trims at code 0 (trims switch only capacitors) and the ff segments raise their
  set trim bits in their first 20 ps; checked on one short segment, no full ff lane since.
- **Inner trip points cannot be measured from the transistor stream.** With training on the model,
  the model's codes need each slice's trip points, and at tt no held value fell between -60 and
  +45 mV, so comparators 3-5 had 86.7 mV wide bounds. Fix: each trip point is the point of its
  measured bounds nearest its calibration level.

## 17 Link model

- **The CTLE fit took 50-80 s a corner.** ctle.from_file on the tt, ss and ff ctle_ac.txt: four
  orders, six starts and up to 4000 evaluations each, all run. Fix: orders tried from the lowest,
  the first within 1 % over 1 MHz..32 GHz kept, three starts: 0.06 s, worst error 0.01-0.04 %.
- **Least-squares taps left a BER floor of 1e-5.** At tt, phase 0, the lane's fit on 3-bit codes
  gave h1 = 21 against a 2.5 mV post-cursor and no instant under 1e-9 (stat bathtub). Cause: c+1
  x_{k-1} and h1 b_{k-1} both cancel the first post-cursor, so the fit trades one for the other, and
  the 30 mV levels hide the rest. Fix: an integer pattern search (8, 4, 2, 1) for the widest eye.
- **The tap search stuck at zero width.** ff, aggressor phase 0.5 UI: 0.012 UI against 0.32 at the
  phases either side (blocks_figures sweep). Cause: the least squares started at h1 = -21 (the
  wrong sign) where every neighbour also had width 0, and the mean log BER gave no way out. Fix:
  starts from the codes' and the samples' least squares, zero forcing and no taps, the best kept;
  the least log BER as the second criterion: 0.32 UI.
- **blocks_figures took 55 CPU s of its 60.** The contexts (victim means, crosstalk cursors) were
  recomputed for every tap candidate, and the code sums gathered an 8 x 8 table a context. Fix:
  contexts cached by instant, the sums as one matrix product, channels built once a run: 32-44 s.
- **The lane cost 5.6 CPU s a UI (design review F3).** Cause: PWL and PULSE corners forced 68
  time points a UI, and the solver was Sparse. Fix: breakpoint-free phases and transmitters (B
  sources, benches/stimulus.py), KLU in the lane's decks, a 1.5 ps cap: 3.01 CPU s a UI at tt,
  still 0.01 over G1's 3. The channel's own transient (next entries) closed it
  (doc/datasheet.md, section 4.2).
- **A 2 ps step cap missed the 1 ps reference window at tt.** The first lane with breakpoint-free
  sources at 2 ps (check stream, `topvane_bench.py lane --corner tt --stream check`) was 2.03 mV off
  at the CTLE output (limit 2) and 0.90 mV on held values. Cause: the error peaks 45-60 ps after
  each phase edge, when a T&H's switches close onto the CTLE output (a ~3 ps charge sharing) that
  a 2 ps trapezoidal step does not resolve; trtol 1 or 2 did not shorten the steps there. Fix:
  1.5 ps (0.85 / 0.43 mV at tt); 1.75 ps (1.42 / 0.64 mV at tt) was 1.10 mV off on held values at ff.
- **The lane's step error came from the channel, not the receiver.** The 1.5 ps cap left the lane
  at 4.06 CPU s a UI in CI (row lane_cpu_per_ui, max 3), and the entry above blamed the T&H's charge
  sharing. Breakpoints 33-36 ps after each phase edge (where the error rose, after the comparators'
  clock edges) took the 2.5 ps run only from 4.97 to 4.69 mV off the 1 ps reference at the CTLE
  output (tt, the reference window of the CI run at 7065791, benches/lane_step_scan.py); Gear of
  order 2 to 4 was 16.9 mV off. The error scaled as h^2 and sat on the CTLE output's steepest
  edges: a time shift of about 0.1 ps. Cause: the trapezoidal rule warps each frequency,
  w -> (2/h) tan(w h / 2), so a line of delay T arrives late by T (w h)^2 / 12; with the channel's
  254 ps in the same transient that is 0.12 ps at 8 GHz and h = 1.5 ps. The channel alone at 0.25,
  1, 1.5 and 2.5 ps (50 ohm and 150 fF far ends): 0, 0.30, 0.70 and 1.96 mV apart at the far end.
  Fix: each segment runs the channel first, on the receiver's linear input, at 0.5 ps (0.15 CPU s
  a UI), and the receiver after it with each pad driven from e = v + 50 ohm x i through 50 ohm
  (topvane_bench.py, channel_deck); the reference window runs the channel at 0.25 ps and the
  receiver at 1 ps. Against it the receiver at 2.5 ps is 1.56 / 0.65 mV off (CTLE / held) at tt,
  0.81 / 0.49 at ss; the old single transient at 2.5 ps was 4.97 / 1.46 at tt.
- **ff needs a shorter step than tt and ss.** With the channel split, ff at 2 ps was 1.78 / 1.31
  mV off (held values over 1 mV), at 2.25 ps 2.46 / 1.76, and at 2.5 ps ngspice stopped with
  "timestep too small" (the segment reran at 1 ps). Cause: the fast corner's edges are the
  sharpest, and the trapezoidal error grows with them. Fix: each corner has its own cap (STEP in
  topvane_bench.py), the one that passes its reference window; the cost gate is at tt.
- **The reference window flagged two legitimate code flips.** At 2 ps comparators 3 and 5 decided
  otherwise than at 1 ps on held values of -65.3 and +64.4 mV, 5 mV from the nearest nominal trip
  point (+-60); the tt lane at 1.5 ps sees them trip at -64.8 and +64.6 mV (nominal -30, +30).
  Cause: referred to the hold capacitor the trip points are about 2.2x nominal (design review F1).
  Fix: the lane prints the trip points it sees and takes measured ones (--trip-points FILE or run).
- **The trip points differ by slice.** In the ff lanes at 1.75 and 1.5 ps (check stream) slice 2's
  comparator 3 decided otherwise than at 1 ps on a held value of -77.2 mV (0.02 and 0.15 mV apart),
  1.5 mV from the -75.8 mV that all slices' decisions pooled show. Cause: each slice's comparators
  trip apart (slice 2's bracket: -77.2 to -72.3 mV). Fix: `--trip-points run` guards each slice's
  own bracket by 1 mV; F1's measured trip points should be per slice and comparator.
- **Secondary model figures differed between two CI runs of the same code** (4df51ab and
  c0d6418, the same cells and model): at ss the eye without the quantiser 0.441 against 0.237 UI,
  at ss_wire_2 the budget's residual ISI 34.9 against 20.1 mV and its quantisation line -8.2
  against +5.5 mV, while eye_width and every measured block figure agreed to the printed digit.
  Two standalone blocks runs at ss on c0d6418 equal that run's figures exactly. Cause not
  established (the earlier clone's package versions were not recorded); a fix is not made.

## 18 Offset bench (benches/offset_bench.py, benches/offset_ctrl.sv)

- **KLU crawled at the first decisions.** The first offset deck (tt, no mismatch, levels 0)
  took steps of 1e-14 s from about 350 ps on and never got further; the same deck with the
  default sparse solver ran. Cause: the levels were VCVSs fed from a VCVS copy of vcm_in; with
  a fixed common mode instead, or B sources, KLU ran. Fix: B sources that read v(vcm_in) itself.
- **KLU's operating point failed.** With the bridges of the controller in the deck, with or
  without mismatch, the Newton iterations found the matrix singular at BSIM-CMG internal nodes
  (#t, #di), and gmin stepping, source stepping and the transient operating point all failed;
  the sparse solver reached it only by source stepping, in 85 CPU s. Fix: `.options rshunt=1e12`
  (1 pA a volt on every node: 0.01 uV on a 10 fF hold capacitor in 100 ps): the operating point
  in about 10 CPU s under KLU.
- **The controller read the comparators 1 ns late.** In the first d_cosim test every input
  change reached the Verilog 1 ns after the analog crossing: adc_bridge's default rise and fall
  delays are 1 ns. Fix: 1 ps on every bridge and on d_cosim.
- **Times 1000 times too large in the model bench.** `%0t` prints in the simulation's
  precision, which the behavioural model's `timescale 1ps/1fs` made femtoseconds. Fix: the
  controller prints $time as an integer (its own unit, ps).
- **The check lane never reached MISSION.** A check-stream lane (tt, no mismatch, 128 symbols
  of training and 128 after) trained, locked and counted 0 errors in 96 bits, but its verdict
  failed: seq went reset -> cal -> train -> lock and stopped there. Cause: after training the
  stream held 4 words; the checker takes one to lock and seq's LOCK needs LOCK_HOLD = 8 locked
  words before MISSION (the short stream, 256 + 256 symbols, had 8). Fix: every stream leaves
  >= 12 words after training (stream_rules): short 128 + 384, check 64 + 384.
- **A one-transient offset bench (not in the tree).** Four failures while building it: d_cosim
  passes on only value changes, so a controller state set at declaration never reached the deck
  and the whole calibration ran in mission (fix: set it 1 ps in); Icarus took an edge of any bit
  for `@(posedge ck[k])` with a variable k, so bisections read a slice period early (fix:
  constant-select tasks); `stop when v(done)` on an unsaved node printed "no such node" every step
  (fix: save it); and the operating point in cal is not the clocked steady state, so the level
  moved 0.4-0.7 mV once the clocks started and failed the 0.1 mV settle check at every corner (fix:
  an entry hold of 7 / 9 / 6 cycles at tt / ss / ff, sized from those runs' waveforms and not yet
  run). It stays out of the tree until a run passes its settle checks and keeps the residual.

## 19 Benches

- **A second operating point loses the first one's vectors.** In slice_r1 the mission values
  were read after the cal `op`, which opens a new plot. Fix: read them as op1.<name>.
- **Power of an unsaved node.** The lane's power line used v(vdd), not saved under `save`, and
  ngspice refused it. Fix: the corner's vdd through .csparam.
- **rx_afe unpowered in the lane.** The lane's first short run drew only the bench's 50 uA from
  vdd and every comparator sat at 10 mV: on rx_afe's 206-node instance line ngspice took the top
  node `vdd`, also the name of a `.param`, for the parameter itself and made a node `{vdd}`
  (seen with `listing e`); short instance lines with the same node were not affected. Fix: the
  lane's supply node is `vsup`.
- **The lane's operating point failed.** With the bench phases at 0 at t = 0, two slices start
  in hold; their hold nodes (and the T&H's dummy devices on them) have no DC path, the matrix is
  singular, gmin and source stepping fail and the transient aborts. A 1 Tohm shunt on every node
  (`rshunt`) did not reach the devices' internal nodes and failed the same way. Fix: each bench
  phase is written as its low pulse, high before its first falling edge, so every T&H tracks at
  the operating point (benches/stimulus.py, clock_lines).
- **The lane cost about 6 CPU s a UI.** ngspice caps its time step at the print step when no
  maximum is given, so `tran 1p` forced steps of 1 ps or less (1200 points a ns) whatever the
  error control allowed; looser tolerances did not change the count. Fix: `tran 3p` (2 ps on
  average, 1.6 times faster at the same tolerances). Caps of 5 and 6 ps stopped with "timestep too
  small" at the bias current's node within the first 200 ps and were not taken.
- **R1's operating point failed at ff.** The seven comparators' SR latches (with keepers) are
  bistable, and the .op of the slice found no solution at ff ("timestep too small"); raising gmin
  did not help. Fix: `.nodeset` of each latch's q low and qb high in slice_r1.sp.
- **A lane segment stopped at ff.** One segment of the ff lane stopped at 3.77 ns with "timestep
  too small" (ngspice names the first free node, ibias); the same deck with more Newton
  iterations a step (itl4 = 100), with 1 pF on ibias, or with Gear integration stopped at the
  same instant or sooner. Fix: a segment that ngspice cannot carry at the 3 ps step cap runs once
  more at 1 ps; the lane prints how many did (lane_segments_rerun_at_1ps).
- **The 3 ps step cap is not exact at ff.** In the ff lane one segment was rerun at 1 ps (see
  above) and its seam with the next segment, run at 3 ps, came to 3.19 mV at the CTLE output and
  did not decay with warm-up, while seams between segments both at 3 ps stayed under 0.25 mV; the
  lane's seam rule (R11) failed the run. Open: the step cap (or the error control) that keeps the
  CTLE output within 1 mV of a 1 ps run at every corner is chosen with the corners work; until
  then the ff lane stands in signoff/pending.
- **The CI run at 766ca63 failed on its own pending list.** The sign-off verdict was SIGNOFF FAIL
  with one failed item, "nothing fails under the pending row topvane:spec:lane_cpu_per_ui": the
  lane cost 2.814 CPU s a UI at tt (row max 3), met, while the row still stood pending. Cause: the
  estimate for CI scaled the check runs' 2.28-2.46 CPU s a UI (three or four runs at once) by the
  1.35 that 7065791's CI showed against a quiet machine; in that CI about 18 ngspice runs shared
  the 8 cores (each had about 41 % of one) and the lane still cost only 1.14-1.23 times the check
  runs' figure. Fix: the row left the pending list, and every ngspice run now takes one of the
  machine's slots first (benches/spice.py, one run a core).

## 20 CI at 931707c (SIGNOFF FAIL, 82 minutes)

- **The lane at tt never reached its segments**: its calibration transient failed the settle
  check (above; fixed at 376e6ff, the 4 ns entry hold not yet rerun in CI).
- **The blocks bench at ff ran past its 40 minutes** and printed nothing; at ff with doubled wires
  slice_resolve's operating point failed ("Transient op failed, timestep too small"). Blocks now
  costs 1,400-1,850 CPU s a corner (cal_levels 290 s, every deck slower beside the offset bench's
  and the lanes' runs, which held every slot). slice_resolve at ff_wire_2 fails alone too (next
  entry).
- **slice_resolve's operating point at ff and ff_wire_2** (`benches/spice.py
  benches/decks/slice_resolve.sp --corner ff --wire 2` at 3d25bcd's cells and at a55dfae): the
  deck's configuration A ran (its eight bisection transients and its resolve run); the first
  transient of configuration B (ts1 = 1, ts7 = 0) stopped at its operating point: dynamic gmin, true
  gmin and source stepping failed, every node NaN, then ngspice's transient operating point stopped
  ("timestep too small; trouble with node ibias"), and so did every later transient of B. It fails
  the same way at ff with wire x1 (the deck at a55dfae, `--corner ff`; the CI run's blocks at ff
  timed out before it): an operating point has no wire load in it. B's point alone, from a fresh
  start, fails too: not a state left by A. Cause: numerical, not a circuit fault. Two sets of nodes
  have no DC path but off currents: comparator 1's trim return with ts1 = 1 at the largest code
  (sign switch Ngp off, the five bit switches on: gp and cp0..cp4 one node, about 6 mV at ff) and,
  since the calibration path, cal_ref's decoder stacks between two off devices at cal_thr = 0
  (x1a/x1b, x2a, x3a, x1nb: 10-33 mV). Take either set away and B's point converges through dynamic
  gmin stepping, as every operating point of this deck did at 674f715 too (it never converged by
  Newton alone): a 1 Gohm probe from every comparator's gp and gn to ground, or from those five
  cal_ref nodes, or ts1 = 0, or ideal sources for calp/caln in place of cal_ref (operating points of
  B at ff_wire_2, also B's point on 674f715's cells). In A comparator 1's other return (gn,
  cn0..cn4) and comparator 7's gp float and it converges; with ts1 = ts7 = 1 it fails: which set of
  such nodes Newton's path survives is chance, not a property of the circuit. The circuit is right:
  those nodes sit where their leakage puts them. Fix (deck): `.options rshunt=1e12`, 1 pS from every
  node to ground. A's operating point at ff_wire_2 with and without it: the leakage-only nodes (also
  the latch tails, off in reset, and the T&H's xr) move 0.04-2.3 mV, no other node more than 0.1 uV;
  slice_resolve at tt prints every figure the same with and without it (the deck at a55dfae). A trim
  whose off-side return had a DC path (analog/comparator.sp, not changed here) would take one set
  away; adc_thresholds, slice_r1 and cal_levels carry both sets and ran (below). The same deck's
  check for a wrong decision never ran: `let got = qv > vsup/2` is an output redirection on an
  ngspice let line (to a file "vsup/2": "No such file or directory"), so got and prev were never set
  and neither test could fire. Fix: `gt`; the figures did not move (no wrong decision in any run
  below). comp_resolve.sp and comp_cm.sp carry the same line (not changed here). Runs,
  `benches/spice.py benches/decks/DECK.sp --corner C` after the fix, against the Blocks tables' row
  "inside adc_slice" (674f715 for ff and ff_wire_2, 931707c otherwise): slice_resolve_ps / _c4 /
  _tmax (ps) at ff_wire_2 30.38 / 26.90 / 30.38 (30.38), ff 25.77 / 22.37 / 25.77 (25.77), tt 34.81
  / 29.93 / 34.81 (34.81), ss 47.78 / 41.36 / 47.78 (47.78), ss_wire_2 58.63 / 52.05 / 58.63
  (58.63), slice_wrong_decisions 0 in each (about 300 s a run); at ff_wire_2 / tt
  adc_threshold_error_mv 2.25 / 3.75 (2.25 / 3.75, every trip point as in the table),
  r1_buf_cm_diff_mv (slice_r1) 0.771 / 1.715 (0.771 / 1.715), cal_levels' cal_level_error_mv 0.103 /
  0.109, cal_settle_ns 1.075 / 1.075, cal_cm_vs_mission_mv 1.468 / 5.082 (as the table).
- **The offset bench at tt ran past its 80 minutes**: die-2's calibration transient waited about
  20 minutes for a slot; a seed is about 5,800 CPU s in four transients, the longest (the
  calibration, 220 cycles) about 45 minutes alone. Its parts that ended: die-1's calibration
  flagged 2 of 28 comparators out of range (slice 2 and 3, comparator 7, both at +31).
- **CI's load**: with the lane at tt stopped early the run still took 82 minutes; with its
  segments (about 10,000 CPU s) it would not fit 90. Time-outs now 60 (blocks) and 110 (offset)
  minutes; the cost itself must come down (the budget of design review G1).
- **The next CI run (at a55dfae) failed too (94 minutes)**: the blocks bench at
  ss ran past its 60 minutes and slice_resolve at ff_wire_2 failed again (fixed above). Causes of
  the time: two calibrations a run in one transient each (offset_cal's seven thresholds in turn,
  about 45 minutes of one core before anything that needs the trims could start), ngspice runs
  taking slots in a random order (the chains that end a run waited behind short decks), and about
  44,000 CPU s of runs on 8 cores. Fix: offset_cal calibrates a range of thresholds (CAL_CTRL), so
  the lane's and the offset bench's calibrations run as seven transients at once (the lane's die
  at tt, standalone on 4df51ab's tree before the comparator change: 3,439 CPU s in all, 219 UI the
  longest, the same trims as the single transient, 0 out of range, largest 23 codes, settle
  0.067 mV); a slot goes to the waiting run of the highest priority (lane 3, offset 2, blocks 1,
  tests 0); the sign-off run simulates the lane at tt only and the blocks at doubled wires without
  slice_r1 and cal_levels (signoff/pending); time-outs 85 minutes each.

## 21 Calibration transients (benches/offset_bench.py)

- **The lane's calibration at ss moved 0.109 mV while counted.** A standalone ss lane on
  f5c70df's bench stopped on the 0.1 mV settle check. Cause: the entry hold (16 cycles, 4 ns)
  was sized at tt, and the level still drifts slowly after cal rises, most at the outer thresholds.
  Fix: holds a corner (ss 24 cycles on entry and 12 after each cal_thr change, tt and ff 16 and 8),
  so the lane's die at ss settles to 0.043 mV (`benches/offset_bench.py --corner ss
  --calibrate-only` at 02e86e9).
- **The lane's calibration was over its budget.** Seven transients of one threshold each cost
  3,674 CPU s at tt in the CI run at 662943d (2,639 reference s against 2,000), each paying its
  own start, operating point and entry hold. Fix: offset_cal walks thresholds 1-4 and 5-7 in two
  transients with the settle hold after each cal_thr change, 136 cycles the longer: 2,077 CPU s,
  1,882 reference s at tt (`benches/offset_bench.py --corner tt --calibrate-only` at a7635b5).
- **The offset bench per die is still over its budget.** Two BEFORE-and-CAL transients and two
  AFTER transients (478 cycles at tt, 514 at ss) cost 4,819 CPU s at tt (3,167 reference s) and
  4,521 at ss (3,151) for die-1 against 3,000 (02e86e9, `--seeds die-1`). Open: the entry and
  settle holds and the bisections' 2-cycle steps are most of what remains.
- **The calibration's cost does not move with ngspice's tolerances.** In a 3 ns run of the
  lane's ff calibration deck every accepted time point sat at the 1.5 ps cap, with about 4.1
  Newton iterations each, and 92 % of the time was the devices' evaluation (537.6 of 587.1 s in
  the full transient). abstol 1e-10, reltol 3e-3 and vntol 1e-5 changed the iterations by under
  3 %. So the cost follows the simulated cycles, and the cut came from the transients' schedule.
- **The lane at tt with doubled wires stopped in its calibration.** The transient of thresholds
  1-4 ended with "time reversal (2.667e-09 -> 2.665867036e-09) in Icarus Shim VPI" from ngspice's
  d_cosim (`benches/topvane_bench.py lane --corner tt --wire 2` at 02e86e9; the calibration alone,
  `benches/offset_bench.py --corner tt --wire 2 --calibrate-only --seeds lane`, stops at the same
  instant). Cause: with d_cosim's output delay of 1 ps under the 2.5 ps step cap, each output of
  the controller (here offset_cal's first one, at the posedge of 2.667 ns) lay in the past of the
  step SPICE had just accepted, so d_cosim set a breakpoint behind it and SPICE stepped back; the
  step to that breakpoint was rejected, SPICE accepted 2.6659 ns, behind the Verilog's time, and
  the shim, which cannot go back, reported it and ran on. Fix: d_cosim's delay is 3 ps, over every
  step cap (offset_bench.COSIM_DELAY_S), so an output always lands after the accepted point and
  SPICE never steps back for it; every output now comes 3 ps after its posedge, not 1 ps.
  benches/spice.py also fails a run on d_cosim's other reports of this kind, which it printed as
  warnings. With it the doubled-wire lane at tt ran through: its calibration settled to 0.081 mV with
  no trim out of range, and it checked 2048 bits with 0 errors at 0.615 pJ/b.
- **A shorter INIT moved a trip point after trim by 3 mV.** With N_INIT at 4 cycles instead of 8,
  die-1 at tt kept all 28 trims, but slice 1's comparator 3 moved from -4.25 to -1.25 mV after
  trim (six steps of the 0.5 mV bisection), two more moved 1 mV, and five before-trim trips moved
  one 1 mV step (`benches/topvane_bench.py offset --corner tt --seeds die-1` at 094bc06 against
  553e94e). The cause is not found: the same bisection run 1 ns earlier after the operating point
  decides differently at -2 and -4 mV. Fix: N_INIT stays at 8. The bench's trips carry this
  sensitivity to their timing on top of the stated resolution.
- **The offset bench at ff stopped at the last point of a transient.** Die-1 at ff on 094bc06's
  schedule (transients stopped on a posedge of the controller's clock) ended its AFTER transient
  of thresholds 1-4 at tstop = 15.9 ns with "Timestep too small ... trouble with node
  bck180#branch", after the controller had printed its end, and the seed failed (6,110 CPU s).
  Its calibration ran through: 2 of 28 trims saturated, 0.032 mV of level movement while counted.
  Suspected cause: the clock's event and the stop land a rounding error apart. Fix: the stop
  sits 62 ps after the posedge (STOP_OFFSET_PS). With it both AFTER transients of that die ran
  through at ff (cd701dd, the calibration's trims): 8.25 mV worst after trim, 3.88 mV rms.
- **The offset bench at ff stopped inside its calibration in CI.** In the CI run at aeca24b the
  ff die's transient of thresholds 5-7 stopped at 23.65 ns, in the calibration phase and far from
  its stop (37.96 ns), with "Timestep too small ... trouble with node bck270#branch" (4,079 CPU s
  spent); the same die's calibration had run through at 094bc06, before d_cosim's output delay
  went from 1 to 3 ps and with a shorter INIT. Cause: not found; the node is a bench phase's series
  source, as in the stop above and in the lane's ff operating point (design review H13), so the
  ff decks meet a time-step failure wherever a controller edge and a clock edge come close.
  Fix: not made; the offset bench leaves the sign-off run at ff again and runs standalone.
- **The same stop came back on the same instant with the die's CTLE in the deck.** Die-1 at ff
  on the new cal_ref (e598edd) stopped at 23.653 ns with the same message, so the stop is
  deterministic: 3 ps after the controller's posedge at 23.650 ns, where offset_cal writes a
  trial word of trims through dac_bridges with 2 ps ramps. Three reruns of that transient to
  25 ns passed the instant: d_cosim's delay at 2 ps, the bridges' ramps at 10 ps, and gear
  integration (which moved one trip point by 4 mV). Fix: the controller's outputs ramp in 10 ps,
  the bench phases' own edge (offset_bench.BRIDGE_EDGE_S), at every corner.
- **With 10 ps ramps the stop moved to the other transient.** The same die at ff then stopped in
  its transient of thresholds 1-4 at 15.903 ns (bck0#branch), again 3 ps after a controller
  posedge, while thresholds 5-7 ran through. Cause: not found in the deck; ngspice cuts the step
  by 8 until it gives up at the instant an event is due, and which instant meets it changes with
  any timing change. Fix: a transient stopped on "timestep too small" runs once more at 0.8 x the
  step cap (offset_bench.RETRY_STEP_FACTOR; both attempts' CPU counted, step_retries printed),
  and a second stop fails the seed.
  With it die-1 at ff ran through (`benches/topvane_bench.py offset --corner ff --seeds die-1` at
  f6a835d): two retries (thresholds 1-4 in calibration at 15.903 ns and after trim at 15.403
  ns), 5.25 mV worst after trim, 7,802 CPU s and 95 minutes of wall time, so the ff die stays
  outside the sign-off run.

## 22 Routed logic (flow/)

- **rx_deser's strobe path with the 5 % derate.** tb/sta_rx_deser.py with flow/constraint.sdc's
  derate on 188e939's rx_deser: ld_1 to its slice's 56 hold enables through three buffers read
  +3.5 ps at SLVT SS and -28.0 ps at RVT SS. Cause: one strobe flop a slice fanned out to 112
  pins inside one 250 ps phase. Fix: two strobe flops a slice (28 enables each) fed from
  different flops, every hop >= 125 ps: +46.9 ps at SLVT SS, -19.4 ps at RVT SS.
- **Hold repair against the wrong edge of the hand-off.** The header's -hold -start 3 (2 for
  ck_ph[0]) checked hold_k against the phase edge right after the clk_core capture, although
  hold_k changes only (17 + k) slots later; the review's cost run added 3,713 hold buffers there.
  Fix: -hold -start 7 from every phase, so the hand-off's hold slack is about 1.1 ns (tb/
  sta_rx_deser.py) and the first flow run added 769 hold buffers in all (4_1_cts.log), none of
  them at the hand-off.
- **The flow's SPEF lost the phase trees' wire RC.** The first run's final report read a hold slack
  of +9.9 ps at the fast corner, with 334 warnings STA-1650 (net clkbuf_*_ck_ph\[k\] not found).
  Cause: the tree builder names buffers and nets after ck_ph[k], and read_spef cannot find those
  escaped names. With the names unbracketed and the parasitics extracted again (flow/report.tcl) the
  same layout read -2.3 ps. Fix: the figures come from flow/report.tcl.
- **A hold miss that only two corners in one session show.** The second run (flow/run.sh at 2fa3ead
  on 65d0e05, build/flow2) read -12.2 ps of hold at the fast corner with slow and fast loaded
  together, on paddr[3] to pslverr: the output's required time took clk_core's latency up to the
  divider from the slow corner (cnt[2] clock to output 119 ps against 52 ps on the launch side).
  Fix: flow/report.tcl loads one corner a session, which gives +7.6 ps on the same layout.
- **The flow's cost.** The first run (flow/run.sh as at 2fa3ead with a 5 ps hold margin, on
  65d0e05's prbs_chk and 188e939's rx_deser) took 42.8 minutes and 7,434 CPU s on 4 threads, 28.8
  minutes and 5,848 CPU s of it in detailed routing (pin access 3.5 minutes, then three passes over
  the whole block of about 30 CPU minutes each before the violations fell from 7,008 to 10). Cause:
  about 29,000 cells at 35 % utilization; cutting the hold buffers from 3,713 to 769 did not change
  the router's passes. Fix: not found.
- **KLayout's DRC does not fit CI.** `make drc` on the first run's GDS had reached line 186 of the
  561-line asap7 deck after 19 minutes (about one core, 5.6 GB), and a run-time copy without the
  front-end rules had reached line 144 of 441 after 7 minutes; both were stopped. Cause: not found
  (the deck runs deep with tiles, and the block holds about 30,000 cells). Fix: not made.
  benches/flow_bench.py counts the router's violations and runs the deck only with --klayout-drc.
- **The flow raced under the sign-off run's make.** The first CI run with the flow (clean clone of
  544e1f7) stopped flow/run.sh at once: "No rule to make target .../2_1_floorplan.sdc", beside
  "Waiting for unfinished jobs". Cause: `make test` runs the sign-off run under `make -j2`, whose
  MAKEFLAGS and jobserver reached the flow's make, and ORFS's floorplan steps are not safe in
  parallel. Fix: benches/flow_bench.py runs every flow step without MAKEFLAGS, MFLAGS and MAKELEVEL.

## 23 Work on branches, not in the cells

- **Resolve with doubled wires at ss over 60 ps with the parasitics (branch wip-j2).** With
  0.0153 fF a fin of drain and source capacitance and a wire load on every net, comp_resolve at
  ss with doubled wires rose from 58.3 to 64.6 ps (slice_resolve 58.0 to 65.6). Cause: the latch
  nodes carry the new diffusion capacitance. Tried once: a 40-fin latch tail and a 13-fin clock
  inverter nmos gave 62.2 ps. Not kept; the branch stays out of the cells.
- **ADC thresholds with doubled wires at ss at 7.25 mV on that branch** (4.75 before, limit 6).
  Cause not found.
- **T&H decks on real comparators lost their ff operating point on that branch.** th_bw with
  seven comparators a T&H failed (singular matrix, nodes that only leakage defines at -40 C), so it
  keeps their 0.35 fF pin capacitance. slice_resolve converges at ff only on an ideal phase, not
  through the 50 ohm driver. Fix: not made.
- **The mismatch resize of the ladder and CM loops broke th_bw at ff (branch wip-h4).** The blocks
  bench at ff on 871b361 stopped th_bw's operating point ("Timestep too small ... node nb"); the
  deck holds bias.sp and three T&Hs and passed on e598edd. Suspected cause: bias.sp's resized
  replica OTA. Fix: not made, so the resize stays out of the cells. Its other failures (a slvt V_z
  feed mirror out of saturation, a one-stage OTA short of range at ss, slvt servo loads out of
  saturation at 105 C) were fixed on the branch and are written in its copy of this file.

