* ladder: the resistor reference ladder of the Topvane flash ADC (ASAP7, 0.7 V).
* Ports: rp3 rp2 rp1 r0 rm1 rm2 rm3  taps, 15 mV apart: rp1 = vcm_lad + 15 mV ... rm3 = vcm_lad - 45 mV;
*                                    comparator j takes refp = tap(j-4), refn = tap(4-j), so its
*                                    threshold is (j-4) x 2 x 15 mV = (j-4) x 30 mV
*        vcm_lad  ladder centre (bias.sp: replica of the T&H buffer output CM); a gate input, no DC
*        nbias    the bias unit (gate of a diode nmos_rvt nfin=2 at 20 uA); two 10 uA legs hang on it
*
* Step: one current, I_lad = 4 x V_z / R_ref, flows from a cascoded pmos source into rp3, down all six
*   segments and out of rm3, so the comparator step is
*       2 R_seg I_lad = 8 x (R_seg / R_ref) x V_z = 8 x (150 / 9.76k) x 0.245 V = 30 mV.
*   R_seg and R_ref are resistors of the same kind ({R*rscale}): rscale cancels in their ratio
*   (rscale 0.85 / 1.15 at tt moves the step -0.8 / +0.7 %).
*   V_z is the Vgs of a diode nmos_slvt fed with 10 uA from the bench current (2.5 uA a fin),
*   the density where the slvt Vgs holds within 0.6 % over tt, ss (slow, 105 C) and ff (fast,
*   -40 C): the threshold rise of a slow device is cancelled by its fall with temperature (off that
*   pairing it is not: typical at -40 / 105 C gives +4.6 / -3.5 %, slow at -40 C +9 %).  An OTA
*   forces V_z across R_ref; the ladder source is a 4x copy of that branch at equal Vsd (cascodes).
* Centre: the bottom sink is not a mirror but the output of a servo that holds r0 on vcm_lad, so
*   all of I_lad passes every segment (taps exactly uniform), vcm_lad carries no DC current, and the
*   sink works even in triode (rm3 is 0.125 V at ss, where vcm_lad is 0.17 V).
* Kickback: each tap carries 4 pF (x cscale) to vss: 8 comparator inputs x 0.5 fF x 0.7 V = 2.8 fC
*   moves a tap by 0.7 mV at tt (0.8 mV at ff), under the 1 mV allowance without waiting.
* Cal: the ladder has no cal state.  Calibration nulls each comparator at its own threshold in
*   mission bias (design review G3): the T&Hs hold cal_ref's level (j-4) x 30 mV while the ladder
*   keeps its taps, so a trim absorbs the comparator's reference-pair gain and common-mode errors
*   at the outer thresholds, which a collapsed ladder (every comparator at 0 mV) could not see.
* Power at tt: 10 (nbias leg) + 10 (V_z) + 10 (OTA) + 10 (cascode bias) + 10 (servo) + 25 (R_ref)
*   + 100 (ladder) = 175 uA, 0.12 mW, in cal as in mission (the ladder no longer stops its
*   current in cal).
.subckt ladder rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nbias vdd vss
* --- 10 uA from the bias unit, turned into a pmos gate ---
Nr1 pb nbias vss vss nmos_rvt nfin=1       $ 1 fin on the bias unit: 10 uA
Npb pb pb vdd vdd pmos_slvt nfin=8         $ diode at 1.25 uA a fin: Vsg ~0.22 V, so Nr1 sees Vds ~0.48 V like the unit diode
* --- V_z: the corner-flat reference ---
Npz z pb vdd vdd pmos_slvt nfin=8          $ mirror of Npb: 10 uA into the reference diode
Nz z z vss vss nmos_slvt nfin=4            $ 2.5 uA a fin: V_z ~0.245 V, flat within 0.6 % over the corners
* --- OTA: pmos input pair (inputs near 0.245 V), nmos mirror load; out = pg ---
Nta ta pb vdd vdd pmos_slvt nfin=8         $ tail 10 uA, mirror of Npb
Npa1 a1 g ta vdd pmos_slvt nfin=2          $ non-inverting input: the R_ref top (feedback)
Npa2 pg z ta vdd pmos_slvt nfin=2          $ inverting input: V_z
Nna1 a1 a1 vss vss nmos_lvt nfin=2         $ mirror load at 2.5 uA a fin: Vgs ~0.30 V, close to pg, small systematic offset
Nna2 pg a1 vss vss nmos_lvt nfin=2         $ mirror load, output side
Ccmp pg vdd {200f*cscale}                  $ dominant pole of the loop at pg, vdd-referred (pg follows vdd)
* --- V -> I: Npo forces V_z across R_ref ---
Npo go pg vdd vdd pmos_rvt nfin=8          $ 25 uA at ~3 uA a fin (Vsg ~0.39 V)
Npoc g pc go vdd pmos_lvt nfin=8           $ cascode: holds Npo's Vsd at Npl's (~0.16 V), whatever the ladder's level
Rref g vss {9.76k*rscale}                  $ R_ref: 25 uA = V_z / R_ref; the step is R_seg / R_ref x 8 V_z
* --- ladder top source: sets the step ---
Npl lo pg vdd vdd pmos_rvt nfin=32         $ I_p = 4 x 25 uA = 100 uA, a copy of Npo at equal Vsd
Nplc rp3 pc lo vdd pmos_lvt nfin=32        $ cascode: rp3 moves 0.22-0.34 V over corners (vcm_lad), the copy does not
* --- cascode gate: one diode at 10 uA a fin, Vsg ~0.50 V: pc ~0.20 V, so Npl and Npo keep ~0.16 V ---
Nr2 pc nbias vss vss nmos_rvt nfin=1       $ 10 uA from the bias unit
Npcb pc pc vdd vdd pmos_rvt nfin=1         $ diode: Vsg(rvt, 10 uA/fin) - Vsg(lvt cascode, 3 uA/fin) = Npl's Vsd
* --- centre servo: the bottom sink takes all of I_p and holds r0 on vcm_lad (no DC into vcm_lad) ---
Nt2a sa pb vdd vdd pmos_slvt nfin=4        $ two tails of 5 uA (mirrors of Npb) with Rdg between the sources:
Nt2b sb pb vdd vdd pmos_slvt nfin=4        $ degeneration without a DC drop
Rdg sa sb {10k*rscale}                     $ gm_eff = gm / (1 + gm Rdg / 2) ~ 90 uS: with Cc sets the unity gain; centre error 0.3 mV tt, ss, 0.6 mV ff
Npc1 c1 r0 sa1 vdd pmos_slvt nfin=2        $ non-inverting input: the ladder centre (inputs 0.17-0.30 V);
Npc1b sa1 r0 sa2 vdd pmos_slvt nfin=2      $ three in series act as one longer channel: the servo's DC gain
Npc1c sa2 r0 sa vdd pmos_slvt nfin=2       $ doubles and its systematic offset (the centre error) halves
Npc2 nxl vcm_lad sb1 vdd pmos_slvt nfin=2  $ inverting input: vcm_lad (a gate: draws nothing), as Npc1
Npc2b sb1 vcm_lad sb2 vdd pmos_slvt nfin=2
Npc2c sb2 vcm_lad sb vdd pmos_slvt nfin=2
Nnc1 c1 c1 vss vss nmos_slvt nfin=3        $ mirror load at 1.7 uA a fin: Vgs ~0.21 V, near the sink's gate (small systematic offset)
Nnc2 nxl c1 vss vss nmos_slvt nfin=3       $ mirror load, output side: drives the sink gate
Nnl rm3 nxl vss vss nmos_slvt nfin=64      $ sink, 100 uA at ~1.6 uA a fin; in triode at ss (rm3 ~0.13 V) the loop raises its gate
Ccc nxl r0 {1p*cscale}                     $ Miller (to r0, which moves with rm3 below 100 MHz): unity gain
*                                            gm_eff / Cc ~14 MHz; a 5 mV step of vcm_lad overshoots < 3 % at every corner
* --- the ladder: 15 mV a segment at 100 uA ---
Rp3 rp3 rp2 {150*rscale}                   $ R_seg = 15 mV / 100 uA
Rp2 rp2 rp1 {150*rscale}
Rp1 rp1 r0 {150*rscale}
Rm1 r0 rm1 {150*rscale}
Rm2 rm1 rm2 {150*rscale}
Rm3 rm2 rm3 {150*rscale}
* --- tap decoupling: kickback charge 2.8 fC -> 0.7 mV ---
Cdp3 rp3 vss {4p*cscale}
Cdp2 rp2 vss {4p*cscale}
Cdp1 rp1 vss {4p*cscale}
Cd0  r0  vss {4p*cscale}
Cdm1 rm1 vss {4p*cscale}
Cdm2 rm2 vss {4p*cscale}
Cdm3 rm3 vss {4p*cscale}
* --- local wire loads ---
Cw2 pb vss {0.15f*wire*cscale}
Cw3 z vss {0.15f*wire*cscale}
Cw4 ta vss {0.15f*wire*cscale}
Cw5 a1 vss {0.15f*wire*cscale}
Cw6 pg vss {0.15f*wire*cscale}
Cw7 g vss {0.15f*wire*cscale}
Cw8 sa vss {0.15f*wire*cscale}
Cw11 sb vss {0.15f*wire*cscale}
Cw12 c1 vss {0.15f*wire*cscale}
Cw10 nxl vss {0.15f*wire*cscale}
Cw13 go vss {0.15f*wire*cscale}
Cw17 sa1 vss {0.15f*wire*cscale}
Cw18 sa2 vss {0.15f*wire*cscale}
Cw19 sb1 vss {0.15f*wire*cscale}
Cw20 sb2 vss {0.15f*wire*cscale}
Cw14 lo vss {0.15f*wire*cscale}
Cw15 pc vss {0.15f*wire*cscale}
* ---- generated by benches/diffusion.py: drain and source capacitance, do not edit ----
* fins x 0.0153 fF; a device property, not a passive: no cscale, no wire
Cdiffusion_pb  pb  vss 0.1377f   $ 9 fins
Cdiffusion_z   z   vss 0.1836f   $ 12 fins
Cdiffusion_ta  ta  vss 0.1836f   $ 12 fins
Cdiffusion_a1  a1  vss 0.0612f   $ 4 fins
Cdiffusion_pg  pg  vss 0.0612f   $ 4 fins
Cdiffusion_go  go  vss 0.2448f   $ 16 fins
Cdiffusion_g   g   vss 0.1224f   $ 8 fins
Cdiffusion_lo  lo  vss 0.9792f   $ 64 fins
Cdiffusion_rp3 rp3 vss 0.4896f   $ 32 fins
Cdiffusion_pc  pc  vss 0.0306f   $ 2 fins
Cdiffusion_sa  sa  vss 0.0918f   $ 6 fins
Cdiffusion_sb  sb  vss 0.0918f   $ 6 fins
Cdiffusion_c1  c1  vss 0.0765f   $ 5 fins
Cdiffusion_sa1 sa1 vss 0.0612f   $ 4 fins
Cdiffusion_sa2 sa2 vss 0.0612f   $ 4 fins
Cdiffusion_nxl nxl vss 0.0765f   $ 5 fins
Cdiffusion_sb1 sb1 vss 0.0612f   $ 4 fins
Cdiffusion_sb2 sb2 vss 0.0612f   $ 4 fins
Cdiffusion_rm3 rm3 vss 0.9792f   $ 64 fins
* ---- end of the section generated by benches/diffusion.py ----
.ends ladder
