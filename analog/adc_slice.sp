* adc_slice: one slice of the 4-way interleaved 3-bit flash ADC (level; not a signoff cell).
* Ports (architecture, "Blocks and ports"): inp inn calp caln cal ck, the 7 ladder taps, 42 trim bits
* (comparator j = 1..7, each ts t4 t3 t2 t1 t0), q0..q6 (comparator 1..7), nbias vdd vss.
* calp caln: cal_ref's level, tied to the hold nodes in cal (the T&H holds (j-4) x 30 mV while the
* ladder stays in mission: each comparator is nulled at its own threshold, design review G3).
* clkbuf -> th -> 7 comparators; comparator j gets refp = tap(j-4), refn = tap(4-j), so its
* threshold sits at (j-4) x 30 mV.  Slice-spanning nets carry 4 fF of wire each (x wire x cscale):
* the buffer outputs (to 7 comparators), the three slice clocks and each q (to rx_deser).
.subckt adc_slice inp inn calp caln cal ck rp3 rp2 rp1 r0 rm1 rm2 rm3
+ c1ts c1t4 c1t3 c1t2 c1t1 c1t0
+ c2ts c2t4 c2t3 c2t2 c2t1 c2t0
+ c3ts c3t4 c3t3 c3t2 c3t1 c3t0
+ c4ts c4t4 c4t3 c4t2 c4t1 c4t0
+ c5ts c5t4 c5t3 c5t2 c5t1 c5t0
+ c6ts c6t4 c6t3 c6t2 c6t1 c6t0
+ c7ts c7t4 c7t3 c7t2 c7t1 c7t0
+ q0 q1 q2 q3 q4 q5 q6 nbias vdd vss
Xck ck thck thckb cmpck vdd vss clkbuf
Xth inp inn calp caln cal thck thckb bp bn nbias vdd vss th
Xc1 bp bn rm3 rp3 cmpck c1ts c1t4 c1t3 c1t2 c1t1 c1t0 q0 qb0 vdd vss comparator
Xc2 bp bn rm2 rp2 cmpck c2ts c2t4 c2t3 c2t2 c2t1 c2t0 q1 qb1 vdd vss comparator
Xc3 bp bn rm1 rp1 cmpck c3ts c3t4 c3t3 c3t2 c3t1 c3t0 q2 qb2 vdd vss comparator
Xc4 bp bn r0 r0 cmpck c4ts c4t4 c4t3 c4t2 c4t1 c4t0 q3 qb3 vdd vss comparator
Xc5 bp bn rp1 rm1 cmpck c5ts c5t4 c5t3 c5t2 c5t1 c5t0 q4 qb4 vdd vss comparator
Xc6 bp bn rp2 rm2 cmpck c6ts c6t4 c6t3 c6t2 c6t1 c6t0 q5 qb5 vdd vss comparator
Xc7 bp bn rp3 rm3 cmpck c7ts c7t4 c7t3 c7t2 c7t1 c7t0 q6 qb6 vdd vss comparator
* slice-spanning wire loads (architecture: 4 fF on a net that spans a slice)
Cw_bp bp vss {4f*wire*cscale}
Cw_bn bn vss {4f*wire*cscale}
Cw_thck thck vss {4f*wire*cscale}
Cw_thckb thckb vss {4f*wire*cscale}
Cw_cmpck cmpck vss {4f*wire*cscale}
Cw_q0 q0 vss {4f*wire*cscale}
Cw_q1 q1 vss {4f*wire*cscale}
Cw_q2 q2 vss {4f*wire*cscale}
Cw_q3 q3 vss {4f*wire*cscale}
Cw_q4 q4 vss {4f*wire*cscale}
Cw_q5 q5 vss {4f*wire*cscale}
Cw_q6 q6 vss {4f*wire*cscale}
* local wire loads: each qb stays inside its comparator's cell (0.15 fF)
Cw_qb0 qb0 vss {0.15f*wire*cscale}
Cw_qb1 qb1 vss {0.15f*wire*cscale}
Cw_qb2 qb2 vss {0.15f*wire*cscale}
Cw_qb3 qb3 vss {0.15f*wire*cscale}
Cw_qb4 qb4 vss {0.15f*wire*cscale}
Cw_qb5 qb5 vss {0.15f*wire*cscale}
Cw_qb6 qb6 vss {0.15f*wire*cscale}
.ends adc_slice
