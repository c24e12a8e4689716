# Design failures and their fixes

Each entry: what failed, its cause, its fix. Newest work last within each block.

## CTLE and termination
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

## Ladder and bias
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

## Logic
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

## Benches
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
