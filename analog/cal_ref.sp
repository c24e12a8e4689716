* cal_ref: the calibration level of the Topvane front end (ASAP7, 0.7 V; design review G3, R1).
* Ports: cal        not used inside (cal opens and closes the T&H's tie; see No footer)
*        t2 t1 t0   cal_thr = j (binary, t2 the MSB), from offset_cal: 1..7 while it searches
*                   comparator j's trim, 0 when idle
*        calp caln  the level, to the T&Hs' cal ties (hp side on calp, hn side on caln): in cal
*                       calp - caln = (j - 4) x 30 mV x vdd / 0.70   (j = 1..7; j = 0 gives 0 mV)
*                       (calp + caln) / 2 = 5/7 vdd
*                   each carries the 4 T&H hold sides (4 x 12.7 fF) and 15 fF of front-end wire
*
* Levels: one resistor string across the supply, in units R_u = 50 ohm ({R*rscale}, the spread of
*   every resistor other than the termination), 7 kohm in all:
*       vdd -31 R_u- cp3 -3- cp2 -3- cp1 -3- c0 -3- cm1 -3- cm2 -3- cm3 -91 R_u- vss
*   so tap k (k = -3..3) sits at vdd x (100 + 3k) / 140 = 5/7 vdd + k x 15 mV x vdd / 0.70.
*   calp takes tap (j - 4), caln tap (4 - j); j = 0 and j = 4 both take c0 on both sides.
*   Passives are ideal (no mismatch) and of one kind, so rscale cancels in every level: the levels
*   carry no device mismatch and follow vdd.  5/7 vdd is the ratio of rx_term's vtt and of the
*   CTLE's common-mode loop reference, so in cal the T&H's hold nodes, its buffer and the
*   comparators' inputs sit near their mission common mode (R1; cal_levels measures the rest:
*   the CTLE's own CM error and the hold edge's charge injection).
*   Supply: the level is ratiometric, the ladder's thresholds are not (they come from V_z): at
*   vdd +-5 % the level at j = 1, 7 is +-90 x 0.05 = +-4.5 mV off the ladder's +-90 mV, and the
*   trims null comparators 1 and 7 that far from their ladder thresholds (j = 2, 6: +-3.0 mV;
*   j = 3, 5: +-1.5 mV; j = 4: 0).  The figure cal_level_error_mv is against the ratiometric level.
* No footer: the string carries its 100 uA in mission too, so its taps stand at their levels
*   when cal rises and the calibration waits only for the mux and the T&H's tie (below).  A footer
*   that cut the string in mission (an earlier cut of this block) let every tap float up to vdd;
*   entering cal the level then came down through the string and its decoupling, to 0.25 mV of
*   its value 38 / 49 / 62 ns (ff / tt / ss) after cal rose: about 200 comparator cycles of every
*   calibration transient (offset bench, lane) for 70 uW saved in mission (0.004 pJ/b).
*   cal is not used inside: cal_thr = 0 when idle parks calp and caln on c0, and cal opens and
*   closes the T&H's tie; the port is kept so that the block names the control it serves.
* Decoupling: a cal_thr change connects a line that holds the old level (C_L = 4 x 12.7 fF +
*   15 fF of wire + the mux's junctions, about 80 fF) to the new tap: Q = C_L x 15 mV = 1.2 fC.
*   calp's new tap gives Q and caln's new tap (its mirror) takes Q, so the disturbance is
*   differential: a floating C_f = 0.5 pF across each mirror pair (cp1-cm1, cp2-cm2, cp3-cm3)
*   and 0.25 pF from each tap to vss.  A pair moves Q / (C_g + 2 C_f) = 1 mV differential and
*   comes back through the string: R between the pair's taps (287 ohm at k = 1 to 784 ohm at
*   k = 3) times C_f + C_g/2 = 0.63 pF, 0.2 to 0.5 ns; the hold nodes are within 0.25 mV of the
*   new level 1.1 ns (tt) and 1.2 ns (ss) after a change (cal_levels.sp run standalone on these
*   cells, `python3 benches/spice.py benches/decks/cal_levels.sp --corner tt`).  The first cut's 6 pF moved the pair only 0.2 mV but
*   took 1.8 to 4.8 ns to return it: the calibration's hold after each cal_thr change (offset
*   bench, lane) is set by the tail, so the smaller C_f is 2.5x faster.
* Mux: decode + one-hot: seven select lines, one for each tap pair; select k closes calp's
*   transmission gate on tap k and caln's on tap -k.  A gate is pmos slvt 12 fins (8.9 kohm a fin
*   at Vsg 0.5 V: 0.74 kohm, the side that conducts at the 0.45..0.55 V levels) with nmos slvt 4
*   fins (39 kohm a fin at Vgs 0.2 V: it balances the pmos's switching charge, helps little);
*   with the T&H's tie (2.6 kohm into 12.7 fF) the hold nodes are within 0.25 mV of the new level
*   0.45 ns after a cal_thr change at tt, 0.70 ns at ss (cal_levels; 8 fins here and 2 in the tie:
*   1.1 ns at ss).  The decoder is static CMOS on the 3-bit bus (it changes once a trial, every
*   14 ns), single fins: speed and its power do not matter.
* Power: 100 uA through the string in cal and in mission, 70 uW at tt (55 ss, 91 ff; the decoder
*   is static).
.subckt cal_ref cal t2 t1 t0 calp caln vdd vss
* --- the string: 140 R_u = 7 kohm, tap k at vdd (100 + 3k) / 140 ---
Rtop vdd cp3 {1550*rscale}                 $ 31 R_u: vdd - cp3 = 0.155 V at 0.70 V; 100 uA through the string
Rsp3 cp3 cp2 {150*rscale}                  $ 3 R_u = 15 mV a tap (x vdd/0.70): 30 mV a threshold, calp and caln moving apart
Rsp2 cp2 cp1 {150*rscale}
Rsp1 cp1 c0 {150*rscale}
Rsm1 c0 cm1 {150*rscale}
Rsm2 cm1 cm2 {150*rscale}
Rsm3 cm2 cm3 {150*rscale}
Rbot cm3 vss {4550*rscale}                 $ 91 R_u: cm3 = 0.455 V at 0.70 V
* --- tap decoupling (see the header): differential across each mirror pair, common mode to vss ---
Cf1 cp1 cm1 {0.5p*cscale}                  $ a cal_thr change's 1.2 fC moves the level 1 mV differential, back in ~0.5 ns (see the header)
Cf2 cp2 cm2 {0.5p*cscale}
Cf3 cp3 cm3 {0.5p*cscale}
Cgp3 cp3 vss {0.25p*cscale}                $ common mode: the line charges of calp and caln cancel, this holds the rest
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
.ends cal_ref
