* comp_cm: the comparator over its input common mode (trim 0).
* Twelve comparators on ideal sources: input and reference common modes both at 0.18, 0.25 and
* 0.32 V, at thresholds 1, 4 and 7 (refp - refn = -90, 0, +90 mV); and three with the input
* common mode 10 mV above the references' (0.26 against 0.25 V, the R1 tolerance).
* A bisection (13 steps, each the second decision of a two-decision transient) finds each trip
* point: thr_err_mv = the largest |trip - threshold| at equal common modes, thr_err_cm10_mv the
* largest with the 10 mV common-mode difference. Then one transient of 7 decisions with the input
* alternating threshold -20 mV, +20 mV: resolve_ps_cm = the worst cmpck-to-q delay of all twelve
* (1e6 on any wrong decision). q and qb on 4 fF of wire + 1 fF.
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 25p 10p 10p 115p 250p)
Vlo lo 0 0
.subckt drv d inp inn refp refn cmi=0.25 cmr=0.25 thr=0
Vci ci 0 {cmi}
Vcr cr 0 {cmr}
Ep inp ci d 0 0.5
En inn ci d 0 -0.5
Vrp refp cr {thr/2}
Vrn refn cr {-thr/2}
.ends drv
.subckt qload q qb
Cw q 0 {4f*wire*cscale}
Cg q 0 {1f*cscale}
Cwb qb 0 {4f*wire*cscale}
Cgb qb 0 {1f*cscale}
.ends qload
Vd1 d1 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd1 d1 ip1 in1 rp1 rn1 drv cmi=0.18 cmr=0.18 thr=-0.09
Xc1 ip1 in1 rp1 rn1 ck lo lo lo lo lo lo q1 qb1 vdd 0 comparator
Xl1 q1 qb1 qload
Vd2 d2 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd2 d2 ip2 in2 rp2 rn2 drv cmi=0.18 cmr=0.18 thr=0
Xc2 ip2 in2 rp2 rn2 ck lo lo lo lo lo lo q2 qb2 vdd 0 comparator
Xl2 q2 qb2 qload
Vd3 d3 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd3 d3 ip3 in3 rp3 rn3 drv cmi=0.18 cmr=0.18 thr=0.09
Xc3 ip3 in3 rp3 rn3 ck lo lo lo lo lo lo q3 qb3 vdd 0 comparator
Xl3 q3 qb3 qload
Vd4 d4 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd4 d4 ip4 in4 rp4 rn4 drv cmi=0.25 cmr=0.25 thr=-0.09
Xc4 ip4 in4 rp4 rn4 ck lo lo lo lo lo lo q4 qb4 vdd 0 comparator
Xl4 q4 qb4 qload
Vd5 d5 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd5 d5 ip5 in5 rp5 rn5 drv cmi=0.25 cmr=0.25 thr=0
Xc5 ip5 in5 rp5 rn5 ck lo lo lo lo lo lo q5 qb5 vdd 0 comparator
Xl5 q5 qb5 qload
Vd6 d6 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd6 d6 ip6 in6 rp6 rn6 drv cmi=0.25 cmr=0.25 thr=0.09
Xc6 ip6 in6 rp6 rn6 ck lo lo lo lo lo lo q6 qb6 vdd 0 comparator
Xl6 q6 qb6 qload
Vd7 d7 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd7 d7 ip7 in7 rp7 rn7 drv cmi=0.32 cmr=0.32 thr=-0.09
Xc7 ip7 in7 rp7 rn7 ck lo lo lo lo lo lo q7 qb7 vdd 0 comparator
Xl7 q7 qb7 qload
Vd8 d8 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd8 d8 ip8 in8 rp8 rn8 drv cmi=0.32 cmr=0.32 thr=0
Xc8 ip8 in8 rp8 rn8 ck lo lo lo lo lo lo q8 qb8 vdd 0 comparator
Xl8 q8 qb8 qload
Vd9 d9 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd9 d9 ip9 in9 rp9 rn9 drv cmi=0.32 cmr=0.32 thr=0.09
Xc9 ip9 in9 rp9 rn9 ck lo lo lo lo lo lo q9 qb9 vdd 0 comparator
Xl9 q9 qb9 qload
Vd10 d10 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd10 d10 ip10 in10 rp10 rn10 drv cmi=0.26 cmr=0.25 thr=-0.09
Xc10 ip10 in10 rp10 rn10 ck lo lo lo lo lo lo q10 qb10 vdd 0 comparator
Xl10 q10 qb10 qload
Vd11 d11 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd11 d11 ip11 in11 rp11 rn11 drv cmi=0.26 cmr=0.25 thr=0
Xc11 ip11 in11 rp11 rn11 ck lo lo lo lo lo lo q11 qb11 vdd 0 comparator
Xl11 q11 qb11 qload
Vd12 d12 0 pulse(0 0 175p 1p 1p 249p 500p)
Xd12 d12 ip12 in12 rp12 rn12 drv cmi=0.26 cmr=0.25 thr=0.09
Xc12 ip12 in12 rp12 rn12 ck lo lo lo lo lo lo q12 qb12 vdd 0 comparator
Xl12 q12 qb12 qload
.csparam vmid={vdd/2}
.csparam vsup={vdd}
.control
let thr = vector(12)
let thr[0] = -0.09
let thr[1] = 0
let thr[2] = 0.09
let thr[3] = -0.09
let thr[4] = 0
let thr[5] = 0.09
let thr[6] = -0.09
let thr[7] = 0
let thr[8] = 0.09
let thr[9] = -0.09
let thr[10] = 0
let thr[11] = 0.09
let blo = thr - 0.05
let bhi = thr + 0.05
repeat 13
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let i = $k - 1
    let m = (blo[i] + bhi[i])/2
    alter vd{$k} pulse = [ $&m $&m 175p 1p 1p 249p 500p ]
  end
  tran 1p 400p 0 1p uic
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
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
let err = abs((blo + bhi)/2 - thr)*1000
let e9 = vector(9)
let e3 = vector(3)
foreach k 1 2 3 4 5 6 7 8 9
  let i = $k - 1
  let e9[i] = err[i]
end
foreach k 10 11 12
  let i = $k - 1
  let j = $k - 10
  let e3[j] = err[i]
end
let thr_err_mv = maximum(e9)
let thr_err_cm10_mv = maximum(e3)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let i = $k - 1
  let vl = thr[i] - 0.02
  let vh = thr[i] + 0.02
  alter vd{$k} pulse = [ $&vl $&vh 175p 1p 1p 249p 500p ]
end
tran 1p 1.8n 0 1p uic
let bad = 0
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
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
      if dly > worst
        let worst = dly
      end
    end
  end
end
if bad > 0
  let worst = 1e-6
end
let rw = worst*1e12
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  let i = $k - 1
  let e = err[i]
  echo "thr_err_mv_$k = $&e"
end
echo "thr_err_mv = $&thr_err_mv"
echo "thr_err_cm10_mv = $&thr_err_cm10_mv"
echo "wrong_decisions = $&bad"
echo "resolve_ps_cm = $&rw"
echo DONE
.endc
