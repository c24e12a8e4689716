* cm_loop: stability of the two common-mode loops of the front end (the CTLE's stage-2 loop in
* analog/ctle.sp and its replica in analog/bias.sp that makes vcm_in).  The supply steps by +20 mV
* (5 ps edge) at 5 ns; both loops must settle without sustained ringing.
* Prints cm_ctle_pp_tail_mv and cm_vcmin_pp_tail_mv (peak-to-peak of the CTLE output CM and of
* vcm_in over the last 100 ns of 400: a loop that rings on shows here), cm_vcmin_track_mv (vcm_in
* minus the CTLE output CM at the end) and cm_vcmin_overshoot_mv (vcm_in's largest excursion
* beyond its final value).
Vdd  vdd 0 PWL(0 {vdd} 5n {vdd} 5.005n {vdd+0.02})
Ib   vdd ibias 50u
Xt   padp padn vtt vdd 0 rx_term
X1   padp padn outp outn nb_ctle vdd 0 ctle
Xb   ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd 0 bias
Cwp  outp 0 {(15f*wire+50f)*cscale}
Cwn  outn 0 {(15f*wire+50f)*cscale}
.control
tran 20p 400n 0 200p
let ocm = (v(outp)+v(outn))/2*1000
let vci = v(vcm_in)*1000
meas tran m_cmax max ocm from=300n to=400n
meas tran m_cmin min ocm from=300n to=400n
meas tran m_vmax max vci from=300n to=400n
meas tran m_vmin min vci from=300n to=400n
meas tran m_vpk max vci from=5n to=400n
meas tran m_vend find vci at=400n
meas tran m_cend find ocm at=400n
let cpp = m_cmax - m_cmin
let vpp = m_vmax - m_vmin
let trk = m_vend - m_cend
let ovs = m_vpk - m_vend
echo "cm_ctle_pp_tail_mv = $&cpp"
echo "cm_vcmin_pp_tail_mv = $&vpp"
echo "cm_vcmin_track_mv = $&trk"
echo "cm_vcmin_overshoot_mv = $&ovs"
echo DONE
.endc
