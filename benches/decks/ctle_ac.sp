* ctle_ac: small-signal response of the CTLE with its load, at the corner.
* Input common mode from rx_term's vtt (the pads sit on it); nbias from the bias unit (nfin=2, 20 uA).
* Load on each output: 15 fF front-end wire (x wire x cscale) and the four T&Hs of rx_afe (analog/th.sp)
* on their own bias unit, two tracking and two holding, as at any instant of the interleave; each
* buffer output carries 4 fF of slice wire and seven comparator inputs of 0.35 fF (the pin's
* capacitance, analog/comparator.sp), not the comparators themselves, which would multiply the
* cost of the deck's twenty operating points.
* The CTLE is the whole two-stage block (analog/ctle.sp), pad to ADC input.
* Prints ctle_peaking_db (gain at 8 GHz over DC), ctle_dc_gain_db, ctle_gain_8g_db, ctle_peak_ghz,
* ctle_out_cm (V), ctle_power_mw; writes ctle_ac_table.txt (f in Hz, gain in dB, phase in degrees)
* and, for the link model, ctle_ac.txt: three columns, frequency (Hz), real and imaginary part of
* the differential gain v(outp - outn)/v(inp - inn), 10 MHz to 100 GHz at 50 points a decade.
* Offset (second review, case 1): ctle_offset_sigma_mv, the sigma of the differential output
* offset at the ADC input under the stated mismatch (delvtrand per device, sigma = 30 mV /
* sqrt(nfin x nf), every device of the CTLE): each device's delvtrand is set to +sigma in turn, the
* .op's differential output is read (printed as ctle_offset_<device>_mv), and the changes are summed root-sum-square (linear in the
* small offsets; the CM loop's devices move both outputs alike and add little).  The .op is the
* offset loop's settled state (analog/ctle.sp), so every device's share is what the loop leaves:
* the loop's own OTA (Na*) and steering sinks (Nc*) are counted like the rest.  The DC gain is read
* at 1 MHz, where the offset loop (crossover 7..45 kHz) has let go.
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
* the four T&Hs
Ibt vdd nbt 20u
Nbt nbt nbt 0 0 nmos_rvt nfin=2
Vtrack track 0 {vdd}
Vhold hold 0 0
Xth0 outp outn cmcal cmcal 0 track hold bp0 bn0 nbt vdd 0 th
Xth1 outp outn cmcal cmcal 0 track hold bp1 bn1 nbt vdd 0 th
Xth2 outp outn cmcal cmcal 0 hold track bp2 bn2 nbt vdd 0 th
Xth3 outp outn cmcal cmcal 0 hold track bp3 bn3 nbt vdd 0 th
Vcmcal cmcal 0 {vdd*5/7}
Cbp0 bp0 0 {(4f*wire+7*0.35f)*cscale}
Cbn0 bn0 0 {(4f*wire+7*0.35f)*cscale}
Cbp1 bp1 0 {(4f*wire+7*0.35f)*cscale}
Cbn1 bn1 0 {(4f*wire+7*0.35f)*cscale}
Cbp2 bp2 0 {(4f*wire+7*0.35f)*cscale}
Cbn2 bn2 0 {(4f*wire+7*0.35f)*cscale}
Cbp3 bp3 0 {(4f*wire+7*0.35f)*cscale}
Cbn3 bn3 0 {(4f*wire+7*0.35f)*cscale}
* A holding T&H's hold nodes hang on off switches and dummies: the ff operating point was singular
* there (gmin and source stepping failed). KLU and 1 pS a node to ground define them, as in
* slice_r1 and cal_levels.
.options klu rshunt=1e12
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
* the link model's table: complex gain, 10 MHz to 100 GHz
ac dec 50 1e7 1e11
let hc = (v(outp)-v(outn))/(v(inp)-v(inn))
unset wr_vecnames
wrdata ctle_ac.txt hc
* offset sensitivities: each device at delvtrand = +sigma in turn, sigma = 30 mV / sqrt(fins):
* N1 N2 340 fins, N3 N4 102, N5 N6 320, N7 N8 300, N9 N10 N11 2, N12 N13 4; offset loop:
* Na1 Na2 Na4 Na5 1600, Na3 2, Nc1 Nc2 18 (analog/ctle.sp)
op
let off0 = v(outp)-v(outn)
set off0v = "$&off0"
set ssv = 0
alter @n.x1.n1[delvtrand] = 1.626978e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n1_mv = $&dmv"
alter @n.x1.n1[delvtrand] = 0
alter @n.x1.n2[delvtrand] = 1.626978e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n2_mv = $&dmv"
alter @n.x1.n2[delvtrand] = 0
alter @n.x1.n3[delvtrand] = 2.970443e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n3_mv = $&dmv"
alter @n.x1.n3[delvtrand] = 0
alter @n.x1.n4[delvtrand] = 2.970443e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n4_mv = $&dmv"
alter @n.x1.n4[delvtrand] = 0
alter @n.x1.n5[delvtrand] = 1.677051e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n5_mv = $&dmv"
alter @n.x1.n5[delvtrand] = 0
alter @n.x1.n6[delvtrand] = 1.677051e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n6_mv = $&dmv"
alter @n.x1.n6[delvtrand] = 0
alter @n.x1.n7[delvtrand] = 1.732051e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n7_mv = $&dmv"
alter @n.x1.n7[delvtrand] = 0
alter @n.x1.n8[delvtrand] = 1.732051e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n8_mv = $&dmv"
alter @n.x1.n8[delvtrand] = 0
alter @n.x1.n9[delvtrand] = 2.121320e-02
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n9_mv = $&dmv"
alter @n.x1.n9[delvtrand] = 0
alter @n.x1.n10[delvtrand] = 2.121320e-02
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n10_mv = $&dmv"
alter @n.x1.n10[delvtrand] = 0
alter @n.x1.n11[delvtrand] = 2.121320e-02
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n11_mv = $&dmv"
alter @n.x1.n11[delvtrand] = 0
alter @n.x1.n12[delvtrand] = 1.500000e-02
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n12_mv = $&dmv"
alter @n.x1.n12[delvtrand] = 0
alter @n.x1.n13[delvtrand] = 1.500000e-02
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_n13_mv = $&dmv"
alter @n.x1.n13[delvtrand] = 0
alter @n.x1.na1[delvtrand] = 7.500000e-04
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_na1_mv = $&dmv"
alter @n.x1.na1[delvtrand] = 0
alter @n.x1.na2[delvtrand] = 7.500000e-04
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_na2_mv = $&dmv"
alter @n.x1.na2[delvtrand] = 0
alter @n.x1.na3[delvtrand] = 2.121320e-02
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_na3_mv = $&dmv"
alter @n.x1.na3[delvtrand] = 0
alter @n.x1.na4[delvtrand] = 7.500000e-04
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_na4_mv = $&dmv"
alter @n.x1.na4[delvtrand] = 0
alter @n.x1.na5[delvtrand] = 7.500000e-04
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_na5_mv = $&dmv"
alter @n.x1.na5[delvtrand] = 0
alter @n.x1.nc1[delvtrand] = 7.071068e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_nc1_mv = $&dmv"
alter @n.x1.nc1[delvtrand] = 0
alter @n.x1.nc2[delvtrand] = 7.071068e-03
op
let d = v(outp)-v(outn) - ($off0v)
let ss = $ssv + d*d
set ssv = "$&ss"
let dmv = d*1000
echo "ctle_offset_nc2_mv = $&dmv"
alter @n.x1.nc2[delvtrand] = 0
let osig = sqrt($ssv)*1000
echo "ctle_offset_sigma_mv = $&osig"
echo DONE
.endc
