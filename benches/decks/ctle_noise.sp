* ctle_noise: integrated differential output noise of the front end at the ADC input (CTLE output),
* 1 MHz to 16 GHz, with the CTLE's load.  The pads see rx_term and a 50 ohm source per side (the
* channel's impedance), so the termination's own noise is counted with the CTLE's.
* .noise runs on the default sparse solver (KLU breaks .noise).
* Prints ctle_noise_mv_rms (differential output noise, integrated to 16 GHz).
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
noise v(outp,outn) Vd dec 50 1e6 16e9
setplot noise2
let nout = onoise_total*1e3
echo "ctle_noise_mv_rms = $&nout"
echo DONE
.endc
