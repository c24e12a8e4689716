* comparator: StrongARM latch with a PMOS four-input stage, an SR latch, switched-capacitor trim.
* q = 1 when inp - inn > refp - refn. ck high evaluates, ck low resets; the SR latch holds q and
* qb through the reset, from the decision until the next one.
* Trim: ts = sign, t4..t0 = binary magnitude (t4 the MSB). ts = 1 loads node xn (the inn/refp
* side) and raises the trip point in inp - inn by about magnitude x step; ts = 0 loads node xp
* and lowers it. Mean step 2.25 (ff) .. 2.8 (tt) .. 3.1 (ss) mV, range +-70 (ff) .. +-97 (ss) mV
* at threshold 0 (comp_trim).
*
* Nodes: ckb (internal inverse clock); tl (tail); xp, xn (integrating nodes, reset to vss);
* op, on (regeneration outputs, reset to vss, the winner rises to vdd); opb, onb, opbb, onbb
* (two inverters a side into the SR latch); gp, gn (trim returns); cp*, cn* (trim capacitors).
* The input devices are PMOS (lvt) because the inputs sit at 0.18..0.32 V (nmos Vgs at 10 uA a fin is
* 0.34..0.47 V). Node xn collects the inn and refp devices: inn + refp < inp + refn, i.e.
* inp - inn > refp - refn, gives xn the larger current; xn then turns on the pmos that charges
* op, and op high sets q. Equal devices on both sides make the threshold exact at any common
* mode: I(c - r/2) + I(c + r/2) is the same on both sides at inp - inn = refp - refn.
* No bias current: the circuit draws supply current only while it switches.
* Wire loads: 0.15 fF on each local net (x wire x cscale).
.subckt comparator inp inn refp refn ck ts t4 t3 t2 t1 t0 q qb vdd vss
.param cu=0.1f
* clock inverter: ckb drives the tail gate (20 fins) and four reset switches (8 fins)
Nckp ckb ck vdd vdd pmos_slvt nfin=6   $ rise of ckb ends the evaluation: 6 fins reset in < 15 ps
Nckn ckb ck vss vss nmos_slvt nfin=10  $ fall of ckb starts the evaluation: it is in the resolve path
* tail: on while ck is high
Ntl tl ckb vdd vdd pmos_lvt nfin=20    $ 20 fins: small drop beside the input fins (10 gave +4 ps at ss)
* input quad (lvt: Vsg 0.3..0.45 V at 0.18..0.32 V common mode and the corners' vdd; mismatch
* sample of 24 at tt: 20.8 mV rms input-referred offset, 48.9 mV worst; the integration gain
* ahead of the latch is small, so the latch pairs' mismatch reaches the input nearly undivided)
Ni1 xn inn tl vdd pmos_lvt nfin=16     $ lvt, not slvt: less overdrive, more gain over the latch's offset; 16 fins: sigma 7.5 mV a device
Ni2 xn refp tl vdd pmos_lvt nfin=16    $ equal to Ni1: threshold exact at any common mode
Ni3 xp inp tl vdd pmos_lvt nfin=16     $ mirror of Ni1
Ni4 xp refn tl vdd pmos_lvt nfin=16    $ mirror of Ni2
* regeneration: pmos cross pair fed from xn/xp, nmos cross pair to vss
Nlp1 op on xn vdd pmos_slvt nfin=10    $ passes xn's charge to op once xn > |Vtp|; 10 fins: its offset (gain ~1 to the input) and speed
Nlp2 on op xp vdd pmos_slvt nfin=10    $ mirror
Nln1 op on vss vss nmos_slvt nfin=6    $ closes the positive feedback; 6 fins: offset and the op load
Nln2 on op vss vss nmos_slvt nfin=6    $ mirror
* reset (ck low): integrating nodes and outputs to vss
Nrx1 xn ckb vss vss nmos_lvt nfin=2    $ 2 fins clear xn well within the 125 ps reset
Nrx2 xp ckb vss vss nmos_lvt nfin=2    $ mirror
Nro1 op ckb vss vss nmos_lvt nfin=2    $ outputs low in reset: the SR latch holds
Nro2 on ckb vss vss nmos_lvt nfin=2    $ mirror
* SR latch, driven through two inverters a side: op -> opb -> opbb, on -> onb -> onbb. q is pulled
* up by opb (op won) and down by onbb (on won); qb the mirror; a weak inverter pair holds the
* state through the reset. op and on see only the gate of one inverter each, whose output sits at
* vdd in every reset, so their load does not depend on the held state (a pull-down gated straight
* by on, drain on q, gave 2.9 mV of input-referred hysteresis).
Nip1 opb op vdd vdd pmos_slvt nfin=4     $ inverter of op: high in reset, falls when op wins
Nin1 opb op vss vss nmos_slvt nfin=4     $ 4 fins: fast fall into the 8-fin pull-up and the 2nd inverter
Nip2 onb on vdd vdd pmos_slvt nfin=4     $ mirror
Nin2 onb on vss vss nmos_slvt nfin=4     $ mirror
Nip3 opbb opb vdd vdd pmos_slvt nfin=4   $ second inverter: rises when op wins, drives the qb pull-down
Nin3 opbb opb vss vss nmos_slvt nfin=4   $ 4 fins into the 6-fin pull-down gate
Nip4 onbb onb vdd vdd pmos_slvt nfin=4   $ mirror
Nin4 onbb onb vss vss nmos_slvt nfin=4   $ mirror
Ndqp q opb vdd vdd pmos_slvt nfin=8      $ q pull-up when op wins: 8 fins on 5 fF against the keeper
Ndqn q onbb vss vss nmos_slvt nfin=6     $ q pull-down when on wins: 6 fins on 5 fF
Ndbp qb onb vdd vdd pmos_slvt nfin=8     $ mirror of Ndqp
Ndbn qb opbb vss vss nmos_slvt nfin=6    $ mirror of Ndqn
Nkp1 q qb vdd vdd pmos_rvt nfin=1        $ keeper, weak (1 fin rvt): holds q through the reset
Nkn1 q qb vss vss nmos_rvt nfin=1        $ keeper
Nkp2 qb q vdd vdd pmos_rvt nfin=1        $ keeper
Nkn2 qb q vss vss nmos_rvt nfin=1        $ keeper
* trim: capacitors on each integrating node, each through a bit switch to a common return that
* the sign switch of its side grounds (tsb on the xp side, ts on the xn side). The two low bits
* are larger than binary (1.2 and 2.1 cu, not 1 and 2) because a switch's drain capacitance in
* series with a small capacitor leaves part of it connected when the bit is off; 17 cu on the MSB
* keeps code 15 -> 16 a positive step (the trip point grows faster than the capacitance).
Ntsp tsb ts vdd vdd pmos_rvt nfin=1    $ ts inverter: static, minimum size
Ntsn tsb ts vss vss nmos_rvt nfin=1    $ static
Ngp gp tsb vss vss nmos_lvt nfin=6     $ sign switch, 6 fins: ~1.5 kohm against 33 cu (3.3 fF) at full code
Ngn gn ts vss vss nmos_lvt nfin=6      $ mirror
Cp0 xp cp0 {1.2*cu*cscale}
Np0 cp0 t0 gp vss nmos_lvt nfin=1      $ 1 fin (the least): RC < 1 ps
Cp1 xp cp1 {2.1*cu*cscale}
Np1 cp1 t1 gp vss nmos_lvt nfin=1      $ 1 fin
Cp2 xp cp2 {4*cu*cscale}
Np2 cp2 t2 gp vss nmos_lvt nfin=1      $ 1 fin on 0.32 fF
Cp3 xp cp3 {8*cu*cscale}
Np3 cp3 t3 gp vss nmos_lvt nfin=2      $ 2 fins on 0.64 fF: RC about 1 ps
Cp4 xp cp4 {17*cu*cscale}
Np4 cp4 t4 gp vss nmos_lvt nfin=4      $ 4 fins on 1.36 fF: RC about 1 ps
Cn0 xn cn0 {1.2*cu*cscale}
Nn0 cn0 t0 gn vss nmos_lvt nfin=1      $ mirror of Np0
Cn1 xn cn1 {2.1*cu*cscale}
Nn1 cn1 t1 gn vss nmos_lvt nfin=1      $ mirror
Cn2 xn cn2 {4*cu*cscale}
Nn2 cn2 t2 gn vss nmos_lvt nfin=1      $ mirror
Cn3 xn cn3 {8*cu*cscale}
Nn3 cn3 t3 gn vss nmos_lvt nfin=2      $ mirror
Cn4 xn cn4 {17*cu*cscale}
Nn4 cn4 t4 gn vss nmos_lvt nfin=4      $ mirror
* local wire loads
Cw1 ckb vss {0.15f*wire*cscale}
Cw2 tl vss {0.15f*wire*cscale}
Cw3 xp vss {0.15f*wire*cscale}
Cw4 xn vss {0.15f*wire*cscale}
Cw5 op vss {0.15f*wire*cscale}
Cw6 on vss {0.15f*wire*cscale}
Cw7 opb vss {0.15f*wire*cscale}
Cw8 onb vss {0.15f*wire*cscale}
Cw9 opbb vss {0.15f*wire*cscale}
Cw10 onbb vss {0.15f*wire*cscale}
Cw11 gp vss {0.15f*wire*cscale}
Cw12 gn vss {0.15f*wire*cscale}
Cw13 tsb vss {0.15f*wire*cscale}
.ends comparator
