* ctle: one-stage source-degenerated CTLE with resistor loads.
* Ports: inp inn outp outn nbias vdd vss.  outp - outn is in phase with inp - inn.
* nbias is the bias unit (docs/conventions.md): the gate of a diode nmos_rvt nfin=2 at 20 uA.
* Transfer: H(s) = K (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)), with
*   K = 2 RL/Rs x (gm Rs/2)/(1 + gm Rs/2), wz = 1/(Rs Cs), wp1 about (1 + gm Rs/2) wz,
*   wp2 = 1/(RL (65 fF load + drains + neutralisation)).
*   Fit at tt (ctle_ac.sp): K = 0.558 (-5.06 dB), fz 1.77 GHz, fp1 8.95 GHz, fp2 25.8 GHz;
*   peaking at 8 GHz over DC 10.4 dB tt, 9.3 dB ss, 10.0 dB ff.
* Output common mode = vdd - I x RL x rscale = 0.50 V at tt (84 ohm x 2.39 mA a side).
* Tails: 2 x 260 fins on nbias (130 x the bias unit); 2.39 mA a side measured at tt (2.6 mA at
* equal Vds); power 3.35 mW at tt.  Input 19 fF a side at 8 GHz, 31 fF without Cnp/Cnn.
.subckt ctle inp inn outp outn nbias vdd vss
R1   vdd outn {84*rscale}   $ load: 84 ohm x 2.39 mA puts the output CM at 0.50 V; with 73 fF the pole is 26 GHz
R2   vdd outp {84*rscale}   $ load, as R1
N1   outn inp sp vss nmos_slvt nfin=4 nf=170  $ 680 fins at 3.5 uA a fin: gm/Id about 15 sets gm RL
N2   outp inn sn vss nmos_slvt nfin=4 nf=170  $ as N1; slvt keeps Vgs low so the tails keep 0.24 V of Vds
Rs   sp sn {294*rscale}     $ degeneration: gm Rs/2 about 4; sets DC gain 0.558 (tt) against the HF gain
Cs   sp sn {370f*cscale}    $ zero near 1.5 GHz: 9.3 dB at 8 GHz at ss, peak at or above 11 GHz
N3   sp nbias vss vss nmos_rvt nfin=4 nf=65   $ tail, 260 fins = 130 x the bias unit
N4   sn nbias vss vss nmos_rvt nfin=4 nf=65   $ tail, as N3 (two tails: Rs carries no DC current)
Cnp  inp outp {16f*cscale}  $ neutralisation: at 8 GHz (gain 1.8) removes 13 fF of Cgd Miller charge from inp
Cnn  inn outn {16f*cscale}  $ neutralisation, as Cnp; adds about 7 fF to each output's load
Cwsp sp vss {0.15f*wire*cscale}  $ local wire load
Cwsn sn vss {0.15f*wire*cscale}  $ local wire load
.ends
