* th_bw: track bandwidth of th with the switch on (ck high, ckb low, cal low), .ac from a
* differential source through 400 ohm a side (the CTLE's output resistance) with 15 fF wire a side.
* The input common mode is the corner's CTLE output common mode, bias.sp's replica vcm_in read by
* a B source that draws nothing from it; the T&H in cal sits on cal_ref's level, 5/7 vdd.  Figures:
*   th_bw_ghz       hold capacitors over the T&H input pins (the T&H's own track bandwidth)
*   th_bw_src_ghz   hold capacitors over the ideal source (with the CTLE's 400 ohm and 15 fF)
*   th_buf_bw_ghz   buffer outputs over the T&H input pins
*   th_cin_ff       capacitance a side that the CTLE sees at the T&H input while tracking
*   th_cin_hold_ff  the same while holding (switch off)
*   th_buf_out_cm   buffer output common mode in track, zero differential input (.op)
*   th_cal_out_cm   the same in cal (cal high, ck high, 100 mV differential at the pins): R1
*   th_cal_diff_mv  differential buffer output in cal (input open, calp and caln both on cvm)
*   th_chold_ff     total capacitance of one hold node (from the cal instance's cvm node, both ties)
*   th_ktc_se_mv    sqrt(kT/C) of one hold node at the corner's temperature
*   th_ktc_mv       the differential value, sqrt(2kT/C)
Vdd vdd 0 {vdd}
Vck ck 0 {vdd}
Vckb ckb 0 0
Vckh ckh 0 0
Vckbh ckbh 0 {vdd}
Ib vdd nb 20u
Nb nb nb 0 0 nmos_rvt nfin=2
* the CTLE's output common mode: bias.sp's replica, on its own supply and bench current
Vbias vddbias 0 {vdd}
Ibias vddbias ibias 50u
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vddbias 0 bias
Bcm cm 0 V = v(vcm_in)
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac 0.5 180
Rsp sp pp 400
Rsn sn pn 400
Cip pp 0 {15f*wire*cscale}
Cin pn 0 {15f*wire*cscale}
Vmp pp inp 0
Vmn pn inn 0
Xth inp inn cm cm 0 ck ckb outp outn nb vdd 0 th
* buffer loads (each of the three T&Hs): 4 fF of slice wire and the slice's seven comparators,
* in reset (ck low) as while the slice tracks, on taps j-4 and 4-j of one real ladder (15 fF a
* tap), trims at 0, q on 4 fF of wire and 1 fF of logic
Cop outp 0 {4f*wire*cscale}
Con outn 0 {4f*wire*cscale}
Vcmp vddcmp 0 {vdd}
Vcmpck cmpck 0 0
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vddcmp 0 ladder
Cwrp3 rp3 0 {15f*wire*cscale}
Cwrp2 rp2 0 {15f*wire*cscale}
Cwrp1 rp1 0 {15f*wire*cscale}
Cwr0 r0 0 {15f*wire*cscale}
Cwrm1 rm1 0 {15f*wire*cscale}
Cwrm2 rm2 0 {15f*wire*cscale}
Cwrm3 rm3 0 {15f*wire*cscale}
Xct1 outp outn rm3 rp3 cmpck 0 0 0 0 0 0 qt1 qbt1 vddcmp 0 comparator
Xct2 outp outn rm2 rp2 cmpck 0 0 0 0 0 0 qt2 qbt2 vddcmp 0 comparator
Xct3 outp outn rm1 rp1 cmpck 0 0 0 0 0 0 qt3 qbt3 vddcmp 0 comparator
Xct4 outp outn r0 r0 cmpck 0 0 0 0 0 0 qt4 qbt4 vddcmp 0 comparator
Xct5 outp outn rp1 rm1 cmpck 0 0 0 0 0 0 qt5 qbt5 vddcmp 0 comparator
Xct6 outp outn rp2 rm2 cmpck 0 0 0 0 0 0 qt6 qbt6 vddcmp 0 comparator
Xct7 outp outn rp3 rm3 cmpck 0 0 0 0 0 0 qt7 qbt7 vddcmp 0 comparator
Cqt1 qt1 0 {(4f*wire+1f)*cscale}
Cqbt1 qbt1 0 {0.15f*wire*cscale}
Cqt2 qt2 0 {(4f*wire+1f)*cscale}
Cqbt2 qbt2 0 {0.15f*wire*cscale}
Cqt3 qt3 0 {(4f*wire+1f)*cscale}
Cqbt3 qbt3 0 {0.15f*wire*cscale}
Cqt4 qt4 0 {(4f*wire+1f)*cscale}
Cqbt4 qbt4 0 {0.15f*wire*cscale}
Cqt5 qt5 0 {(4f*wire+1f)*cscale}
Cqbt5 qbt5 0 {0.15f*wire*cscale}
Cqt6 qt6 0 {(4f*wire+1f)*cscale}
Cqbt6 qbt6 0 {0.15f*wire*cscale}
Cqt7 qt7 0 {(4f*wire+1f)*cscale}
Cqbt7 qbt7 0 {0.15f*wire*cscale}
* a second T&H held (switch off) on its own source, for the input capacitance in hold
Vhp hp cm dc 0 ac 0.5
Vmh hp hinp 0
Vhn hinn cm 0
Xthh hinp hinn cm cm 0 ckh ckbh houtp houtn nb vdd 0 th
Choutp houtp 0 {4f*wire*cscale}
Choutn houtn 0 {4f*wire*cscale}
Xch1 houtp houtn rm3 rp3 cmpck 0 0 0 0 0 0 qh1 qbh1 vddcmp 0 comparator
Xch2 houtp houtn rm2 rp2 cmpck 0 0 0 0 0 0 qh2 qbh2 vddcmp 0 comparator
Xch3 houtp houtn rm1 rp1 cmpck 0 0 0 0 0 0 qh3 qbh3 vddcmp 0 comparator
Xch4 houtp houtn r0 r0 cmpck 0 0 0 0 0 0 qh4 qbh4 vddcmp 0 comparator
Xch5 houtp houtn rp1 rm1 cmpck 0 0 0 0 0 0 qh5 qbh5 vddcmp 0 comparator
Xch6 houtp houtn rp2 rm2 cmpck 0 0 0 0 0 0 qh6 qbh6 vddcmp 0 comparator
Xch7 houtp houtn rp3 rm3 cmpck 0 0 0 0 0 0 qh7 qbh7 vddcmp 0 comparator
Cqh1 qh1 0 {(4f*wire+1f)*cscale}
Cqbh1 qbh1 0 {0.15f*wire*cscale}
Cqh2 qh2 0 {(4f*wire+1f)*cscale}
Cqbh2 qbh2 0 {0.15f*wire*cscale}
Cqh3 qh3 0 {(4f*wire+1f)*cscale}
Cqbh3 qbh3 0 {0.15f*wire*cscale}
Cqh4 qh4 0 {(4f*wire+1f)*cscale}
Cqbh4 qbh4 0 {0.15f*wire*cscale}
Cqh5 qh5 0 {(4f*wire+1f)*cscale}
Cqbh5 qbh5 0 {0.15f*wire*cscale}
Cqh6 qh6 0 {(4f*wire+1f)*cscale}
Cqbh6 qbh6 0 {0.15f*wire*cscale}
Cqh7 qh7 0 {(4f*wire+1f)*cscale}
Cqbh7 qbh7 0 {0.15f*wire*cscale}
* a third T&H in cal with a differential input that it must ignore
Vcp cinp cm 0.05
Vcn cinn cm -0.05
Vcal calh 0 {vdd}
Vcalcm calcm 0 {vdd*5/7}
Vcvm cvm calcm dc 0 ac 1
Xthc cinp cinn cvm cvm calh ck ckb coutp coutn nb vdd 0 th
Ccoutp coutp 0 {4f*wire*cscale}
Ccoutn coutn 0 {4f*wire*cscale}
Xcc1 coutp coutn rm3 rp3 cmpck 0 0 0 0 0 0 qc1 qbc1 vddcmp 0 comparator
Xcc2 coutp coutn rm2 rp2 cmpck 0 0 0 0 0 0 qc2 qbc2 vddcmp 0 comparator
Xcc3 coutp coutn rm1 rp1 cmpck 0 0 0 0 0 0 qc3 qbc3 vddcmp 0 comparator
Xcc4 coutp coutn r0 r0 cmpck 0 0 0 0 0 0 qc4 qbc4 vddcmp 0 comparator
Xcc5 coutp coutn rp1 rm1 cmpck 0 0 0 0 0 0 qc5 qbc5 vddcmp 0 comparator
Xcc6 coutp coutn rp2 rm2 cmpck 0 0 0 0 0 0 qc6 qbc6 vddcmp 0 comparator
Xcc7 coutp coutn rp3 rm3 cmpck 0 0 0 0 0 0 qc7 qbc7 vddcmp 0 comparator
Cqc1 qc1 0 {(4f*wire+1f)*cscale}
Cqbc1 qbc1 0 {0.15f*wire*cscale}
Cqc2 qc2 0 {(4f*wire+1f)*cscale}
Cqbc2 qbc2 0 {0.15f*wire*cscale}
Cqc3 qc3 0 {(4f*wire+1f)*cscale}
Cqbc3 qbc3 0 {0.15f*wire*cscale}
Cqc4 qc4 0 {(4f*wire+1f)*cscale}
Cqbc4 qbc4 0 {0.15f*wire*cscale}
Cqc5 qc5 0 {(4f*wire+1f)*cscale}
Cqbc5 qbc5 0 {0.15f*wire*cscale}
Cqc6 qc6 0 {(4f*wire+1f)*cscale}
Cqbc6 qbc6 0 {0.15f*wire*cscale}
Cqc7 qc7 0 {(4f*wire+1f)*cscale}
Cqbc7 qbc7 0 {0.15f*wire*cscale}
* the SR latches are bistable: their operating point is named, q low
.nodeset v(qt1)=0 v(qbt1)={vdd} v(qt2)=0 v(qbt2)={vdd} v(qt3)=0 v(qbt3)={vdd} v(qt4)=0 v(qbt4)={vdd} v(qt5)=0 v(qbt5)={vdd} v(qt6)=0 v(qbt6)={vdd} v(qt7)=0 v(qbt7)={vdd} v(qh1)=0 v(qbh1)={vdd} v(qh2)=0 v(qbh2)={vdd} v(qh3)=0 v(qbh3)={vdd} v(qh4)=0 v(qbh4)={vdd} v(qh5)=0 v(qbh5)={vdd} v(qh6)=0 v(qbh6)={vdd} v(qh7)=0 v(qbh7)={vdd} v(qc1)=0 v(qbc1)={vdd} v(qc2)=0 v(qbc2)={vdd} v(qc3)=0 v(qbc3)={vdd} v(qc4)=0 v(qbc4)={vdd} v(qc5)=0 v(qbc5)={vdd} v(qc6)=0 v(qbc6)={vdd} v(qc7)=0 v(qbc7)={vdd}
* Nodes that only leakage defines (the off side of each comparator's trim) and the latches left
* the ff operating point singular with the default solver: KLU and 1 pS a node to ground, as in
* slice_r1 and cal_levels
.options klu rshunt=1e12
.csparam vddv={vdd}
.control
op
let cmo = (v(outp)+v(outn))/2
echo "th_buf_out_cm = $&cmo"
let cmi = v(vcm_in)
echo "th_bw_in_cm = $&cmi"
let ccm = (v(coutp)+v(coutn))/2
let cdf = (v(coutp)-v(coutn))*1e3
echo "th_cal_out_cm = $&ccm"
echo "th_cal_diff_mv = $&cdf"
ac dec 100 100Meg 1T
let vin = v(inp)-v(inn)
let vh = v(xth.hp)-v(xth.hn)
let vs = v(sp)-v(sn)
let vo = v(outp)-v(outn)
let gh = db(vh/vin) - db(vh[0]/vin[0])
let gs = db(vh/vs) - db(vh[0]/vs[0])
let go = db(vo/vin) - db(vo[0]/vin[0])
meas ac fh when gh=-3 fall=1
meas ac fs when gs=-3 fall=1
meas ac fo when go=-3 fall=1
let yin = i(Vmp)/v(inp)
let cinv = imag(yin)/(2*pi*frequency)
let cin = cinv[0]*1e15
let yh = i(Vmh)/v(hinp)
let chv = imag(yh)/(2*pi*frequency)
let ch = chv[0]*1e15
let a = fh/1e9
let b = fs/1e9
let c = fo/1e9
echo "th_bw_ghz = $&a"
echo "th_bw_src_ghz = $&b"
echo "th_buf_bw_ghz = $&c"
echo "th_cin_ff = $&cin"
echo "th_cin_hold_ff = $&ch"
* kT/C from the hold-node capacitance: in cal the hold nodes hang on calp and caln, both on cvm here,
* so the capacitance seen at cvm is both hold nodes (switch, tie, dummy, reset and follower
* parasitics included).  .noise is not used: the kit's BSIM-CMG through OSDI gives a flat,
* unfiltered noise floor on every node.
let ycal = i(Vcvm)/v(cvm)
let ccalv = -imag(ycal)/(2*pi*frequency)
let chold = ccalv[0]/2
let chff = chold*1e15
if vddv lt 0.68
  let tk = 378.15
else
  if vddv gt 0.72
    let tk = 233.15
  else
    let tk = 298.15
  end
end
let ktcse = sqrt(1.380649e-23*tk/chold)*1e3
let ktcd = sqrt(2)*ktcse
echo "th_chold_ff = $&chff"
echo "th_ktc_se_mv = $&ktcse"
echo "th_ktc_mv = $&ktcd"
echo DONE
.endc
