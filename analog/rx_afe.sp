* rx_afe: the whole Topvane front end (level; not a signoff cell).
* Ports (architecture, "Blocks and ports"): padp padn ck0 ck90 ck180 ck270 ibias cal, ct2 ct1 ct0
* (cal_thr = j from offset_cal, binary, ct2 the MSB), 168 trim bits (slice k = 0..3, comparator
* j = 1..7, each ts t4 t3 t2 t1 t0: s<k>c<j><bit>), q0..q27
* (slice k's comparator j is q(7k+j-1)), vdd vss.
* rx_term -> ctle -> 4 x adc_slice, one shared ladder, bias from the bench current; one cal_ref
* whose level (calp, caln) the 4 T&Hs hold in cal while the ladder stays in mission (G3); it sits
* on the CTLE's own output common mode (cop, con sensed) and its bias on nb_lad (H5).
* Front-end-spanning nets carry 15 fF of wire each (x wire x cscale): pad nets, CTLE outputs (to
* the 4 T&Hs), ladder taps, calp and caln (to the 4 T&Hs), bench phases, and the bias and
* common-mode nets that reach every slice.  The cal_thr and trim bits from the logic carry 4 fF
* each, as a q does.
.subckt rx_afe padp padn ck0 ck90 ck180 ck270 ibias cal ct2 ct1 ct0
+ s0c1ts s0c1t4 s0c1t3 s0c1t2 s0c1t1 s0c1t0
+ s0c2ts s0c2t4 s0c2t3 s0c2t2 s0c2t1 s0c2t0
+ s0c3ts s0c3t4 s0c3t3 s0c3t2 s0c3t1 s0c3t0
+ s0c4ts s0c4t4 s0c4t3 s0c4t2 s0c4t1 s0c4t0
+ s0c5ts s0c5t4 s0c5t3 s0c5t2 s0c5t1 s0c5t0
+ s0c6ts s0c6t4 s0c6t3 s0c6t2 s0c6t1 s0c6t0
+ s0c7ts s0c7t4 s0c7t3 s0c7t2 s0c7t1 s0c7t0
+ s1c1ts s1c1t4 s1c1t3 s1c1t2 s1c1t1 s1c1t0
+ s1c2ts s1c2t4 s1c2t3 s1c2t2 s1c2t1 s1c2t0
+ s1c3ts s1c3t4 s1c3t3 s1c3t2 s1c3t1 s1c3t0
+ s1c4ts s1c4t4 s1c4t3 s1c4t2 s1c4t1 s1c4t0
+ s1c5ts s1c5t4 s1c5t3 s1c5t2 s1c5t1 s1c5t0
+ s1c6ts s1c6t4 s1c6t3 s1c6t2 s1c6t1 s1c6t0
+ s1c7ts s1c7t4 s1c7t3 s1c7t2 s1c7t1 s1c7t0
+ s2c1ts s2c1t4 s2c1t3 s2c1t2 s2c1t1 s2c1t0
+ s2c2ts s2c2t4 s2c2t3 s2c2t2 s2c2t1 s2c2t0
+ s2c3ts s2c3t4 s2c3t3 s2c3t2 s2c3t1 s2c3t0
+ s2c4ts s2c4t4 s2c4t3 s2c4t2 s2c4t1 s2c4t0
+ s2c5ts s2c5t4 s2c5t3 s2c5t2 s2c5t1 s2c5t0
+ s2c6ts s2c6t4 s2c6t3 s2c6t2 s2c6t1 s2c6t0
+ s2c7ts s2c7t4 s2c7t3 s2c7t2 s2c7t1 s2c7t0
+ s3c1ts s3c1t4 s3c1t3 s3c1t2 s3c1t1 s3c1t0
+ s3c2ts s3c2t4 s3c2t3 s3c2t2 s3c2t1 s3c2t0
+ s3c3ts s3c3t4 s3c3t3 s3c3t2 s3c3t1 s3c3t0
+ s3c4ts s3c4t4 s3c4t3 s3c4t2 s3c4t1 s3c4t0
+ s3c5ts s3c5t4 s3c5t3 s3c5t2 s3c5t1 s3c5t0
+ s3c6ts s3c6t4 s3c6t3 s3c6t2 s3c6t1 s3c6t0
+ s3c7ts s3c7t4 s3c7t3 s3c7t2 s3c7t1 s3c7t0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
+ vdd vss
Xterm padp padn vtt vdd vss rx_term
Xctle padp padn cop con nb_ctle vdd vss ctle
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd vss bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd vss ladder
Xcref cal ct2 ct1 ct0 calp caln cop con nb_lad vdd vss cal_ref
Xs0 cop con calp caln cal ck0 rp3 rp2 rp1 r0 rm1 rm2 rm3
+ s0c1ts s0c1t4 s0c1t3 s0c1t2 s0c1t1 s0c1t0
+ s0c2ts s0c2t4 s0c2t3 s0c2t2 s0c2t1 s0c2t0
+ s0c3ts s0c3t4 s0c3t3 s0c3t2 s0c3t1 s0c3t0
+ s0c4ts s0c4t4 s0c4t3 s0c4t2 s0c4t1 s0c4t0
+ s0c5ts s0c5t4 s0c5t3 s0c5t2 s0c5t1 s0c5t0
+ s0c6ts s0c6t4 s0c6t3 s0c6t2 s0c6t1 s0c6t0
+ s0c7ts s0c7t4 s0c7t3 s0c7t2 s0c7t1 s0c7t0
+ q0 q1 q2 q3 q4 q5 q6 nb_th vdd vss adc_slice
Xs1 cop con calp caln cal ck90 rp3 rp2 rp1 r0 rm1 rm2 rm3
+ s1c1ts s1c1t4 s1c1t3 s1c1t2 s1c1t1 s1c1t0
+ s1c2ts s1c2t4 s1c2t3 s1c2t2 s1c2t1 s1c2t0
+ s1c3ts s1c3t4 s1c3t3 s1c3t2 s1c3t1 s1c3t0
+ s1c4ts s1c4t4 s1c4t3 s1c4t2 s1c4t1 s1c4t0
+ s1c5ts s1c5t4 s1c5t3 s1c5t2 s1c5t1 s1c5t0
+ s1c6ts s1c6t4 s1c6t3 s1c6t2 s1c6t1 s1c6t0
+ s1c7ts s1c7t4 s1c7t3 s1c7t2 s1c7t1 s1c7t0
+ q7 q8 q9 q10 q11 q12 q13 nb_th vdd vss adc_slice
Xs2 cop con calp caln cal ck180 rp3 rp2 rp1 r0 rm1 rm2 rm3
+ s2c1ts s2c1t4 s2c1t3 s2c1t2 s2c1t1 s2c1t0
+ s2c2ts s2c2t4 s2c2t3 s2c2t2 s2c2t1 s2c2t0
+ s2c3ts s2c3t4 s2c3t3 s2c3t2 s2c3t1 s2c3t0
+ s2c4ts s2c4t4 s2c4t3 s2c4t2 s2c4t1 s2c4t0
+ s2c5ts s2c5t4 s2c5t3 s2c5t2 s2c5t1 s2c5t0
+ s2c6ts s2c6t4 s2c6t3 s2c6t2 s2c6t1 s2c6t0
+ s2c7ts s2c7t4 s2c7t3 s2c7t2 s2c7t1 s2c7t0
+ q14 q15 q16 q17 q18 q19 q20 nb_th vdd vss adc_slice
Xs3 cop con calp caln cal ck270 rp3 rp2 rp1 r0 rm1 rm2 rm3
+ s3c1ts s3c1t4 s3c1t3 s3c1t2 s3c1t1 s3c1t0
+ s3c2ts s3c2t4 s3c2t3 s3c2t2 s3c2t1 s3c2t0
+ s3c3ts s3c3t4 s3c3t3 s3c3t2 s3c3t1 s3c3t0
+ s3c4ts s3c4t4 s3c4t3 s3c4t2 s3c4t1 s3c4t0
+ s3c5ts s3c5t4 s3c5t3 s3c5t2 s3c5t1 s3c5t0
+ s3c6ts s3c6t4 s3c6t3 s3c6t2 s3c6t1 s3c6t0
+ s3c7ts s3c7t4 s3c7t3 s3c7t2 s3c7t1 s3c7t0
+ q21 q22 q23 q24 q25 q26 q27 nb_th vdd vss adc_slice
* front-end-spanning wire loads (architecture: 15 fF on a net that spans the front end)
Cw_padp padp vss {15f*wire*cscale}
Cw_padn padn vss {15f*wire*cscale}
Cw_cop cop vss {15f*wire*cscale}
Cw_con con vss {15f*wire*cscale}
Cw_rp3 rp3 vss {15f*wire*cscale}
Cw_rp2 rp2 vss {15f*wire*cscale}
Cw_rp1 rp1 vss {15f*wire*cscale}
Cw_r0 r0 vss {15f*wire*cscale}
Cw_rm1 rm1 vss {15f*wire*cscale}
Cw_rm2 rm2 vss {15f*wire*cscale}
Cw_rm3 rm3 vss {15f*wire*cscale}
Cw_ck0 ck0 vss {15f*wire*cscale}
Cw_ck90 ck90 vss {15f*wire*cscale}
Cw_ck180 ck180 vss {15f*wire*cscale}
Cw_ck270 ck270 vss {15f*wire*cscale}
Cw_vtt vtt vss {15f*wire*cscale}
Cw_nb_ctle nb_ctle vss {15f*wire*cscale}
Cw_nb_th nb_th vss {15f*wire*cscale}
Cw_nb_lad nb_lad vss {15f*wire*cscale}
Cw_calp calp vss {15f*wire*cscale}
Cw_caln caln vss {15f*wire*cscale}
Cw_vcm_lad vcm_lad vss {15f*wire*cscale}
Cw_cal cal vss {15f*wire*cscale}
Cw_ibias ibias vss {15f*wire*cscale}
* the bias block's vcm_in: a local net (it leaves no block but bias.sp's own replica)
Cw_vcm_in vcm_in vss {0.15f*wire*cscale}
* cal_thr bits, offset_cal to cal_ref: span a slice (4 fF), as each q to rx_deser
Cw_ct2 ct2 vss {4f*wire*cscale}
Cw_ct1 ct1 vss {4f*wire*cscale}
Cw_ct0 ct0 vss {4f*wire*cscale}
* trim bits, offset_cal to one comparator each: span a slice (4 fF), as each q
Cw_s0c1ts s0c1ts vss {4f*wire*cscale}
Cw_s0c1t4 s0c1t4 vss {4f*wire*cscale}
Cw_s0c1t3 s0c1t3 vss {4f*wire*cscale}
Cw_s0c1t2 s0c1t2 vss {4f*wire*cscale}
Cw_s0c1t1 s0c1t1 vss {4f*wire*cscale}
Cw_s0c1t0 s0c1t0 vss {4f*wire*cscale}
Cw_s0c2ts s0c2ts vss {4f*wire*cscale}
Cw_s0c2t4 s0c2t4 vss {4f*wire*cscale}
Cw_s0c2t3 s0c2t3 vss {4f*wire*cscale}
Cw_s0c2t2 s0c2t2 vss {4f*wire*cscale}
Cw_s0c2t1 s0c2t1 vss {4f*wire*cscale}
Cw_s0c2t0 s0c2t0 vss {4f*wire*cscale}
Cw_s0c3ts s0c3ts vss {4f*wire*cscale}
Cw_s0c3t4 s0c3t4 vss {4f*wire*cscale}
Cw_s0c3t3 s0c3t3 vss {4f*wire*cscale}
Cw_s0c3t2 s0c3t2 vss {4f*wire*cscale}
Cw_s0c3t1 s0c3t1 vss {4f*wire*cscale}
Cw_s0c3t0 s0c3t0 vss {4f*wire*cscale}
Cw_s0c4ts s0c4ts vss {4f*wire*cscale}
Cw_s0c4t4 s0c4t4 vss {4f*wire*cscale}
Cw_s0c4t3 s0c4t3 vss {4f*wire*cscale}
Cw_s0c4t2 s0c4t2 vss {4f*wire*cscale}
Cw_s0c4t1 s0c4t1 vss {4f*wire*cscale}
Cw_s0c4t0 s0c4t0 vss {4f*wire*cscale}
Cw_s0c5ts s0c5ts vss {4f*wire*cscale}
Cw_s0c5t4 s0c5t4 vss {4f*wire*cscale}
Cw_s0c5t3 s0c5t3 vss {4f*wire*cscale}
Cw_s0c5t2 s0c5t2 vss {4f*wire*cscale}
Cw_s0c5t1 s0c5t1 vss {4f*wire*cscale}
Cw_s0c5t0 s0c5t0 vss {4f*wire*cscale}
Cw_s0c6ts s0c6ts vss {4f*wire*cscale}
Cw_s0c6t4 s0c6t4 vss {4f*wire*cscale}
Cw_s0c6t3 s0c6t3 vss {4f*wire*cscale}
Cw_s0c6t2 s0c6t2 vss {4f*wire*cscale}
Cw_s0c6t1 s0c6t1 vss {4f*wire*cscale}
Cw_s0c6t0 s0c6t0 vss {4f*wire*cscale}
Cw_s0c7ts s0c7ts vss {4f*wire*cscale}
Cw_s0c7t4 s0c7t4 vss {4f*wire*cscale}
Cw_s0c7t3 s0c7t3 vss {4f*wire*cscale}
Cw_s0c7t2 s0c7t2 vss {4f*wire*cscale}
Cw_s0c7t1 s0c7t1 vss {4f*wire*cscale}
Cw_s0c7t0 s0c7t0 vss {4f*wire*cscale}
Cw_s1c1ts s1c1ts vss {4f*wire*cscale}
Cw_s1c1t4 s1c1t4 vss {4f*wire*cscale}
Cw_s1c1t3 s1c1t3 vss {4f*wire*cscale}
Cw_s1c1t2 s1c1t2 vss {4f*wire*cscale}
Cw_s1c1t1 s1c1t1 vss {4f*wire*cscale}
Cw_s1c1t0 s1c1t0 vss {4f*wire*cscale}
Cw_s1c2ts s1c2ts vss {4f*wire*cscale}
Cw_s1c2t4 s1c2t4 vss {4f*wire*cscale}
Cw_s1c2t3 s1c2t3 vss {4f*wire*cscale}
Cw_s1c2t2 s1c2t2 vss {4f*wire*cscale}
Cw_s1c2t1 s1c2t1 vss {4f*wire*cscale}
Cw_s1c2t0 s1c2t0 vss {4f*wire*cscale}
Cw_s1c3ts s1c3ts vss {4f*wire*cscale}
Cw_s1c3t4 s1c3t4 vss {4f*wire*cscale}
Cw_s1c3t3 s1c3t3 vss {4f*wire*cscale}
Cw_s1c3t2 s1c3t2 vss {4f*wire*cscale}
Cw_s1c3t1 s1c3t1 vss {4f*wire*cscale}
Cw_s1c3t0 s1c3t0 vss {4f*wire*cscale}
Cw_s1c4ts s1c4ts vss {4f*wire*cscale}
Cw_s1c4t4 s1c4t4 vss {4f*wire*cscale}
Cw_s1c4t3 s1c4t3 vss {4f*wire*cscale}
Cw_s1c4t2 s1c4t2 vss {4f*wire*cscale}
Cw_s1c4t1 s1c4t1 vss {4f*wire*cscale}
Cw_s1c4t0 s1c4t0 vss {4f*wire*cscale}
Cw_s1c5ts s1c5ts vss {4f*wire*cscale}
Cw_s1c5t4 s1c5t4 vss {4f*wire*cscale}
Cw_s1c5t3 s1c5t3 vss {4f*wire*cscale}
Cw_s1c5t2 s1c5t2 vss {4f*wire*cscale}
Cw_s1c5t1 s1c5t1 vss {4f*wire*cscale}
Cw_s1c5t0 s1c5t0 vss {4f*wire*cscale}
Cw_s1c6ts s1c6ts vss {4f*wire*cscale}
Cw_s1c6t4 s1c6t4 vss {4f*wire*cscale}
Cw_s1c6t3 s1c6t3 vss {4f*wire*cscale}
Cw_s1c6t2 s1c6t2 vss {4f*wire*cscale}
Cw_s1c6t1 s1c6t1 vss {4f*wire*cscale}
Cw_s1c6t0 s1c6t0 vss {4f*wire*cscale}
Cw_s1c7ts s1c7ts vss {4f*wire*cscale}
Cw_s1c7t4 s1c7t4 vss {4f*wire*cscale}
Cw_s1c7t3 s1c7t3 vss {4f*wire*cscale}
Cw_s1c7t2 s1c7t2 vss {4f*wire*cscale}
Cw_s1c7t1 s1c7t1 vss {4f*wire*cscale}
Cw_s1c7t0 s1c7t0 vss {4f*wire*cscale}
Cw_s2c1ts s2c1ts vss {4f*wire*cscale}
Cw_s2c1t4 s2c1t4 vss {4f*wire*cscale}
Cw_s2c1t3 s2c1t3 vss {4f*wire*cscale}
Cw_s2c1t2 s2c1t2 vss {4f*wire*cscale}
Cw_s2c1t1 s2c1t1 vss {4f*wire*cscale}
Cw_s2c1t0 s2c1t0 vss {4f*wire*cscale}
Cw_s2c2ts s2c2ts vss {4f*wire*cscale}
Cw_s2c2t4 s2c2t4 vss {4f*wire*cscale}
Cw_s2c2t3 s2c2t3 vss {4f*wire*cscale}
Cw_s2c2t2 s2c2t2 vss {4f*wire*cscale}
Cw_s2c2t1 s2c2t1 vss {4f*wire*cscale}
Cw_s2c2t0 s2c2t0 vss {4f*wire*cscale}
Cw_s2c3ts s2c3ts vss {4f*wire*cscale}
Cw_s2c3t4 s2c3t4 vss {4f*wire*cscale}
Cw_s2c3t3 s2c3t3 vss {4f*wire*cscale}
Cw_s2c3t2 s2c3t2 vss {4f*wire*cscale}
Cw_s2c3t1 s2c3t1 vss {4f*wire*cscale}
Cw_s2c3t0 s2c3t0 vss {4f*wire*cscale}
Cw_s2c4ts s2c4ts vss {4f*wire*cscale}
Cw_s2c4t4 s2c4t4 vss {4f*wire*cscale}
Cw_s2c4t3 s2c4t3 vss {4f*wire*cscale}
Cw_s2c4t2 s2c4t2 vss {4f*wire*cscale}
Cw_s2c4t1 s2c4t1 vss {4f*wire*cscale}
Cw_s2c4t0 s2c4t0 vss {4f*wire*cscale}
Cw_s2c5ts s2c5ts vss {4f*wire*cscale}
Cw_s2c5t4 s2c5t4 vss {4f*wire*cscale}
Cw_s2c5t3 s2c5t3 vss {4f*wire*cscale}
Cw_s2c5t2 s2c5t2 vss {4f*wire*cscale}
Cw_s2c5t1 s2c5t1 vss {4f*wire*cscale}
Cw_s2c5t0 s2c5t0 vss {4f*wire*cscale}
Cw_s2c6ts s2c6ts vss {4f*wire*cscale}
Cw_s2c6t4 s2c6t4 vss {4f*wire*cscale}
Cw_s2c6t3 s2c6t3 vss {4f*wire*cscale}
Cw_s2c6t2 s2c6t2 vss {4f*wire*cscale}
Cw_s2c6t1 s2c6t1 vss {4f*wire*cscale}
Cw_s2c6t0 s2c6t0 vss {4f*wire*cscale}
Cw_s2c7ts s2c7ts vss {4f*wire*cscale}
Cw_s2c7t4 s2c7t4 vss {4f*wire*cscale}
Cw_s2c7t3 s2c7t3 vss {4f*wire*cscale}
Cw_s2c7t2 s2c7t2 vss {4f*wire*cscale}
Cw_s2c7t1 s2c7t1 vss {4f*wire*cscale}
Cw_s2c7t0 s2c7t0 vss {4f*wire*cscale}
Cw_s3c1ts s3c1ts vss {4f*wire*cscale}
Cw_s3c1t4 s3c1t4 vss {4f*wire*cscale}
Cw_s3c1t3 s3c1t3 vss {4f*wire*cscale}
Cw_s3c1t2 s3c1t2 vss {4f*wire*cscale}
Cw_s3c1t1 s3c1t1 vss {4f*wire*cscale}
Cw_s3c1t0 s3c1t0 vss {4f*wire*cscale}
Cw_s3c2ts s3c2ts vss {4f*wire*cscale}
Cw_s3c2t4 s3c2t4 vss {4f*wire*cscale}
Cw_s3c2t3 s3c2t3 vss {4f*wire*cscale}
Cw_s3c2t2 s3c2t2 vss {4f*wire*cscale}
Cw_s3c2t1 s3c2t1 vss {4f*wire*cscale}
Cw_s3c2t0 s3c2t0 vss {4f*wire*cscale}
Cw_s3c3ts s3c3ts vss {4f*wire*cscale}
Cw_s3c3t4 s3c3t4 vss {4f*wire*cscale}
Cw_s3c3t3 s3c3t3 vss {4f*wire*cscale}
Cw_s3c3t2 s3c3t2 vss {4f*wire*cscale}
Cw_s3c3t1 s3c3t1 vss {4f*wire*cscale}
Cw_s3c3t0 s3c3t0 vss {4f*wire*cscale}
Cw_s3c4ts s3c4ts vss {4f*wire*cscale}
Cw_s3c4t4 s3c4t4 vss {4f*wire*cscale}
Cw_s3c4t3 s3c4t3 vss {4f*wire*cscale}
Cw_s3c4t2 s3c4t2 vss {4f*wire*cscale}
Cw_s3c4t1 s3c4t1 vss {4f*wire*cscale}
Cw_s3c4t0 s3c4t0 vss {4f*wire*cscale}
Cw_s3c5ts s3c5ts vss {4f*wire*cscale}
Cw_s3c5t4 s3c5t4 vss {4f*wire*cscale}
Cw_s3c5t3 s3c5t3 vss {4f*wire*cscale}
Cw_s3c5t2 s3c5t2 vss {4f*wire*cscale}
Cw_s3c5t1 s3c5t1 vss {4f*wire*cscale}
Cw_s3c5t0 s3c5t0 vss {4f*wire*cscale}
Cw_s3c6ts s3c6ts vss {4f*wire*cscale}
Cw_s3c6t4 s3c6t4 vss {4f*wire*cscale}
Cw_s3c6t3 s3c6t3 vss {4f*wire*cscale}
Cw_s3c6t2 s3c6t2 vss {4f*wire*cscale}
Cw_s3c6t1 s3c6t1 vss {4f*wire*cscale}
Cw_s3c6t0 s3c6t0 vss {4f*wire*cscale}
Cw_s3c7ts s3c7ts vss {4f*wire*cscale}
Cw_s3c7t4 s3c7t4 vss {4f*wire*cscale}
Cw_s3c7t3 s3c7t3 vss {4f*wire*cscale}
Cw_s3c7t2 s3c7t2 vss {4f*wire*cscale}
Cw_s3c7t1 s3c7t1 vss {4f*wire*cscale}
Cw_s3c7t0 s3c7t0 vss {4f*wire*cscale}
.ends rx_afe
