* ctle: two-stage CTLE with resistor loads (architecture: "one or two stages").
* Ports: inp inn outp outn nbias vdd vss.  outp - outn is in phase with inp - inn.
* nbias is the bias unit (docs/conventions.md): the gate of a diode nmos_rvt nfin=2 at 20 uA.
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
* Retuning (the link model sets the final split):
*   DC gain and cursor:  Rs2 (stage 2 degeneration): the whole response scales with A2; a larger Rs2
*                        lowers every cursor.  See the datasheet for the cursor against Rs2.
*   Peaking:             Rs1 with Cs1 (stage 1 degeneration): Rs1 sets the DC level against the
*                        high-frequency gain gm1 RL1; Cs1 = 1/(2 pi fz Rs1) keeps the zero.  Raise
*                        Rs1 (and lower Cs1 by the same ratio) for more peaking at a lower DC level.
* Figures at tt, ss, ff: benches/decks/ctle_ac.sp (peaking, DC gain, output CM, power) and
* benches/decks/fe_pulse.sp (cursors at the ADC input); values in docs/datasheet.md.
.subckt ctle inp inn outp outn nbias vdd vss
* --- stage 1: peaking ---
R1   vdd on1 {168*rscale}    $ load: 168 ohm x 1.2 mA puts its CM near 0.50 V; light load (stage 2's input) keeps its pole above 40 GHz
R2   vdd op1 {168*rscale}    $ load, as R1
N1   on1 inp sp vss nmos_slvt nfin=4 nf=85  $ 340 fins at 3.5 uA a fin: gm/Id about 15; half the one-stage CTLE's, so the pad sees half its input capacitance
N2   op1 inn sn vss nmos_slvt nfin=4 nf=85  $ as N1; slvt keeps Vgs low so the tails keep 0.24 V of Vds
Rs   sp sn {820*rscale}      $ degeneration: gm Rs/2 about 4; sets stage 1's DC level against its HF gain (peaking knob)
Cs   sp sn {185f*cscale}     $ zero near 1.05 GHz with Rs (peaking knob, with Rs)
N3   sp nbias vss vss nmos_rvt nfin=4 nf=33   $ tail, 132 fins = 66 x the bias unit, about 1.2 mA
N4   sn nbias vss vss nmos_rvt nfin=4 nf=33   $ tail, as N3 (two tails: Rs carries no DC current)
Cnp  inp op1 {8f*cscale}     $ neutralisation: cancels the Miller part of N2's Cgd seen at inp
Cnn  inn on1 {8f*cscale}     $ neutralisation, as Cnp
* --- stage 2: gain ---
R3   vdd outn {75*rscale}    $ load: 75 ohm with ~90 fF (T&Hs, wire, drains) is a 24 GHz pole; I2 = 2/7 vdd / 75 ohm = 2.7 mA tt
R4   vdd outp {75*rscale}    $ load, as R3
N5   outn op1 s2p vss nmos_slvt nfin=4 nf=80  $ 320 fins at 11 uA a fin: small input capacitance for stage 1, gm2 RL2 about 2.4
N6   outp on1 s2n vss nmos_slvt nfin=4 nf=80  $ as N5
Rs2  s2p s2n {20*rscale}     $ degeneration: A2 = gm2 RL2/(1 + gm2 Rs2/2) about 1.6 (gain knob)
N7   s2p cmg vss vss nmos_rvt nfin=4 nf=75    $ tail on the CMFB gate: 300 fins at ~9 uA a fin keeps cmg near the bias unit voltage
N8   s2n cmg vss vss nmos_rvt nfin=4 nf=75    $ tail, as N7
* --- stage 2 common-mode loop: outputs' mean against 5/7 vdd, drives the tails' gate cmg ---
Rcp  outp cms {8k*rscale}    $ CM sense: 8 kohm against 75 ohm loads costs 0.9 % of gain
Rcn  outn cms {8k*rscale}    $ CM sense, as Rcp
Rr1  vdd cref {20k*rscale}   $ reference 5/7 vdd (ratio as rx_term's vtt), 10 uA
Rr2  cref vss {50k*rscale}   $ reference, bottom
Ccr  cref vss {50f*cscale}   $ quiet reference
N9   cd cms ct vss nmos_slvt nfin=2           $ OTA pair, sense side, 10 uA at the pair's density
N10  cmg cref ct vss nmos_slvt nfin=2         $ OTA pair, reference side
N11  ct nbias vss vss nmos_rvt nfin=2         $ OTA tail: one bias unit, 20 uA
N12  cd cd vdd vdd pmos_slvt nfin=4           $ mirror diode (slvt, 4 fins: Vsg about 0.28 V leaves the pair 0.15 V of Vds) on the sense side: cms up -> cmg up -> more I2 -> outputs down
N13  cmg cd vdd vdd pmos_slvt nfin=4          $ mirror output
Ccm  cmg vss {400f*cscale}   $ dominant pole of the CM loop (with the tails' gates), far below the sense node's
* --- local wire loads ---
Cwsp sp vss {0.15f*wire*cscale}
Cwsn sn vss {0.15f*wire*cscale}
Cwo1 op1 vss {0.15f*wire*cscale}
Cwo2 on1 vss {0.15f*wire*cscale}
Cws3 s2p vss {0.15f*wire*cscale}
Cws4 s2n vss {0.15f*wire*cscale}
Cwcg cmg vss {0.15f*wire*cscale}
Cwcs cms vss {0.15f*wire*cscale}
.ends
