# Topvane design conventions

Every block, bench and level of Topvane keeps to the rules below, so that blocks designed apart
fit together. Blocks, ports and budgets are those of "Topvane architecture" (sections "Blocks and
ports" and "Budgets"), and this page adds what that leaves to the designers.

## 1 Supplies, levels and parameters
- vdd is the corner's supply ({vdd}: 0.70 tt, 0.665 ss, 0.735 ff); vss is 0 V. Logic inputs of the
  analog blocks (cal, trims, clocks) swing 0..vdd.
- Every resistor other than the termination is `{R*rscale}`; the two termination resistors are
  `{50*rterm}`; every capacitor, pad, ESD and wire load included, is `{C*cscale}`.
- Wire loads are capacitors to vss, `{C*wire*cscale}`: 0.15 fF on each local net inside a block
  (in the block's own file); 4 fF on a net that spans a slice (T&H buffer outputs to the 7
  comparators, the slice clocks, each q to rx_deser: placed in adc_slice.sp); 15 fF on a net that
  spans the front end (CTLE outputs to the 4 T&Hs, the ladder taps, the bench phases, the pad nets:
  placed in rx_afe.sp). A block bench that measures a block alone puts the loads of the level
  above on the block's ports itself.
- Devices: ASAP7 BSIM-CMG through OSDI, instance names start with N, default gate length
  (`Nm1 d g s b nmos_rvt nfin=4`). Flavours lvt, rvt, slvt. The reason for each size sits in a
  comment beside the device.

## 2 Bias
- The bench supplies one DC current, 50 uA, from vdd into bias.sp's ibias pin.
- The bias unit: every nb_* net (nb_ctle, nb_th, nb_lad) is the gate voltage of a diode-connected
  nmos_rvt of nfin=2 carrying 20 uA (10 uA a fin) at the corner. A block's tail or sink of nfin=N
  on that gate carries about N x 10 uA. A block bench on its own makes its nbias with exactly that
  diode (nfin=2, 20 uA ideal source from vdd).
- vcm_in replicates the CTLE output common mode; vcm_lad replicates the T&H buffer output common
  mode (design review R1). Both come from bias.sp. The calibration level does not use vcm_in.

## 3 Clocks

The clock rules follow "Topvane architecture", section "Signal, symbol and clock conventions".

- A bench phase is 0..vdd, 4 GHz, 50 % duty, 10 ps edges; ck90 lags ck0 by 62.5 ps (1 UI). Slice k
  (0..3) takes symbol 4m+k from phase ck(k x 90).
- clkbuf (ck -> thck thckb cmpck): thck high = T&H tracks; its falling (hold) edge follows the bench
  phase's falling edge; its rising edge is delayed so the slice tracks 45 +- 1.5 % of the period.
  cmpck high = comparator evaluates: it is the delayed inverse of ck, rising about 25 ps after the
  hold edge and falling about 150 ps after it.
- th: ck high tracks, ck low holds; cal high opens the input switches, stops the track-start
  reset and ties the hold capacitors to cal_ref's calp (hp side) and caln (hn side).
- cal_ref: cal_thr = t2 t1 t0 (binary); calp - caln = (cal_thr - 4) x 30 mV (0 mV at cal_thr = 0),
  centred on the CTLE's own output common mode, which it senses on cop and con. Its steps come
  from a V_z reference of the ladder's kind, and its bias from nb_lad.
- comparator: ck high evaluates, ck low resets; its SR latch keeps q through the reset; q = 1 when
  inp - inn > refp - refn. ts is the trim's sign, t4..t0 its binary magnitude (t4 the MSB).
- t_s, the effective sampling instant: the delay from a bench phase's falling 50 % crossing to the
  instant whose input value the T&H holds.

## 4 Benches
- A deck body in benches/decks/ is plain ngspice: it instantiates cells by name, uses {vdd}
  {rterm} {rscale} {cscale} {wire}, takes corner parameters into .control through .csparam, prints
  each figure as `name = number` with echo, and ends its .control with `echo DONE`.
- benches/spice.py runs a deck at a corner with the sign-off header and the cells
  (`python3 benches/spice.py benches/decks/X.sp --corner tt`), one ngspice thread, its own folder,
  and fails on any ngspice error, failed measure or a deck that did not reach DONE.
- benches/topvane_bench.py is the one bench script (modes blocks, offset, lane); it calls these decks
  (the offset bench and the lane's calibration transient through benches/offset_bench.py).
