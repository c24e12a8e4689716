* ladder: the resistor reference ladder of the Topvane flash ADC (ASAP7, 0.7 V).
* Ports: rp3 rp2 rp1 r0 rm1 rm2 rm3  taps, 15 mV apart: rp1 = vcm_lad + 15 mV ... rm3 = vcm_lad - 45 mV;
*                                    comparator j takes refp = tap(j-4), refn = tap(4-j), so its
*                                    threshold is (j-4) x 2 x 15 mV = (j-4) x 30 mV
*        vcm_lad  ladder centre (bias.sp: replica of the T&H buffer output CM); a gate input, no DC
*        nbias    the bias unit (gate of a diode nmos_rvt nfin=2 at 20 uA); two 10 uA legs hang on it
*
* Step: one current, I_lad = 4 x V_z / R_ref, flows from a cascoded pmos source into rp3, down all six
*   segments and out of rm3, so the comparator step is
*       2 R_seg I_lad = 8 x (R_seg / R_ref) x V_z = 8 x (150 / 10.2k) x 0.2535 V = 29.8 mV.
*   R_seg and R_ref are resistors of the same kind ({R*rscale}): rscale cancels in their ratio
*   (rscale 0.85 / 1.15 at tt moves the step -0.8 / +0.7 %).
*   V_z is the Vgs of a stack of eight 32-fin nmos_slvt diodes fed with 10 uA from the bench
*   current: the density of one 4-fin diode at 2.5 uA a fin, where the slvt Vgs holds over tt, ss
*   (slow, 105 C) and ff (fast, -40 C) because the threshold rise of a slow device is cancelled by
*   its fall with temperature.  V_z is 253.5 / 255.4 / 254.2 mV at tt / ss / ff.  A two-stage OTA
*   forces V_z across R_ref; the ladder source is a 4x copy of that branch at equal density,
*   degeneration and Vsd (cascodes).  Step 29.83 / 30.13 / 29.85 mV at tt / ss / ff.
* Centre: the bottom sink is not a mirror but the output of a servo that holds r0 on vcm_lad, so
*   all of I_lad passes every segment (taps exactly uniform) and vcm_lad carries no DC current.
*   The sink runs at 0.024 uA a fin, saturated from 0.1 V (rm3 is 0.15 V at ss).  Centre error
*   -0.3 / -2.1 / +0.1 mV at tt / ss / ff.
* Mismatch: every device whose offset reaches the step or the centre sits on hundreds of fins
*   (a 2-fin OTA pair, 8-fin mirrors and 1-fin bias legs gave 25 % of step and 74 mV of centre,
*   sigma, at tt).  Per sigma at tt, the largest shares are now the bias unit's own diode (bias.sp
*   Nm0, 1.9 %, which cal_ref's V_z shares), the V_z stack (0.8 %), the source mirror and the OTA.
*   Loops: the OTA's Miller pole and the servo's Miller capacitor keep a third of the next pole;
*   ladder_step.sp shows the step responses.
* Kickback: each tap carries 4 pF (x cscale) to vss: 8 comparator inputs x 0.5 fF x 0.7 V = 2.8 fC
*   moves a tap by 0.7 mV at tt (0.8 mV at ff), under the 1 mV allowance without waiting.
* Cal: the ladder has no cal state.  Calibration nulls each comparator at its own threshold in
*   mission bias (design review G3): the T&Hs hold cal_ref's level (j-4) x 30 mV while the ladder
*   keeps its taps, so a trim absorbs the comparator's reference-pair gain and common-mode errors
*   at the outer thresholds, which a collapsed ladder (every comparator at 0 mV) could not see.
* Power at tt: 10 (nbias stack) + 10 (V_z) + 10 + 10 (OTA) + 10 (cascode bias) + 4 (servo)
*   + 25 (R_ref) + 100 (ladder) = 179 uA, 0.127 mW, in cal as in mission.
.subckt ladder rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nbias vdd vss
* --- 10 uA from the bias unit, turned into a pmos gate ---
* Nr1 is a stack of twelve 12-fin devices: 144 fins of area carry the unit's 10 uA (a single fin
* did, 30 mV sigma), so the feed of V_z moves 0.4 % of the step a sigma, not 4.7 %.
Nr1a pb nbias r1a vss nmos_rvt nfin=12     $ stack, 12 x 12 fins: ~10 uA (9.5 tt, 10.0 ss, 9.1 ff)
Nr1b r1a nbias r1b vss nmos_rvt nfin=12
Nr1c r1b nbias r1c vss nmos_rvt nfin=12
Nr1d r1c nbias r1d vss nmos_rvt nfin=12
Nr1e r1d nbias r1e vss nmos_rvt nfin=12
Nr1f r1e nbias r1f vss nmos_rvt nfin=12
Nr1g r1f nbias r1g vss nmos_rvt nfin=12
Nr1h r1g nbias r1h vss nmos_rvt nfin=12
Nr1i r1h nbias r1i vss nmos_rvt nfin=12
Nr1j r1i nbias r1j vss nmos_rvt nfin=12
Nr1k r1j nbias r1k vss nmos_rvt nfin=12
Nr1l r1k nbias vss vss nmos_rvt nfin=12
Npb pb pb vdd vdd pmos_rvt nfin=4 nf=256   $ diode, 1024 fins: 0.94 mV sigma a device in the V_z feed mirror; rvt keeps ~0.2 V of Vsg at 0.01 uA a fin (slvt left 66 mV, out of saturation)
* --- V_z: the corner-flat reference ---
Npz z pb vdd vdd pmos_rvt nfin=4 nf=256    $ mirror of Npb: 10 uA into the reference diode
* Nz is a stack of eight 32-fin diodes at 10 uA: the density of four fins (32 / 8), so V_z stays
* near the corner-flat point, on 256 fins of area (1.9 mV sigma, 15 mV for the single 4-fin diode).
* Its own slight fall at ss and rise at ff are met by the feed stack's rise and fall.
Nza z z za vss nmos_slvt nfin=32           $ V_z ~0.241 V tt, flat within 0.3 % with the feed over tt, ss, ff
Nzb za z zb vss nmos_slvt nfin=32
Nzc zb z zc vss nmos_slvt nfin=32
Nzd zc z zd vss nmos_slvt nfin=32
Nze zd z ze vss nmos_slvt nfin=32
Nzf ze z zf vss nmos_slvt nfin=32
Nzg zf z zg vss nmos_slvt nfin=32
Nzh zg z vss vss nmos_slvt nfin=32
* --- OTA, stage 1: pmos input pair (inputs near 0.25 V), degenerated nmos mirror load ---
* Two stages: pg must reach 0.43 V at ss (Npo's gate), which a one-stage output could not, its
* pair's source being ~0.43 V there.
Nta ta pb vdd vdd pmos_rvt nfin=4 nf=256   $ tail 10 uA, a copy of Npb
Npa1 a1 z ta vdd pmos_rvt nfin=4 nf=200    $ input, V_z: 800 fins, 1.06 mV sigma; rvt lifts ta above the loads
Npa2 b g ta vdd pmos_rvt nfin=4 nf=200     $ input, the R_ref top: g up -> b down -> pg up -> g down
Nna1 a1 a1 sn1 vss nmos_lvt nfin=4 nf=64   $ mirror diode, 256 fins at 5 uA; lvt: a slvt diode at this density has Vds under 2 Vt at ss, out of saturation
Nna2 b a1 sn2 vss nmos_lvt nfin=4 nf=64    $ mirror output
Rna1 sn1 vss {10k*rscale}                  $ degeneration 0.05 V: the loads' mismatch counts about 0.4
Rna2 sn2 vss {10k*rscale}
* --- OTA, stage 2: density and degeneration as the loads, so b sits at a1 (no systematic offset) ---
Nso pg b so vss nmos_lvt nfin=4 nf=128     $ 10 uA on 512 fins
Rso so vss {5k*rscale}
Npg pg pb vdd vdd pmos_rvt nfin=4 nf=256   $ load, 10 uA, a copy of Npb
Ccmp b bz {1p*cscale}                      $ Miller: the loop's dominant pole
Rzc bz pg {12k*rscale}                     $ nulling, over 1/gm of the degenerated Nso (~8 kohm): the zero leaves the right half-plane
* --- V -> I: Npo forces V_z across R_ref ---
Rpo vdd spo {4k*rscale}                    $ degeneration 0.1 V at 25 uA: the mirror's mismatch counts about a quarter
Npo go pg spo vdd pmos_rvt nfin=4 nf=256   $ 25 uA on 1024 fins (1:4 with Npl, 0.94 mV sigma)
Npoc g pc go vdd pmos_lvt nfin=4 nf=16     $ cascode: holds Npo's Vsd at Npl's, whatever the ladder's level
Rref g vss {10.2k*rscale}                  $ R_ref: 25 uA = V_z / R_ref; the step is R_seg / R_ref x 8 V_z
* --- ladder top source: sets the step ---
Rpl vdd spl {1k*rscale}                    $ degeneration as Rpo, a quarter of its value (one resistor kind: the ratio holds)
Npl lo pg spl vdd pmos_rvt nfin=4 nf=1024  $ I_p = 4 x 25 uA = 100 uA, a copy of Npo at equal density and Vsd (0.47 mV sigma)
Nplc rp3 pc lo vdd pmos_lvt nfin=4 nf=64   $ cascode: rp3 moves 0.22-0.34 V over corners (vcm_lad), the copy does not
* --- cascode gate: one diode at 10 uA a fin, Vsg ~0.50 V: pc ~0.20 V, so Npl and Npo keep ~0.15 V ---
Nr2 pc nbias vss vss nmos_rvt nfin=1       $ 10 uA from the bias unit (its mismatch moves both cascodes alike)
Npcb pc pc vdd vdd pmos_rvt nfin=1         $ diode: Vsg(rvt, 10 uA/fin) - Vsg(lvt cascode) leaves Npl ~0.15 V over its 0.1 V of degeneration
* --- centre servo: the bottom sink takes all of I_p and holds r0 on vcm_lad (no DC into vcm_lad) ---
Nt2 st pb vdd vdd pmos_rvt nfin=4 nf=100   $ one tail, 4 uA (400 fins on pb)
Npc1 c1 r0 st vdd pmos_rvt nfin=4 nf=256   $ non-inverting input, the ladder centre: 1024 fins, 0.94 mV sigma; rvt keeps st 0.2 V under vdd
Npc2 nxl vcm_lad st vdd pmos_rvt nfin=4 nf=256  $ inverting input: vcm_lad (a gate: draws nothing)
Nnc1 c1 c1 sc1 vss nmos_lvt nfin=4 nf=64   $ mirror load, 256 fins at 2 uA; lvt, as the OTA's loads
Nnc2 nxl c1 sc2 vss nmos_lvt nfin=4 nf=64  $ mirror load, output side: drives the sink gate
Rnc1 sc1 vss {12k*rscale}                  $ degeneration ~26 mV: the loads' mismatch counts about a half, and c1 sits at the sink's gate
Rnc2 sc2 vss {12k*rscale}                  $ (the sink runs three times denser than the loads, ~30 mV more Vgs)
Nnl rm3 nxl vss vss nmos_lvt nfin=4 nf=1024   $ sink, 100 uA at 0.024 uA a fin: saturated from ~0.1 V (rm3 0.14 V at ss); three times the loads' density
Ccc nxl r0 {2p*cscale}                     $ Miller (to r0, which moves with rm3 below 100 MHz): unity gain gm / Cc ~5 MHz,
*                                            a third of the sink's pole on the taps' 28 pF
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
* --- operating point guess ---
* The loops' nodes start near their tt values: thousands of fins at nA a fin leave nodes with
* almost no conductance, and slice_r1 on the lane's die at ff found no operating point from all
* zeros.  A guess is released after the first iterations.
.nodeset v(pb)=0.52 v(z)=0.25 v(ta)=0.43 v(a1)=0.2 v(b)=0.2 v(pg)=0.39 v(g)=0.25 v(go)=0.45
.nodeset v(lo)=0.45 v(pc)=0.22 v(st)=0.37 v(c1)=0.15 v(nxl)=0.15 v(spo)=0.6 v(spl)=0.6
* --- local wire loads ---
Cw2 pb vss {0.15f*wire*cscale}
Cw3 z vss {0.15f*wire*cscale}
Cw4 ta vss {0.15f*wire*cscale}
Cw5 a1 vss {0.15f*wire*cscale}
Cw6 pg vss {0.15f*wire*cscale}
Cw7 g vss {0.15f*wire*cscale}
Cw8 st vss {0.15f*wire*cscale}
Cw12 c1 vss {0.15f*wire*cscale}
Cw10 nxl vss {0.15f*wire*cscale}
Cw13 go vss {0.15f*wire*cscale}
Cw14 lo vss {0.15f*wire*cscale}
Cw15 pc vss {0.15f*wire*cscale}
Cw45 b vss {0.15f*wire*cscale}
Cw46 so vss {0.15f*wire*cscale}
Cw47 bz vss {0.15f*wire*cscale}
Cw21 spo vss {0.15f*wire*cscale}
Cw22 spl vss {0.15f*wire*cscale}
Cw23 sn1 vss {0.15f*wire*cscale}
Cw24 sn2 vss {0.15f*wire*cscale}
Cw25 sc1 vss {0.15f*wire*cscale}
Cw26 sc2 vss {0.15f*wire*cscale}
Cw27 r1a vss {0.15f*wire*cscale}
Cw28 r1b vss {0.15f*wire*cscale}
Cw29 r1c vss {0.15f*wire*cscale}
Cw30 r1d vss {0.15f*wire*cscale}
Cw31 r1e vss {0.15f*wire*cscale}
Cw32 r1f vss {0.15f*wire*cscale}
Cw33 r1g vss {0.15f*wire*cscale}
Cw34 r1h vss {0.15f*wire*cscale}
Cw35 r1i vss {0.15f*wire*cscale}
Cw36 r1j vss {0.15f*wire*cscale}
Cw37 r1k vss {0.15f*wire*cscale}
Cw38 za vss {0.15f*wire*cscale}
Cw39 zb vss {0.15f*wire*cscale}
Cw40 zc vss {0.15f*wire*cscale}
Cw41 zd vss {0.15f*wire*cscale}
Cw42 ze vss {0.15f*wire*cscale}
Cw43 zf vss {0.15f*wire*cscale}
Cw44 zg vss {0.15f*wire*cscale}
.ends ladder
