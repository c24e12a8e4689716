* cm_loop: stability of the two common-mode loops of the front end (the CTLE's stage-2 loop in
* analog/ctle.sp and its replica in analog/bias.sp that makes vcm_in).  The supply steps by +20 mV
* (5 ps edge) at 5 ns; both loops must settle without sustained ringing.
* Prints cm_ctle_pp_tail_mv and cm_vcmin_pp_tail_mv (peak-to-peak of the CTLE output CM and of
* vcm_in over the last 100 ns of 400: a loop that rings on shows here), cm_vcmin_track_mv (vcm_in
* minus the CTLE output CM at the end) and cm_vcmin_overshoot_mv (vcm_in's largest excursion
* beyond its final value).
* Each loop's step response: at 400 ns 0.35 uA flows into the reference node of the CTLE's loop
* (cref) and of the replica's (vtr), 14.3 kohm each, so both targets rise by ~5 mV; the run goes on
* to 600 ns.  cm_ctle_step_overshoot_pct and cm_vcmin_step_overshoot_pct: the largest excursion
* past the final value, in % of the step.
* The CTLE's offset loop (analog/ctle.sp: outputs' difference, low-passed, steering stage 1's loads)
* on a second CTLE, X2: its pads step by +10 mV differential (5 ns edge) at 1 us; a second, slow
* transient (300 us) follows it.  Prints cm_ofs_jump_mv (the output's step as the loop first sees
* it), cm_ofs_final_mv (what is left at 300 us: the loop's DC answer), cm_ofs_tau_us (time from
* the step to 1/e of the way back) and cm_ofs_overshoot_pct (the largest excursion past the final
* value, against the jump: a loop short of phase margin rings through zero here).
Vdd  vdd 0 PWL(0 {vdd} 5n {vdd} 5.005n {vdd+0.02})
Ib   vdd ibias 50u
Xt   padp padn vtt vdd 0 rx_term
X1   padp padn outp outn nb_ctle vdd 0 ctle
Xb   ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd 0 bias
Icr  vdd x1.cref PWL(0 0 400n 0 400.1n 0.35u)
Ivr  vdd xb.vtr PWL(0 0 400n 0 400.1n 0.35u)
Cwp  outp 0 {(15f*wire+50f)*cscale}
Cwn  outn 0 {(15f*wire+50f)*cscale}
Xt2  ip2 in2 vtt2 vdd 0 rx_term
Vs2  vs2 0 PWL(0 0 1u 0 1.005u 10m)
Eip2 ip2 vtt2 vs2 0 0.5
Ein2 in2 vtt2 vs2 0 -0.5
X2   ip2 in2 o2p o2n nb_ctle vdd 0 ctle
Cw2p o2p 0 {(15f*wire+50f)*cscale}
Cw2n o2n 0 {(15f*wire+50f)*cscale}
.control
tran 20p 600n 0 200p
let ocm = (v(outp)+v(outn))/2*1000
let vci = v(vcm_in)*1000
meas tran m_cmax max ocm from=300n to=400n
meas tran m_cmin min ocm from=300n to=400n
meas tran m_vmax max vci from=300n to=400n
meas tran m_vmin min vci from=300n to=400n
meas tran m_vpk max vci from=5n to=400n
meas tran m_vend find vci at=400n
meas tran m_cend find ocm at=400n
meas tran m_s0 find ocm at=399n
meas tran m_s1 find ocm at=600n
meas tran m_spk max ocm from=400n to=600n
meas tran m_r0 find vci at=399n
meas tran m_r1 find vci at=600n
meas tran m_rpk max vci from=400n to=600n
let cpp = m_cmax - m_cmin
let vpp = m_vmax - m_vmin
let trk = m_vend - m_cend
let ovs = m_vpk - m_vend
let cst = m_s1 - m_s0
let cov = (m_spk - m_s1)/cst*100
let rst = m_r1 - m_r0
let rov = (m_rpk - m_r1)/rst*100
echo "cm_ctle_pp_tail_mv = $&cpp"
echo "cm_vcmin_pp_tail_mv = $&vpp"
echo "cm_vcmin_track_mv = $&trk"
echo "cm_vcmin_overshoot_mv = $&ovs"
echo "cm_ctle_step_mv = $&cst"
echo "cm_ctle_step_overshoot_pct = $&cov"
echo "cm_vcmin_step_mv = $&rst"
echo "cm_vcmin_step_overshoot_pct = $&rov"
tran 5n 300u 0 20n
let dof = (v(o2p)-v(o2n))*1000
meas tran m_of0 find dof at=0.9u
meas tran m_ofj max dof from=1u to=3u
meas tran m_off find dof at=300u
let ofj = m_ofj - m_of0
let off = m_off - m_of0
let oft = m_of0 + off + (ofj - off)/exp(1)
meas tran m_oftau when dof=$&oft fall=1
meas tran m_ofmin min dof from=1.05u to=300u
let tau = (m_oftau - 1u)*1e6
let ovp = (m_off - m_ofmin)/ofj*100
echo "cm_ofs_jump_mv = $&ofj"
echo "cm_ofs_final_mv = $&off"
echo "cm_ofs_tau_us = $&tau"
echo "cm_ofs_overshoot_pct = $&ovp"
echo DONE
.endc
