* ladder_cal: how long the ladder takes to leave and to enter cal.
* cal falls at 2 ns (taps spread from vcm_lad to their mission places) and rises at 602 ns (taps
* collapse onto vcm_lad).  ladder_cal_exit_ns: from the falling edge until every tap stays within
* 1 mV of its place at 600 ns; ladder_cal_entry_ns: from the rising edge until every tap stays
* within 1 mV of vcm_lad.  nbias from the bias unit's diode, vcm_lad from bias.sp, 15 fF a tap.
Vdd vdd 0 {vdd}
Ibu vdd nb 20u
Nbu nb nb 0 0 nmos_rvt nfin=2
Ib vdd ibias 50u
Xbias ibias nbc nbt nbl vcm_in vcm_lad vdd 0 bias
Vcal cal 0 pulse({vdd} 0 2n 20p 20p 600n 2u)
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad cal nb vdd 0 ladder
Cw_rp3 rp3 0 {15f*wire*cscale}
Cw_rp2 rp2 0 {15f*wire*cscale}
Cw_rp1 rp1 0 {15f*wire*cscale}
Cw_r0 r0 0 {15f*wire*cscale}
Cw_rm1 rm1 0 {15f*wire*cscale}
Cw_rm2 rm2 0 {15f*wire*cscale}
Cw_rm3 rm3 0 {15f*wire*cscale}
.control
tran 0.2n 800n
meas tran f3 find v(rp3) at=600n
meas tran f2 find v(rp2) at=600n
meas tran f1 find v(rp1) at=600n
meas tran f0 find v(r0) at=600n
meas tran g1 find v(rm1) at=600n
meas tran g2 find v(rm2) at=600n
meas tran g3 find v(rm3) at=600n
let ex = abs(v(rp3)-f3)
let ex = ex + (abs(v(rp2)-f2) - ex)*(abs(v(rp2)-f2) gt ex)
let ex = ex + (abs(v(rp1)-f1) - ex)*(abs(v(rp1)-f1) gt ex)
let ex = ex + (abs(v(r0)-f0) - ex)*(abs(v(r0)-f0) gt ex)
let ex = ex + (abs(v(rm1)-g1) - ex)*(abs(v(rm1)-g1) gt ex)
let ex = ex + (abs(v(rm2)-g2) - ex)*(abs(v(rm2)-g2) gt ex)
let ex = ex + (abs(v(rm3)-g3) - ex)*(abs(v(rm3)-g3) gt ex)
let en = abs(v(rp3)-v(vcm_lad))
let en = en + (abs(v(rm3)-v(vcm_lad)) - en)*(abs(v(rm3)-v(vcm_lad)) gt en)
let en = en + (abs(v(rp2)-v(vcm_lad)) - en)*(abs(v(rp2)-v(vcm_lad)) gt en)
let en = en + (abs(v(rm2)-v(vcm_lad)) - en)*(abs(v(rm2)-v(vcm_lad)) gt en)
let n = length(time)
let tx = 2n
let tn = 602n
let i = 0
while i < n
  if time[i] > 2n
    if time[i] < 600n
      if ex[i] > 1m
        let tx = time[i]
      end
    end
  end
  if time[i] > 602n
    if en[i] > 1m
      let tn = time[i]
    end
  end
  let i = i + 1
end
let exn = (tx - 2n)*1e9
let enn = (tn - 602n)*1e9
let sp = (f3 - g3)*1000
echo "ladder_cal_exit_ns = $&exn"
echo "ladder_cal_entry_ns = $&enn"
echo "ladder_span_mv = $&sp"
echo DONE
.endc
