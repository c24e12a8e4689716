* th: one slice's track-and-hold with buffer (Topvane, ASAP7, 0.7 V).
* Ports: inp inn  T&H inputs = CTLE outputs (CM 0.45..0.55 V, designed at 0.50 V)
*        calp caln the calibration level from cal_ref (design review G3): in cal hp is tied to
*                 calp and hn to caln, (j-4) x 30 mV differential on the mission CM (5/7 vdd, R1)
*        cal      1 = input switches open, hold sides tied to calp / caln, track-start reset off
*        ck ckb   thck/thckb from clkbuf: ck high tracks, ck low holds
*        outp outn buffer outputs, CM = vcm_lad (about 0.23 V tt), each loaded by
*                 4 fF wire + 7 comparator inputs in adc_slice
*        nbias    bias unit gate (nmos_rvt nfin=2 at 20 uA): each sink fin ~ 10 uA
* Sampling: a CMOS transmission gate onto a 10 fF hold cap per side (12.9 fF on the node with
* parasitics: kT/C 0.57 mV a side, 0.80 mV differential at tt).  At 0.5 V input the pmos
* (Vsg 0.5 V) carries the switch; the nmos (Vgs 0.2 V) adds conduction for the low half of the
* swing.  The switch gates are driven by local gates that also apply cal, so the hold edge is
* one gate after thck/thckb.  Each track phase starts with a short reset of the differential
* hold voltage (see below).  Track bandwidth 49 GHz from the pins (th_bw, tt).
* Cal: the switch gates are static (gp high, gn low) and the first stage of the local delay is
* NOR(ck, cal), so the track-start reset stays off: it would short hp to hn at every track start
* and collapse the calibration level each cycle.  The hold nodes then sit on calp / caln through
* the tie while the clocks run.
* Buffer: nmos slvt source follower at ~5 uA a fin (Vgs ~0.27 V) gives an output CM of
* ~0.23 V from a 0.50 V input, inside the 0.20..0.30 V window for vcm_lad.
.subckt th inp inn calp caln cal ck ckb outp outn nbias vdd vss
* --- cal decode (static) ---
Ncbp calb cal vdd vdd pmos_lvt nfin=1   $ static inverter, speed irrelevant
Ncbn calb cal vss vss nmos_lvt nfin=1
* --- track-start reset (design review R7): for the first ~4 gate delays of each track phase
* the input switches stay open and a switch shorts hp to hn, so a track start loads the CTLE
* with the present line value only, never with the value held one period before (that kick
* would reach the tracking neighbour as ISI 3 UI back, which no FFE/DFE tap covers) ---
* x1 = NOR(ck, cal): low in cal, so x3 = 0 holds rstb high (reset off); in mission as the inverter
* it was on its falling edge (ck rises: the reset's timing), its rise (after the hold edge) through
* the series pair is slower and harmless (the next track start is > 100 ps away)
Nx1c x1c cal vdd vdd pmos_slvt nfin=4   $ series pmos on cal: 4 fins so the pair is near the old 2-fin pull-up
Nx1p x1 ck x1c vdd pmos_slvt nfin=2     $ x1..x4: local delay of ck, ~3-5 ps a stage (ck's load unchanged)
Nx1n x1 ck vss vss nmos_slvt nfin=2
Nx1k x1 cal vss vss nmos_lvt nfin=1     $ cal pull-down, static
Nx2p x2 x1 vdd vdd pmos_slvt nfin=2
Nx2n x2 x1 vss vss nmos_slvt nfin=2
Nx3p x3 x2 vdd vdd pmos_slvt nfin=2
Nx3n x3 x2 vss vss nmos_slvt nfin=2
Nx4p x4 x3 vdd vdd pmos_slvt nfin=2
Nx4n x4 x3 vss vss nmos_slvt nfin=2
* rstb = NAND(ck, x3): low from ck's rise until x3 falls (~3 stages, long enough for a full
* reset: a shorter, partial one left more memory than none); rst = INV(rstb)
Nrbp1 rstb ck vdd vdd pmos_slvt nfin=4
Nrbp2 rstb x3 vdd vdd pmos_slvt nfin=4  $ ends the pulse: drives the 16-fin reset pmos
Nrbn1 rstb ck xr vss nmos_slvt nfin=6
Nrbn2 xr x3 vss vss nmos_slvt nfin=6
Nrip rst rstb vdd vdd pmos_slvt nfin=3
Nrin rst rstb vss vss nmos_slvt nfin=3
* --- switch gate drivers ---
* gp = NAND3(ck, x4, calb): low (pmos on) while tracking after the reset; rises at the hold
* edge through the 16-fin ck pull-up (32 switch + 5 dummy fins a side, ~3 ps).
Ngp1 gp ck vdd vdd pmos_slvt nfin=16
Ngp3 gp x4 vdd vdd pmos_slvt nfin=4     $ NAND3 leg; the hold edge comes through Ngp1
Ngp2 gp calb vdd vdd pmos_lvt nfin=2    $ only moves in cal, small
Ngn1 gp ck xg vss nmos_slvt nfin=12     $ series triple: pulls gp low at track start
Ngn3 xg x4 xh vss nmos_slvt nfin=12
Ngn2 xh calb vss vss nmos_slvt nfin=12
* gn = NOR3(ckb, x3, cal): high (nmos on) while tracking after the reset; falls at the hold edge.
Nnp1 yg cal vdd vdd pmos_slvt nfin=6     $ series triple pulls gn up at track start
Nnp3 yh x3 yg vdd pmos_slvt nfin=6
Nnp2 gn ckb yh vdd pmos_slvt nfin=6
Nnn1 gn ckb vss vss nmos_slvt nfin=4     $ hold edge: drives 10 switch + 28 dummy fins (~1.5 fF)
Nnn3 gn x3 vss vss nmos_slvt nfin=2
Nnn2 gn cal vss vss nmos_lvt nfin=1      $ only moves in cal, small
* reset switch hp-hn: ~0.5 kohm into the ~6.5 fF differential hold cap, ~3.5 ps; the ~16 ps
* pulse leaves < 1 % of the old held value
Nrsp hp rstb hn vdd pmos_slvt nfin=16
Nrsn hp rst hn vss nmos_slvt nfin=6
* --- input switches: ~0.26 kohm on (pmos ~9 kohm a fin at Vsg 0.5 V), R x Chold ~3.3 ps;
* 32 fins rather than 24 so a step-rich input is held within 1 mV (th_r4) ---
Nspp inp gp hp vdd pmos_slvt nfin=32    $ main switch at Vsg 0.5 V
Nsnp inp gn hp vss nmos_slvt nfin=10     $ helps below 0.5 V, balances clock feedthrough
Nspn inn gp hn vdd pmos_slvt nfin=32
Nsnn inn gn hn vss nmos_slvt nfin=10
* --- dummies, source and drain on the hold node, on the opposite gate: they take up the
* channel charge the switch releases at the hold edge, so the held common mode stays within
* ~5 mV of the tracking one (a DC replica of the buffer then gives vcm_lad).  The pmos dummy,
* 14 of 32 fins, is tuned so the held gain equals the DC track gain within 0.25 % (th_r4) ---
Ndpp hp gn hp vdd pmos_slvt nfin=14
Ndnp hp gp hp vss nmos_slvt nfin=5
Ndpn hn gn hn vdd pmos_slvt nfin=14
Ndnn hn gp hn vss nmos_slvt nfin=5
* --- cal tie to calp / caln: transmission gates.  The pmos carries the 0.45..0.55 V level (lvt,
*     10.6 kohm a fin at Vsg 0.5 V, tt); the nmos (Vgs 0.2 V, 210 kohm a fin) only balances.
*     4 fins: 2.6 kohm into the 12.9 fF hold node, 34 ps, beside cal_ref's line (its mux's
*     0.74 kohm into 4 hold sides, 15 fF of wire and the mux's junctions), so the hold node is
*     within 0.25 mV of a new level 0.45 ns after a cal_thr change at tt, 0.70 ns at ss
*     (cal_levels), inside the 875 ps before offset_cal's first summed word (2 fins here and 8 in
*     cal_ref's mux left it 1.1 ns at ss).  Off in mission: their junctions are part of the hold
*     node's 2.9 fF of parasitics (the 2-fin tie's 0.2 fF less: th_bw), and their leakage of its
*     droop (about 0.4 nA at tt from the line parked at vdd: 4 uV over a hold) ---
Ntpp calp calb hp vdd pmos_lvt nfin=4
Ntnp calp cal hp vss nmos_lvt nfin=4
Ntpn caln calb hn vdd pmos_lvt nfin=4
Ntnn caln cal hn vss nmos_lvt nfin=4
* --- hold caps: 10 fF + ~2.9 fF of switch, dummy, reset, tie and follower parasitics a side;
* sized for kT/C <= 0.6 mV a side (sqrt(kT/12.9f) = 0.57 mV at 25 C); a larger cap would slow
* the CTLE output (400 ohm x (15 fF + 2 tracking slices)) and enlarge the track-start kick ---
Chp hp vss {10f*cscale}
Chn hn vss {10f*cscale}
* --- buffer: source followers, 40 fins at ~5 uA a fin: gm ~2.9 mS, ~4 ps into 11 fF + own;
* within 1 mV 6 ps after the hold edge (th_ts, tt), 10 ps at ss ---
Nfp vdd hp outp vss nmos_slvt nfin=40
Nfn vdd hn outn vss nmos_slvt nfin=40
* sinks on the bias unit: 22 fins x ~9 uA at Vds 0.23 V = ~200 uA a side
Nkp outp nbias vss vss nmos_rvt nfin=22
Nkn outn nbias vss vss nmos_rvt nfin=22
* --- local wire loads ---
Cw1 gp vss {0.15f*wire*cscale}
Cw2 gn vss {0.15f*wire*cscale}
Cw3 hp vss {0.15f*wire*cscale}
Cw4 hn vss {0.15f*wire*cscale}
Cw5 calb vss {0.15f*wire*cscale}
Cw6 xg vss {0.15f*wire*cscale}
Cw7 yg vss {0.15f*wire*cscale}
Cw8 x1 vss {0.15f*wire*cscale}
Cw9 x2 vss {0.15f*wire*cscale}
Cw10 x3 vss {0.15f*wire*cscale}
Cw11 x4 vss {0.15f*wire*cscale}
Cw12 rstb vss {0.15f*wire*cscale}
Cw13 rst vss {0.15f*wire*cscale}
Cw14 xr vss {0.15f*wire*cscale}
Cw15 xh vss {0.15f*wire*cscale}
Cw16 yh vss {0.15f*wire*cscale}
Cw17 x1c vss {0.15f*wire*cscale}
* ---- generated by benches/diffusion.py: drain and source capacitance, do not edit ----
* fins x 0.0153 fF; a device property, not a passive: no cscale, no wire
Cdiffusion_calb calb vss 0.0306f   $ 2 fins
Cdiffusion_x1c  x1c  vss 0.0918f   $ 6 fins
Cdiffusion_x1   x1   vss 0.0765f   $ 5 fins
Cdiffusion_x2   x2   vss 0.0612f   $ 4 fins
Cdiffusion_x3   x3   vss 0.0612f   $ 4 fins
Cdiffusion_x4   x4   vss 0.0612f   $ 4 fins
Cdiffusion_rstb rstb vss 0.2142f   $ 14 fins
Cdiffusion_xr   xr   vss 0.1836f   $ 12 fins
Cdiffusion_rst  rst  vss 0.0918f   $ 6 fins
Cdiffusion_gp   gp   vss 0.5202f   $ 34 fins
Cdiffusion_xg   xg   vss 0.3672f   $ 24 fins
Cdiffusion_xh   xh   vss 0.3672f   $ 24 fins
Cdiffusion_yg   yg   vss 0.1836f   $ 12 fins
Cdiffusion_yh   yh   vss 0.1836f   $ 12 fins
Cdiffusion_gn   gn   vss 0.1989f   $ 13 fins
Cdiffusion_hp   hp   vss 1.683f    $ 110 fins
Cdiffusion_hn   hn   vss 1.683f    $ 110 fins
Cdiffusion_inp  inp  vss 0.6426f   $ 42 fins
Cdiffusion_inn  inn  vss 0.6426f   $ 42 fins
Cdiffusion_calp calp vss 0.1224f   $ 8 fins
Cdiffusion_caln caln vss 0.1224f   $ 8 fins
Cdiffusion_outp outp vss 0.9486f   $ 62 fins
Cdiffusion_outn outn vss 0.9486f   $ 62 fins
* ---- end of the section generated by benches/diffusion.py ----
.ends th
