* ----------------------------------------------------------------------------
* ctle_startup.sp  the CTLE offset loop's start-up from an empty Cx
* ----------------------------------------------------------------------------
* The CTLE (analog/ctle.sp) behind rx_term, pads at rest (no drive), with a mismatch draw on the
* CTLE's devices.  At power-up the loop's filter cap Cx (xctle.xg - xctle.xr) is empty, so stage
* 1's steering sinks start balanced and the output carries the die's open-loop offset; the loop
* then pulls it to its settled value.  seq's start-up wait (rtl/seq.sv, TO_WAIT, reset 100,000
* clk_core cycles = 200 us) must cover this at every corner (design review H3).
* Two dies, one transient each:
*   the lane's die   seed "lane" (benches/mismatch.py with the lane's keys xctle.*:
*                    `python3 benches/mismatch.py lane xctle:ctle`); its open-loop offset is small
*   _big             the same draw with stage 1's tails 3 sigma further apart (N3 +8.91 mV, N4
*                    -8.91 mV): about 3 sigma of open-loop offset at ss (the review's 6.7 mV), more
*                    at tt and ff; the OTA compresses, so this die settles slowest
* Start state: .ic puts xg and xr at one voltage, the common mode of the settled state (a first
* .op on the die), so Cx starts at 0 V; the common mode of xg, xr settles in nanoseconds.
* Prints, for each die (suffix _big for the second):
*   ofs_settled_mv   output offset of the settled .op;  ofs_open_mv  at t = 0 (Cx empty)
*   ofs_end_mv       at 250 us, a check of the .op
*   ofs_tau_us       1/e of the way;  ofs_t10_us, ofs_t1_us  the last time the distance to the
*                    settled value crosses 10 % and 1 % of its value at t = 0 (inside from then on)
*   ofs_end_frac     distance left at 250 us against t = 0 (ofs_t1_us is a settling time only
*                    when this is below 0.01)
*   ofs_left_wait_mv distance left at 200 us, the end of seq's wait at its reset value
* Cost: two .op and two 250 us quiet transients at a 20 ns step cap, about 10 CPU s a corner.
.param vx0=0.5
Vdd  vdd 0 {vdd}
Ib   vdd nb 20u                                $ bias unit: 20 uA into a diode, as ctle_ac.sp
Nb   nb nb 0 0 nmos_rvt nfin=2
Xt   padp padn vtt vdd 0 rx_term
Xctle padp padn outp outn nb vdd 0 ctle
Cwp  outp 0 {(15f*wire+50f)*cscale}            $ wire and two tracking T&Hs, as ctle_ac.sp
Cwn  outn 0 {(15f*wire+50f)*cscale}
.ic v(xctle.xg)={vx0} v(xctle.xr)={vx0}
.options klu
.control
alter @n.xctle.n1[delvtrand] = 1.240823e-03
alter @n.xctle.n2[delvtrand] = -3.055618e-03
alter @n.xctle.n3[delvtrand] = 1.381430e-03
alter @n.xctle.n4[delvtrand] = 4.249359e-03
alter @n.xctle.n5[delvtrand] = 1.326875e-03
alter @n.xctle.n6[delvtrand] = -2.837664e-04
alter @n.xctle.n7[delvtrand] = -1.378468e-04
alter @n.xctle.n8[delvtrand] = 8.048126e-04
alter @n.xctle.n9[delvtrand] = -2.255766e-02
alter @n.xctle.n10[delvtrand] = 2.008646e-02
alter @n.xctle.n11[delvtrand] = 1.650510e-03
alter @n.xctle.n12[delvtrand] = -2.303675e-02
alter @n.xctle.n13[delvtrand] = -8.050831e-03
alter @n.xctle.na1[delvtrand] = 1.775088e-04
alter @n.xctle.na2[delvtrand] = -5.702056e-04
alter @n.xctle.na3[delvtrand] = 3.391470e-02
alter @n.xctle.na4[delvtrand] = -3.924990e-04
alter @n.xctle.na5[delvtrand] = 1.370632e-03
alter @n.xctle.nc1[delvtrand] = 1.616082e-03
alter @n.xctle.nc2[delvtrand] = 8.046321e-04
* ---- the lane's die: settled state, the loop balanced on this die ----
op
let ofs_set = (v(outp)-v(outn))*1000
let xcm = (v(xctle.xg)+v(xctle.xr))/2
echo "ofs_settled_mv = $&ofs_set"
set ofsv = "$&ofs_set"
alterparam vx0 = $&xcm
reset
alter @n.xctle.n1[delvtrand] = 1.240823e-03
alter @n.xctle.n2[delvtrand] = -3.055618e-03
alter @n.xctle.n3[delvtrand] = 1.381430e-03
alter @n.xctle.n4[delvtrand] = 4.249359e-03
alter @n.xctle.n5[delvtrand] = 1.326875e-03
alter @n.xctle.n6[delvtrand] = -2.837664e-04
alter @n.xctle.n7[delvtrand] = -1.378468e-04
alter @n.xctle.n8[delvtrand] = 8.048126e-04
alter @n.xctle.n9[delvtrand] = -2.255766e-02
alter @n.xctle.n10[delvtrand] = 2.008646e-02
alter @n.xctle.n11[delvtrand] = 1.650510e-03
alter @n.xctle.n12[delvtrand] = -2.303675e-02
alter @n.xctle.n13[delvtrand] = -8.050831e-03
alter @n.xctle.na1[delvtrand] = 1.775088e-04
alter @n.xctle.na2[delvtrand] = -5.702056e-04
alter @n.xctle.na3[delvtrand] = 3.391470e-02
alter @n.xctle.na4[delvtrand] = -3.924990e-04
alter @n.xctle.na5[delvtrand] = 1.370632e-03
alter @n.xctle.nc1[delvtrand] = 1.616082e-03
alter @n.xctle.nc2[delvtrand] = 8.046321e-04
* ---- the lane's die: start-up, Cx empty at t = 0 ----
tran 20n 250u 0 20n
let dof = (v(outp)-v(outn))*1000
meas tran m_of0 find dof at=0
meas tran m_ofe find dof at=250u
let d0 = abs(m_of0 - ($ofsv))
let err = abs(dof - ($ofsv))/d0
meas tran m_tau when err=0.3678794 cross=1
meas tran m_t10 when err=0.1 cross=last
meas tran m_t1 when err=0.01 cross=last
let efe = abs(m_ofe - ($ofsv))/d0
let tau = m_tau*1e6
let t10 = m_t10*1e6
let t1 = m_t1*1e6
echo "ofs_open_mv = $&m_of0"
echo "ofs_end_mv = $&m_ofe"
echo "ofs_tau_us = $&tau"
echo "ofs_t10_us = $&t10"
echo "ofs_t1_us = $&t1"
echo "ofs_end_frac = $&efe"
meas tran m_ofw find dof at=200u
let lw = abs(m_ofw - ($ofsv))
echo "ofs_left_wait_mv = $&lw"
* ---- the same die with stage 1's tails 3 sigma apart more (N3 +8.91 mV, N4 -8.91 mV): an open-loop
* offset of about 3 sigma at ss (the design review's 6.7 mV sigma), more at tt and ff ----
* ---- tails +-3 sigma: settled state, the loop balanced on this die ----
alter @n.xctle.n3[delvtrand] = 1.029276e-02
alter @n.xctle.n4[delvtrand] = -4.661970e-03
op
let ofs_set = (v(outp)-v(outn))*1000
let xcm = (v(xctle.xg)+v(xctle.xr))/2
echo "ofs_settled_big_mv = $&ofs_set"
set ofsv = "$&ofs_set"
alterparam vx0 = $&xcm
reset
alter @n.xctle.n1[delvtrand] = 1.240823e-03
alter @n.xctle.n2[delvtrand] = -3.055618e-03
alter @n.xctle.n3[delvtrand] = 1.381430e-03
alter @n.xctle.n4[delvtrand] = 4.249359e-03
alter @n.xctle.n5[delvtrand] = 1.326875e-03
alter @n.xctle.n6[delvtrand] = -2.837664e-04
alter @n.xctle.n7[delvtrand] = -1.378468e-04
alter @n.xctle.n8[delvtrand] = 8.048126e-04
alter @n.xctle.n9[delvtrand] = -2.255766e-02
alter @n.xctle.n10[delvtrand] = 2.008646e-02
alter @n.xctle.n11[delvtrand] = 1.650510e-03
alter @n.xctle.n12[delvtrand] = -2.303675e-02
alter @n.xctle.n13[delvtrand] = -8.050831e-03
alter @n.xctle.na1[delvtrand] = 1.775088e-04
alter @n.xctle.na2[delvtrand] = -5.702056e-04
alter @n.xctle.na3[delvtrand] = 3.391470e-02
alter @n.xctle.na4[delvtrand] = -3.924990e-04
alter @n.xctle.na5[delvtrand] = 1.370632e-03
alter @n.xctle.nc1[delvtrand] = 1.616082e-03
alter @n.xctle.nc2[delvtrand] = 8.046321e-04
alter @n.xctle.n3[delvtrand] = 1.029276e-02
alter @n.xctle.n4[delvtrand] = -4.661970e-03
* ---- tails +-3 sigma: start-up, Cx empty at t = 0 ----
tran 20n 250u 0 20n
let dof = (v(outp)-v(outn))*1000
meas tran m_big_of0 find dof at=0
meas tran m_big_ofe find dof at=250u
let d0 = abs(m_big_of0 - ($ofsv))
let err = abs(dof - ($ofsv))/d0
meas tran m_big_tau when err=0.3678794 cross=1
meas tran m_big_t10 when err=0.1 cross=last
meas tran m_big_t1 when err=0.01 cross=last
let efe = abs(m_big_ofe - ($ofsv))/d0
let tau = m_big_tau*1e6
let t10 = m_big_t10*1e6
let t1 = m_big_t1*1e6
echo "ofs_open_big_mv = $&m_big_of0"
echo "ofs_end_big_mv = $&m_big_ofe"
echo "ofs_tau_big_us = $&tau"
echo "ofs_t10_big_us = $&t10"
echo "ofs_t1_big_us = $&t1"
echo "ofs_end_frac_big = $&efe"
meas tran m_big_ofw find dof at=200u
let lw = abs(m_big_ofw - ($ofsv))
echo "ofs_left_wait_big_mv = $&lw"
echo DONE
.endc
