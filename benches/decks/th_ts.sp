* th_ts: clkbuf + th of one slice from a bench phase; effective sampling instant t_s (R4),
* slice clock timing, buffer common mode, settling, droop and power.
* Input: a differential ramp (-100..+100 mV, 1 mV/ps differential) through 400 ohm a side (the
* CTLE's output resistance) with 15 fF wire, crossing zero at the third hold edge.  Its common
* mode is the corner's CTLE output common mode, bias.sp's replica vcm_in, read by a B source that
* draws nothing from it: the T&H's input CM moves 0.48..0.52 V over the corners, and t_s with it.
* The buffer's gain and offset come from a DC sweep of a second th with its switch on (ck high),
* the same loads.
* t_s: the held output (settled, 100 ps after the bench edge), less offset, over gain, is the input
* value it holds; the instant the pin waveform had that value, less the bench phase's falling
* 50 % crossing, is t_s.  Near the zero crossing the hold path's own gain error does not move it.
Vth vddth 0 {vdd}
Vthdc vdddc 0 {vdd}
Vcb vddcb 0 {vdd}
* the bench phase: 10 ps edges at the source, 50 ohm of driver; written as its low pulse, high
* before its first fall, so the T&H tracks and the comparators reset in the operating point
Vck ck_emf 0 pulse({vdd} 0 145p 10p 10p 115p 250p)
Rck ck_emf ck 50
Cwck ck 0 {15f*wire*cscale}
Xcb ck thck thckb cmpck vddcb 0 clkbuf
Cwt thck 0 {4f*wire*cscale}
Cwtb thckb 0 {4f*wire*cscale}
Cwc cmpck 0 {4f*wire*cscale}
* bias unit: nmos_rvt nfin=2 diode at 20 uA
Ib vdddc nb 20u
Nb nb nb 0 0 nmos_rvt nfin=2
* the CTLE's output common mode: bias.sp's replica, on its own supply and bench current
Vbias vddbias 0 {vdd}
Ibias vddbias ibias 50u
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vddbias 0 bias
Bcm cm 0 V = v(vcm_in)
* differential ramp source on vcm_in, 400 ohm a side, 15 fF wire a side
Vsp sp cm pwl(0 -50m 700p -50m 900p 0 1100p 50m 2n 50m)
Esn sn cm sp cm -1
Rsp sp inp 400
Rsn sn inn 400
Cip inp 0 {15f*wire*cscale}
Cin inn 0 {15f*wire*cscale}
Xth inp inn cm cm 0 thck thckb outp outn nb vddth 0 th
* buffer loads: 4 fF of slice wire and the slice's seven comparators, as in adc_slice: comparator
* j on taps j-4 and 4-j of the real ladder (15 fF a tap), trims at 0, clocked by cmpck, q on 4 fF
* of wire and 1 fF of logic; comparators and ladder on their own supply
Cop outp 0 {4f*wire*cscale}
Con outn 0 {4f*wire*cscale}
Vcmp vddcmp 0 {vdd}
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb_lad vddcmp 0 ladder
Cwrp3 rp3 0 {15f*wire*cscale}
Cwrp2 rp2 0 {15f*wire*cscale}
Cwrp1 rp1 0 {15f*wire*cscale}
Cwr0 r0 0 {15f*wire*cscale}
Cwrm1 rm1 0 {15f*wire*cscale}
Cwrm2 rm2 0 {15f*wire*cscale}
Cwrm3 rm3 0 {15f*wire*cscale}
Xc1 outp outn rm3 rp3 cmpck 0 0 0 0 0 0 q1 qb1 vddcmp 0 comparator
Xc2 outp outn rm2 rp2 cmpck 0 0 0 0 0 0 q2 qb2 vddcmp 0 comparator
Xc3 outp outn rm1 rp1 cmpck 0 0 0 0 0 0 q3 qb3 vddcmp 0 comparator
Xc4 outp outn r0 r0 cmpck 0 0 0 0 0 0 q4 qb4 vddcmp 0 comparator
Xc5 outp outn rp1 rm1 cmpck 0 0 0 0 0 0 q5 qb5 vddcmp 0 comparator
Xc6 outp outn rp2 rm2 cmpck 0 0 0 0 0 0 q6 qb6 vddcmp 0 comparator
Xc7 outp outn rp3 rm3 cmpck 0 0 0 0 0 0 q7 qb7 vddcmp 0 comparator
Cq1 q1 0 {(4f*wire+1f)*cscale}
Cqb1 qb1 0 {0.15f*wire*cscale}
Cq2 q2 0 {(4f*wire+1f)*cscale}
Cqb2 qb2 0 {0.15f*wire*cscale}
Cq3 q3 0 {(4f*wire+1f)*cscale}
Cqb3 qb3 0 {0.15f*wire*cscale}
Cq4 q4 0 {(4f*wire+1f)*cscale}
Cqb4 qb4 0 {0.15f*wire*cscale}
Cq5 q5 0 {(4f*wire+1f)*cscale}
Cqb5 qb5 0 {0.15f*wire*cscale}
Cq6 q6 0 {(4f*wire+1f)*cscale}
Cqb6 qb6 0 {0.15f*wire*cscale}
Cq7 q7 0 {(4f*wire+1f)*cscale}
Cqb7 qb7 0 {0.15f*wire*cscale}
* the SR latches are bistable: their operating point is named, q low
.nodeset v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd}
* DC copy: switch on, input = cm +- vdc/2 (the track/DC gain and offset of the buffer); the
* comparators' gates draw no DC current, so it carries the wire alone
Vdc dcd 0 0
Edcp dcp cm dcd 0 0.5
Edcn dcn cm dcd 0 -0.5
Xthdc dcp dcn cm cm 0 vdddc 0 dcop dcon nb vdddc 0 th
Cdcp dcop 0 {4f*wire*cscale}
Cdcn dcon 0 {4f*wire*cscale}
Edi di 0 inp inn 1
Edo do 0 outp outn 1
Eco co 0 value={(v(outp)+v(outn))/2}
* 1 pS a node to ground for the comparators' leakage-only trim nodes, as in slice_resolve
.options rshunt=1e12
.csparam vmid={vdd/2}
.csparam vddc={vdd}
.control
tran 0.2p 1500p
* bench phase fall of the third period (hold k), at the source: the lane places its sources'
* edges by t_s, so the driver's RC belongs inside t_s; slice clock edges around it
meas tran tfall when v(ck_emf)=$&vmid fall=4
meas tran thfall when v(thck)=$&vmid fall=4
meas tran threc when v(thck)=$&vmid rise=4
meas tran thfall2 when v(thck)=$&vmid fall=5
meas tran cmprise when v(cmpck)=$&vmid rise=4
meas tran cmpfall when v(cmpck)=$&vmid fall=4
* buffer gain and offset in track at DC: sweep the DC copy over +-100 mV
dc Vdc -0.1 0.1 0.2
let gdc = (v(dcop)[1]-v(dcon)[1]-v(dcop)[0]+v(dcon)[0])/0.2
let odc = (v(dcop)[1]-v(dcon)[1]+v(dcop)[0]-v(dcon)[0])/2
let cmdc = (v(dcop)[1]+v(dcon)[1]+v(dcop)[0]+v(dcon)[0])/4
setplot tran1
let g = dc1.gdc
let off = dc1.odc
let cmtr = dc1.cmdc
* held value 100 ps after the bench edge, the input it stands for, and when the pin had it
let tq = tfall + 100p
meas tran vh find v(do) at=$&tq
let xh = (vh - off)/g
meas tran tx when v(di)=$&xh rise=1
let ts = (tx - tfall)*1e12
let track = (thfall2 - threc)/250p*100
let cmpd = (cmprise - thfall)*1e12
let cmpf = (cmpfall - thfall)*1e12
meas tran cm find v(co) at=$&tq
let ped = (cm - cmtr)*1e3
* droop over the hold (input ramps away from the held value): 25 ps to 120 ps after the hold edge
let t1 = thfall + 25p
let t2 = thfall + 120p
meas tran vd1 find v(do) at=$&t1
meas tran vd2 find v(do) at=$&t2
* and over the hold before it, in the -100 mV plateau (a large held value)
meas tran thf3 when v(thck)=$&vmid fall=3
let t3 = thf3 + 25p
let t4 = thf3 + 120p
meas tran vd3 find v(do) at=$&t3
meas tran vd4 find v(do) at=$&t4
let droop = max(abs(vd2 - vd1), abs(vd4 - vd3))*1e3
* settling: last instant after the hold edge the output is 1 mV from its value at +100 ps
let tfin = thfall + 100p
meas tran vfin find v(do) at=$&tfin
let e = abs(v(do) - vfin)
meas tran tset when e=1m fall=last from=$&thfall to=$&tfin
let settle = (tset - thfall)*1e12
* power over four periods
meas tran ith avg i(Vth) from=400p to=1400p
meas tran icb avg i(Vcb) from=400p to=1400p
let pth = -ith*vddc*1e3
let pcb = -icb*vddc*1e3
let gain = g
let offmv = off*1e3
let cmv = cm
let cmtrv = cmtr
echo "t_s_ps = $&ts"
echo "track_pct = $&track"
echo "cmp_delay_ps = $&cmpd"
echo "cmp_fall_ps = $&cmpf"
echo "th_buf_gain = $&gain"
echo "th_buf_offset_mv = $&offmv"
echo "th_buf_out_cm = $&cmv"
echo "th_buf_out_cm_track = $&cmtrv"
meas tran thincm find v(vcm_in) at=$&tq
echo "th_in_cm = $&thincm"
echo "th_pedestal_cm_mv = $&ped"
echo "th_power_mw = $&pth"
echo "clkbuf_power_mw = $&pcb"
echo "settle_ps = $&settle"
echo "droop_mv = $&droop"
echo DONE
.endc
