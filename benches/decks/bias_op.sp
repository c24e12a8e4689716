* bias_op: the bias generator's outputs against what they replicate, and its power.
* The bench current (50 uA) comes from its own supply so that it is counted; the bias unit's own
* diode (nmos_rvt nfin=2, 20 uA ideal) is beside it for comparison.  The real blocks hang on the
* outputs as in rx_afe: rx_term (pads at vtt, no signal) -> ctle on nb_ctle, one th tracking (ck
* high, cal 0) on nb_th with cal_ref's idle lines on its tie, the ladder on nb_lad and vcm_lad.  The replicas are then
* compared with the CTLE output CM and the T&H buffer output CM they stand for (R1).
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddt vddt 0 {vdd}
Ib vddb ibias 50u
Ibu vdd nbu 20u
Nbu nbu nbu 0 0 nmos_rvt nfin=2
Vcal cal 0 0
Vck ck 0 {vdd}
Vckb ckb 0 0
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vddb 0 bias
Xterm padp padn vtt vddt 0 rx_term
Xctle padp padn cop con nb_ctle vdd 0 ctle
Xth cop con calp caln cal ck ckb bp bn nb_th vdd 0 th
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vdd 0 ladder
Xcref cal 0 0 0 calp caln cop con nb_lad vdd 0 cal_ref
Cw1 vcm_in 0 {15f*wire*cscale}
Cw2 vcm_lad 0 {15f*wire*cscale}
Cw3 nb_ctle 0 {15f*wire*cscale}
Cw4 nb_th 0 {15f*wire*cscale}
Cw5 nb_lad 0 {15f*wire*cscale}
.csparam vddv={vdd}
.control
op
let dc = (v(nb_ctle) - v(nbu))*1000
let dt = (v(nb_th) - v(nbu))*1000
let dl = (v(nb_lad) - v(nbu))*1000
let ctle_cm = (v(cop) + v(con))/2
let buf_cm = (v(bp) + v(bn))/2
let ein = (v(vcm_in) - ctle_cm)*1000
let elad = (v(vcm_lad) - buf_cm)*1000
let elb = (v(r0) - buf_cm)*1000
let pw = -i(vddb)*vddv*1000
let pvtt = -i(vddt)*vddv*1000
let ptot = pw + pvtt
echo "bias_unit_v = $&v(nbu)"
echo "bias_nb_ctle_v = $&v(nb_ctle)"
echo "bias_nb_ctle_err_mv = $&dc"
echo "bias_nb_th_err_mv = $&dt"
echo "bias_nb_lad_err_mv = $&dl"
echo "vcm_in = $&v(vcm_in)"
echo "bias_ctle_out_cm = $&ctle_cm"
echo "bias_vcm_in_err_mv = $&ein"
echo "vcm_lad = $&v(vcm_lad)"
echo "bias_buf_out_cm = $&buf_cm"
echo "bias_vcm_lad_err_mv = $&elad"
echo "bias_ladder_vs_buf_mv = $&elb"
echo "bias_power_mw = $&pw"
echo "bias_vtt_power_mw = $&pvtt"
echo "bias_total_power_mw = $&ptot"
echo DONE
.endc
