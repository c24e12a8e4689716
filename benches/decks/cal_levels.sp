* cal_levels: the calibration level at the hold nodes, threshold by threshold (design review G3,
* R1, H5).  rx_term + ctle + bias + ladder (in mission) + cal_ref + the four slices' T&Hs as in
* rx_afe: each slice's clkbuf and th with adc_slice's 4 fF of wire on the buffer outputs and slice
* clocks, its seven comparators as loads (7 fF of inputs on each buffer output, 7 x 1.5 fF of clock
* on cmpck: the comparators' kicks are not in this deck; adc_thresholds has them).  The CTLE's
* input is the idle line (the pads at rest on rx_term, as in the calibration), its outputs drive
* the four T&Hs and cal_ref's sense as in rx_afe; calp / caln, the pads, the CTLE outputs, the
* ladder taps, the bench phases and the bias nets on 15 fF each.
* The four bench phases run at 4 GHz throughout (phase k falls at 155 + 62.5 k ps), as
* breakpoint-free tanh-of-sine sources with 8 ps 10-90 % edges (the lane's), with KLU.
* Two transients:
*   A  mission (cal = 0, cal_thr = 0), 2 ns at a 1.5 ps step cap (the lane's at ff): the buffer
*      outputs' common mode (from 1 ns on; a 5 ps cap moved it 0.4 mV at tt).
*   B  cal = 1 from the operating point at cal_thr = 1, then cal_thr = 2..7 and back to 1, a change
*      every 3 ns from 2 ns (changes at 2, 5, .., 35 ns; t2..t0 switch together in 20 ps, as
*      offset_cal's flops), to 38 ns, at a 3 ps step cap (at tt a 5 ps cap moved the levels by
*      under 0.001 mV, but at ff it stopped with "timestep too small" at ibias).
* Samples: slice k at 45 ps after each fall of its bench phase (its T&H holds at ~22 ps, its
* comparators' clock rises at ~47 ps), on a 2.5 ps grid (linearize): the held differential at the
* hold nodes, hp - hn, and the buffer outputs' common mode (bp + bn) / 2.
* Figures:
*   cal_level_j_mv        j = 1..7: held differential, mean over the four slices and the last 1 ns
*                         of every dwell at j (both visits but j = 7's)
*   cal_level_error_mv    worst |level - (j-4) x 30 mV| over slices, dwells and j
*   cal_settle_ns         worst time after a cal_thr change until every later sample of every
*                         slice in that dwell is within 0.25 mV of its slice's level of the dwell
*                         (the last sample outside, plus one sample interval, 62.5 ps)
*   cal_cm_vs_mission_mv  worst |buffer output CM in cal (a slice, a dwell) - the slice's in
*                         mission| (R1: <= 10 mV)
*   cal_buf_cm_mission, cal_buf_cm_cal (V, mean of the slices; cal at j = 4)
*   cal_ladder_span_mv    rp3 - rm3 in cal, mean of the last dwell (the ladder in mission: 90 mV)
*   cal_ref_power_uw      cal_ref's supply in cal (last dwell) and cal_ref_mission_uw in mission
* Entering cal from mission (the taps coming down from vdd) is cal_ref_op.sp's (a design deck).
* Cost: about 7 CPU s a simulated ns at tt (288 CPU s in the blocks bench at c28b26c).
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Ib vdd ibias 50u
Vcal cal 0 0
Vt2 t2 0 pwl(0 0 1n 0)
Vt1 t1 0 pwl(0 0 1n 0)
Vt0 t0 0 pwl(0 0 1n 0)
* bench phases: vdd/2 (1 + tanh(a sin(w (t - rise)))), rise = 30 + 62.5 k ps (fall 125 ps later);
* held at vdd until the middle of the first high half, so the operating point has every T&H
* tracking (benches/stimulus.py, breakpoint-free phases); 50 ohm of driver each
Bck0 ck0_emf 0 V = time < 9.25e-11 ? {vdd} : {vdd} / 2 * (1 + tanh(10.9281 * sin(2.513274123e+10 * (time - 3e-11))))
Rck0 ck0_emf ck0_s 50
Vck0 ck0_s ck0 0
Bck1 ck1_emf 0 V = time < 1.55e-10 ? {vdd} : {vdd} / 2 * (1 + tanh(10.9281 * sin(2.513274123e+10 * (time - 9.25e-11))))
Rck1 ck1_emf ck1_s 50
Vck1 ck1_s ck1 0
Bck2 ck2_emf 0 V = time < 2.175e-10 ? {vdd} : {vdd} / 2 * (1 + tanh(10.9281 * sin(2.513274123e+10 * (time - 1.55e-10))))
Rck2 ck2_emf ck2_s 50
Vck2 ck2_s ck2 0
Bck3 ck3_emf 0 V = time < 2.8e-10 ? {vdd} : {vdd} / 2 * (1 + tanh(10.9281 * sin(2.513274123e+10 * (time - 2.175e-10))))
Rck3 ck3_emf ck3_s 50
Vck3 ck3_s ck3 0
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd 0 bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd 0 ladder
Xcref cal t2 t1 t0 calp caln cop con nb_lad vddc 0 cal_ref
* the CTLE on the idle line
Xterm padp padn vtt vdd 0 rx_term
Xctle padp padn cop con nb_ctle vdd 0 ctle
* front-end-spanning wire loads (as rx_afe)
Cw_padp padp 0 {15f*wire*cscale}
Cw_padn padn 0 {15f*wire*cscale}
Cw_vtt vtt 0 {15f*wire*cscale}
Cw_cop cop 0 {15f*wire*cscale}
Cw_con con 0 {15f*wire*cscale}
Cw_calp calp 0 {15f*wire*cscale}
Cw_caln caln 0 {15f*wire*cscale}
Cw_rp3 rp3 0 {15f*wire*cscale}
Cw_rp2 rp2 0 {15f*wire*cscale}
Cw_rp1 rp1 0 {15f*wire*cscale}
Cw_r0 r0 0 {15f*wire*cscale}
Cw_rm1 rm1 0 {15f*wire*cscale}
Cw_rm2 rm2 0 {15f*wire*cscale}
Cw_rm3 rm3 0 {15f*wire*cscale}
Cw_cal cal 0 {15f*wire*cscale}
Cw_ck0 ck0 0 {15f*wire*cscale}
Cw_ck1 ck1 0 {15f*wire*cscale}
Cw_ck2 ck2 0 {15f*wire*cscale}
Cw_ck3 ck3 0 {15f*wire*cscale}
Cw_ibias ibias 0 {15f*wire*cscale}
Cw_nb_ctle nb_ctle 0 {15f*wire*cscale}
Cw_nb_th nb_th 0 {15f*wire*cscale}
Cw_nb_lad nb_lad 0 {15f*wire*cscale}
Cw_vcm_lad vcm_lad 0 {15f*wire*cscale}
* the four slices: clkbuf and th as in adc_slice, the comparators as their loads
Xc0 ck0 thck0 thckb0 cmpck0 vdd 0 clkbuf
Xs0 cop con calp caln cal thck0 thckb0 bp0 bn0 nb_th vdd 0 th
Cbp0 bp0 0 {(4f*wire+7f)*cscale}
Cbn0 bn0 0 {(4f*wire+7f)*cscale}
Ctk0 thck0 0 {4f*wire*cscale}
Ctb0 thckb0 0 {4f*wire*cscale}
Cck0 cmpck0 0 {(4f*wire+10.5f)*cscale}
Xc1 ck1 thck1 thckb1 cmpck1 vdd 0 clkbuf
Xs1 cop con calp caln cal thck1 thckb1 bp1 bn1 nb_th vdd 0 th
Cbp1 bp1 0 {(4f*wire+7f)*cscale}
Cbn1 bn1 0 {(4f*wire+7f)*cscale}
Ctk1 thck1 0 {4f*wire*cscale}
Ctb1 thckb1 0 {4f*wire*cscale}
Cck1 cmpck1 0 {(4f*wire+10.5f)*cscale}
Xc2 ck2 thck2 thckb2 cmpck2 vdd 0 clkbuf
Xs2 cop con calp caln cal thck2 thckb2 bp2 bn2 nb_th vdd 0 th
Cbp2 bp2 0 {(4f*wire+7f)*cscale}
Cbn2 bn2 0 {(4f*wire+7f)*cscale}
Ctk2 thck2 0 {4f*wire*cscale}
Ctb2 thckb2 0 {4f*wire*cscale}
Cck2 cmpck2 0 {(4f*wire+10.5f)*cscale}
Xc3 ck3 thck3 thckb3 cmpck3 vdd 0 clkbuf
Xs3 cop con calp caln cal thck3 thckb3 bp3 bn3 nb_th vdd 0 th
Cbp3 bp3 0 {(4f*wire+7f)*cscale}
Cbn3 bn3 0 {(4f*wire+7f)*cscale}
Ctk3 thck3 0 {4f*wire*cscale}
Ctb3 thckb3 0 {4f*wire*cscale}
Cck3 cmpck3 0 {(4f*wire+10.5f)*cscale}
.options klu rshunt=1e12
.csparam vsup={vdd}
.control
set noaskquit
save v(xs0.hp) v(xs0.hn) v(bp0) v(bn0) v(xs1.hp) v(xs1.hn) v(bp1) v(bn1) v(xs2.hp) v(xs2.hn) v(bp2) v(bn2) v(xs3.hp) v(xs3.hn) v(bp3) v(bn3) i(vddc) v(calp) v(caln) v(rp3) v(rm3)
* ---- A: mission, 2 ns ----
tran 2.5p 2n 0 1.5p
let bcm0 = (v(bp0)+v(bn0))/2
let bcm1 = (v(bp1)+v(bn1))/2
let bcm2 = (v(bp2)+v(bn2))/2
let bcm3 = (v(bp3)+v(bn3))/2
let pc = -i(vddc)*vsup
meas tran pmis avg pc from=1n to=2n
let pmisu = pmis*1e6
set pmisu = "$&pmisu"
linearize bcm0 bcm1 bcm2 bcm3
* slice k's samples: 200 ps + 62.5 ps k + 250 ps n, index 80 + 25 k + 100 n on the 2.5 ps grid
let mcm = vector(4)
foreach k 0 1 2 3
  let acc = 0
  let n = 4
  while n < 7
    let idx = 80 + 25*$k + 100*n
    let acc = acc + bcm{$k}[idx]
    let n = n + 1
  end
  let mcm[$k] = acc/3
end
let mcm0 = mcm[0]
let mcm1 = mcm[1]
let mcm2 = mcm[2]
let mcm3 = mcm[3]
let mcmavg = mean(mcm)
set mcm0 = "$&mcm0"
set mcm1 = "$&mcm1"
set mcm2 = "$&mcm2"
set mcm3 = "$&mcm3"
set mcmavg = "$&mcmavg"
* ---- B: cal, cal_thr 1, 2..7, 6..1, a change every 3 ns from 2 ns ----
compose jseq values 1 2 3 4 5 6 7 6 5 4 3 2 1
let b2 = jseq ge 4
let b1 = (jseq - 4*b2) ge 2
let b0 = jseq - 4*b2 - 2*b1
let p2 = vector(50)
let p1 = vector(50)
let p0 = vector(50)
let p2[0] = 0
let p1[0] = 0
let p0[0] = 0
let p2[1] = b2[0]*vsup
let p1[1] = b1[0]*vsup
let p0[1] = b0[0]*vsup
let m = 1
while m < 13
  let tc = 2n + (m - 1)*3n
  let i = 4*m - 2
  let p2[i] = tc
  let p1[i] = tc
  let p0[i] = tc
  let p2[i+1] = b2[m-1]*vsup
  let p1[i+1] = b1[m-1]*vsup
  let p0[i+1] = b0[m-1]*vsup
  let p2[i+2] = tc + 20p
  let p1[i+2] = tc + 20p
  let p0[i+2] = tc + 20p
  let p2[i+3] = b2[m]*vsup
  let p1[i+3] = b1[m]*vsup
  let p0[i+3] = b0[m]*vsup
  let m = m + 1
end
alter @vt2[pwl] = p2
alter @vt1[pwl] = p1
alter @vt0[pwl] = p0
alter vcal dc = $&vsup
tran 2.5p 38n 0 3p
let hd0 = v(xs0.hp)-v(xs0.hn)
let cc0 = (v(bp0)+v(bn0))/2
let hd1 = v(xs1.hp)-v(xs1.hn)
let cc1 = (v(bp1)+v(bn1))/2
let hd2 = v(xs2.hp)-v(xs2.hn)
let cc2 = (v(bp2)+v(bn2))/2
let hd3 = v(xs3.hp)-v(xs3.hn)
let cc3 = (v(bp3)+v(bn3))/2
let pc = -i(vddc)*vsup
meas tran pcal avg pc from=37n to=38n
let lsp = (v(rp3)-v(rm3))*1000
meas tran lspan avg lsp from=37n to=38n
set lspan = "$&lspan"
let pcalu = pcal*1e6
set pcalu = "$&pcalu"
linearize hd0 hd1 hd2 hd3 cc0 cc1 cc2 cc3
compose jseq values 1 2 3 4 5 6 7 6 5 4 3 2 1
let mcmv = vector(4)
let mcmv[0] = $mcm0
let mcmv[1] = $mcm1
let mcmv[2] = $mcm2
let mcmv[3] = $mcm3
let nper = 151
foreach k 0 1 2 3
  let sh{$k} = vector(nper)
  let sc{$k} = vector(nper)
  let n = 0
  while n < nper
    let idx = 80 + 25*$k + 100*n
    let sh{$k}[n] = hd{$k}[idx]*1000
    let sc{$k}[n] = cc{$k}[idx]
    let n = n + 1
  end
end
* dwell m (0..12) ends at 2 ns + 3 ns m; its level and CM are a slice's mean over the last 1 ns
let lvl = vector(52)
let ccm = vector(52)
let lsum = vector(7)*0
let lcnt = vector(7)*0
let lerr = 0
let cmerr = 0
let m = 0
while m < 13
  let te = 2n + 3n*m
  let ideal = (jseq[m] - 4)*30
  let jj = jseq[m] - 1
  foreach k 0 1 2 3
    let acc = 0
    let acm = 0
    let cnt = 0
    let n = 0
    while n < nper
      let ts = 200p + 62.5p*$k + 250p*n
      if ts ge te - 1n
        if ts lt te
          let acc = acc + sh{$k}[n]
          let acm = acm + sc{$k}[n]
          let cnt = cnt + 1
        end
      end
      let n = n + 1
    end
    let lv = acc/cnt
    let cv = acm/cnt
    let lvl[4*m + $k] = lv
    let ccm[4*m + $k] = cv
    let lsum[jj] = lsum[jj] + lv
    let lcnt[jj] = lcnt[jj] + 1
    let e = abs(lv - ideal)
    if e gt lerr
      let lerr = e
    end
    let e = abs(cv - mcmv[$k])*1000
    if e gt cmerr
      let cmerr = e
    end
  end
  let m = m + 1
end
* settling after each change m = 1..12 at 2 ns + 3 ns (m - 1): the last sample of any slice off
* its dwell level by more than 0.25 mV, plus one sample interval (62.5 ps)
let tset = 0
let m = 1
while m < 13
  let tc = 2n + 3n*(m - 1)
  let tlast = tc
  foreach k 0 1 2 3
    let n = 0
    while n < nper
      let ts = 200p + 62.5p*$k + 250p*n
      if ts gt tc
        if ts lt tc + 3n
          let dv = abs(sh{$k}[n] - lvl[4*m + $k])
          if dv gt 0.25
            if ts gt tlast
              let tlast = ts
            end
          end
        end
      end
      let n = n + 1
    end
  end
  let st = (tlast - tc + 62.5p)*1e9
  if st gt tset
    let tset = st
  end
  let m = m + 1
end
foreach j 1 2 3 4 5 6 7
  let jj = $j - 1
  let lj = lsum[jj]/lcnt[jj]
  echo "cal_level_{$j}_mv = $&lj"
end
let cal_cm4 = (ccm[12] + ccm[13] + ccm[14] + ccm[15])/4
echo "cal_level_error_mv = $&lerr"
echo "cal_settle_ns = $&tset"
echo "cal_cm_vs_mission_mv = $&cmerr"
echo "cal_buf_cm_mission = $mcmavg"
echo "cal_buf_cm_cal = $&cal_cm4"
echo "cal_ladder_span_mv = $lspan"
echo "cal_ref_power_uw = $pcalu"
echo "cal_ref_mission_uw = $pmisu"
echo DONE
.endc
