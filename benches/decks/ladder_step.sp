* ladder_step: the phase margin of the ladder's two loops, as step responses.
* bias + ladder as in rx_afe (nbias on nb_lad, vcm_lad from bias.sp), each tap with its 15 fF of
* wire.  At 20 ns 1 uA more flows into V_z's diode (V_z rises ~3 mV), and the V_z loop carries the
* R_ref node g after it; at 200 ns vcm_lad steps by +5 mV through a series source, and the centre
* servo carries r0 after it.  Overshoot is the largest excursion past the final value, in % of the
* step; a loop short of phase margin rings here.
* ladder_vz_overshoot_pct      g after V_z's step
* ladder_servo_overshoot_pct   r0 after vcm_lad's step
* ladder_servo_settle_ns       from vcm_lad's step until r0 stays within 2 % of the step's end
Vdd vdd 0 {vdd}
Ib vdd ibias 50u
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_bias vdd 0 bias
Vst vcm_lad vcm_bias PWL(0 0 200n 0 200.1n 5m)
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd 0 ladder
Izs vdd xlad.z PWL(0 0 20n 0 20.1n 1u)
Cw_rp3 rp3 0 {15f*wire*cscale}
Cw_rp2 rp2 0 {15f*wire*cscale}
Cw_rp1 rp1 0 {15f*wire*cscale}
Cw_r0 r0 0 {15f*wire*cscale}
Cw_rm1 rm1 0 {15f*wire*cscale}
Cw_rm2 rm2 0 {15f*wire*cscale}
Cw_rm3 rm3 0 {15f*wire*cscale}
Cw_nb nb_lad 0 {15f*wire*cscale}
.control
tran 0.1n 1000n 0 0.5n

* V_z loop: g from its value before the step to its value at 190 ns
let vg = v(xlad.g)*1000
meas tran g0 find vg at=19n
meas tran g1 find vg at=190n
meas tran gpk max vg from=20n to=190n
meas tran gmn min vg from=20n to=190n
let gst = g1 - g0
let gov = 0
if gst > 0
  let gov = (gpk - g1)/gst*100
else
  let gov = (g1 - gmn)/abs(gst)*100
end

* centre servo: r0 from before the step to its value at 1000 ns
let vr = v(r0)*1000
meas tran r00 find vr at=199n
meas tran r01 find vr at=1000n
meas tran rpk max vr from=200n to=1000n
let rst = r01 - r00
let rov = (rpk - r01)/rst*100
let band = r01 - 0.02*rst
meas tran tlo when vr=$&band cross=last
let tset = tlo*1e9 - 200
echo "ladder_vz_step_mv = $&gst"
echo "ladder_vz_overshoot_pct = $&gov"
echo "ladder_servo_step_mv = $&rst"
echo "ladder_servo_overshoot_pct = $&rov"
echo "ladder_servo_settle_ns = $&tset"
echo DONE
.endc
