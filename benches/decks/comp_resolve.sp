* comp_resolve: comparator resolve time, decisions and energy (architecture R9).
* Eleven comparators, cmpck an ideal 4 GHz pulse (10 ps edges, high 125 ps, 50 % rise at 30 ps +
* n x 250 ps), q and qb each on 4 fF of wire and 1 fF of logic input (x wire x cscale for the
* wire).  Inputs and references ride on the corner's vcm_lad, which bias.sp's replica gives in an
* operating point of its own before the transients (the comparators unpowered there: their own
* operating point fails at ff, so the transients start from uic).  Each input comes through 350
* ohm (the T&H follower's 1/gm, 2.9 mS) with 4 fF of slice wire, each reference through 150 ohm
* (one ladder segment) with 15 fF of front-end wire; the tap's 4 pF of decoupling is left out,
* since a transient from uic could not charge it, so the references take more kickback than in
* the ladder.
*   k = 1..7   threshold j = k, refp - refn = (j-4) x 30 mV, trim 0;
*   k = 8, 9   threshold 1 at the largest trim code, ts = 0 and ts = 1;
*   k = 10, 11 threshold 7 at the largest trim code, ts = 0 and ts = 1.
* First a bisection finds each trimmed comparator's own trip point (one decision a step); then
* one transient of 7 decisions with the input alternating threshold - 20 mV, + 20 mV (q toggles
* every cycle, so every decision moves q). resolve = cmpck 50 % rise to q crossing vdd/2, over
* cycles 2..7 (both directions). A wrong or late decision (q on the wrong side 5 ps before the
* next rise) makes the figure 1e6 ps.
* Prints resolve_ps (worst of all), resolve_ps_t0 (trim 0 worst), resolve_ps_tmax (largest code
* worst), energy_fj (supply energy a decision, trim 0, q toggling every cycle), energy_fj_tmax.
.param od=0.02
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vck ck 0 pulse(0 {vdd} 25p 10p 10p 115p 250p)
* vcm_lad of the corner: bias.sp's replica on its own supply; Vcm takes its value before the
* transients, and the bias block is then switched off
Vddbias vddbias 0 {vdd}
Ibias vddbias ibias 50u
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vddbias 0 bias
Vcm cm 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
* differential input of comparator k: vd_k (altered by the control block), split about cm
.subckt drv d inp inn refp refn cm thr=0
Ep ip cm d 0 0.5
En in cm d 0 -0.5
Rp ip inp 350
Rn in inn 350
Cwp inp 0 {4f*wire*cscale}
Cwn inn 0 {4f*wire*cscale}
Vrp rp cm {thr/2}
Vrn rn cm {-thr/2}
Rrp rp refp 150
Rrn rn refn 150
Cwrp refp 0 {15f*wire*cscale}
Cwrn refn 0 {15f*wire*cscale}
.ends drv
Vd1 d1 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd2 d2 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd3 d3 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd4 d4 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd5 d5 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd6 d6 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd7 d7 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd8 d8 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd9 d9 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd10 d10 0 pulse(0 0 175p 1p 1p 249p 500p)
Vd11 d11 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd1 d1 ip1 in1 rp1 rn1 cm drv thr=-0.09
Xd2 d2 ip2 in2 rp2 rn2 cm drv thr=-0.06
Xd3 d3 ip3 in3 rp3 rn3 cm drv thr=-0.03
Xd4 d4 ip4 in4 rp4 rn4 cm drv thr=0
Xd5 d5 ip5 in5 rp5 rn5 cm drv thr=0.03
Xd6 d6 ip6 in6 rp6 rn6 cm drv thr=0.06
Xd7 d7 ip7 in7 rp7 rn7 cm drv thr=0.09
Xd8 d8 ip8 in8 rp8 rn8 cm drv thr=-0.09
Xd9 d9 ip9 in9 rp9 rn9 cm drv thr=-0.09
Xd10 d10 ip10 in10 rp10 rn10 cm drv thr=0.09
Xd11 d11 ip11 in11 rp11 rn11 cm drv thr=0.09
*        inp  inn  refp refn ck ts t4 t3 t2 t1 t0 q   qb    vdd  vss
Xc1  ip1  in1  rp1  rn1  ck lo lo lo lo lo lo q1  qb1  vdda 0 comparator
Xc2  ip2  in2  rp2  rn2  ck lo lo lo lo lo lo q2  qb2  vdda 0 comparator
Xc3  ip3  in3  rp3  rn3  ck lo lo lo lo lo lo q3  qb3  vdda 0 comparator
Xc4  ip4  in4  rp4  rn4  ck lo lo lo lo lo lo q4  qb4  vdda 0 comparator
Xc5  ip5  in5  rp5  rn5  ck lo lo lo lo lo lo q5  qb5  vdda 0 comparator
Xc6  ip6  in6  rp6  rn6  ck lo lo lo lo lo lo q6  qb6  vdda 0 comparator
Xc7  ip7  in7  rp7  rn7  ck lo lo lo lo lo lo q7  qb7  vdda 0 comparator
Xc8  ip8  in8  rp8  rn8  ck lo hi hi hi hi hi q8  qb8  vddb 0 comparator
Xc9  ip9  in9  rp9  rn9  ck hi hi hi hi hi hi q9  qb9  vddb 0 comparator
Xc10 ip10 in10 rp10 rn10 ck lo hi hi hi hi hi q10 qb10 vddb 0 comparator
Xc11 ip11 in11 rp11 rn11 ck hi hi hi hi hi hi q11 qb11 vddb 0 comparator
* q and qb loads: 4 fF of slice wire (x wire x cscale) + 1 fF of logic input (x cscale)
.subckt qload q qb
Cw q 0 {4f*wire*cscale}
Cg q 0 {1f*cscale}
Cwb qb 0 {4f*wire*cscale}
Cgb qb 0 {1f*cscale}
.ends qload
Xl1 q1 qb1 qload
Xl2 q2 qb2 qload
Xl3 q3 qb3 qload
Xl4 q4 qb4 qload
Xl5 q5 qb5 qload
Xl6 q6 qb6 qload
Xl7 q7 qb7 qload
Xl8 q8 qb8 qload
Xl9 q9 qb9 qload
Xl10 q10 qb10 qload
Xl11 q11 qb11 qload
.csparam vmid={vdd/2}
.csparam vsup={vdd}
.csparam odv={od}
.control
* the corner's vcm_lad, comparators unpowered
alter vdda dc = 0
alter vddb dc = 0
alter vhi dc = 0
op
let vcml = v(vcm_lad)
let vcmmv = vcml*1000
echo "comp_cm_mv = $&vcmmv"
alter vcm dc = $&vcml
destroy all
alter vdda dc = $&vsup
alter vddb dc = $&vsup
alter vhi dc = $&vsup
alter vddbias dc = 0
alter ibias dc = 0
* thresholds of the eleven comparators (trim 0: nominal; largest code: bisected below)
let thr = vector(11)
let thr[0] = -0.09
let thr[1] = -0.06
let thr[2] = -0.03
let thr[3] = 0
let thr[4] = 0.03
let thr[5] = 0.06
let thr[6] = 0.09
let thr[7] = -0.09
let thr[8] = -0.09
let thr[9] = 0.09
let thr[10] = 0.09
let blo = thr - 0.25
let bhi = thr + 0.25
* bisection of the trip point of k = 8..11: 13 steps of one decision each (0.06 mV resolution)
repeat 13
  foreach k 8 9 10 11
    let i = $k - 1
    let m = (blo[i] + bhi[i])/2
    alter vd{$k} pulse = [ $&m $&m 175p 1p 1p 249p 500p ]
  end
  tran 1p 400p 0 1p uic
  foreach k 8 9 10 11
    let i = $k - 1
    let m = (blo[i] + bhi[i])/2
    let qe = v(q{$k})[length(v(q{$k}))-1]
    if qe > vsup/2
      let bhi[i] = m
    else
      let blo[i] = m
    end
  end
  destroy all
end
foreach k 8 9 10 11
  let i = $k - 1
  let thr[i] = (blo[i] + bhi[i])/2
end
* seven decisions, input alternating threshold - od (cycle 1, 3, ...) and + od (2, 4, ...)
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let i = $k - 1
  let vl = thr[i] - odv
  let vh = thr[i] + odv
  alter vd{$k} pulse = [ $&vl $&vh 175p 1p 1p 249p 500p ]
end
tran 1p 1.8n 0 1p
let bad = 0
let worst0 = 0
let worstm = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11
  foreach c 2 3 4 5 6 7
    let tc = 30p + ($c - 1)*250p
    let tchk = tc + 240p
    meas tran qs_{$k}_{$c} find v(q{$k}) at=$&tchk
    let want = 1 - ($c % 2)
    let got = qs_{$k}_{$c} gt vsup/2
    if got ne want
      let bad = bad + 1
      echo "wrong decision: comparator $k cycle $c"
    else
      if want > 0.5
        meas tran tq_{$k}_{$c} when v(q{$k})=$&vmid rise=1 td=$&tc
      else
        meas tran tq_{$k}_{$c} when v(q{$k})=$&vmid fall=1 td=$&tc
      end
      let dly = tq_{$k}_{$c} - tc
      if $k < 8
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
end
if bad > 0
  let worst0 = 1e-6
  let worstm = 1e-6
end
let r0 = worst0*1e12
let rm = worstm*1e12
let rr = r0
if rm > r0
  let rr = rm
end
* energy: supply charge over cycles 2..7 (6 decisions a comparator)
meas tran qa integ i(vdda) from=280p to=1780p
meas tran qb integ i(vddb) from=280p to=1780p
let ea = -qa*vsup/(7*6)*1e15
let eb = -qb*vsup/(4*6)*1e15
foreach k 8 9 10 11
  let i = $k - 1
  let tm = thr[i]*1000
  echo "trip_mv_tmax_$k = $&tm"
end
echo "wrong_decisions = $&bad"
echo "resolve_ps_t0 = $&r0"
echo "resolve_ps_tmax = $&rm"
echo "resolve_ps = $&rr"
echo "energy_fj = $&ea"
echo "energy_fj_tmax = $&eb"
echo DONE
.endc
