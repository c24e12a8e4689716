* th_r4 (design review R4): held values against the CTLE-output waveform at the bench edge + t_s.
* Two slices on one bench phase, each clkbuf + th, each from its own ideal differential source
* through 400 ohm a side and 15 fF wire on a 0.50 V common mode:
*   A: the t_s ramp of th_ts (-100..+100 mV differential, zero at the third hold), which measures
*      t_s in this run;
* and, as in th_ts, a DC copy of th with its switch on gives the buffer's track/DC gain and offset.
*   B: a step-rich PRBS7 waveform, +-100 mV differential, 62.5 ps UI, 15 ps edges, timed so that
*      each hold follows a possible transition by ~30 ps (the pin is still moving there).
* For 16 holds of B: err_k = (held_k - offset)/gain - vin_pin(t_fall_k + t_s), held_k taken 100 ps
* after the bench edge.  Prints the worst |err| and the rms in mV, and the largest input slope at
* a sampling instant (mV/ps).
Vth vddth 0 {vdd}
* the bench phase: 10 ps edges at the source, 50 ohm of driver
Vck ck_emf 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
Rck ck_emf ck 50
Cwck ck 0 {15f*wire*cscale}
Ib vddth nb 20u
Nb nb nb 0 0 nmos_rvt nfin=2
Vcm cm 0 0.5
* slice A: ramp
XcbA ck thckA thckbA cmpckA vddth 0 clkbuf
CwtA thckA 0 {4f*wire*cscale}
CwtbA thckbA 0 {4f*wire*cscale}
CwcA cmpckA 0 {(4f*wire+7*1.5f)*cscale}
VspA spA cm pwl(0 -50m 700p -50m 900p 0 1100p 50m 5n 50m)
EsnA snA cm spA cm -1
RspA spA inpA 400
RsnA snA innA 400
CipA inpA 0 {15f*wire*cscale}
CinA innA 0 {15f*wire*cscale}
XthA inpA innA cm cm 0 thckA thckbA outpA outnA nb vddth 0 th
CopA outpA 0 {(4f*wire+7f)*cscale}
ConA outnA 0 {(4f*wire+7f)*cscale}
EdiA diA 0 inpA innA 1
* DC copy: switch on, input = cm +- vdc/2
Vthdc vdddc 0 {vdd}
Vdc dcd 0 0
Edcp dcp cm dcd 0 0.5
Edcn dcn cm dcd 0 -0.5
Xthdc dcp dcn cm cm 0 vdddc 0 dcop dcon nb vdddc 0 th
Cdcp dcop 0 {(4f*wire+7f)*cscale}
Cdcn dcon 0 {(4f*wire+7f)*cscale}
EdoA doA 0 outpA outnA 1
* slice B: PRBS7
XcbB ck thckB thckbB cmpckB vddth 0 clkbuf
CwtB thckB 0 {4f*wire*cscale}
CwtbB thckbB 0 {4f*wire*cscale}
CwcB cmpckB 0 {(4f*wire+7*1.5f)*cscale}
VspB spB cm pwl(0p -0.05 452.5p -0.05 467.5p 0.05 515p 0.05 530p -0.05 827.5p -0.05 842.5p 0.05 952.5p 0.05 967.5p -0.05 1202.5p -0.05 1217.5p 0.05 1265p 0.05 1280p -0.05 1327.5p -0.05 1342.5p 0.05 1390p 0.05 1405p -0.05 1577.5p -0.05 1592.5p 0.05 1827.5p 0.05 1842.5p -0.05 1952.5p -0.05 1967.5p 0.05 2015p 0.05 2030p -0.05 2202.5p -0.05 2217.5p 0.05 2265p 0.05 2280p -0.05 2327.5p -0.05 2342.5p 0.05 2452.5p 0.05 2467.5p -0.05 2577.5p -0.05 2592.5p 0.05 2765p 0.05 2780p -0.05 2827.5p -0.05 2842.5p 0.05 2890p 0.05 2905p -0.05 2952.5p -0.05 2967.5p 0.05 3015p 0.05 3030p -0.05 3140p -0.05 3155p 0.05 3452.5p 0.05 3467.5p -0.05 3515p -0.05 3530p 0.05 3577.5p 0.05 3592.5p -0.05 3827.5p -0.05 3842.5p 0.05 4015p 0.05 4030p -0.05 4202.5p -0.05 4217.5p 0.05 4265p 0.05 4280p -0.05 4390p -0.05 4405p 0.05 4452.5p 0.05 4467.5p -0.05 4577.5p -0.05 4592.5p 0.05 4702.5p 0.05 4717.5p -0.05)
EsnB snB cm spB cm -1
RspB spB inpB 400
RsnB snB innB 400
CipB inpB 0 {15f*wire*cscale}
CinB innB 0 {15f*wire*cscale}
XthB inpB innB cm cm 0 thckB thckbB outpB outnB nb vddth 0 th
CopB outpB 0 {(4f*wire+7f)*cscale}
ConB outnB 0 {(4f*wire+7f)*cscale}
EdiB diB 0 inpB innB 1
EdoB doB 0 outpB outnB 1
.csparam vmid={vdd/2}
.control
tran 0.2p 4400p
* gain and offset at DC (switch on), then t_s from slice A (as th_ts)
meas tran tfall when v(ck_emf)=$&vmid fall=4
dc Vdc -0.1 0.1 0.2
let gdc = (v(dcop)[1]-v(dcon)[1]-v(dcop)[0]+v(dcon)[0])/0.2
let odc = (v(dcop)[1]-v(dcon)[1]+v(dcop)[0]-v(dcon)[0])/2
setplot tran1
let g = dc1.gdc
let off = dc1.odc
let tq = tfall + 100p
meas tran vh find v(doA) at=$&tq
let xh = (vh - off)/g
meas tran tx when v(diA)=$&xh rise=1
let ts = tx - tfall
let tsps = ts*1e12
* slice B: 16 holds, bench falls at tfall + (k-3) x 250 ps, k = 1..16
let slopeb = deriv(v(diB))
let emax = 0
let esq = 0
let smax = 0
let k = 1
while k le 16
  let tk = tfall + (k-3)*250p
  let tsk = tk + ts
  let thk = tk + 100p
  meas tran hldb$&k find v(doB) at=$&thk
  meas tran pinb$&k find v(diB) at=$&tsk
  meas tran slpb$&k find slopeb at=$&tsk
  let hh = hldb$&k
  let ii = pinb$&k
  let slp = abs(slpb$&k)*1e-9
  let err = ((hh - off)/g - ii)*1e3
  let iimv = ii*1e3
  echo "sample $&k err_mv $&err input_mv $&iimv slope $&slp"
  if abs(err) gt emax
    let emax = abs(err)
  end
  if slp gt smax
    let smax = slp
  end
  let esq = esq + err*err
  let k = k + 1
end
let erms = sqrt(esq/16)
echo "t_s_ps = $&tsps"
echo "r4_held_err_max_mv = $&emax"
echo "r4_held_err_rms_mv = $&erms"
echo "r4_slope_max_mv_per_ps = $&smax"
echo DONE
.endc
