* fe_pulse: pulse responses of the front end at the ADC input (CTLE output = T&H input).
* Run with the channel:  benches/spice.py benches/decks/fe_pulse.sp --include channel/channel_16db.sp
* Four copies of one circuit, each its own channel_16db, far-end loads, rx_term, ctle and bias
* (as topvane_bench.py's pulse_deck): copy v drives the victim with one 1 among 0s (8 zeros, the 1,
* then 0s), copies a and b drive aggressor 1 or 2 with the same pulse while the other pairs sit
* quiet at the 0 level.  Bench transmitter (benches/stimulus.py): 400 mVppd into 100 ohm (EMF
* +-0.2 V a side about vtt), 15 ps 10-90 % (18.75 ps linear ramps), 50 ohm and 150 fF (x cscale) a
* side; its common mode is the corner's vtt, from a second, unloaded rx_term.  The neighbours' far
* ends: 50 ohm (x rterm) to vtt and 150 fF (x cscale) a side.  Each CTLE output carries the four
* T&Hs' load when two track (50 fF x cscale) and the front-end wire (15 fF x wire x cscale).
* Figures (mV, at the ADC input, differential; a cursor is the response to a +-1 symbol, i.e.
* half the pulse's rise over the 0 level, as the lane's fitted cursors):
*   fe_h0_mv       cursor at the best instant (the pulse's peak), fe_t_best_ps its time after the
*                  pulse bit leaves the transmitter
*   fe_hm1_mv, fe_h1_mv, fe_h2_mv   one UI before, one and two UI after
*   fe_long_run_mv  the level of a long run: the 0 level before the pulse (a DC state, the offset
*                  loop held balanced), sign turned
*   fe_long_run_over_h0  their ratio (clipping in the top code begins at +90 mV)
*   fe_run_38ui_mv  the level a run of 38 ones reaches from the balanced state (a fourth copy, r,
*                  whose EMF is 0 at the operating point and steps to +0.2 V at t = 0; read at
*                  2.375 ns), fe_run_38ui_over_h0 its ratio to h0: below the DC state by the
*                  channel's slow settling (PRBS31's longest run is 31 UI).
* The DC state and every copy's operating point have the CTLE's offset loop held at its balanced
* point, as mean-zero data keeps it (analog/ctle.sp's own .ic on its OTA's inputs).
*   fe_xtalk_a_mv, fe_xtalk_b_mv  each aggressor's largest |crosstalk| within +-0.5 UI of the
*                  victim's best instant (its pulse, also as a +-1 symbol), fe_xtalk_peak_sum_mv
*                  their sum
* Writes fe_pulse.txt (wr_singlescale, no header): time (s), then the victim's, aggressor 1's and
* aggressor 2's responses as +-1 symbols (mV, the 0 level removed); the pulse bit leaves the
* transmitter at 700 ps.
Vdd   vsup 0 {vdd}
Vddr  vddr 0 {vdd}
Xvttref vrp vrn vttref vddr 0 rx_term
* --- the pulse EMF (a side, about vtt): bit 8 of the pattern, t0 = 200 ps, UI 62.5 ps ---
Vpls  pls 0 PWL(0 -0.2 690.625p -0.2 709.375p 0.2 753.125p 0.2 771.875p -0.2 10n -0.2)
Vqui  qui 0 -0.2
Vrun  run 0 PWL(0 0 18.75p 0.2 10n 0.2)
.subckt fe_tx emf vcm op on vss
* one bench transmitter pair: EMF +-emf about vcm, 50 ohm and 150 fF (x cscale) a side
E1 ep vss vcm vss 1
Ep xp ep emf vss 1
En xn ep emf vss -1
Rp xp op 50
Rn xn on 50
Cp op vss {150f*cscale}
Cn on vss {150f*cscale}
.ends fe_tx
.subckt fe_copy ea1 ev ea2 vttref vsup cop con
* one copy of the front end's pulse circuit: three transmitters, the channel, far-end loads,
* rx_term, ctle with its T&H and wire loads, and its own bias from the 50 uA bench current
Xt1 ea1 vttref t1p t1n 0 fe_tx
Xtv ev vttref tvp tvn 0 fe_tx
Xt2 ea2 vttref t2p t2n 0 fe_tx
Xch t1p t1n tvp tvn t2p t2n r1p r1n padp padn r2p r2n 0 channel_16db
R1p r1p vttref {50*rterm}
R1n r1n vttref {50*rterm}
C1p r1p 0 {150f*cscale}
C1n r1n 0 {150f*cscale}
R2p r2p vttref {50*rterm}
R2n r2n vttref {50*rterm}
C2p r2p 0 {150f*cscale}
C2n r2n 0 {150f*cscale}
Ib vsup ibias 50u
Xterm padp padn vtt vsup 0 rx_term
Xctle padp padn cop con nb_ctle vsup 0 ctle
Xbias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vsup 0 bias
Cthp cop 0 {50f*cscale}
Cthn con 0 {50f*cscale}
Cwp cop 0 {15f*wire*cscale}
Cwn con 0 {15f*wire*cscale}
Cwpp padp 0 {15f*wire*cscale}
Cwpn padn 0 {15f*wire*cscale}
.ends fe_copy
Xv qui pls qui vttref vsup vp vn fe_copy
Xa pls qui qui vttref vsup ap an fe_copy
Xb qui qui pls vttref vsup bp bn fe_copy
Xr qui run qui vttref vsup rp rn fe_copy
.control
set num_threads=1
tran 0.5p 2.4n 0 1p
let dv = (v(vp)-v(vn))*1000
let da = (v(ap)-v(an))*1000
let db = (v(bp)-v(bn))*1000
meas tran m_basev avg dv from=0 to=600p
meas tran m_basea avg da from=0 to=600p
meas tran m_baseb avg db from=0 to=600p
let rv = (dv - m_basev)/2
let ra = (da - m_basea)/2
let rb = (db - m_baseb)/2
meas tran m_tpk max_at rv from=800p to=2.2n
meas tran m_h0 max rv from=800p to=2.2n
let tm1 = m_tpk - 62.5p
let tp1 = m_tpk + 62.5p
let tp2 = m_tpk + 125p
let tlo = m_tpk - 31.25p
let thi = m_tpk + 31.25p
meas tran m_hm1 find rv at=$&tm1
meas tran m_h1 find rv at=$&tp1
meas tran m_h2 find rv at=$&tp2
meas tran m_amax max ra from=$&tlo to=$&thi
meas tran m_amin min ra from=$&tlo to=$&thi
meas tran m_bmax max rb from=$&tlo to=$&thi
meas tran m_bmin min rb from=$&tlo to=$&thi
let xa = m_amax
if abs(m_amin) > abs(m_amax)
  let xa = abs(m_amin)
end
let xb = m_bmax
if abs(m_bmin) > abs(m_bmax)
  let xb = abs(m_bmin)
end
let xs = xa + xb
let lr = -m_basev
let lrh = lr/m_h0
let dr = (v(rp)-v(rn))*1000
meas tran m_run0 find dr at=0
meas tran m_run38 find dr at=2.375n
let r38 = m_run38 - m_run0
let r38h = r38/m_h0
let tb = (m_tpk - 700p)*1e12
let h1h0 = m_h1/m_h0
echo "fe_h0_mv = $&m_h0"
echo "fe_hm1_mv = $&m_hm1"
echo "fe_h1_mv = $&m_h1"
echo "fe_h2_mv = $&m_h2"
echo "fe_h1_over_h0 = $&h1h0"
echo "fe_long_run_mv = $&lr"
echo "fe_long_run_over_h0 = $&lrh"
echo "fe_run_38ui_mv = $&r38"
echo "fe_run_38ui_over_h0 = $&r38h"
echo "fe_t_best_ps = $&tb"
echo "fe_xtalk_a_mv = $&xa"
echo "fe_xtalk_b_mv = $&xb"
echo "fe_xtalk_peak_sum_mv = $&xs"
set wr_singlescale
wrdata fe_pulse.txt rv ra rb
let ocm = mean((v(vp)+v(vn))/2)
echo "fe_out_cm = $&ocm"
echo DONE
.endc
