* clkbuf_skew: four slices' clock buffers on the four bench phases (0, 90, 180, 270 degrees:
* 0, 62.5, 125, 187.5 ps), each with its bench-phase wire (15 fF), its slice wires (4 fF on thck,
* thckb, cmpck; 7 comparator clocks of 1.5 fF on cmpck) and its th (a 0.50 V input through 400 ohm
* and 15 fF, shared, as the CTLE output).  Without mismatch the four slices differ only by their
* phase, so the skew figures show what the deck adds (target <= 1 ps).  Figures:
*   hold_delay_ps_sK   thck falling 50 % less bench phase K's falling 50 %
*   skew_hold_ps       max - min over the four, after removing the nominal 62.5 ps steps
*   skew_cmp_ps        the same for cmpck's rising edge
Vdd vdd 0 {vdd}
Vcb vddcb 0 {vdd}
Ib vdd nb 20u
Nb nb nb 0 0 nmos_rvt nfin=2
Vcm cm 0 0.5
Rp cm lp 400
Rn cm ln 400
Clp lp 0 {15f*wire*cscale}
Cln ln 0 {15f*wire*cscale}
* bench phases: 10 ps edges at the source, 50 ohm of driver
V0 ck0_emf 0 pulse(0 {vdd} 20p 10p 10p 115p 250p)
R0 ck0_emf ck0 50
V1 ck1_emf 0 pulse(0 {vdd} 82.5p 10p 10p 115p 250p)
R1 ck1_emf ck1 50
V2 ck2_emf 0 pulse(0 {vdd} 145p 10p 10p 115p 250p)
R2 ck2_emf ck2 50
V3 ck3_emf 0 pulse(0 {vdd} 207.5p 10p 10p 115p 250p)
R3 ck3_emf ck3 50
Cw0 ck0 0 {15f*wire*cscale}
Cw1 ck1 0 {15f*wire*cscale}
Cw2 ck2 0 {15f*wire*cscale}
Cw3 ck3 0 {15f*wire*cscale}
Xc0 ck0 t0 tb0 c0 vddcb 0 clkbuf
Xc1 ck1 t1 tb1 c1 vddcb 0 clkbuf
Xc2 ck2 t2 tb2 c2 vddcb 0 clkbuf
Xc3 ck3 t3 tb3 c3 vddcb 0 clkbuf
Xt0 lp ln cm cm 0 t0 tb0 op0 on0 nb vdd 0 th
Xt1 lp ln cm cm 0 t1 tb1 op1 on1 nb vdd 0 th
Xt2 lp ln cm cm 0 t2 tb2 op2 on2 nb vdd 0 th
Xt3 lp ln cm cm 0 t3 tb3 op3 on3 nb vdd 0 th
Ca0 t0 0 {4f*wire*cscale}
Ca1 t1 0 {4f*wire*cscale}
Ca2 t2 0 {4f*wire*cscale}
Ca3 t3 0 {4f*wire*cscale}
Cb0 tb0 0 {4f*wire*cscale}
Cb1 tb1 0 {4f*wire*cscale}
Cb2 tb2 0 {4f*wire*cscale}
Cb3 tb3 0 {4f*wire*cscale}
Cc0 c0 0 {(4f*wire+7*1.5f)*cscale}
Cc1 c1 0 {(4f*wire+7*1.5f)*cscale}
Cc2 c2 0 {(4f*wire+7*1.5f)*cscale}
Cc3 c3 0 {(4f*wire+7*1.5f)*cscale}
Cd0 op0 0 {(4f*wire+7f)*cscale}
Cd1 op1 0 {(4f*wire+7f)*cscale}
Cd2 op2 0 {(4f*wire+7f)*cscale}
Cd3 op3 0 {(4f*wire+7f)*cscale}
Ce0 on0 0 {(4f*wire+7f)*cscale}
Ce1 on1 0 {(4f*wire+7f)*cscale}
Ce2 on2 0 {(4f*wire+7f)*cscale}
Ce3 on3 0 {(4f*wire+7f)*cscale}
.csparam vmid={vdd/2}
.csparam vddc={vdd}
.control
tran 0.2p 1000p
let hd = vector(4)
let cd = vector(4)
meas tran f0 when v(ck0_emf)=$&vmid fall=3
meas tran f1 when v(ck1_emf)=$&vmid fall=3
meas tran f2 when v(ck2_emf)=$&vmid fall=3
meas tran f3 when v(ck3_emf)=$&vmid fall=3
meas tran h0 when v(t0)=$&vmid fall=3
meas tran h1 when v(t1)=$&vmid fall=3
meas tran h2 when v(t2)=$&vmid fall=3
meas tran h3 when v(t3)=$&vmid fall=3
meas tran m0 when v(c0)=$&vmid rise=3
meas tran m1 when v(c1)=$&vmid rise=3
meas tran m2 when v(c2)=$&vmid rise=3
meas tran m3 when v(c3)=$&vmid rise=3
let hd[0] = (h0-f0)*1e12
let hd[1] = (h1-f1)*1e12
let hd[2] = (h2-f2)*1e12
let hd[3] = (h3-f3)*1e12
let cd[0] = (m0-f0)*1e12
let cd[1] = (m1-f1)*1e12
let cd[2] = (m2-f2)*1e12
let cd[3] = (m3-f3)*1e12
let a0 = hd[0]
let a1 = hd[1]
let a2 = hd[2]
let a3 = hd[3]
echo "hold_delay_ps_s0 = $&a0"
echo "hold_delay_ps_s1 = $&a1"
echo "hold_delay_ps_s2 = $&a2"
echo "hold_delay_ps_s3 = $&a3"
let sh = maximum(hd) - minimum(hd)
let sc = maximum(cd) - minimum(cd)
echo "skew_hold_ps = $&sh"
echo "skew_cmp_ps = $&sc"
echo DONE
.endc
