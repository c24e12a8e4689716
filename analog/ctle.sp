* ctle: two-stage CTLE with resistor loads (architecture: "one or two stages").
* Ports: inp inn outp outn nbias vdd vss.  outp - outn is in phase with inp - inn.
* nbias is the bias unit (doc/conventions.md): the gate of a diode nmos_rvt nfin=2 at 20 uA.
*
* Stage 1 (peaking): source-degenerated pair, RC degeneration, resistor loads, tails on nbias.
*   H1(s) = K1 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)),  K1 = 2 RL1/Rs1 x (gm1 Rs1/2)/(1 + gm1 Rs1/2),
*   wz = 1/(Rs1 Cs1), wp1 about (1 + gm1 Rs1/2) wz, wp2 = 1/(RL1 x its load: stage 2's input).
*   Its output common mode is vdd - I1 RL1 (0.50 V at tt; I1 from nbias).
* Stage 2 (gain): lightly degenerated pair, resistor loads, its tails set by a common-mode loop
*   (CMFB) that holds its output common mode at 5/7 vdd (the vtt ratio: 0.500 tt, 0.475 ss,
*   0.525 ff), so I2 RL2 = 2/7 vdd at every corner.  Its gain is
*   A2 = gm2 RL2/(1 + gm2 Rs2/2) = (gm2/I2)(I2 RL2)/(1 + gm2 Rs2/2), with I2 RL2 held: the
*   resistor spread (rscale) cancels, and gm2/I2 (high when cold, low when hot) leans against
*   stage 1, whose gain gm1 RL1 at high frequency follows rscale (high at ss, low at ff).
*
* Retuning (the link model sets the final split), one element each:
*   Cursor (whole response):  Rs2 (stage 2 degeneration).  DC operating point untouched (Rs2 carries
*                        no DC current).  fe_pulse.sp at tt: Rs2 = 20 ohm h0 101.5 mV; 34 ohm 90.1;
*                        42 ohm 84.8; 9.5 ohm 112.6; 5 ohm 118.2 (so 40 ohm -15 %, 6 ohm +15 %).
*                        With the offset loop (this design), Rs2 = 20 ohm: h0 99.4 mV tt.
*   Peaking:             Cs1 (stage 1 degeneration capacitor, the zero fz = 1/(2 pi Rs1 Cs1)).
*                        A larger Cs1 lowers fz: more gain at 8 GHz, the same DC level (Rs1 sets
*                        it).  Rs1 760 ohm: Cs1 143 fF 10.6 dB at tt, 200 fF 12.3 dB (h0 89 ->
*                        106 mV, long run unchanged).  Raising Rs1 alone lowers DC and 8 GHz alike
*                        (with the loop: Rs1 850 ohm, Cs1 178 fF at ff: DC -0.12 dB, 8 GHz -0.17 dB).
*   Offset:              Na1, Na2, Na4, Na5 fins (the OTA's own offset is what is left: sigma
*                        0.75 mV a device at 1600 fins; 0.65 mV each of the 1.80 mV at tt).
* Fit at tt (ctle_ac.sp, 65 fF a side): K = 0.685 (-3.29 dB), fz 1.40 GHz, fp 8.84, 25.7 (output),
*   52.0 GHz (stage 1's output); peaking at 8 GHz over DC 12.2 dB tt, 10.8 ss, 11.9 ff.
* Offset loop (below): output offset sigma 1.8 mV tt, 2.2 ss, 1.8 ff under the stated mismatch
*   (ctle_ac.sp: ctle_offset_sigma_mv; without the loop 9.6 / 6.7 / 12.5 mV), its shares now the
*   loop OTA's four devices (0.5..0.7 mV each) and stage 1's tails (0.7..1.2 mV each, cut by 1 + T).
* Power 5.41 mW at tt (stage 1 1.7 mW with the steering sinks, stage 2 3.7 mW, CM loop 14 uW,
*   offset loop OTA 14 uW); input 9.7 fF a side at 8 GHz.
* Figures at tt, ss, ff: benches/decks/ctle_ac.sp (peaking, DC gain, output CM, power, offset),
* ctle_noise.sp, return_loss.sp, cm_loop.sp (both loops' steps) and fe_pulse.sp (cursors at the
* ADC input): doc/datasheet.md, section "Front end gain".
.subckt ctle inp inn outp outn nbias vdd vss
* --- stage 1: peaking ---
R1   vdd on1 {168*rscale}    $ load: 168 ohm x 1.2 mA puts its CM near 0.50 V; light load (stage 2's input) keeps its pole above 40 GHz
R2   vdd op1 {168*rscale}    $ load, as R1
N1   on1 inp sp vss nmos_slvt nfin=4 nf=85  $ 340 fins at 3.5 uA a fin: gm/Id about 15; half the one-stage CTLE's, so the pad sees half its input capacitance
N2   op1 inn sn vss nmos_slvt nfin=4 nf=85  $ as N1; slvt keeps Vgs low so the tails keep 0.24 V of Vds
Rs   sp sn {820*rscale}      $ degeneration: gm1 Rs/2 = 8.3 (gm1 20 mS at tt); sets stage 1's DC level against its HF gain gm1 RL1 (peaking knob)
Cs   sp sn {185f*cscale}     $ zero at 1.05 GHz with Rs: the peaking knob (larger: more gain at 8 GHz, same DC)
N3   sp nbias vss vss nmos_rvt nfin=2 nf=51   $ tail, 102 fins = 51 x the bias unit, 0.94 mA at tt; with Nc2 beside it the source sinks 1.20 mA (was 1.21: the pair's gm and stage 1's CM as before)
N4   sn nbias vss vss nmos_rvt nfin=2 nf=51   $ tail, as N3 (two tails: Rs carries no DC current; their mismatch is the offset loop's to remove)
Cnp  inp op1 {8f*cscale}     $ neutralisation: cancels the Miller part of N2's Cgd seen at inp
Cnn  inn on1 {8f*cscale}     $ neutralisation, as Cnp
* --- stage 2: gain ---
R3   vdd outn {75*rscale}    $ load: 75 ohm with ~90 fF (T&Hs, wire, drains) is a 24 GHz pole; I2 = 2/7 vdd / 75 ohm = 2.7 mA tt
R4   vdd outp {75*rscale}    $ load, as R3
N5   outn op1 s2p vss nmos_slvt nfin=4 nf=80  $ 320 fins at 8 uA a fin: gm2 27 mS at tt, gm2 RL2 = 2.0; its gate load keeps stage 1's pole at 52 GHz
N6   outp on1 s2n vss nmos_slvt nfin=4 nf=80  $ as N5
Rs2  s2p s2n {20*rscale}     $ degeneration: A2 = gm2 RL2/(1 + gm2 Rs2/2) = 1.6 at tt (gain knob: 40 ohm -15 %, 6 ohm +15 % on h0)
N7   s2p cmg vss vss nmos_rvt nfin=4 nf=75    $ tail on the CMFB gate: 300 fins at ~9 uA a fin keeps cmg near the bias unit voltage
N8   s2n cmg vss vss nmos_rvt nfin=4 nf=75    $ tail, as N7
* --- stage 2 common-mode loop: outputs' mean against 5/7 vdd, drives the tails' gate cmg ---
Rcp  outp cms {8k*rscale}    $ CM sense: 8 kohm against 75 ohm loads costs 0.9 % of gain
Rcn  outn cms {8k*rscale}    $ CM sense, as Rcp
Rr1  vdd cref {20k*rscale}   $ reference 5/7 vdd (ratio as rx_term's vtt), 10 uA
Rr2  cref vss {50k*rscale}   $ reference, bottom
Ccr  cref vss {50f*cscale}   $ quiet reference
N9   cd cms ct vss nmos_rvt nfin=4 nf=200     $ OTA pair, sense side, 800 fins: 1.06 mV sigma (2 fins gave 21 mV of output CM); rvt keeps ct near 0.25 V for the tail
N10  cmg cref ct vss nmos_rvt nfin=4 nf=200   $ OTA pair, reference side
N11  ct nbias vss vss nmos_rvt nfin=2         $ OTA tail: one bias unit, 20 uA
N12  cd cd md vdd pmos_slvt nfin=4 nf=32      $ mirror diode, 128 fins on 5k, on the sense side: cms up -> cmg up -> more I2 -> outputs down
N13  cmg cd mg vdd pmos_slvt nfin=4 nf=32     $ mirror output
Rmd  vdd md {5k*rscale}      $ degeneration 0.05 V: the mirror's mismatch counts about 0.4 (0.8 mV)
Rmg  vdd mg {5k*rscale}
Ccm  cmg vss {800f*cscale}   $ dominant pole of the CM loop (with the tails' gates), far below the sense node's; doubled with the pair's gm
* --- offset loop: the outputs' difference, low-passed, steers stage 1's two sources ---
* Without it the offset at the output was 9.6 mV sigma at tt (12.5 ff), 6.2 mV of it from each
* stage-1 tail: tail mismatch dI is a differential current through Rs, dI x RL1 x A2 at the
* output, and neither more fins (gm/I rises as the density falls) nor tail degeneration (no
* headroom under 0.24 V of source) cuts it.  The loop forces outp - outn to the OTA's own offset:
* every device ahead of it is divided by 1 + T (T = A_ota x gm_c x the source-to-output DC
* transfer: 7.4 tt, 2.7 ss, 11 ff from the tails' shares before and after), so the budget is the
* OTA's four big devices (sigma 0.75 mV each).
* The sinks drain the sources, not the loads: above the zero Cs joins the sources and their noise
* turns common mode, as the tails' does (on the loads they added 0.23 mV rms at the output).
* Crossover about 23 kHz tt, 7 ss, 45 ff (cm_loop.sp: 1/(2 pi cm_ofs_tau_us)): the 1 MHz gain, the
* pulse and runs of up to thousands of UI are untouched; a constant input held for tens of
* microseconds is not (fe_pulse.sp's DC state: fe_long_run_mv; a run from the balanced state:
* fe_run_38ui_mv).
Rfp  outp fp {1Meg*rscale}   $ sense: 1 Mohm against 75 ohm loads costs nothing
Rfn  outn fn {1Meg*rscale}   $ sense, as Rfp
Cf   fp fn {0.5p*cscale}     $ 2 Mohm x 0.5 pF: 160 kHz, keeps the 16 GBd swing off the OTA (no rectified offset)
Na1  cda fp cta vss nmos_rvt nfin=4 nf=400  $ OTA pair: 1600 fins, sigma 0.75 mV (its offset is the loop's output offset, the largest share); rvt puts cta near 0.3 V, room for the pair and its tail
Na2  xo fn cta vss nmos_rvt nfin=4 nf=400   $ OTA pair, as Na1
Na3  cta nbias vss vss nmos_rvt nfin=2      $ OTA tail: one bias unit, 20 uA
Na4  cda cda vdd vdd pmos_rvt nfin=4 nf=400 $ mirror diode, 1600 fins (weak inversion: its mismatch counts as much as the pair's); rvt (not slvt) keeps 0.1 V over the mirror at ss
Na5  xo cda vdd vdd pmos_rvt nfin=4 nf=400  $ mirror output; A_ota = gm/(gds n + gds p) about 19 tt, 11 ss, 20 ff (weak inversion, fixed L)
Rxg  xo xg {2Meg*rscale}     $ output filter: the loop's dominant pole; it keeps the OTA's noise (0.37 mV rms a device unfiltered) off the sinks
Rxr  cda xr {2Meg*rscale}    $ output filter, reference side
Cx   xg xr {10p*cscale}      $ 4 Mohm x 10 pF: 4 kHz; with T = 2..11 the loop crosses at 7..45 kHz, far below 1 MHz (the DC gain's frequency) and Cf's pole
Nc1  sn xg vss vss nmos_rvt nfin=2 nf=9   $ steering sink, 18 fins, 0.26 mA tt, 0.23 ss, 0.31 ff (30 fins of tail moved here): outp - outn up -> xg up -> N2 draws more -> op1 down -> outp - outn down
Nc2  sp xr vss vss nmos_rvt nfin=2 nf=9   $ steering sink, reference side on the mirror diode (xo = cda at balance); cda (a weak-inversion pmos diode under vdd) follows the bias unit only roughly: 0.23..0.31 mA over the corners against the 0.26..0.28 mA of the fins moved; rvt at ~15 uA a fin (gm/I about 6): sink plus tail carry the old tail's current with less gm (noise not above before); 20 fins gave 5 % more current at ff and more noise
* --- simulation state: a transient starts with the offset loop balanced ---
* The loop settles in microseconds and mean-zero data keeps it balanced, but a transient's
* operating point is a DC state (the first bit held for ever), on which the loop would pull the
* outputs by up to 60 mV and keep that offset for the whole run (fe_pulse at tt: long run 126 ->
* 70 mV).  This holds the OTA's inputs equal in that operating point only (.op, .ac and .noise
* ignore it; the transient releases it at t = 0 and the loop does not move in nanoseconds).
* A transient with mismatch drawn on this block's devices must not start here (the loop's
* correction of the mismatch is missing from it): it starts from the pads at 0 V differential and
* no .ic, as ctle_ac.sp's offset .op does.
.ic v(fp)={5/7*vdd} v(fn)={5/7*vdd}
* --- local wire loads ---
Cwsp sp vss {0.15f*wire*cscale}
Cwsn sn vss {0.15f*wire*cscale}
Cwo1 op1 vss {0.15f*wire*cscale}
Cwo2 on1 vss {0.15f*wire*cscale}
Cws3 s2p vss {0.15f*wire*cscale}
Cws4 s2n vss {0.15f*wire*cscale}
Cwcg cmg vss {0.15f*wire*cscale}
Cwcs cms vss {0.15f*wire*cscale}
Cwxo xo vss {0.15f*wire*cscale}
Cwca cda vss {0.15f*wire*cscale}
Cwct cta vss {0.15f*wire*cscale}
Cwmd md vss {0.15f*wire*cscale}
Cwmg mg vss {0.15f*wire*cscale}
.ends
