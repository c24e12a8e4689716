* comp_trim: input-referred trip point of the comparator against its trim code.
* Sixteen comparators at threshold 0 (refp = refn = vcm_lad = 0.25 V, the calibration state),
* codes ts = 0 and ts = 1, magnitude 0, 1, 2, 4, 8, 15, 16, 31; q and qb on their 5 fF.
* A bisection on each comparator's differential input (13 steps of one decision from reset,
* +-250 mV, 0.06 mV resolution) finds its trip point. Signed code = +magnitude when ts = 1
* (the trip point rises), -magnitude when ts = 0.
* Prints trip_mv_<s><m> (s = p for ts = 1, n for ts = 0), trim_step_mv (mean step over the full
* range, (trip(+31) - trip(-31))/62), trim_step_min_mv and trim_step_max_mv (least and largest
* single steps among 0->1, 1->2, 15->16 of both signs, and the mean steps of 2->4, 4->8, 16->31),
* trim_range_mv (the lesser of trip(+31) - trip(0) and trip(0) - trip(-31)), trip_mv_0.
.param vcm=0.25
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 25p 10p 10p 115p 250p)
Vcm cm 0 {vcm}
Vhi hi 0 {vdd}
Vlo lo 0 0
.subckt qload q qb
Cw q 0 {4f*wire*cscale}
Cg q 0 {1f*cscale}
Cwb qb 0 {4f*wire*cscale}
Cgb qb 0 {1f*cscale}
.ends qload
Vd1 d1 0 dc 0
Ep1 ip1 cm d1 0 0.5
En1 in1 cm d1 0 -0.5
Xc1 ip1 in1 cm cm ck lo lo lo lo lo lo q1 qb1 vdd 0 comparator $ ts=0 mag=0
Xl1 q1 qb1 qload
Vd2 d2 0 dc 0
Ep2 ip2 cm d2 0 0.5
En2 in2 cm d2 0 -0.5
Xc2 ip2 in2 cm cm ck lo lo lo lo lo hi q2 qb2 vdd 0 comparator $ ts=0 mag=1
Xl2 q2 qb2 qload
Vd3 d3 0 dc 0
Ep3 ip3 cm d3 0 0.5
En3 in3 cm d3 0 -0.5
Xc3 ip3 in3 cm cm ck lo lo lo lo hi lo q3 qb3 vdd 0 comparator $ ts=0 mag=2
Xl3 q3 qb3 qload
Vd4 d4 0 dc 0
Ep4 ip4 cm d4 0 0.5
En4 in4 cm d4 0 -0.5
Xc4 ip4 in4 cm cm ck lo lo lo hi lo lo q4 qb4 vdd 0 comparator $ ts=0 mag=4
Xl4 q4 qb4 qload
Vd5 d5 0 dc 0
Ep5 ip5 cm d5 0 0.5
En5 in5 cm d5 0 -0.5
Xc5 ip5 in5 cm cm ck lo lo hi lo lo lo q5 qb5 vdd 0 comparator $ ts=0 mag=8
Xl5 q5 qb5 qload
Vd6 d6 0 dc 0
Ep6 ip6 cm d6 0 0.5
En6 in6 cm d6 0 -0.5
Xc6 ip6 in6 cm cm ck lo lo hi hi hi hi q6 qb6 vdd 0 comparator $ ts=0 mag=15
Xl6 q6 qb6 qload
Vd7 d7 0 dc 0
Ep7 ip7 cm d7 0 0.5
En7 in7 cm d7 0 -0.5
Xc7 ip7 in7 cm cm ck lo hi lo lo lo lo q7 qb7 vdd 0 comparator $ ts=0 mag=16
Xl7 q7 qb7 qload
Vd8 d8 0 dc 0
Ep8 ip8 cm d8 0 0.5
En8 in8 cm d8 0 -0.5
Xc8 ip8 in8 cm cm ck lo hi hi hi hi hi q8 qb8 vdd 0 comparator $ ts=0 mag=31
Xl8 q8 qb8 qload
Vd9 d9 0 dc 0
Ep9 ip9 cm d9 0 0.5
En9 in9 cm d9 0 -0.5
Xc9 ip9 in9 cm cm ck hi lo lo lo lo lo q9 qb9 vdd 0 comparator $ ts=1 mag=0
Xl9 q9 qb9 qload
Vd10 d10 0 dc 0
Ep10 ip10 cm d10 0 0.5
En10 in10 cm d10 0 -0.5
Xc10 ip10 in10 cm cm ck hi lo lo lo lo hi q10 qb10 vdd 0 comparator $ ts=1 mag=1
Xl10 q10 qb10 qload
Vd11 d11 0 dc 0
Ep11 ip11 cm d11 0 0.5
En11 in11 cm d11 0 -0.5
Xc11 ip11 in11 cm cm ck hi lo lo lo hi lo q11 qb11 vdd 0 comparator $ ts=1 mag=2
Xl11 q11 qb11 qload
Vd12 d12 0 dc 0
Ep12 ip12 cm d12 0 0.5
En12 in12 cm d12 0 -0.5
Xc12 ip12 in12 cm cm ck hi lo lo hi lo lo q12 qb12 vdd 0 comparator $ ts=1 mag=4
Xl12 q12 qb12 qload
Vd13 d13 0 dc 0
Ep13 ip13 cm d13 0 0.5
En13 in13 cm d13 0 -0.5
Xc13 ip13 in13 cm cm ck hi lo hi lo lo lo q13 qb13 vdd 0 comparator $ ts=1 mag=8
Xl13 q13 qb13 qload
Vd14 d14 0 dc 0
Ep14 ip14 cm d14 0 0.5
En14 in14 cm d14 0 -0.5
Xc14 ip14 in14 cm cm ck hi lo hi hi hi hi q14 qb14 vdd 0 comparator $ ts=1 mag=15
Xl14 q14 qb14 qload
Vd15 d15 0 dc 0
Ep15 ip15 cm d15 0 0.5
En15 in15 cm d15 0 -0.5
Xc15 ip15 in15 cm cm ck hi hi lo lo lo lo q15 qb15 vdd 0 comparator $ ts=1 mag=16
Xl15 q15 qb15 qload
Vd16 d16 0 dc 0
Ep16 ip16 cm d16 0 0.5
En16 in16 cm d16 0 -0.5
Xc16 ip16 in16 cm cm ck hi hi hi hi hi hi q16 qb16 vdd 0 comparator $ ts=1 mag=31
Xl16 q16 qb16 qload
.csparam vsup={vdd}
.control
let blo = vector(16)*0 - 0.25
let bhi = vector(16)*0 + 0.25
repeat 13
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let i = $k - 1
    let m = (blo[i] + bhi[i])/2
    alter vd{$k} dc = $&m
  end
  tran 1p 400p 0 1p uic
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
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
let trip = (blo + bhi)/2*1000
let tn0 = trip[0]
echo "trip_mv_n0 = $&tn0"
let tn1 = trip[1]
echo "trip_mv_n1 = $&tn1"
let tn2 = trip[2]
echo "trip_mv_n2 = $&tn2"
let tn4 = trip[3]
echo "trip_mv_n4 = $&tn4"
let tn8 = trip[4]
echo "trip_mv_n8 = $&tn8"
let tn15 = trip[5]
echo "trip_mv_n15 = $&tn15"
let tn16 = trip[6]
echo "trip_mv_n16 = $&tn16"
let tn31 = trip[7]
echo "trip_mv_n31 = $&tn31"
let tp0 = trip[8]
echo "trip_mv_p0 = $&tp0"
let tp1 = trip[9]
echo "trip_mv_p1 = $&tp1"
let tp2 = trip[10]
echo "trip_mv_p2 = $&tp2"
let tp4 = trip[11]
echo "trip_mv_p4 = $&tp4"
let tp8 = trip[12]
echo "trip_mv_p8 = $&tp8"
let tp15 = trip[13]
echo "trip_mv_p15 = $&tp15"
let tp16 = trip[14]
echo "trip_mv_p16 = $&tp16"
let tp31 = trip[15]
echo "trip_mv_p31 = $&tp31"
let t0 = (tp0 + tn0)/2
let st = (tp31 - tn31)/62
let s = vector(12)
let s[0] = tp1 - tp0
let s[1] = tp2 - tp1
let s[2] = (tp4 - tp2)/2
let s[3] = (tp8 - tp4)/4
let s[4] = tp16 - tp15
let s[5] = (tp31 - tp16)/15
let s[6] = tn0 - tn1
let s[7] = tn1 - tn2
let s[8] = (tn2 - tn4)/2
let s[9] = (tn4 - tn8)/4
let s[10] = tn15 - tn16
let s[11] = (tn16 - tn31)/15
let smin = minimum(s)
let smax = maximum(s)
let ru = tp31 - t0
let rd = t0 - tn31
let rr = ru
if rd < ru
  let rr = rd
end
echo "trip_mv_0 = $&t0"
echo "trim_range_up_mv = $&ru"
echo "trim_range_down_mv = $&rd"
echo "trim_range_mv = $&rr"
echo "trim_step_mv = $&st"
echo "trim_step_min_mv = $&smin"
echo "trim_step_max_mv = $&smax"
echo DONE
.endc
