* comp_cin: input capacitance and kickback of one comparator.
* Part 1, input capacitance: small-signal capacitance of the inp pin (the refp pin is its equal by
* symmetry) at the operating point of the reset (ck = 0) and of the evaluation (ck = vdd, latched),
* inputs at vcm_lad = 0.25 V, from the imaginary part of the pin current at 1 GHz.
* Part 2, kickback: the comparator clocked at 4 GHz (cmpck ideal, 10 ps edges), its four inputs
* each driven from an ideal level through rs = 1 kohm (a stand-in for the T&H buffer output or a
* ladder tap) with 4 fF of wire on the pin, input 20 mV above threshold 0; the peak excursion of
* each pin from its level (kick_*_mv) and the peak of the differential error (inp - inn) -
* (refp - refn) against its ideal 20 mV (kick_diff_mv), over cycles 2..4.
.param vcm=0.25 rs=1k
Vdd vdd 0 {vdd}
Vlo lo 0 0
* part 1
Vck1 ck1 0 dc 0
Vi1 ip1 0 dc {vcm} ac 1
Xc1 ip1 cm1 cm1 cm1 ck1 lo lo lo lo lo lo q1 qb1 vdd 0 comparator
Vcm1 cm1 0 {vcm}
Vck2 ck2 0 dc {vdd}
Vi2 ip2 0 dc {vcm} ac 1
Xc2 ip2 cm2 cm2 cm2 ck2 lo lo lo lo lo lo q2 qb2 vdd 0 comparator
Vcm2 cm2 0 {vcm+0.02}
* part 2
Vck ck 0 pulse(0 {vdd} 25p 10p 10p 115p 250p)
Vsp sp 0 {vcm+0.01}
Vsn sn 0 {vcm-0.01}
Vcm cm 0 {vcm}
Rsp sp ip {rs*rscale}
Rsn sn in {rs*rscale}
Rrp cm rp {rs*rscale}
Rrn cm rn {rs*rscale}
Cwp ip 0 {4f*wire*cscale}
Cwn in 0 {4f*wire*cscale}
Cwrp rp 0 {4f*wire*cscale}
Cwrn rn 0 {4f*wire*cscale}
Xc3 ip in rp rn ck lo lo lo lo lo lo q3 qb3 vdd 0 comparator
Cq3 q3 0 {5f*cscale}
Cqb3 qb3 0 {5f*cscale}
.csparam vcmv={vcm}
.control
op
ac lin 1 1e9 1e9
let c_reset = abs(imag(i(vi1)))/(2*pi*1e9)*1e15
let c_eval = abs(imag(i(vi2)))/(2*pi*1e9)*1e15
echo "cin_reset_ff = $&c_reset"
echo "cin_eval_ff = $&c_eval"
tran 1p 1.03n 0 1p uic
meas tran kp_max max v(ip) from=280p to=1030p
meas tran kp_min min v(ip) from=280p to=1030p
meas tran kn_max max v(in) from=280p to=1030p
meas tran kn_min min v(in) from=280p to=1030p
meas tran kr_max max v(rp) from=280p to=1030p
meas tran kr_min min v(rp) from=280p to=1030p
let vd = (v(ip) - v(in)) - (v(rp) - v(rn)) - 0.02
meas tran kd_max max vd from=280p to=1030p
meas tran kd_min min vd from=280p to=1030p
* the error left when the next decision starts (50 % rise of cmpck at 530 ps and 780 ps)
meas tran kd_edge find vd at=529p
let a1 = 1000*(kp_max - (vcmv + 0.01))
let a2 = 1000*((vcmv + 0.01) - kp_min)
let kick_inp_mv = a1
if a2 > a1
  let kick_inp_mv = a2
end
let b1 = 1000*(kr_max - vcmv)
let b2 = 1000*(vcmv - kr_min)
let kick_ref_mv = b1
if b2 > b1
  let kick_ref_mv = b2
end
let d1 = 1000*abs(kd_max)
let d2 = 1000*abs(kd_min)
let kick_diff_mv = d1
if d2 > d1
  let kick_diff_mv = d2
end
let kick_diff_edge_mv = 1000*kd_edge
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_diff_at_next_edge_mv = $&kick_diff_edge_mv"
echo DONE
.endc
