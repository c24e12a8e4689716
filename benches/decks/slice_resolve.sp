* slice_resolve: comparator resolve time inside one assembled slice, behind its T&H (design
* review F1, architecture R9).  bias + the real ladder + one adc_slice (clkbuf, T&H, the seven
* comparators switching), cal 0, no mismatch; the T&H inputs carry a differential level d on a
* buffered copy of vcm_in (inp = vcm_in + d/2, inn = vcm_in - d/2); the bench phase ck is a 4 GHz
* pulse (10 ps edges, 50 % fall at 155 ps + n x 250 ps, high from t = 0 so the operating point has
* the T&H tracking); d changes 100..120 ps after a fall of ck.
* Comparator 4 at trim 0; comparators 1 and 7 at the largest trim magnitude (t4..t0 = 1), in two
* configurations: A (ts1 = 0, ts7 = 1: both trip points pushed outward) and B (ts1 = 1, ts7 = 0).
* The others at trim 0.  For each configuration:
*   1. a bisection finds the trip points in the slice (comparators 1, 7 and, in A, 4), one cycle a
*      comparator a step, 7 steps (1.95 mV): comparators 1 and 7 over the 250 mV beyond their
*      nominal threshold on the side their trim code moves them to (at ss the largest code moves
*      thresholds 1 and 7 by about 160 mV), comparator 4 over nominal -+ 125 mV.  These are the
*      halves of the earlier nominal -+ 250 mV windows in 8 steps that their first step kept, on
*      the same grid, so both searches end on the same intervals.  A trip on its window's edge
*      (slice_edge_trips) makes the figures 1e6 ps;
*   2. one transient of blocks of four cycles a comparator, d = trip - 20, + 20, - 20, + 20 mV,
*      so the comparator's q toggles every cycle; resolve = cmpck 50 % rise to q crossing vdd/2,
*      over the last three cycles of each block.  A wrong decision (q on the wrong side 235 ps
*      after the fall of ck, or q already on the wanted side at the cmpck rise, i.e. the cycle
*      before decided wrong) makes the figure 1e6 ps.
* Prints slice_resolve_ps (worst of all), slice_resolve_ps_c4 (trim 0), slice_resolve_ps_tmax
* (comparators 1 and 7 at the largest code) and the trip points found (mV at the ADC input).
Vdd vdd 0 {vdd}
Ib vdd ibias 50u
Vcal cal 0 0
* the bench phase straight from an ideal source: with 50 ohm of driver the ff operating points of
* the bisection failed (doc/failures.md)
Vck ck 0 pulse({vdd} 0 150p 10p 10p 115p 250p)
Vhi hi 0 {vdd}
Vts1 ts1 0 0
Vts7 ts7 0 {vdd}
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd 0 bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd 0 ladder
* cal_ref as in rx_afe (cal 0, cal_thr 0: its lines parked, the T&H's tie open), 15 fF a line
Xcref cal 0 0 0 calp caln cmb cmb nb_lad vdd 0 cal_ref
Cwcp calp 0 {15f*wire*cscale}
Cwcn caln 0 {15f*wire*cscale}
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
+ ts1 hi hi hi hi hi  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0 0 0 0 0  ts7 hi hi hi hi hi
+ q0 q1 q2 q3 q4 q5 q6 nb_th vdd 0 adc_slice
Cq0 q0 0 {1f*cscale}
Cq1 q1 0 {1f*cscale}
Cq2 q2 0 {1f*cscale}
Cq3 q3 0 {1f*cscale}
Cq4 q4 0 {1f*cscale}
Cq5 q5 0 {1f*cscale}
Cq6 q6 0 {1f*cscale}
.nodeset v(q0)=0 v(xs.qb0)={vdd} v(q1)=0 v(xs.qb1)={vdd} v(q2)=0 v(xs.qb2)={vdd} v(q3)=0 v(xs.qb3)={vdd} v(q4)=0 v(xs.qb4)={vdd} v(q5)=0 v(xs.qb5)={vdd} v(q6)=0 v(xs.qb6)={vdd}
* Nodes defined by leakage only: the off side of a comparator's trim (its sign switch open, its bit
* switches closed: the return and the bit capacitors' lower plates, e.g. comparator 1's gp and
* cp0..cp4 with ts1 = 1) and the stacks of cal_ref's decoder between two off devices (x1a/x1b, x2a,
* x3a, x1nb at cal_thr = 0) have no DC path but their off currents (6 to 33 mV at ff).  With both,
* dynamic gmin stepping failed at ff for configuration B's operating point (a DC point: at wire x1
* as at x2), true gmin and source stepping too, and ngspice's transient operating point then stopped
* ("timestep too small; trouble with node ibias").  A path to ground on either set and it converges,
* as before cal_ref.  rshunt puts 1 pS from every node to ground: in the operating point of
* configuration A at ff (wire x2, with and without it) it moves those nodes and the other
* leakage-only ones (the latch tails, off in reset; the T&H's xr) by 0.04 to 2.3 mV and no other
* node by more than 0.1 uV, and its time constant on a few fF (ms) does nothing in a 3 ns transient
* (doc/failures.md).
.options rshunt=1e12
* the default sparse solver: KLU stopped the tt run at the first cmpck edge ("timestep too small")
.csparam vsup={vdd}
.csparam vmid={vdd/2}
.control
set noaskquit
let worst0 = 0
let worstm = 0
let bad = 0
let edge = 0
* comparator index (1, 7, 4) -> q node index (0, 6, 3); nominal thresholds
let qix = vector(3)
let qix[0] = 0
let qix[1] = 6
let qix[2] = 3
let nom = vector(3)
let nom[0] = -0.09
let nom[1] = 0.09
let nom[2] = 0
let pw = vector(16)
let pr = vector(4*14)
foreach cf 1 2
  if $cf = 2
    alter vts1 dc = $&vsup
    alter vts7 dc = 0
  end
* comparator 1 and 7 outward in A, inward in B; 4 at trim 0
  let blo = nom
  let bhi = nom
  if $cf = 1
    let blo[0] = nom[0] - 0.25
    let bhi[1] = nom[1] + 0.25
  else
    let bhi[0] = nom[0] + 0.25
    let blo[1] = nom[1] - 0.25
  end
  let blo[2] = nom[2] - 0.125
  let bhi[2] = nom[2] + 0.125
  let blo0 = blo
  let bhi0 = bhi
  let tstop = 155p + 3*250p + 250p
  foreach s 1 2 3 4 5 6 7
    let m = (blo + bhi)/2
    let pw[0] = 0
    let pw[1] = -0.25
    let pw[2] = 1p
    let pw[3] = -0.25
    let lv = vector(4)
    let lv[0] = -0.25
    let lv[1] = m[0]
    let lv[2] = m[1]
    let lv[3] = m[2]
    let n = 1
    while n < 4
      let t0 = 155p + (n - 1)*250p + 100p
      let pw[4*n] = t0
      let pw[4*n+1] = lv[n - 1]
      let pw[4*n+2] = t0 + 20p
      let pw[4*n+3] = lv[n]
      let n = n + 1
    end
    alter @vd[pwl] = pw
    tran 1p $&tstop 0 1.5p
    foreach c 1 2 3
      let i = $c - 1
      let k = qix[i]
      let tr = 155p + $c*250p + 235p
      meas tran bq_{$cf}_{$s}_{$c} find v(q$&k) at=$&tr
      let qq = bq_{$cf}_{$s}_{$c}
      if qq > vsup/2
        let bhi[i] = m[i]
      else
        let blo[i] = m[i]
      end
    end
    destroy tran1
  end
  let trip = (blo + bhi)/2
  foreach c 1 2 3
    let i = $c - 1
    if blo[i] eq blo0[i]
      let edge = edge + 1
      echo "trip on the edge of its window: configuration $cf comparator $c"
    end
    if bhi[i] eq bhi0[i]
      let edge = edge + 1
      echo "trip on the edge of its window: configuration $cf comparator $c"
    end
    let tm = trip[i]*1000
    echo "slice_trip_cfg{$cf}_{$c}_mv = $&tm"
  end
* resolve run: blocks of 4 cycles for comparators 1, 7 (and 4 in A), after one warm-up cycle
  let nb = 3
  if $cf = 2
    let nb = 2
  end
  let ncy = 1 + 4*nb
  let pr[0] = 0
  let pr[1] = -0.25
  let pr[2] = 1p
  let pr[3] = -0.25
  let lv = vector(13)
  let lv[0] = -0.25
  let n = 1
  while n < ncy
    let b = floor((n - 1)/4)
    let ph = (n - 1) - 4*b
    let lv[n] = trip[b] - 0.02
    if ph = 1
      let lv[n] = trip[b] + 0.02
    end
    if ph = 3
      let lv[n] = trip[b] + 0.02
    end
    let n = n + 1
  end
  let n = 1
  while n < 14
    let t0 = 155p + (n - 1)*250p + 100p
    let pr[4*n] = t0
    let pr[4*n+2] = t0 + 20p
    if n < ncy
      let pr[4*n+1] = lv[n - 1]
      let pr[4*n+3] = lv[n]
    else
      let pr[4*n+1] = lv[ncy - 1]
      let pr[4*n+3] = lv[ncy - 1]
    end
    let n = n + 1
  end
  alter @vd[pwl] = pr
  let tstop = 155p + (ncy - 1)*250p + 250p
  tran 1p $&tstop 0 1.5p
  let n = 1
  while n < ncy
    let b = floor((n - 1)/4)
    let ph = (n - 1) - 4*b
    let k = qix[b]
    let tf = 155p + n*250p
    let tchk = tf + 235p
    if ph > 0
      let want = 0
      if ph = 1
        let want = 1
      end
      if ph = 3
        let want = 1
      end
      set nn = "$&n"
      meas tran rc_{$cf}_{$nn} when v(xs.cmpck)=$&vmid rise=1 td=$&tf
      meas tran rq_{$cf}_{$nn} find v(q$&k) at=$&tchk
      let qv = rq_{$cf}_{$nn}
* gt, not >: on a let line ngspice reads > as output redirection, so got and prev were never set
* and neither check below could fire
      let got = qv gt vsup/2
      let tc = rc_{$cf}_{$nn}
      meas tran rp_{$cf}_{$nn} find v(q$&k) at=$&tc
      let qp = rp_{$cf}_{$nn}
      let prev = qp gt vsup/2
      if prev eq want
* q did not toggle: the cycle before decided wrong; a wrong decision, not a resolve time
        let bad = bad + 1
        echo "no toggle: configuration $cf cycle $&n"
        let got = 1 - want
      end
      if got ne want
        let bad = bad + 1
        echo "wrong decision: configuration $cf cycle $&n"
      else
        let tc = rc_{$cf}_{$nn}
        if want > 0.5
          meas tran rt_{$cf}_{$nn} when v(q$&k)=$&vmid rise=1 td=$&tc
        else
          meas tran rt_{$cf}_{$nn} when v(q$&k)=$&vmid fall=1 td=$&tc
        end
        let dly = rt_{$cf}_{$nn} - tc
        if b = 2
          if dly > worst0
            let worst0 = dly
          end
        else
          if dly > worstm
            let worstm = dly
          end
        end
      end
    end
    let n = n + 1
  end
  destroy tran1
end
if bad + edge > 0
  let worst0 = 1e-6
  let worstm = 1e-6
end
let r0 = worst0*1e12
let rm = worstm*1e12
let rr = r0
if rm > r0
  let rr = rm
end
echo "slice_wrong_decisions = $&bad"
echo "slice_edge_trips = $&edge"
echo "slice_resolve_ps_c4 = $&r0"
echo "slice_resolve_ps_tmax = $&rm"
echo "slice_resolve_ps = $&rr"
echo DONE
.endc
