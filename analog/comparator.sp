* comparator: a static preamplifier (two PMOS pairs on current-source tails) ahead of a StrongARM
* latch with a PMOS input pair, an SR latch, switched-capacitor trim.
* q = 1 when inp - inn > refp - refn. ck high evaluates, ck low resets; the SR latch holds q and
* qb through the reset, from the decision until the next one.
*
* Why a preamplifier (design review F1): with the latch's four-input quad on the pins, the seven
* StrongARM tails of a slice lifted the T&H buffer outputs (the inp/inn nets) ~65 mV in common mode
* at each cmpck rise while the 4 pF ladder taps (refp/refn) stayed put; the input pair then
* integrated with about half the reference pair's gm and every threshold grew about 2x (trips
* +-209 mV for +-90 mV, adc_thresholds, tt).  Now the pins see only static pairs: the signal pair
* (inp, inn) and the reference pair (refp, refn) each have their own current-source tail, so
* their currents, hence their gm, do not depend on their common modes, and the latch's kick lands
* on its own two inputs pa/pb, which have equal loads: a common-mode kick moves both equally and
* cannot move the threshold.  Kick left on the buffer outputs: ~5 mV (Cgd of the pairs).
*   pa = RL x (I(inn dev) + I(refp dev)),  pb = RL x (I(inp dev) + I(refn dev));
*   pa - pb = A (inp - inn) K - A (refp - refn),  A = RL gm / (1 + gm Rs) ~ 1.0 (Rs a source
*   leg's resistor; DC: 0.98 tt, 0.83 ss, 1.10 ff)
*   so the trip point is inp - inn = (refp - refn) / K.  K = 13/12: the signal pair and its tail
*   are 13/12 of the reference pair's (equal current density, so gm in the same ratio at any
*   inversion level), taking out most of the T&H buffer's DC gain below 1 (0.927 tt, 0.957 ff,
*   0.827 ss), which the ladder's 30 mV step, set at the buffer output, does not see.
* Trim: ts = sign, t4..t0 = binary magnitude (t4 the MSB). ts = 1 loads node xn (the pb side) and
* raises the trip point in inp - inn; ts = 0 loads node xp and lowers it. At tt (comp_trim, threshold
* 0): mean step 2.40 mV (single steps 1.68..3.54), range +-74.4 mV (ss 3.40 mV, +-105.2 mV; ff
* 1.73 mV, +-53.4 mV); behind the preamp the step is
* the latch's divided by the preamp's gain, which the degeneration holds near 1.  At the largest
* code (comp_resolve) thresholds 1 and 7 move 80..82 mV at tt, 111..117 mV at ss, 53..62 mV at ff.
* Offset before trim (DELVTRAND, 30 mV / sqrt(fins); benches/comp_mc.py, 32 comparators of seed
* comp_mc_a, rms / worst): tt threshold 0 24.4 / 61.6 mV, threshold 7 24.7 / 64.0 mV; ss 29.1 / 72.3
* mV; ff 22.8 / 57.0 mV (threshold 7: 23.0 / 59.0).  Trim reach: 3.0 sigma tt, 3.6 ss, 2.3 ff (not
* design review F6's 5).  +1 sigma a device (comp_mc --sens, tt), in quadrature 21.4 mV: the four
* pair devices 16.3 mV, the latch 13.9 mV (Ni1/Ni3 7.4 mV each, Nlp 4.8, Nln 4.3, the SR latch's
* first inverters 0.8).
* The first cut had a tail a side with the degeneration resistor between the sources: each
* tail's current mismatch crossed that resistor (offset = dI x Rd / 2, 8.9 mV a tail), 33.4 mV rms
* on the same draws.  One tail a pair with a resistor in each source leg makes the tail's mismatch
* common mode (under 0.02 mV, comp_mc --sens) for the same degeneration.
*
* Nodes: pbg (preamp bias gate); ts_, tr_ (signal and reference pair tails); ssa, ssb, sra, srb
* (the pairs' sources); pa, pb (preamp outputs, the latch inputs, CM ~0.25 V tt); ckb (internal
* inverse clock); tl (latch tail);
* xp, xn (integrating nodes, reset to vss); op, on (regeneration outputs, reset to vss, the winner
* rises to vdd); opb, onb, opbb, onbb (two inverters a side into the SR latch); gp, gn (trim
* returns); cp*, cn* (trim capacitors).
* Latch: xn collects the pb devices, xp the pa devices; pb < pa gives xn the larger current; xn then
* turns on the pmos that charges op, and op high sets q.
* Power: the preamp draws 106 uA tt (90 ss, 130 ff; op, all inputs at 0.25 V; 113 uA tt before
* the shared tails, whose Vsd is ~60 mV less): 74 uW a comparator, 2.1 mW for the 28 at tt (19 fJ a
* decision at 4 GHz); the latch draws supply current only while it
* switches (comp_resolve: 24 fJ a decision in all at ss, wire x2; 25 fJ before).
* Wire loads: 0.15 fF on each local net (x wire x cscale).
.subckt comparator inp inn refp refn ck ts t4 t3 t2 t1 t0 q qb vdd vss
* trim unit cu: 0.13f (tried with 26-fin pairs) took threshold 1's largest code to -213 mV at ss,
* and the decisions 20 mV beyond it went wrong (comp_resolve: 544 ps), likely the signal pair
* steering its whole tail there (not checked); 0.1f keeps +-207 mV
.param cu=0.1f
* clock inverter: ckb drives the tail gate (30 fins) and four reset switches (8 fins)
Nckp ckb ck vdd vdd pmos_slvt nfin=6   $ rise of ckb ends the evaluation: 6 fins reset in < 15 ps
Nckn ckb ck vss vss nmos_slvt nfin=10  $ fall of ckb starts the evaluation: it is in the resolve path
* --- preamplifier: static, self-biased (no bias port): I_b = (vdd - Vsg) / Rb, mirrored 12x ---
Nbd pbg pbg vdd vdd pmos_rvt nfin=2    $ bias diode, ~4.7 uA (2.3 uA a fin): Vsg ~0.37 V
Rb pbg vss {70k*rscale}                $ sets I_b; RL / Rb is a ratio of like resistors, so the outputs' CM does not move with rscale
* each pair has one tail and a resistor in each source leg: the tail's current mismatch splits
* equally to pa and pb (common mode), and the degeneration holds the preamp's gain near 1, so the
* trim, which acts behind it, keeps its step (1.29 mV tt without it, under the 2..4 mV budget),
* and the pairs stay linear past +-90 mV and up to the largest trim code's reach (+-207 mV at ss)
Ntr tr_ pbg vdd vdd pmos_rvt nfin=24   $ reference pair tail, 12 x Nbd's fins: 47 uA tt; its mismatch is common mode (a tail a side gave 8.9 mV each); rvt at low density: saturated at Vsd 0.15 V tt
Rra tr_ sra {2.5k*rscale}              $ degeneration, gm Rs ~ 1.0 at tt (trim step, linearity); 59 mV of DC drop at 24 uA
Rrb tr_ srb {2.5k*rscale}              $ equal to Rra
Nts ts_ pbg vdd vdd pmos_rvt nfin=26   $ signal pair tail: 13/12 of Ntr (K, see the header)
Rsa ts_ ssa {2.3077k*rscale}           $ 12/13 of Rra: the pair scaled as a whole, so Gm_signal / Gm_ref = 13/12
Rsb ts_ ssb {2.3077k*rscale}           $ equal to Rsa
Nra pa refp sra vdd pmos_slvt nfin=12  $ 12 fins: sigma 8.7 mV a device, 16.3 mV over the four (the largest part of the offset); 24/26 fins gave 11.5 mV but doubled the T&H load (0.35 -> 0.66 fF a pin) and took 2 mV from adc_thresholds (5.75 mV tt)
Nrb pb refn srb vdd pmos_slvt nfin=12  $ mirror of Nra
Nsa pb inp ssa vdd pmos_slvt nfin=13   $ 13/12 of Nra at equal current density: gm ratio K = 13/12
Nsb pa inn ssb vdd pmos_slvt nfin=13   $ mirror of Nsa
Rla pa vss {5k*rscale}                 $ 5 kohm x ~49 uA: outputs at ~0.25 V (tt), the latch's input range; with ~2 fF a ~10 ps pole
Rlb pb vss {5k*rscale}                 $ equal to Rla: equal kick on pa and pb
* --- latch tail: on while ck is high ---
Ntl tl ckb vdd vdd pmos_lvt nfin=30    $ 30 fins beside 48 slvt input fins: 20 left 63 ps at ss, wire x2, largest trim code
* --- latch inputs: one device a side on the preamp outputs, slvt, 24 fins (drawn as two fingers
* of 12 for the layout's symmetry; one instance, so the lane evaluates one device, not two):
* 16 lvt fins took 70 ps at ss with doubled wires and the largest trim code (comp_resolve), over
* the 60 ps row ---
Ni1 xn pb tl vdd pmos_slvt nfin=24     $ 24 fins: resolve (see above); 32 or 48 fins (12/8 or 16/12 in the cross pairs) gave 23.9/23.5 mV rms against 24.4 (comp_mc) and cut the trim range
Ni3 xp pa tl vdd pmos_slvt nfin=24     $ mirror of Ni1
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
Cw14 pa vss {0.15f*wire*cscale}
Cw15 pb vss {0.15f*wire*cscale}
Cw16 ts_ vss {0.15f*wire*cscale}
Cw17 tr_ vss {0.15f*wire*cscale}
Cw18 sra vss {0.15f*wire*cscale}
Cw19 ssa vss {0.15f*wire*cscale}
Cw20 srb vss {0.15f*wire*cscale}
Cw21 ssb vss {0.15f*wire*cscale}
Cw22 pbg vss {0.15f*wire*cscale}
Cw23 cp0 vss {0.15f*wire*cscale}
Cw24 cp1 vss {0.15f*wire*cscale}
Cw25 cp2 vss {0.15f*wire*cscale}
Cw26 cp3 vss {0.15f*wire*cscale}
Cw27 cp4 vss {0.15f*wire*cscale}
Cw28 cn0 vss {0.15f*wire*cscale}
Cw29 cn1 vss {0.15f*wire*cscale}
Cw30 cn2 vss {0.15f*wire*cscale}
Cw31 cn3 vss {0.15f*wire*cscale}
Cw32 cn4 vss {0.15f*wire*cscale}
* ---- generated by benches/diffusion.py: drain and source capacitance, do not edit ----
* fins x 0.0153 fF; a device property, not a passive: no cscale, no wire
Cdiffusion_ckb  ckb  vss 0.2448f   $ 16 fins
Cdiffusion_pbg  pbg  vss 0.0306f   $ 2 fins
Cdiffusion_tr_  tr_  vss 0.3672f   $ 24 fins
Cdiffusion_ts_  ts_  vss 0.3978f   $ 26 fins
Cdiffusion_pa   pa   vss 0.3825f   $ 25 fins
Cdiffusion_sra  sra  vss 0.1836f   $ 12 fins
Cdiffusion_pb   pb   vss 0.3825f   $ 25 fins
Cdiffusion_srb  srb  vss 0.1836f   $ 12 fins
Cdiffusion_ssa  ssa  vss 0.1989f   $ 13 fins
Cdiffusion_ssb  ssb  vss 0.1989f   $ 13 fins
Cdiffusion_tl   tl   vss 1.193f    $ 78 fins
Cdiffusion_xn   xn   vss 0.5508f   $ 36 fins
Cdiffusion_xp   xp   vss 0.5508f   $ 36 fins
Cdiffusion_op   op   vss 0.2754f   $ 18 fins
Cdiffusion_on   on   vss 0.2754f   $ 18 fins
Cdiffusion_opb  opb  vss 0.1224f   $ 8 fins
Cdiffusion_onb  onb  vss 0.1224f   $ 8 fins
Cdiffusion_opbb opbb vss 0.1224f   $ 8 fins
Cdiffusion_onbb onbb vss 0.1224f   $ 8 fins
Cdiffusion_q    q    vss 0.2448f   $ 16 fins
Cdiffusion_qb   qb   vss 0.2448f   $ 16 fins
Cdiffusion_tsb  tsb  vss 0.0306f   $ 2 fins
Cdiffusion_gp   gp   vss 0.2295f   $ 15 fins
Cdiffusion_gn   gn   vss 0.2295f   $ 15 fins
Cdiffusion_cp0  cp0  vss 0.0153f   $ 1 fin
Cdiffusion_cp1  cp1  vss 0.0153f   $ 1 fin
Cdiffusion_cp2  cp2  vss 0.0153f   $ 1 fin
Cdiffusion_cp3  cp3  vss 0.0306f   $ 2 fins
Cdiffusion_cp4  cp4  vss 0.0612f   $ 4 fins
Cdiffusion_cn0  cn0  vss 0.0153f   $ 1 fin
Cdiffusion_cn1  cn1  vss 0.0153f   $ 1 fin
Cdiffusion_cn2  cn2  vss 0.0153f   $ 1 fin
Cdiffusion_cn3  cn3  vss 0.0306f   $ 2 fins
Cdiffusion_cn4  cn4  vss 0.0612f   $ 4 fins
* ---- end of the section generated by benches/diffusion.py ----
.ends comparator
