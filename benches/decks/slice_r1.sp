* Design review R1: the operating point of one ADC slice in calibration and in mission.
* rx_term + ctle + bias + ladder + cal_ref + one adc_slice, pads at the termination's own vtt (no
* signal), the bench phase held high, trims at code 0.  Mission: cal = 0, the T&H takes the CTLE
* output.  Calibration: cal = vdd, cal_thr = 0: the T&H ties its hold sides to cal_ref's calp and
* caln (0 mV on 5/7 vdd) and the ladder stays in mission (design review G3).  R1 asks that the
* buffer output (the comparators' input) common mode be the same in both states within 10 mV, and
* that the ladder centre sit on it.  r1_cal_ladder_shift_mv: the worst tap's move from mission to
* cal (the ladder has no cal state: only the buffers' common mode may move it).
* ladder_step_err_pct, ladder_thr7_err_mv, ladder_centre_mv: the ladder in mission, its worst
* step against 30 mV, threshold 7 (rp3 - rm3) against 90 mV, and r0 - vcm_lad.
* r1_ctle_cm_err_mv: the CTLE output common mode against its loop's target, 5/7 vdd.  The slice
* is named as slice 0 of rx_afe, so that a seed's draws fall on it as in the lane.
Vdd vdd 0 {vdd}
Ib vdd ibias 50u
Vck ck 0 {vdd}
Vcal cal 0 0
Xterm padp padn vtt vdd 0 rx_term
Xctle padp padn cop con nb_ctle vdd 0 ctle
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd 0 bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd 0 ladder
Xcref cal 0 0 0 calp caln cop con nb_lad vdd 0 cal_ref
Cwcp calp 0 {15f*wire*cscale}
Cwcn caln 0 {15f*wire*cscale}
Xs0 cop con calp caln cal ck rp3 rp2 rp1 r0 rm1 rm2 rm3
+ 0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 nb_th vdd 0 adc_slice
* the comparators' SR latches are bistable: their operating point is named, q low, or .op
* fails at ff (doc/failures.md)
.nodeset v(q0)=0 v(xs0.qb0)={vdd} v(q1)=0 v(xs0.qb1)={vdd} v(q2)=0 v(xs0.qb2)={vdd} v(q3)=0 v(xs0.qb3)={vdd} v(q4)=0 v(xs0.qb4)={vdd} v(q5)=0 v(xs0.qb5)={vdd} v(q6)=0 v(xs0.qb6)={vdd}
* KLU: with the comparators' preamps the default Sparse solver stops the ff operating point
* ("singular matrix" at a T&H dummy, gmin stepping failed); KLU finds it (doc/failures.md)
.options klu
.csparam vddv={vdd}
.control
op
let mis_in = (v(cop)+v(con))/2
let mis_buf = (v(xs0.bp)+v(xs0.bn))/2
let mis_lad = v(r0)
let mis_vcmin = v(vcm_in)
let mis_tap = vector(7)
let mis_tap[0] = v(rm3)
let mis_tap[1] = v(rm2)
let mis_tap[2] = v(rm1)
let mis_tap[3] = v(r0)
let mis_tap[4] = v(rp1)
let mis_tap[5] = v(rp2)
let mis_tap[6] = v(rp3)

* the ladder in mission: worst step against 30 mV (% of 30 mV, signed), threshold 7, centre
let s = vector(3)
let s[0] = (v(rp1) - v(rm1))*1000
let s[1] = (v(rp2) - v(rm2))*1000 - s[0]
let s[2] = (v(rp3) - v(rm3))*1000 - s[0] - s[1]
let serr = 0
let j = 0
while j < 3
  let e = (s[j] - 30)/30*100
  if abs(e) > abs(serr)
    let serr = e
  end
  let j = j + 1
end
let t7 = (v(rp3) - v(rm3))*1000 - 90
let cen = (v(r0) - v(vcm_lad))*1000
echo "ladder_step_err_pct = $&serr"
echo "ladder_thr7_err_mv = $&t7"
echo "ladder_centre_mv = $&cen"

alter vcal dc = $&vddv
op
let cal_tap = vector(7)
let cal_tap[0] = v(rm3)
let cal_tap[1] = v(rm2)
let cal_tap[2] = v(rm1)
let cal_tap[3] = v(r0)
let cal_tap[4] = v(rp1)
let cal_tap[5] = v(rp2)
let cal_tap[6] = v(rp3)
let lad_shift = vecmax(abs(cal_tap - op1.mis_tap))*1000
let cal_lvl_cm = (v(calp)+v(caln))/2
let cal_lvl_d = (v(calp)-v(caln))*1000
let cal_buf = (v(xs0.bp)+v(xs0.bn))/2
let mis_in = op1.mis_in
let mis_buf = op1.mis_buf
let mis_lad = op1.mis_lad
let mis_vcmin = op1.mis_vcmin
let d_buf = abs(cal_buf - mis_buf)*1000
let d_lad = abs(mis_lad - mis_buf)*1000
let d_vcmin = abs(mis_vcmin - mis_in)*1000
let e_ctle = (mis_in - 5/7*vddv)*1000
echo "r1_ctle_out_cm = $&mis_in"
echo "r1_vcm_in = $&mis_vcmin"
echo "r1_buf_cm_mission = $&mis_buf"
echo "r1_buf_cm_cal = $&cal_buf"
echo "r1_buf_cm_diff_mv = $&d_buf"
echo "r1_ladder_vs_buf_mv = $&d_lad"
echo "r1_vcm_in_vs_ctle_mv = $&d_vcmin"
echo "r1_ctle_cm_err_mv = $&e_ctle"
echo "r1_cal_ladder_shift_mv = $&lad_shift"
echo "r1_cal_level_cm = $&cal_lvl_cm"
echo "r1_cal_level_mv = $&cal_lvl_d"
echo DONE
.endc
