* th_bw: track bandwidth of th with the switch on (ck high, ckb low, cal low), .ac from a
* differential source through 400 ohm a side (the CTLE's output resistance) with 15 fF wire a side.
* The input common mode is the corner's CTLE output common mode, bias.sp's replica vcm_in read by
* a B source that draws nothing from it; the T&H in cal sits on cal_ref's level, 5/7 vdd.  Figures:
*   th_bw_ghz       hold capacitors over the T&H input pins (the T&H's own track bandwidth)
*   th_bw_src_ghz   hold capacitors over the ideal source (with the CTLE's 400 ohm and 15 fF)
*   th_buf_bw_ghz   buffer outputs over the T&H input pins
*   th_cin_ff       capacitance a side that the CTLE sees at the T&H input while tracking
*   th_cin_hold_ff  the same while holding (switch off)
*   th_buf_out_cm   buffer output common mode in track, zero differential input (.op)
*   th_cal_out_cm   the same in cal (cal high, ck high, 100 mV differential at the pins): R1
*   th_cal_diff_mv  differential buffer output in cal (input open, calp and caln both on cvm)
*   th_chold_ff     total capacitance of one hold node (from the cal instance's cvm node, both ties)
*   th_ktc_se_mv    sqrt(kT/C) of one hold node at the corner's temperature
*   th_ktc_mv       the differential value, sqrt(2kT/C)
Vdd vdd 0 {vdd}
Vck ck 0 {vdd}
Vckb ckb 0 0
Vckh ckh 0 0
Vckbh ckbh 0 {vdd}
Ib vdd nb 20u
Nb nb nb 0 0 nmos_rvt nfin=2
* the CTLE's output common mode: bias.sp's replica, on its own supply and bench current
Vbias vddbias 0 {vdd}
Ibias vddbias ibias 50u
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vddbias 0 bias
Bcm cm 0 V = v(vcm_in)
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac 0.5 180
Rsp sp pp 400
Rsn sn pn 400
Cip pp 0 {15f*wire*cscale}
Cin pn 0 {15f*wire*cscale}
Vmp pp inp 0
Vmn pn inn 0
Xth inp inn cm cm 0 ck ckb outp outn nb vdd 0 th
* buffer loads (each of the three T&Hs): 4 fF of slice wire and seven comparator inputs of 0.35 fF,
* the pin's capacitance (analog/comparator.sp).  With the seven comparators themselves on each
* T&H the ff operating point failed (gmin and source stepping, then a transient operating point
* that ran for minutes, with KLU and rshunt too): th_ts carries the real comparators.
Cop outp 0 {(4f*wire+7*0.35f)*cscale}
Con outn 0 {(4f*wire+7*0.35f)*cscale}
* a second T&H held (switch off) on its own source, for the input capacitance in hold
Vhp hp cm dc 0 ac 0.5
Vmh hp hinp 0
Vhn hinn cm 0
Xthh hinp hinn cm cm 0 ckh ckbh houtp houtn nb vdd 0 th
Choutp houtp 0 {(4f*wire+7*0.35f)*cscale}
Choutn houtn 0 {(4f*wire+7*0.35f)*cscale}
* a third T&H in cal with a differential input that it must ignore
Vcp cinp cm 0.05
Vcn cinn cm -0.05
Vcal calh 0 {vdd}
Vcalcm calcm 0 {vdd*5/7}
Vcvm cvm calcm dc 0 ac 1
Xthc cinp cinn cvm cvm calh ck ckb coutp coutn nb vdd 0 th
Ccoutp coutp 0 {(4f*wire+7*0.35f)*cscale}
Ccoutn coutn 0 {(4f*wire+7*0.35f)*cscale}
.csparam vddv={vdd}
.control
op
let cmo = (v(outp)+v(outn))/2
echo "th_buf_out_cm = $&cmo"
let cmi = v(vcm_in)
echo "th_bw_in_cm = $&cmi"
let ccm = (v(coutp)+v(coutn))/2
let cdf = (v(coutp)-v(coutn))*1e3
echo "th_cal_out_cm = $&ccm"
echo "th_cal_diff_mv = $&cdf"
ac dec 100 100Meg 1T
let vin = v(inp)-v(inn)
let vh = v(xth.hp)-v(xth.hn)
let vs = v(sp)-v(sn)
let vo = v(outp)-v(outn)
let gh = db(vh/vin) - db(vh[0]/vin[0])
let gs = db(vh/vs) - db(vh[0]/vs[0])
let go = db(vo/vin) - db(vo[0]/vin[0])
meas ac fh when gh=-3 fall=1
meas ac fs when gs=-3 fall=1
meas ac fo when go=-3 fall=1
let yin = i(Vmp)/v(inp)
let cinv = imag(yin)/(2*pi*frequency)
let cin = cinv[0]*1e15
let yh = i(Vmh)/v(hinp)
let chv = imag(yh)/(2*pi*frequency)
let ch = chv[0]*1e15
let a = fh/1e9
let b = fs/1e9
let c = fo/1e9
echo "th_bw_ghz = $&a"
echo "th_bw_src_ghz = $&b"
echo "th_buf_bw_ghz = $&c"
echo "th_cin_ff = $&cin"
echo "th_cin_hold_ff = $&ch"
* kT/C from the hold-node capacitance: in cal the hold nodes hang on calp and caln, both on cvm here,
* so the capacitance seen at cvm is both hold nodes (switch, tie, dummy, reset and follower
* parasitics included).  .noise is not used: the kit's BSIM-CMG through OSDI gives a flat,
* unfiltered noise floor on every node.
let ycal = i(Vcvm)/v(cvm)
let ccalv = -imag(ycal)/(2*pi*frequency)
let chold = ccalv[0]/2
let chff = chold*1e15
if vddv lt 0.68
  let tk = 378.15
else
  if vddv gt 0.72
    let tk = 233.15
  else
    let tk = 298.15
  end
end
let ktcse = sqrt(1.380649e-23*tk/chold)*1e3
let ktcd = sqrt(2)*ktcse
echo "th_chold_ff = $&chff"
echo "th_ktc_se_mv = $&ktcse"
echo "th_ktc_mv = $&ktcd"
echo DONE
.endc
