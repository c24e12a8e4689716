* ctle_noise: integrated differential output noise of the front end at the ADC input (CTLE output),
* 1 MHz to 16 GHz, with the CTLE's load.  The pads see rx_term and a 50 ohm source per side (the
* channel's impedance), so the termination's own noise is counted with the CTLE's.
* .noise runs on the default sparse solver (KLU breaks .noise).
* Prints ctle_noise_mv_rms (BSIM-CMG's .noise through OSDI, integrated to 16 GHz) and a cross-check
* that does not use the device noise models, ctle_noise_hand_mv_rms: white sources with gm and
* values from this run's .op, each carried to the output by a transfer measured here by .ac:
*   Hs = vout/vemf (the source's EMF, diff), Hp = vout/vpad (pad diff), H2 = vout/v1 (stage 1 out):
*   source and termination  4kT x 2 x 50 (1 + 50/Rt) |Hs|^2   (Rt = the termination resistor)
*   stage-1 pair            2 x 4kT gamma/gm1 |Hp|^2
*   stage-1 Rs1 and tails   (4kT Rs1 + 2 x 4kT gamma gmt1 (Rs1/2)^2) |Hp|^2 / |1 + j w Rs1 Cs1|^2
*                           (Cs1 shorts the sources at high frequency: tail noise turns common mode;
*                           gmt1 is a tail's gm plus the offset loop's steering sink on that source)
*   stage-1 loads           2 x 4kT RL1 |H2|^2
*   stage-2 pair, Rs2, tails (2 x 4kT gamma/gm2 + 4kT Rs2 + 2 x 4kT gamma gmt2 (Rs2/2)^2) |H2|^2
*   stage-2 loads           2 x 4kT RL2 |H2(f)/H2(1 MHz)|^2 (the output pole shapes them)
* gamma = 1 (short channel; long channel would be 2/3); the CM loop's sense resistors (2 x 8 kohm
* across 2 x 75 ohm) add under 1 % and are left out, as is the offset loop's OTA (its output is
* filtered to 4 kHz before the steering sinks: under 0.1 % in .noise).  Also prints the parts (ctle_noise_hand_*).
Vdd  vdd 0 {vdd}
Ib   vdd nb 20u
Nb   nb nb 0 0 nmos_rvt nfin=2
Vd   vd 0 dc 0 ac 1
Esp  sp vtt vd 0 0.5
Esn  sn vtt vd 0 -0.5
Rsp  sp padp 50
Rsn  sn padn 50
Cwp  padp 0 {15f*wire*cscale}
Cwn  padn 0 {15f*wire*cscale}
Xt   padp padn vtt vdd 0 rx_term
X1   padp padn outp outn nb vdd 0 ctle
Cwop outp 0 {15f*wire*cscale}
Cwon outn 0 {15f*wire*cscale}
Cthp outp 0 {50f*cscale}
Cthn outn 0 {50f*cscale}
.control
op
let gm1 = @n.x1.n1[gm]
let gmt1 = @n.x1.n3[gm] + @n.x1.nc1[gm]
let gm2 = @n.x1.n5[gm]
let gmt2 = @n.x1.n7[gm]
let tk = @n.x1.n1[t_total_k]
let rs1 = @r.x1.rs[resistance]
let cs1 = @c.x1.cs[capacitance]
let rl1 = @r.x1.r1[resistance]
let rs2 = @r.x1.rs2[resistance]
let rl2 = @r.x1.r3[resistance]
let rt = @r.xt.r1[resistance]
set gm1v = "$&gm1"
set gmt1v = "$&gmt1"
set gm2v = "$&gm2"
set gmt2v = "$&gmt2"
set kt4 = "$&tk"
set rs1v = "$&rs1"
set cs1v = "$&cs1"
set rl1v = "$&rl1"
set rs2v = "$&rs2"
set rl2v = "$&rl2"
set rtv = "$&rt"
noise v(outp,outn) Vd dec 50 1e6 16e9
setplot noise2
let nout = onoise_total*1e3
echo "ctle_noise_mv_rms = $&nout"
ac dec 50 1e6 16e9
let k4 = 4*1.380649e-23*$kt4
let vo = v(outp)-v(outn)
let hs2 = mag(vo)^2
let hp2 = mag(vo/(v(padp)-v(padn)))^2
let h22 = mag(vo/(v(x1.op1)-v(x1.on1)))^2
let w1 = 1/mag(1 + j(2*pi*frequency*$rs1v*$cs1v))^2
let p_src = k4*2*50*(1 + 50/$rtv)*hs2
let p_pr1 = 2*k4/$gm1v*hp2
let p_rt1 = (k4*$rs1v + 2*k4*$gmt1v*($rs1v/2)^2)*w1*hp2
let p_rl1 = 2*k4*$rl1v*h22
let p_s2 = (2*k4/$gm2v + k4*$rs2v + 2*k4*$gmt2v*($rs2v/2)^2)*h22
let p_rl2 = 2*k4*$rl2v*h22/h22[0]
let f = real(frequency)
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let i_src = mean((real(p_src[1,n-1]) + real(p_src[0,n-2]))/2*df)*(n-1)
let i_pr1 = mean((real(p_pr1[1,n-1]) + real(p_pr1[0,n-2]))/2*df)*(n-1)
let i_rt1 = mean((real(p_rt1[1,n-1]) + real(p_rt1[0,n-2]))/2*df)*(n-1)
let i_rl1 = mean((real(p_rl1[1,n-1]) + real(p_rl1[0,n-2]))/2*df)*(n-1)
let i_s2 = mean((real(p_s2[1,n-1]) + real(p_s2[0,n-2]))/2*df)*(n-1)
let i_rl2 = mean((real(p_rl2[1,n-1]) + real(p_rl2[0,n-2]))/2*df)*(n-1)
let hand = sqrt(i_src + i_pr1 + i_rt1 + i_rl1 + i_s2 + i_rl2)*1e3
let c_src = sqrt(i_src)*1e3
let c_pr1 = sqrt(i_pr1)*1e3
let c_rt1 = sqrt(i_rt1)*1e3
let c_rl1 = sqrt(i_rl1)*1e3
let c_s2 = sqrt(i_s2)*1e3
let c_rl2 = sqrt(i_rl2)*1e3
echo "ctle_noise_hand_mv_rms = $&hand"
echo "ctle_noise_hand_source_term_mv = $&c_src"
echo "ctle_noise_hand_pair1_mv = $&c_pr1"
echo "ctle_noise_hand_rs1_tails1_mv = $&c_rt1"
echo "ctle_noise_hand_loads1_mv = $&c_rl1"
echo "ctle_noise_hand_stage2_mv = $&c_s2"
echo "ctle_noise_hand_loads2_mv = $&c_rl2"
let gm1ms = $gm1v*1000
echo "ctle_noise_gm1_ms = $&gm1ms"
echo DONE
.endc
