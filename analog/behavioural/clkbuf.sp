* clkbuf (behavioural): ideal model of analog/clkbuf.sp with the same ports and name.  Delays
* from the transistor block at tt (4 fF wire on each output, 7 x 1.5 fF on cmpck, th on thck):
*   thck falls 21.6 ps after ck falls, rises 33.2 ps after ck rises (track 45.4 % at 50 % duty):
*   thck = min(ck delayed 21.6 ps, ck delayed 33.2 ps); thckb = vdd - thck;
*   cmpck = vdd - (ck delayed 43.5 ps): rises ~22 ps after the hold edge, falls ~145 ps after it;
*   supply current 0.11 mA from vdd (0.079 mW at 0.70 V).
* Delays are lossless matched lines; edges are the bench phase's own.
.subckt clkbuf ck thck thckb cmpck vdd vss
Ein a0 vss ck vss 2
Ra0 a0 a1 50
T1 a1 vss b1 vss z0=50 td=21.6p
Rb1 b1 vss 50
Eib c0 vss ck vss 2
Rc0 c0 c1 50
T2 c1 vss b2 vss z0=50 td=33.2p
Rb2 b2 vss 50
Eic d0 vss ck vss 2
Rd0 d0 d1 50
T3 d1 vss b3 vss z0=50 td=43.5p
Rb3 b3 vss 50
Bth thck vss v = min(v(b1,vss), v(b2,vss))
Bthb thckb vss v = v(vdd,vss) - min(v(b1,vss), v(b2,vss))
Bcmp cmpck vss v = v(vdd,vss) - v(b3,vss)
Iq vdd vss 112u
.ends clkbuf
