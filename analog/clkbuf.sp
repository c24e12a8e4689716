* clkbuf: one slice's clock buffer (Topvane, ASAP7, 0.7 V).
* Ports: ck     bench phase (0..vdd, 4 GHz, 50 %, 10 ps edges)
*        thck thckb  T&H clock pair: falling (hold) edge follows ck's falling edge through a
*               short fast path; the rising (track) edge waits for a delayed copy of ck, so the
*               slice tracks ~45 % of the period (R7)
*        cmpck  comparator clock, the delayed inverse of ck: rises ~22 ps after the hold edge,
*               falls ~145 ps after it (tt; 32/153 ps ss, 16/140 ps ff)
* Logic: a = NAND(ckf, ckd) with ckf = ck after two inverters and ckd = ck after four; thck =
* INV(a) and thckb = TG(a), the pass gate matching the inverter's delay so both switch gates in
* th turn together.  The hold edge takes 4 gates (21.6 ps after ck falls, tt); the track edge
* waits ~11.6 ps more for ckd, so thck is high 45.4 % of the period at tt (43.7 ss, 46.4 ff).
* All slvt: the shortest chains, hence the least spread of t_s over corners.
* Loads assumed: thck, thckb 4 fF slice wire + one th; cmpck 4 fF + 7 comparator clocks of
* 1.5 fF.  Supply 0.11 mA at tt (0.079 mW).
.subckt clkbuf ck thck thckb cmpck vdd vss
* input stage: the only load on the bench phase (~1 fF)
Ni1p n1 ck vdd vdd pmos_slvt nfin=4
Ni1n n1 ck vss vss nmos_slvt nfin=4
* fast path (hold edge): one more inverter
Ni2p ckf n1 vdd vdd pmos_slvt nfin=6
Ni2n ckf n1 vss vss nmos_slvt nfin=6
* delay path (track edge): three small inverters from n1; sized (1-2-3 fins) so the track is
* 45 % of the period at tt and stays inside 45 +- 1.5 % at ss and ff
Nd1p d1 n1 vdd vdd pmos_slvt nfin=1
Nd1n d1 n1 vss vss nmos_slvt nfin=1
Nd2p d2 d1 vdd vdd pmos_slvt nfin=2
Nd2n d2 d1 vss vss nmos_slvt nfin=2
Nd3p ckd d2 vdd vdd pmos_slvt nfin=3
Nd3n ckd d2 vss vss nmos_slvt nfin=3
* NAND(ckf, ckd) -> a
Nap1 a ckf vdd vdd pmos_slvt nfin=10
Nap2 a ckd vdd vdd pmos_slvt nfin=4
Nan1 a ckf xa vss nmos_slvt nfin=14       $ ckf on top: the hold edge uses the pull-up only
Nan2 xa ckd vss vss nmos_slvt nfin=14
* outputs: thck = INV(a), thckb = TG(a); each drives 4 fF slice wire + th's gate inputs
Nop thck a vdd vdd pmos_slvt nfin=12    $ 12 fins: matches the TG path within ~2 ps
Non thck a vss vss nmos_slvt nfin=12
Ntgp a vss thckb vdd pmos_slvt nfin=6     $ always-on pass gate, delay matched to the inverter
Ntgn a vdd thckb vss nmos_slvt nfin=6
* comparator clock: !ck delayed ~43 ps (hold edge + ~22 ps): four small inverters from n1 (the
* 1-fin c4 into the 4-fin c5 sets the last ps), the 4-fin c5 and the driver
Nc1p c1 n1 vdd vdd pmos_slvt nfin=1
Nc1n c1 n1 vss vss nmos_slvt nfin=1
Nc2p c2 c1 vdd vdd pmos_slvt nfin=1
Nc2n c2 c1 vss vss nmos_slvt nfin=1
Nc3p c3 c2 vdd vdd pmos_slvt nfin=1
Nc3n c3 c2 vss vss nmos_slvt nfin=1
Nc4p c4 c3 vdd vdd pmos_slvt nfin=1
Nc4n c4 c3 vss vss nmos_slvt nfin=1
Nc5p c5 c4 vdd vdd pmos_slvt nfin=4
Nc5n c5 c4 vss vss nmos_slvt nfin=4
Nc6p cmpck c5 vdd vdd pmos_slvt nfin=12   $ drives 4 fF wire + 7 comparator clocks
Nc6n cmpck c5 vss vss nmos_slvt nfin=12
* local wire loads
Cw1 n1 vss {0.15f*wire*cscale}
Cw2 ckf vss {0.15f*wire*cscale}
Cw3 ckd vss {0.15f*wire*cscale}
Cw4 a vss {0.15f*wire*cscale}
Cw5 xa vss {0.15f*wire*cscale}
Cw6 d1 vss {0.15f*wire*cscale}
Cw7 d2 vss {0.15f*wire*cscale}
Cw8 c1 vss {0.15f*wire*cscale}
Cw9 c2 vss {0.15f*wire*cscale}
Cw12 c3 vss {0.15f*wire*cscale}
Cw13 c4 vss {0.15f*wire*cscale}
Cw14 c5 vss {0.15f*wire*cscale}
.ends clkbuf
