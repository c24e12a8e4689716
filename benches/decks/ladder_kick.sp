* ladder_kick: kickback of 8 StrongARM inputs on one ladder tap, and how fast the tap returns.
* Each tap feeds 8 comparator inputs (refp or refn of 4 slices x 2 comparators).  A StrongARM input
* kicks its source through the input device's gate-drain charge: modelled as 8 x 0.5 fF from the tap
* to an edge of vdd (10 ps), falling at evaluation (100 ps) and rising at reset (250 ps).  All 8
* together is the worst case (in the ADC the 4 slices kick 62.5 ps apart).  The kicked tap is rp3,
* the one farthest from the centre.  The tap carries its 15 fF of wire (level above); nbias from
* the bias unit's diode; vcm_lad from bias.sp.  ladder_recover_ps is the time from the start of
* the evaluation edge until the tap is back (and stays) within 1 mV of its value before the kick.
Vdd vdd 0 {vdd}
Ibu vdd nb 20u
Nbu nb nb 0 0 nmos_rvt nfin=2
Ib vdd ibias 50u
Xbias ibias nbc nbt nbl vcm_in vcm_lad vdd 0 bias
Xlad rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nb vdd 0 ladder
Cw_rp3 rp3 0 {15f*wire*cscale}
Cw_rp2 rp2 0 {15f*wire*cscale}
Cw_rp1 rp1 0 {15f*wire*cscale}
Cw_r0 r0 0 {15f*wire*cscale}
Cw_rm1 rm1 0 {15f*wire*cscale}
Cw_rm2 rm2 0 {15f*wire*cscale}
Cw_rm3 rm3 0 {15f*wire*cscale}
Vk kd 0 pulse({vdd} 0 100p 10p 10p 140p 1n)
Ck rp3 kd 4f                                  $ 8 comparator inputs x 0.5 fF (device charge, not scaled)
.control
tran 0.25p 400p
let v0 = v(rp3)[0]
let dev = (v(rp3) - v0)*1000
let pk = vecmax(abs(dev))
let n = length(time)
let tl = 100p
let i = 0
while i < n
  if time[i] > 100p
    if time[i] < 245p
      if abs(dev[i]) > 1
        let tl = time[i]
      end
    end
  end
  let i = i + 1
end
let rec = (tl - 100p)*1e12
let d2 = (v(rp2) - v(rp2)[0])*1000
let pk2 = vecmax(abs(d2))
echo "ladder_kick_peak_mv = $&pk"
echo "ladder_kick_neighbour_mv = $&pk2"
echo "ladder_recover_ps = $&rec"
echo DONE
.endc
