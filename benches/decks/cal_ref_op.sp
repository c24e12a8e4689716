* cal_ref_op: cal_ref alone (a design deck): its levels at every cal_thr, its power, and its entry
* into cal from mission.  cal_ref has its own supply; each line carries 15 fF of front-end wire and
* ideal stand-ins of the four T&H hold sides it ties in cal (6.5 kohm, the tie, into 12.7 fF).  Its
* sense inputs sit on an ideal CTLE output common mode at 5/7 vdd, its bias on the unit diode.
*   .op in mission (cal = 0, j = 0): cal_ref_mission_uw, cal_ref_park_v (calp, parked)
*   one transient from that operating point: cal and cal_thr = 1 at 0.1 ns (as offset_cal starts,
*   cal and cal_thr at one edge), then j = 2, 3, 4, 5, 6, 7, 0 every 40 ns from 150 ns (at 150,
*   190, .. 390 ns), to 430 ns, at a 5 ps step cap (at ff a 20 ps cap stopped with "timestep too
*   small" at j = 4 -> 5).  Each level is the stand-ins' differential over the last 5 ns of its
*   window (the slowest time constant of a change is about 5 ns):
*     cal_ref_lvl_j_mv (hp - hn), cal_ref_cm_j (V), cal_ref_lvl_err_mv: worst |level - (j-4) x
*     30 mV| (j = 0: 0), cal_ref_cm_err_mv: worst |CM - 5/7 vdd|, cal_ref_cal_uw
*     (supply at j = 0, the last window);
*     cal_ref_entry_ns: from the cal edge until the differential stays within 0.25 mV of its
*     level at j = 1 (the taps coming down from vdd through the string), and
*     cal_ref_entry_875ps_mv, its distance from that level 875 ps after the edge (offset_cal's
*     first summed word of comparator 1).
* (A sweep of .op at each j stopped at ff: gmin and source stepping failed at j = 4 and 5.)
Vddc vddc 0 {vdd}
Vcal cal 0 pwl(0 0 0.1n 0 0.12n {vdd})
Vt2 t2 0 pwl(0 0 1n 0)
Vt1 t1 0 pwl(0 0 1n 0)
Vt0 t0 0 pwl(0 0 1n 0)
Vcmo cmo 0 {vdd*5/7}
Ibu vddc nbu 20u
Nbu nbu nbu 0 0 nmos_rvt nfin=2
Xc cal t2 t1 t0 calp caln cmo cmo nbu vddc 0 cal_ref
Cwp calp 0 {15f*wire*cscale}
Cwn caln 0 {15f*wire*cscale}
Rp0 calp hp0 6.5k
Cp0 hp0 0 {12.7f*cscale}
Rp1 calp hp1 6.5k
Cp1 hp1 0 {12.7f*cscale}
Rp2 calp hp2 6.5k
Cp2 hp2 0 {12.7f*cscale}
Rp3 calp hp3 6.5k
Cp3 hp3 0 {12.7f*cscale}
Rn0 caln hn0 6.5k
Cn0 hn0 0 {12.7f*cscale}
Rn1 caln hn1 6.5k
Cn1 hn1 0 {12.7f*cscale}
Rn2 caln hn2 6.5k
Cn2 hn2 0 {12.7f*cscale}
Rn3 caln hn3 6.5k
Cn3 hn3 0 {12.7f*cscale}
.options klu
.csparam vsup={vdd}
.control
set noaskquit
op
let pm = -i(vddc)*vsup*1e6
let pk = v(calp)
echo "cal_ref_mission_uw = $&pm"
echo "cal_ref_park_v = $&pk"
* cal_thr: 1 from 0.1 ns, then 2..7, 0 every 40 ns from 150 ns
compose jseq values 1 2 3 4 5 6 7 0
let b2 = jseq ge 4
let b1 = (jseq - 4*b2) ge 2
let b0 = jseq - 4*b2 - 2*b1
let p2 = vector(34)*0
let p1 = vector(34)*0
let p0 = vector(34)*0
let p2[2] = 0.1n
let p1[2] = 0.1n
let p0[2] = 0.1n
let p2[4] = 0.12n
let p1[4] = 0.12n
let p0[4] = 0.12n
let p2[5] = b2[0]*vsup
let p1[5] = b1[0]*vsup
let p0[5] = b0[0]*vsup
let m = 1
while m < 8
  let i = 4*m + 2
  let p2[i] = 110n + 40n*m
  let p1[i] = 110n + 40n*m
  let p0[i] = 110n + 40n*m
  let p2[i+1] = b2[m-1]*vsup
  let p1[i+1] = b1[m-1]*vsup
  let p0[i+1] = b0[m-1]*vsup
  let p2[i+2] = 110n + 40n*m + 20p
  let p1[i+2] = 110n + 40n*m + 20p
  let p0[i+2] = 110n + 40n*m + 20p
  let p2[i+3] = b2[m]*vsup
  let p1[i+3] = b1[m]*vsup
  let p0[i+3] = b0[m]*vsup
  let m = m + 1
end
let p2[3] = 0
let p1[3] = 0
let p0[3] = 0
alter @vt2[pwl] = p2
alter @vt1[pwl] = p1
alter @vt0[pwl] = p0
tran 10p 430n 0 5p
let ed = (v(hp0) - v(hn0))*1000
let ec = (v(hp0) + v(hn0))/2
let pc = -i(vddc)*vsup*1e6
let lerr = 0
let cerr = 0
let m = 0
foreach j 1 2 3 4 5 6 7 0
  let ta = 145n + 40n*m
  let tb = 150n + 40n*m
  meas tran lv{$j} avg ed from=$&ta to=$&tb
  meas tran cv{$j} avg ec from=$&ta to=$&tb
  let lv = lv{$j}
  let cv = cv{$j}
  if $j gt 0
    let ideal = ($j - 4)*30
  else
    let ideal = 0
  end
  let e = abs(lv - ideal)
  if e gt lerr
    let lerr = e
  end
  let e = abs(cv - vsup*5/7)*1000
  if e gt cerr
    let cerr = e
  end
  echo "cal_ref_lvl_{$j}_mv = $&lv"
  echo "cal_ref_cm_{$j} = $&cv"
  let m = m + 1
end
meas tran pcal avg pc from=425n to=430n
let pcu = pcal
echo "cal_ref_lvl_err_mv = $&lerr"
echo "cal_ref_cm_err_mv = $&cerr"
echo "cal_ref_cal_uw = $&pcu"
* entry: the last time the differential is 0.25 mV or more off its level at j = 1
let ede = abs(ed - lv1) - 0.25
meas tran tent when ede=0 cross=last from=0.1n to=150n
meas tran e875 find ede at=0.975n
let tentn = (tent - 0.1n)*1e9
let e875 = e875 + 0.25
echo "cal_ref_entry_ns = $&tentn"
echo "cal_ref_entry_875ps_mv = $&e875"
echo DONE
.endc
