* th_r7 (design review R7): held error of a slice in hold caused by the other slice's track start.
* Two slices, phases k and k+2 (125 ps apart), each clkbuf + th, share one CTLE output: an ideal
* differential source through 400 ohm a side with 15 fF wire, on a 0.50 V common mode.  A copy of
* the same circuit, in the same run, has slice k+2's phase held low (it never tracks): the
* difference between slice k's buffer outputs in the two copies is the error.  The input is a
* 4 GHz square wave (symbols -A -A +A +A, A = 100 mV differential, 15 ps edges, UI boundaries
* 31 ps either side of each sampling instant at t_s ~21 ps): slice k holds +A while slice k+2's
* hold cap still carries -A, so its track start kicks the line with the full swing.
* The bench phases have duty 45, 50 and 53 % (the clkbuf shortens the track itself).
* Figures (held_err_mv_dXX): the largest |error| of slice k's differential buffer output from 20
* to 75 ps after its hold edge (comparator clock to decision at ss).  line_err_mv_dXX: the
* difference on the shared line 62.5 ps after slice k's hold edge, mid-UI in the flat +A symbol
* where slice k+1 of a full front end samples: that slice's error from the same kick (with k+1's
* own cap absent here).  isi3_mv_dXX: the change of that line value when only the symbol three UI
* before slice k+1's (the value slice k+2 held, symbol k-2) flips from -A to +A (copy C): the part
* of the kick that no FFE/DFE tap covers.  track_clear_ps_dXX: slice k+2's track edge less slice
* k's hold edge.
.param duty=0.45
.param tfk={25p+duty*250p}
Vdd vdd 0 {vdd}
Ib vdd nb 20u
Nb nb nb 0 0 nmos_rvt nfin=2
Vcm cm 0 0.5
Vsp sp cm pulse(-50m 50m {tfk+21p-31.25p-7.5p-250p} 15p 15p 110p 250p)
Esn sn cm sp cm -1
* copy C's input: symbol k-2 flipped to +A (one UI pulse a period on top of the square)
Vbump bump 0 pulse(0 50m {tfk+21p-125p-31.25p-7.5p} 15p 15p 47.5p 250p)
EspC spC cm value={v(sp)-v(cm)+v(bump)}
EsnC snC cm spC cm -1
* bench phases: k and k+2; the dead copy's k+2 phase stays low
* bench phases: 10 ps edges at the source, 50 ohm of driver
Vk ck_emf 0 pulse(0 {vdd} 20p 10p 10p {duty*250p-10p} 250p)
Rk ck_emf ck 50
Vk2 ck2_emf 0 pulse(0 {vdd} 145p 10p 10p {duty*250p-10p} 250p)
Rk2 ck2_emf ck2 50
Vk2d ck2d 0 0
Cwk ck 0 {15f*wire*cscale}
Cwk2 ck2 0 {15f*wire*cscale}
* copy A: both slices live
RspA sp lpA 400
RsnA sn lnA 400
CipA lpA 0 {15f*wire*cscale}
CinA lnA 0 {15f*wire*cscale}
XcbA1 ck tA1 tbA1 cA1 vdd 0 clkbuf
XthA1 lpA lnA cm cm 0 tA1 tbA1 opA1 onA1 nb vdd 0 th
XcbA2 ck2 tA2 tbA2 cA2 vdd 0 clkbuf
XthA2 lpA lnA cm cm 0 tA2 tbA2 opA2 onA2 nb vdd 0 th
* copy B: slice k+2 never tracks
RspB sp lpB 400
RsnB sn lnB 400
CipB lpB 0 {15f*wire*cscale}
CinB lnB 0 {15f*wire*cscale}
XcbB1 ck tB1 tbB1 cB1 vdd 0 clkbuf
XthB1 lpB lnB cm cm 0 tB1 tbB1 opB1 onB1 nb vdd 0 th
XcbB2 ck2d tB2 tbB2 cB2 vdd 0 clkbuf
XthB2 lpB lnB cm cm 0 tB2 tbB2 opB2 onB2 nb vdd 0 th
* copy C: both slices live, symbol k-2 flipped
RspC spC lpC 400
RsnC snC lnC 400
CipC lpC 0 {15f*wire*cscale}
CinC lnC 0 {15f*wire*cscale}
XcbC1 ck tC1 tbC1 cC1 vdd 0 clkbuf
XthC1 lpC lnC cm cm 0 tC1 tbC1 opC1 onC1 nb vdd 0 th
XcbC2 ck2 tC2 tbC2 cC2 vdd 0 clkbuf
XthC2 lpC lnC cm cm 0 tC2 tbC2 opC2 onC2 nb vdd 0 th
Ct13 tC1 0 {4f*wire*cscale}
Ct14 tbC1 0 {4f*wire*cscale}
Ct15 cC1 0 {(4f*wire+7*1.5f)*cscale}
Ct16 tC2 0 {4f*wire*cscale}
Ct17 tbC2 0 {4f*wire*cscale}
Ct18 cC2 0 {(4f*wire+7*1.5f)*cscale}
Co9 opC1 0 {(4f*wire+7f)*cscale}
Co10 onC1 0 {(4f*wire+7f)*cscale}
Co11 opC2 0 {(4f*wire+7f)*cscale}
Co12 onC2 0 {(4f*wire+7f)*cscale}
* slice loads: clocks 4 fF wire (+7 comparator clocks on cmpck), buffer outputs 4 fF + 7 x 1 fF
Ct1 tA1 0 {4f*wire*cscale}
Ct2 tbA1 0 {4f*wire*cscale}
Ct3 cA1 0 {(4f*wire+7*1.5f)*cscale}
Ct4 tA2 0 {4f*wire*cscale}
Ct5 tbA2 0 {4f*wire*cscale}
Ct6 cA2 0 {(4f*wire+7*1.5f)*cscale}
Ct7 tB1 0 {4f*wire*cscale}
Ct8 tbB1 0 {4f*wire*cscale}
Ct9 cB1 0 {(4f*wire+7*1.5f)*cscale}
Ct10 tB2 0 {4f*wire*cscale}
Ct11 tbB2 0 {4f*wire*cscale}
Ct12 cB2 0 {(4f*wire+7*1.5f)*cscale}
Co1 opA1 0 {(4f*wire+7f)*cscale}
Co2 onA1 0 {(4f*wire+7f)*cscale}
Co3 opA2 0 {(4f*wire+7f)*cscale}
Co4 onA2 0 {(4f*wire+7f)*cscale}
Co5 opB1 0 {(4f*wire+7f)*cscale}
Co6 onB1 0 {(4f*wire+7f)*cscale}
Co7 opB2 0 {(4f*wire+7f)*cscale}
Co8 onB2 0 {(4f*wire+7f)*cscale}
Eerr herr 0 value={(v(opA1)-v(onA1))-(v(opB1)-v(onB1))}
Eline lerr 0 value={(v(lpA)-v(lnA))-(v(lpB)-v(lnB))}
Eisi ierr 0 value={(v(lpC)-v(lnC))-(v(lpA)-v(lnA))}
.csparam vmid={vdd/2}
.control
let dd = vector(3)
let dd[0] = 45
let dd[1] = 50
let dd[2] = 53
let j = 0
while j lt 3
  let dj = dd[j]
  let dfrac = dj/100
  alterparam duty = $&dfrac
  reset
  tran 0.2p 1300p
  meas tran thf$&dj when v(tA1)=$&vmid fall=4
  meas tran tr2$&dj when v(tA2)=$&vmid rise=4
  let t1 = thf$&dj + 20p
  let t2 = thf$&dj + 75p
  let t3 = thf$&dj + 62.5p
  meas tran emx$&dj max herr from=$&t1 to=$&t2
  meas tran emn$&dj min herr from=$&t1 to=$&t2
  meas tran lin$&dj find lerr at=$&t3
  meas tran isi$&dj find ierr at=$&t3
  let e = max(abs(emx$&dj), abs(emn$&dj))*1e3
  let l = abs(lin$&dj)*1e3
  let i3 = abs(isi$&dj)*1e3
  let clr = (tr2$&dj - thf$&dj)*1e12
  echo "held_err_mv_d$&dj = $&e"
  echo "line_err_mv_d$&dj = $&l"
  echo "isi3_mv_d$&dj = $&i3"
  echo "track_clear_ps_d$&dj = $&clr"
  let j = j + 1
end
echo DONE
.endc
