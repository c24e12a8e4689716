* return_loss: differential return loss at the pad (100 ohm reference), 10 MHz to 8 GHz.
* rx_term + the CTLE input (biased, with its output load) + the pad nets' 15 fF wire load per side.
* Port: a differential source of 1 V open circuit behind 2 x 50 ohm, its common mode on vtt (as the
* bench transmitter's). S11dd = (Zd - 100)/(Zd + 100) = 2 vpad/vsrc - 1.
* Prints return_loss_db (the least -20 log|S11dd| over the band), return_loss_8g_db, the CTLE
* input capacitance per side at 8 GHz (ctle_cin_ff).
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
Vip  padp cinp 0
X1   cinp padn outp outn nb vdd 0 ctle
Clp  outp 0 {(15f*wire+50f)*cscale}
Cln  outn 0 {(15f*wire+50f)*cscale}
.control
op
ac dec 100 1e7 1e10
let s11 = 2*(v(padp)-v(padn)) - 1
let rl = -db(s11)
meas ac rlmin min rl from=1e7 to=8e9
let ci = imag(i(Vip)/v(padp))/(2*pi*frequency)*1e15
meas ac cin8 find ci at=8e9
meas ac rlat find rl at=8e9
let rlw = rlmin
if rlat < rlmin
  let rlw = rlat
end
echo "return_loss_db = $&rlw"
echo "return_loss_8g_db = $&rlat"
echo "ctle_cin_ff = $&cin8"
echo DONE
.endc
