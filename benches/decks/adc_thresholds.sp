* adc_thresholds: the 3-bit ADC transfer of one assembled slice (design review F1).
* bias + the real ladder + one adc_slice (clkbuf, T&H, seven comparators switching every cycle),
* trims at code 0, cal 0, no mismatch.  The T&H inputs carry a differential level d riding on a
* buffered copy of vcm_in, the bias block's CTLE output CM replica (it follows the corner):
*     inp = vcm_in + d/2,  inn = vcm_in - d/2.
* The bench phase ck is a 4 GHz pulse (10 ps edges, 50 % fall at 155 ps + n x 250 ps), high from
* t = 0 so the operating point has the T&H tracking (in hold its hold nodes float: at ff the
* operating point then failed).  Cycle n
* samples the level d(n) at its hold edge; d changes 100..120 ps after the previous fall of ck
* (while the T&H holds), so the level is flat through the whole track phase.  Comparator j's
* decision of cycle n is q(j-1) read 235 ps after that fall of ck (before the next decision).
*
* Trip search: a bisection on every comparator and both directions at once, one transient a step.
* Each step's transient runs 16 cycles (1.5 ps time step cap):
*   0        d = -250 mV (warm-up: every comparator decides 0)
*   1..7     rising tests, comparator j = 1..7 at its own rising midpoint m_r(j)
*   8        d = +250 mV (every comparator decides 1)
*   9..15    falling tests, comparator j = 7..1 at its own falling midpoint m_f(j)
* In the rising run the cycle before comparator j's test holds comparator j-1's level, about
* 30 mV lower, so comparator j's previous decision was 0 (approached from below, as on a rising
* staircase; the T&H's track-start reset leaves < 1 % of a previous level); falling is the mirror.
* The search window is the nominal threshold (j-4) x 30 mV +- 16 mV (2.7 times the row's 6 mV,
* 3.4 times the worst error seen, 4.75 mV at ss with doubled wires); 6 steps leave a 0.5 mV
* interval, whose centre is the trip point (resolution 0.5 mV: within +-0.25 mV).  The grid is
* that of the earlier +-32 mV window in 7 steps, whose second step only confirmed that every trip
* lay within +-16 mV: with every trip inside, both searches run the same transients after the
* first and end on the same intervals.
* Prints adc_trip_1_mv .. adc_trip_7_mv (mean of rising and falling), adc_trip_j_rise_mv and
* _fall_mv, adc_hyst_max_mv (worst |rise - fall|), adc_threshold_error_mv (worst |trip - (j-4) x
* 30 mV| over j and both directions) and adc_kick_cm_mv: the largest common-mode rise of the
* buffer outputs bp/bn within 40 ps of a cmpck rise over the last transient (the F1 kickback).
* A trip on the window's edge means the search found none inside it: the error is then 1e3 mV.
* Cost: 6 transients of 4.2 ns, one slice with its bias and ladder (285 CPU s at tt for 7 of
* them, a +-32 mV window, in the blocks bench beside the other decks).
.param tper=250p
Vdd vdd 0 {vdd}
Ib vdd ibias 50u
Vcal cal 0 0
* the bench phase: 10 ps edges at the source, 50 ohm of driver, 15 fF of front-end wire
Vck ck_emf 0 pulse({vdd} 0 150p 10p 10p 115p {tper})
Rck ck_emf ck 50
Cwck ck 0 {15f*wire*cscale}
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd 0 bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd 0 ladder
* cal_ref as in rx_afe (cal 0, cal_thr 0: its lines parked, the T&H's tie open), 15 fF a line
Xcref cal 0 0 0 calp caln cmb cmb nb_lad vdd 0 cal_ref
Cwcp calp 0 {15f*wire*cscale}
Cwcn caln 0 {15f*wire*cscale}
* the level: d (volts, differential) from a PWL the control block rewrites each step
Vd d 0 pwl(0 -0.25 1n -0.25)
Ecm cmb 0 vcm_in 0 1
* the CTLE's output as seen by the T&H: 400 ohm of source (as in the T&H decks) and 15 fF of
* front-end wire (an ideal source straight on the switches stopped a run at the first hold edge
* with "timestep too small")
Ep inpx cmb d 0 0.5
En innx cmb d 0 -0.5
Rsp inpx inp 400
Rsn innx inn 400
Cwp inp 0 {15f*wire*cscale}
Cwn inn 0 {15f*wire*cscale}
Xs inp inn calp caln cal ck rp3 rp2 rp1 r0 rm1 rm2 rm3
+ 0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 nb_th vdd 0 adc_slice
* q loads: 1 fF of logic input each (the slice carries the 4 fF of wire)
Cq0 q0 0 {1f*cscale}
Cq1 q1 0 {1f*cscale}
Cq2 q2 0 {1f*cscale}
Cq3 q3 0 {1f*cscale}
Cq4 q4 0 {1f*cscale}
Cq5 q5 0 {1f*cscale}
Cq6 q6 0 {1f*cscale}
* the SR latches are bistable: their operating point is named, q low
.nodeset v(q0)=0 v(xs.qb0)={vdd} v(q1)=0 v(xs.qb1)={vdd} v(q2)=0 v(xs.qb2)={vdd} v(q3)=0 v(xs.qb3)={vdd} v(q4)=0 v(xs.qb4)={vdd} v(q5)=0 v(xs.qb5)={vdd} v(q6)=0 v(xs.qb6)={vdd}
* the default sparse solver: KLU stopped the tt run at the first cmpck edge ("timestep too small")
.csparam vsup={vdd}
.control
set noaskquit
let tstop = 155p + 15*250p + 250p
* nominal thresholds and the search windows
let nom = vector(7)
let nom = (nom - 3)*0.03
let rlo = nom - 0.016
let rhi = nom + 0.016
let flo = nom - 0.016
let fhi = nom + 0.016
let lev = vector(16)
let pw = vector(4*16)
let kick = 0
foreach s 1 2 3 4 5 6
  let mr = (rlo + rhi)/2
  let mf = (flo + fhi)/2
  let lev[0] = -0.25
  let lev[8] = 0.25
  foreach j 1 2 3 4 5 6 7
    let i = $j - 1
    let lev[$j] = mr[i]
    let lev[16 - $j] = mf[i]
  end
* 4 PWL points a cycle: the previous level until 100 ps after the previous fall of ck, a 20 ps ramp
  let pw[0] = 0
  let pw[1] = lev[0]
  let pw[2] = 1p
  let pw[3] = lev[0]
  let n = 1
  while n < 16
    let t0 = 155p + (n - 1)*250p + 100p
    let pw[4*n] = t0
    let pw[4*n+1] = lev[n - 1]
    let pw[4*n+2] = t0 + 20p
    let pw[4*n+3] = lev[n]
    let n = n + 1
  end
  alter @vd[pwl] = pw
  tran 1p $&tstop 0 1.5p
  foreach j 1 2 3 4 5 6 7
    let i = $j - 1
    let k = $j - 1
    let tr = 155p + $j*250p + 235p
    let tf = 155p + (16 - $j)*250p + 235p
    meas tran qr_{$s}_{$j} find v(q$&k) at=$&tr
    meas tran qf_{$s}_{$j} find v(q$&k) at=$&tf
    let qq = qr_{$s}_{$j}
    if qq > vsup/2
      let rhi[i] = mr[i]
    else
      let rlo[i] = mr[i]
    end
    let qq = qf_{$s}_{$j}
    if qq > vsup/2
      let fhi[i] = mf[i]
    else
      let flo[i] = mf[i]
    end
  end
  if $s = 6
* kickback seen by the comparators' inputs: buffer output CM rise within 40 ps of each cmpck rise
    let cmo = (v(xs.bp) + v(xs.bn))/2
    foreach c 2 3 4 5 6 7 10 11 12 13 14
      meas tran tk_{$c} when v(xs.cmpck)=$&vsup/2 rise=$c
      let ta = tk_{$c} - 2p
      let tb = tk_{$c} + 40p
      meas tran ck0_{$c} find cmo at=$&ta
      meas tran ckm_{$c} max cmo from=$&ta to=$&tb
      let kc = (ckm_{$c} - ck0_{$c})*1000
      if kc > kick
        let kick = kc
      end
    end
  end
  destroy tran1
end
let tripr = (rlo + rhi)/2*1000
let tripf = (flo + fhi)/2*1000
let trip = (tripr + tripf)/2
let nommv = nom*1000
let hyst = 0
let err = 0
foreach j 1 2 3 4 5 6 7
  let i = $j - 1
  let a = tripr[i]
  let b = tripf[i]
  let c = trip[i]
  echo "adc_trip_{$j}_rise_mv = $&a"
  echo "adc_trip_{$j}_fall_mv = $&b"
  echo "adc_trip_{$j}_mv = $&c"
  let h = abs(a - b)
  if h > hyst
    let hyst = h
  end
  let e1 = abs(a - nommv[i])
  let e2 = abs(b - nommv[i])
  if e1 > err
    let err = e1
  end
  if e2 > err
    let err = e2
  end
  if e1 > 15.5
    let err = 1e3
  end
  if e2 > 15.5
    let err = 1e3
  end
end
echo "adc_hyst_max_mv = $&hyst"
echo "adc_threshold_error_mv = $&err"
echo "adc_kick_cm_mv = $&kick"
echo DONE
.endc
