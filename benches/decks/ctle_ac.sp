* ctle_ac: small-signal response of the CTLE with its load, at the corner.
* Input common mode from rx_term's vtt (the pads sit on it); nbias from the bias unit (nfin=2, 20 uA).
* Load on each output: 15 fF front-end wire (x wire x cscale) + 50 fF of two tracking T&Hs (x cscale).
* Prints ctle_peaking_db (gain at 8 GHz over DC), ctle_dc_gain_db, ctle_gain_8g_db, ctle_peak_ghz,
* ctle_out_cm (V), ctle_power_mw; writes ctle_ac_table.txt (f in Hz, gain in dB, phase in degrees).
Vdd  vdd 0 {vdd}
Vct  vdd vddc 0
Ib   vdd nb 20u
Nb   nb nb 0 0 nmos_rvt nfin=2
Xt   inp inn vtt vdd 0 rx_term
Vd   vd 0 dc 0 ac 1
Eip  inp vtt vd 0 0.5
Ein  inn vtt vd 0 -0.5
X1   inp inn outp outn nb vddc 0 ctle
Cwp  outp 0 {15f*wire*cscale}
Cwn  outn 0 {15f*wire*cscale}
Cthp outp 0 {50f*cscale}
Cthn outn 0 {50f*cscale}
.control
op
let ocm = (v(outp)+v(outn))/2
let pw = i(Vct)*v(vdd)*1e3
let icm = v(vtt)
echo "ctle_out_cm = $&ocm"
echo "ctle_power_mw = $&pw"
echo "ctle_in_cm = $&icm"
ac dec 50 1e6 40e9
let h = v(outp)-v(outn)
let gdb = db(h)
let phd = 180/pi*cph(h)
meas ac m_gdc find gdb at=1e6
meas ac m_g8 find gdb at=8e9
let dg = deriv(gdb)
meas ac m_fpk when dg=0 fall=1
let pk = m_g8-m_gdc
let fpk = m_fpk/1e9
echo "ctle_peaking_db = $&pk"
echo "ctle_dc_gain_db = $&m_gdc"
echo "ctle_gain_8g_db = $&m_g8"
echo "ctle_peak_ghz = $&fpk"
set wr_singlescale
set wr_vecnames
wrdata ctle_ac_table.txt gdb phd
echo DONE
.endc
