* ladder_op: the ladder's taps, its step, tap error, power and centre (the ladder has no cal state).
* The block alone: nbias from the bias unit's own diode (nmos_rvt nfin=2, 20 uA ideal), vcm_lad
* from bias.sp (the T&H buffer CM replica, on the bench current), and each tap carrying the
* 15 fF wire load of the level above.  The ladder has its own supply so its power is its own.
* Comparator j's threshold is T_j = tap(j-4) - tap(4-j); its step is T_(j+1) - T_j (30 mV).
* ladder_tap_err_mv: the worst tap's distance from its place r0 + k x 15 mV (what moves a
* threshold: step error and non-uniformity); ladder_centre_mv: r0 - vcm_lad (a common-mode shift of every tap,
* held to the vcm_lad budget of +-5 mV); ladder_tap_abs_err_mv: against vcm_lad + k x 15 mV.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ibu vdd nb 20u
Nbu nb nb 0 0 nmos_rvt nfin=2
Ib vdd ibias 50u
Xbias ibias nbc nbt nbl vcm_in vcm_lad vdd 0 bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb vddl 0 ladder
Cw_rp3 rp3 0 {15f*wire*cscale}
Cw_rp2 rp2 0 {15f*wire*cscale}
Cw_rp1 rp1 0 {15f*wire*cscale}
Cw_r0 r0 0 {15f*wire*cscale}
Cw_rm1 rm1 0 {15f*wire*cscale}
Cw_rm2 rm2 0 {15f*wire*cscale}
Cw_rm3 rm3 0 {15f*wire*cscale}
.csparam vddv={vdd}
.control
op
let t = vector(7)
let t[0] = v(rm3)
let t[1] = v(rm2)
let t[2] = v(rm1)
let t[3] = v(r0)
let t[4] = v(rp1)
let t[5] = v(rp2)
let t[6] = v(rp3)
let vc = v(vcm_lad)
* thresholds T_j, j = 1..7: tap(j-4) - tap(4-j) = t[j-1] - t[7-j]
let th = vector(7)
let j = 0
while j < 7
  let th[j] = t[j] - t[6-j]
  let j = j + 1
end
let st = vector(6)
let j = 0
while j < 6
  let st[j] = (th[j+1] - th[j])*1000
  let j = j + 1
end
let step = (th[6] - th[0])/6*1000
let serr = 0
let j = 0
while j < 6
  let e = abs(st[j] - step)
  let e2 = abs(st[j] - 30)/30*100
  if e2 > serr
    let serr = e2
  end
  let j = j + 1
end
let terr = 0
let tabs = 0
let j = 0
while j < 7
  let e = abs(t[j] - t[3] - (j-3)*0.015)*1000
  if e > terr
    let terr = e
  end
  let e = abs(t[j] - vc - (j-3)*0.015)*1000
  if e > tabs
    let tabs = e
  end
  let j = j + 1
end
let pw = -i(vddl)*vddv*1000
let icen = (v(r0) - v(vcm_lad))*1000
let vrp3 = t[6]
let vrp1 = t[4]
let vr0 = t[3]
let vrm1 = t[2]
let vrm3 = t[0]
let smin = vecmin(st)
let smax = vecmax(st)
echo "ladder_rp3 = $&vrp3"
echo "ladder_rp1 = $&vrp1"
echo "ladder_r0 = $&vr0"
echo "ladder_rm1 = $&vrm1"
echo "ladder_rm3 = $&vrm3"
echo "ladder_vz = $&v(xlad.z)"
echo "ladder_vg = $&v(xlad.g)"
echo "ladder_step_mv = $&step"
echo "ladder_step_min_mv = $&smin"
echo "ladder_step_max_mv = $&smax"
echo "ladder_step_err_pct = $&serr"
echo "ladder_tap_err_mv = $&terr"
echo "ladder_tap_abs_err_mv = $&tabs"
echo "ladder_centre_mv = $&icen"
echo "ladder_power_mw = $&pw"
echo "vcm_lad = $&vc"
echo DONE
.endc
