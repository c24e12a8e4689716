* cal_ref: the calibration level of the Topvane front end (ASAP7, 0.7 V; design review G3, R1, H5).
* Ports: cal        not used inside (cal opens and closes the T&H's tie)
*        t2 t1 t0   cal_thr = j (binary, t2 the MSB), from offset_cal: 1..7 while it searches
*                   comparator j's trim, 0 when idle
*        calp caln  the level, to the T&Hs' cal ties (hp side on calp, hn side on caln):
*                       calp - caln = (j - 4) x 30 mV   (j = 1..7; j = 0 gives 0 mV)
*                       (calp + caln) / 2 = (cop + con) / 2, the CTLE's own output common mode
*        cop con    the CTLE outputs (sensed through 50 kohm each, no DC drawn)
*        nbias      the bias unit (rx_afe: nb_lad), gates only
*
* Centre: cop and con are averaged by a matched resistor pair onto cms, which carries no DC (an
*   OTA gate), so cms is the CTLE's output common mode exactly, whatever the die.  A servo (OTA
*   plus the top source Nst, Miller to c0) holds the string's centre c0 on cms; the string's
*   current is set at the bottom (below), so the servo draws nothing from the sense.  Its error
*   is the OTA's offset (pair 800 fins a device, loads degenerated): c0 - cms 0.1 / 0.25 mV
*   without mismatch at tt / ss, and on the dies below up to -3.9 mV at tt, -6.9 mV at ss, about
*   1.7 / 3.0 mV of threshold at j = 1, 7 (0.44 mV a mV of common mode there, design review H5),
*   where the old level on 5/7 vdd sat up to 70 mV from the die's CTLE (die-6: 0.431 V at tt).
* Steps: the ladder's kind.  V_z is the Vgs of an nmos_slvt diode at 2.5 uA a fin (the ladder's
*   density, flat within 0.6 % over tt, ss and ff), fed from the bias unit as the ladder's; an OTA
*   forces V_z across R_ref at the source of Nvi, whose drain is the string's bottom, so the
*   string carries I = V_z / R_ref and a tap step is V_z x R_seg / R_ref = 15 mV, free of rscale
*   and vdd.  The OTA's second stage is matched to its loads only roughly (the mirrors' Vds
*   differ and ASAP7's output conductance is large): R_ref's node sits under V_z, which
*   R_ref = 2.44 kohm centres: j = 7 at 89.7 / 90.3 / 91.0 mV (ss / tt / ff).  Figures on this page
*   are .op runs of bias, rx_term, ctle and cal_ref (ee39a18's cells).
* Step error (sigma, share of the level; at j = 1, 7 times 90 mV):
*     the bias unit's own diode (bias.sp Nm0, 5 fins, 13.4 mV): it sets V_z's feed, and
*       1 sigma moves V_z by 2.4 % (the ladder's V_z, same feed: 245.1 -> 239.3 mV at tt)   2.4 %
*     V_z diode, 256 fins (1.9 mV of 245)                                                  0.8 %
*     V_z feed mirrors (Nfs 64 fins, Nfd and Nfz 512 fins)                                 0.6 %
*     V_z OTA (pair 800 fins a device, loads 256 fins degenerated)                         0.6 %
*     resistors (ideal, one kind), Nvi (inside the loop)                                   0
*   about 2.7 % in all, 2.4 mV sigma at j = 1, 7, most of it the bias unit's, which the ladder
*   shares (a die whose unit diode sits high has both steps low).  An .op of bias, rx_term, ctle
*   and cal_ref on the seeds die-1, die-2, die-5, die-6, die-7 gave j = 7 at +3.6, -3.2, +0.2,
*   +2.0, -2.4 mV from 90 at tt and +3.0, -3.7, -0.6, +1.5, -3.0 mV at ss.
*   Supply: V_z, R_ref and the string do not see vdd.  Temperature: as the ladder's V_z, flat only
*   at the locked pairings (slow and hot, fast and cold).
* Mux: unchanged: decode + one-hot, seven select lines, select k closes calp's transmission gate
*   on tap k and caln's on tap -k; pmos slvt 12 fins with nmos slvt 4 fins.
* Decoupling: a cal_thr change moves about 1.2 fC onto one tap and off its mirror: 0.5 pF across
*   each mirror pair, 0.25 pF from each tap to vss; the pair returns through the string between
*   its taps (300 to 900 ohm), 0.2 to 0.6 ns.
.subckt cal_ref cal t2 t1 t0 calp caln cop con nbias vdd vss
* --- the CTLE's output common mode: a matched pair, no DC ---
Rsp cop cms {50k*rscale}                    $ 100 kohm across the CTLE outputs: 0.15 % of its 150 ohm differential load
Rsn con cms {50k*rscale}
Cs cms vss {0.5p*cscale}                    $ 12.5 ns: keeps the data's common-mode ripple off the servo
* --- V_z feed from the bias unit ---
Nfs fb nbias vss vss nmos_rvt nfin=4 nf=16  $ 64 fins on the bias unit: 640 uA
Nfd fb fb vdd vdd pmos_slvt nfin=4 nf=128   $ diode at 1.25 uA a fin (Vsg ~0.22 V, as the ladder's Npb)
Nfz z fb vdd vdd pmos_slvt nfin=4 nf=128    $ copy: 640 uA into the reference diode
Nz z z vss vss nmos_slvt nfin=4 nf=64       $ V_z: 256 fins at 2.5 uA a fin (the ladder's density), 1.9 mV sigma
* --- V_z OTA, stage 1: pmos pair at 0.245 V, nmos mirror with degeneration ---
Nta ta fb vdd vdd pmos_slvt nfin=4 nf=4     $ tail 20 uA, a copy of Nfd
Npa a vr ta vdd pmos_rvt nfin=4 nf=200      $ feedback input, 800 fins: 1.06 mV sigma; rvt lifts ta to 0.37-0.49 V (slvt left the pair 25 mV of Vsd at ss)
Npb b z ta vdd pmos_rvt nfin=4 nf=200       $ reference input
Nla a a la vss nmos_slvt nfin=4 nf=64       $ mirror diode, 10 uA on 256 fins
Nlb b a lb vss nmos_slvt nfin=4 nf=64       $ mirror output
Rla la vss {5k*rscale}                      $ degeneration 0.05 V: the loads' mismatch counts about 1/2.4
Rlb lb vss {5k*rscale}
* --- V_z OTA, stage 2: density and degeneration as the loads, so b sits at the diode's voltage ---
N2 g b sv2 vss nmos_slvt nfin=4 nf=128       $ 20 uA on 512 fins, 0.05 V on its 2.5 kohm: no systematic offset
R2 sv2 vss {2.5k*rscale}
N2p g fb vdd vdd pmos_slvt nfin=4 nf=4      $ load, 20 uA
Cc1 b bz {2p*cscale}                        $ Miller: the loop's dominant pole
Rz1 bz g {4k*rscale}                        $ nulling: over 1/gm of the degenerated N2 (about 3.3 kohm), so the Miller zero leaves the right half-plane
* --- V -> I: Nvi's source holds V_z on R_ref ---
Nvi cm3 g vr vss nmos_slvt nfin=4 nf=16     $ 100 uA; its drain is the string's bottom (0.40 V at ss, Vds >= 0.15 V)
Rref vr vss {2440*rscale}                   $ R_ref: I = V_z / R_ref ~ 100 uA; 2.44 kohm centres j = 7 on 90 mV over tt, ss, ff (the OTA sits 1-3.5 mV under V_z)
* --- centre servo: c0 on cms ---
Nct ct nbias vss vss nmos_rvt nfin=2        $ tail 20 uA, one bias unit
Nca d1 c0 ct vss nmos_rvt nfin=4 nf=200     $ input, the string's centre: 800 fins; rvt keeps ct near 0.3 V (slvt left the pair 50 mV of Vds at ss)
Ncb h cms ct vss nmos_rvt nfin=4 nf=200     $ input, the CTLE's common mode
Nma d1 d1 ma vdd pmos_slvt nfin=4 nf=64     $ mirror diode, 10 uA on 256 fins
Nmb h d1 mb vdd pmos_slvt nfin=4 nf=64      $ mirror output, drives Nst
Rma vdd ma {10k*rscale}                     $ degeneration 0.1 V: the loads' mismatch counts about 1/3.8
Rmb vdd mb {10k*rscale}
Nst cp3 h vdd vdd pmos_slvt nfin=4 nf=32    $ top source, 100 uA on 128 fins; cp3 up to 0.55 V at ss leaves it 0.12 V
Cc2 h c0 {1p*cscale}                        $ Miller to the centre (the string's high-impedance common mode), as the ladder's servo
* --- the string: 6 R_seg of 150 ohm, 15 mV a tap at 100 uA ---
Rsp3 cp3 cp2 {150*rscale}
Rsp2 cp2 cp1 {150*rscale}
Rsp1 cp1 c0 {150*rscale}
Rsm1 c0 cm1 {150*rscale}
Rsm2 cm1 cm2 {150*rscale}
Rsm3 cm2 cm3 {150*rscale}
* --- tap decoupling: differential across each mirror pair, common mode to vss ---
Cf1 cp1 cm1 {0.5p*cscale}
Cf2 cp2 cm2 {0.5p*cscale}
Cf3 cp3 cm3 {0.5p*cscale}
Cgp3 cp3 vss {0.25p*cscale}
Cgp2 cp2 vss {0.25p*cscale}
Cgp1 cp1 vss {0.25p*cscale}
Cg0 c0 vss {0.25p*cscale}
Cgm1 cm1 vss {0.25p*cscale}
Cgm2 cm2 vss {0.25p*cscale}
Cgm3 cm3 vss {0.25p*cscale}
* --- decoder: complements, then one NAND (selb, to the pmos gates) and one inverter (sel, to the
*     nmos gates) for each select: s3n (j = 1) s2n (2) s1n (3) s0 (0, 4) s1 (5) s2 (6) s3 (7) ---
Ni2p t2b t2 vdd vdd pmos_lvt nfin=1        $ static inverters, speed irrelevant
Ni2n t2b t2 vss vss nmos_lvt nfin=1
Ni1p t1b t1 vdd vdd pmos_lvt nfin=1
Ni1n t1b t1 vss vss nmos_lvt nfin=1
Ni0p t0b t0 vdd vdd pmos_lvt nfin=1
Ni0n t0b t0 vss vss nmos_lvt nfin=1
* j = 1: t2b t1b t0
Na3np s3nb t2b vdd vdd pmos_lvt nfin=1     $ NAND3, single fins: each select drives 2 x 12 pmos fins
Nb3np s3nb t1b vdd vdd pmos_lvt nfin=1
Nc3np s3nb t0 vdd vdd pmos_lvt nfin=1
Na3nn s3nb t2b x3na vss nmos_lvt nfin=2    $ series triple at 2 fins: about the pull-up's strength
Nb3nn x3na t1b x3nb vss nmos_lvt nfin=2
Nc3nn x3nb t0 vss vss nmos_lvt nfin=2
Nd3np s3n s3nb vdd vdd pmos_lvt nfin=1     $ inverter: sel to 2 x 4 nmos fins
Nd3nn s3n s3nb vss vss nmos_lvt nfin=1
* j = 2: t2b t1 t0b
Na2np s2nb t2b vdd vdd pmos_lvt nfin=1
Nb2np s2nb t1 vdd vdd pmos_lvt nfin=1
Nc2np s2nb t0b vdd vdd pmos_lvt nfin=1
Na2nn s2nb t2b x2na vss nmos_lvt nfin=2
Nb2nn x2na t1 x2nb vss nmos_lvt nfin=2
Nc2nn x2nb t0b vss vss nmos_lvt nfin=2
Nd2np s2n s2nb vdd vdd pmos_lvt nfin=1
Nd2nn s2n s2nb vss vss nmos_lvt nfin=1
* j = 3: t2b t1 t0
Na1np s1nb t2b vdd vdd pmos_lvt nfin=1
Nb1np s1nb t1 vdd vdd pmos_lvt nfin=1
Nc1np s1nb t0 vdd vdd pmos_lvt nfin=1
Na1nn s1nb t2b x1na vss nmos_lvt nfin=2
Nb1nn x1na t1 x1nb vss nmos_lvt nfin=2
Nc1nn x1nb t0 vss vss nmos_lvt nfin=2
Nd1np s1n s1nb vdd vdd pmos_lvt nfin=1
Nd1nn s1n s1nb vss vss nmos_lvt nfin=1
* j = 0 or 4: t1b t0b (t2 either way)
Na0p s0b t1b vdd vdd pmos_lvt nfin=1       $ NAND2
Nb0p s0b t0b vdd vdd pmos_lvt nfin=1
Na0n s0b t1b x0a vss nmos_lvt nfin=2
Nb0n x0a t0b vss vss nmos_lvt nfin=2
Nd0p s0 s0b vdd vdd pmos_lvt nfin=1
Nd0n s0 s0b vss vss nmos_lvt nfin=1
* j = 5: t2 t1b t0
Na1p s1b t2 vdd vdd pmos_lvt nfin=1
Nb1p s1b t1b vdd vdd pmos_lvt nfin=1
Nc1p s1b t0 vdd vdd pmos_lvt nfin=1
Na1n s1b t2 x1a vss nmos_lvt nfin=2
Nb1n x1a t1b x1b vss nmos_lvt nfin=2
Nc1n x1b t0 vss vss nmos_lvt nfin=2
Nd1p s1 s1b vdd vdd pmos_lvt nfin=1
Nd1n s1 s1b vss vss nmos_lvt nfin=1
* j = 6: t2 t1 t0b
Na2p s2b t2 vdd vdd pmos_lvt nfin=1
Nb2p s2b t1 vdd vdd pmos_lvt nfin=1
Nc2p s2b t0b vdd vdd pmos_lvt nfin=1
Na2n s2b t2 x2a vss nmos_lvt nfin=2
Nb2n x2a t1 x2b vss nmos_lvt nfin=2
Nc2n x2b t0b vss vss nmos_lvt nfin=2
Nd2p s2 s2b vdd vdd pmos_lvt nfin=1
Nd2n s2 s2b vss vss nmos_lvt nfin=1
* j = 7: t2 t1 t0
Na3p s3b t2 vdd vdd pmos_lvt nfin=1
Nb3p s3b t1 vdd vdd pmos_lvt nfin=1
Nc3p s3b t0 vdd vdd pmos_lvt nfin=1
Na3n s3b t2 x3a vss nmos_lvt nfin=2
Nb3n x3a t1 x3b vss nmos_lvt nfin=2
Nc3n x3b t0 vss vss nmos_lvt nfin=2
Nd3p s3 s3b vdd vdd pmos_lvt nfin=1
Nd3n s3 s3b vss vss nmos_lvt nfin=1
* --- mux: calp on tap (j - 4), caln on tap (4 - j); pmos 12 fins carries the 0.45..0.55 V level ---
Npm3 cm3 s3nb calp vdd pmos_slvt nfin=12    $ j = 1: calp = tap -3
Nnm3 cm3 s3n calp vss nmos_slvt nfin=4
Nqm3 cp3 s3nb caln vdd pmos_slvt nfin=12    $ j = 1: caln = tap +3
Nrm3 cp3 s3n caln vss nmos_slvt nfin=4
Npm2 cm2 s2nb calp vdd pmos_slvt nfin=12    $ j = 2
Nnm2 cm2 s2n calp vss nmos_slvt nfin=4
Nqm2 cp2 s2nb caln vdd pmos_slvt nfin=12
Nrm2 cp2 s2n caln vss nmos_slvt nfin=4
Npm1 cm1 s1nb calp vdd pmos_slvt nfin=12    $ j = 3
Nnm1 cm1 s1n calp vss nmos_slvt nfin=4
Nqm1 cp1 s1nb caln vdd pmos_slvt nfin=12
Nrm1 cp1 s1n caln vss nmos_slvt nfin=4
Np0 c0 s0b calp vdd pmos_slvt nfin=12       $ j = 0, 4: both on the centre tap
Nn0 c0 s0 calp vss nmos_slvt nfin=4
Nq0 c0 s0b caln vdd pmos_slvt nfin=12
Nr0 c0 s0 caln vss nmos_slvt nfin=4
Np1 cp1 s1b calp vdd pmos_slvt nfin=12      $ j = 5
Nn1 cp1 s1 calp vss nmos_slvt nfin=4
Nq1 cm1 s1b caln vdd pmos_slvt nfin=12
Nr1 cm1 s1 caln vss nmos_slvt nfin=4
Np2 cp2 s2b calp vdd pmos_slvt nfin=12      $ j = 6
Nn2 cp2 s2 calp vss nmos_slvt nfin=4
Nq2 cm2 s2b caln vdd pmos_slvt nfin=12
Nr2 cm2 s2 caln vss nmos_slvt nfin=4
Np3 cp3 s3b calp vdd pmos_slvt nfin=12      $ j = 7
Nn3 cp3 s3 calp vss nmos_slvt nfin=4
Nq3 cm3 s3b caln vdd pmos_slvt nfin=12
Nr3 cm3 s3 caln vss nmos_slvt nfin=4
* --- local wire loads ---
Cw1 t2b vss {0.15f*wire*cscale}
Cw2 t1b vss {0.15f*wire*cscale}
Cw3 t0b vss {0.15f*wire*cscale}
Cw4 s3nb vss {0.15f*wire*cscale}
Cw5 s3n vss {0.15f*wire*cscale}
Cw6 s2nb vss {0.15f*wire*cscale}
Cw7 s2n vss {0.15f*wire*cscale}
Cw8 s1nb vss {0.15f*wire*cscale}
Cw9 s1n vss {0.15f*wire*cscale}
Cw10 s0b vss {0.15f*wire*cscale}
Cw11 s0 vss {0.15f*wire*cscale}
Cw12 s1b vss {0.15f*wire*cscale}
Cw13 s1 vss {0.15f*wire*cscale}
Cw14 s2b vss {0.15f*wire*cscale}
Cw15 s2 vss {0.15f*wire*cscale}
Cw16 s3b vss {0.15f*wire*cscale}
Cw17 s3 vss {0.15f*wire*cscale}
Cw18 x3na vss {0.15f*wire*cscale}
Cw19 x3nb vss {0.15f*wire*cscale}
Cw20 x2na vss {0.15f*wire*cscale}
Cw21 x2nb vss {0.15f*wire*cscale}
Cw22 x1na vss {0.15f*wire*cscale}
Cw23 x1nb vss {0.15f*wire*cscale}
Cw24 x0a vss {0.15f*wire*cscale}
Cw25 x1a vss {0.15f*wire*cscale}
Cw26 x1b vss {0.15f*wire*cscale}
Cw27 x2a vss {0.15f*wire*cscale}
Cw28 x2b vss {0.15f*wire*cscale}
Cw29 x3a vss {0.15f*wire*cscale}
Cw30 x3b vss {0.15f*wire*cscale}
Cw32 cp3 vss {0.15f*wire*cscale}
Cw33 cp2 vss {0.15f*wire*cscale}
Cw34 cp1 vss {0.15f*wire*cscale}
Cw35 c0 vss {0.15f*wire*cscale}
Cw36 cm1 vss {0.15f*wire*cscale}
Cw37 cm2 vss {0.15f*wire*cscale}
Cw38 cm3 vss {0.15f*wire*cscale}
Cw39 cms vss {0.15f*wire*cscale}
Cw40 fb vss {0.15f*wire*cscale}
Cw41 z vss {0.15f*wire*cscale}
Cw42 ta vss {0.15f*wire*cscale}
Cw43 a vss {0.15f*wire*cscale}
Cw44 b vss {0.15f*wire*cscale}
Cw45 la vss {0.15f*wire*cscale}
Cw46 lb vss {0.15f*wire*cscale}
Cw47 g vss {0.15f*wire*cscale}
Cw48 sv2 vss {0.15f*wire*cscale}
Cw49 vr vss {0.15f*wire*cscale}
Cw50 ct vss {0.15f*wire*cscale}
Cw51 d1 vss {0.15f*wire*cscale}
Cw52 h vss {0.15f*wire*cscale}
Cw53 ma vss {0.15f*wire*cscale}
Cw54 mb vss {0.15f*wire*cscale}
Cw55 bz vss {0.15f*wire*cscale}
* ---- generated by benches/diffusion.py: drain and source capacitance, do not edit ----
* fins x 0.0153 fF; a device property, not a passive: no cscale, no wire
Cdiffusion_fb   fb   vss 8.813f    $ 576 fins
Cdiffusion_z    z    vss 11.75f    $ 768 fins
Cdiffusion_ta   ta   vss 24.72f    $ 1616 fins
Cdiffusion_a    a    vss 16.16f    $ 1056 fins
Cdiffusion_b    b    vss 16.16f    $ 1056 fins
Cdiffusion_la   la   vss 3.917f    $ 256 fins
Cdiffusion_lb   lb   vss 3.917f    $ 256 fins
Cdiffusion_g    g    vss 8.078f    $ 528 fins
Cdiffusion_sv2  sv2  vss 7.834f    $ 512 fins
Cdiffusion_cm3  cm3  vss 1.469f    $ 96 fins
Cdiffusion_vr   vr   vss 0.9792f   $ 64 fins
Cdiffusion_ct   ct   vss 24.51f    $ 1602 fins
Cdiffusion_d1   d1   vss 16.16f    $ 1056 fins
Cdiffusion_h    h    vss 16.16f    $ 1056 fins
Cdiffusion_ma   ma   vss 3.917f    $ 256 fins
Cdiffusion_mb   mb   vss 3.917f    $ 256 fins
Cdiffusion_cp3  cp3  vss 2.448f    $ 160 fins
Cdiffusion_t2b  t2b  vss 0.0306f   $ 2 fins
Cdiffusion_t1b  t1b  vss 0.0306f   $ 2 fins
Cdiffusion_t0b  t0b  vss 0.0306f   $ 2 fins
Cdiffusion_s3nb s3nb vss 0.0765f   $ 5 fins
Cdiffusion_x3na x3na vss 0.0612f   $ 4 fins
Cdiffusion_x3nb x3nb vss 0.0612f   $ 4 fins
Cdiffusion_s3n  s3n  vss 0.0306f   $ 2 fins
Cdiffusion_s2nb s2nb vss 0.0765f   $ 5 fins
Cdiffusion_x2na x2na vss 0.0612f   $ 4 fins
Cdiffusion_x2nb x2nb vss 0.0612f   $ 4 fins
Cdiffusion_s2n  s2n  vss 0.0306f   $ 2 fins
Cdiffusion_s1nb s1nb vss 0.0765f   $ 5 fins
Cdiffusion_x1na x1na vss 0.0612f   $ 4 fins
Cdiffusion_x1nb x1nb vss 0.0612f   $ 4 fins
Cdiffusion_s1n  s1n  vss 0.0306f   $ 2 fins
Cdiffusion_s0b  s0b  vss 0.0612f   $ 4 fins
Cdiffusion_x0a  x0a  vss 0.0612f   $ 4 fins
Cdiffusion_s0   s0   vss 0.0306f   $ 2 fins
Cdiffusion_s1b  s1b  vss 0.0765f   $ 5 fins
Cdiffusion_x1a  x1a  vss 0.0612f   $ 4 fins
Cdiffusion_x1b  x1b  vss 0.0612f   $ 4 fins
Cdiffusion_s1   s1   vss 0.0306f   $ 2 fins
Cdiffusion_s2b  s2b  vss 0.0765f   $ 5 fins
Cdiffusion_x2a  x2a  vss 0.0612f   $ 4 fins
Cdiffusion_x2b  x2b  vss 0.0612f   $ 4 fins
Cdiffusion_s2   s2   vss 0.0306f   $ 2 fins
Cdiffusion_s3b  s3b  vss 0.0765f   $ 5 fins
Cdiffusion_x3a  x3a  vss 0.0612f   $ 4 fins
Cdiffusion_x3b  x3b  vss 0.0612f   $ 4 fins
Cdiffusion_s3   s3   vss 0.0306f   $ 2 fins
Cdiffusion_calp calp vss 1.714f    $ 112 fins
Cdiffusion_caln caln vss 1.714f    $ 112 fins
Cdiffusion_cm2  cm2  vss 0.4896f   $ 32 fins
Cdiffusion_cp2  cp2  vss 0.4896f   $ 32 fins
Cdiffusion_cm1  cm1  vss 0.4896f   $ 32 fins
Cdiffusion_cp1  cp1  vss 0.4896f   $ 32 fins
Cdiffusion_c0   c0   vss 0.4896f   $ 32 fins
* ---- end of the section generated by benches/diffusion.py ----
.ends cal_ref
