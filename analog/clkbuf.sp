* clkbuf: one slice's clock buffer (Topvane, ASAP7, 0.7 V).
* Ports: ck     bench phase (0..vdd, 4 GHz, 50 %, 10 ps edges)
*        thck thckb  T&H clock pair: falling (hold) edge follows ck's falling edge through a
*               short fast path; the rising (track) edge waits for a delayed copy of ck, so the
*               slice tracks ~45 % of the period (R7)
*        cmpck  comparator clock, the delayed inverse of ck: rises ~25 ps after the hold edge,
*               falls ~150 ps after it
* Logic: thckb = NAND(ckf, ckd) with ckf = ck after two inverters and ckd = ck after six;
* thck = INV(thckb_int) and thckb = TG(thckb_int), the pass gate matching the inverter's delay
* so both switch gates in th turn at the same instant.
.subckt clkbuf ck thck thckb cmpck vdd vss
* input stage: the only load on the bench phase
Ni1p n1 ck vdd vdd pmos_slvt nfin=4
Ni1n n1 ck vss vss nmos_slvt nfin=4
* fast path (hold edge): one more inverter
Ni2p ckf n1 vdd vdd pmos_slvt nfin=6
Ni2n ckf n1 vss vss nmos_slvt nfin=6
* delay path (track edge): five inverters from n1, loaded so ckd lags ckf by ~12.5 ps
Nd1p d1 n1 vdd vdd pmos_slvt nfin=1
Nd1n d1 n1 vss vss nmos_slvt nfin=1
Nd2p d2 d1 vdd vdd pmos_slvt nfin=2
Nd2n d2 d1 vss vss nmos_slvt nfin=2
Nd5p ckd d2 vdd vdd pmos_slvt nfin=3
Nd5n ckd d2 vss vss nmos_slvt nfin=3
* NAND(ckf, ckd) -> a
Nap1 a ckf vdd vdd pmos_slvt nfin=10
Nap2 a ckd vdd vdd pmos_slvt nfin=4
Nan1 a ckf xa vss nmos_slvt nfin=14       $ ckf on top: the hold edge uses the pull-up only
Nan2 xa ckd vss vss nmos_slvt nfin=14
* outputs: thck = INV(a), thckb = TG(a); each drives 4 fF slice wire + th's gate inputs
Nop thck a vdd vdd pmos_slvt nfin=12
Non thck a vss vss nmos_slvt nfin=12
Ntgp a vss thckb vdd pmos_slvt nfin=6     $ always-on pass gate, delay matched to the inverter
Ntgn a vdd thckb vss nmos_slvt nfin=6
* comparator clock: !ck delayed ~35 ps; six loaded inverters from n1 then a driver
Nc1p c1 n1 vdd vdd pmos_slvt nfin=1
Nc1n c1 n1 vss vss nmos_slvt nfin=1
Nc2p c2 c1 vdd vdd pmos_slvt nfin=1
Nc2n c2 c1 vss vss nmos_slvt nfin=1
Nc5p c5 c2 vdd vdd pmos_slvt nfin=1
Nc5n c5 c2 vss vss nmos_slvt nfin=1
Nc6p c6 c5 vdd vdd pmos_slvt nfin=1
Nc6n c6 c5 vss vss nmos_slvt nfin=1
Nc7p c7 c6 vdd vdd pmos_slvt nfin=4
Nc7n c7 c6 vss vss nmos_slvt nfin=4
Nc8p cmpck c7 vdd vdd pmos_slvt nfin=12   $ drives 4 fF wire + 7 comparator clocks
Nc8n cmpck c7 vss vss nmos_slvt nfin=12
* local wire loads
Cw1 n1 vss {0.15f*wire*cscale}
Cw2 ckf vss {0.15f*wire*cscale}
Cw3 ckd vss {0.15f*wire*cscale}
Cw4 a vss {0.15f*wire*cscale}
Cw5 xa vss {0.15f*wire*cscale}
Cw6 d1 vss {0.15f*wire*cscale}
Cw7 d2 vss {0.15f*wire*cscale}
Cw10 c1 vss {0.15f*wire*cscale}
Cw11 c2 vss {0.15f*wire*cscale}
Cw14 c5 vss {0.15f*wire*cscale}
Cw15 c6 vss {0.15f*wire*cscale}
Cw16 c7 vss {0.15f*wire*cscale}
.ends clkbuf
