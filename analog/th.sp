* th: one slice's track-and-hold with buffer (Topvane, ASAP7, 0.7 V).
* Ports: inp inn  T&H inputs = CTLE outputs (CM 0.45..0.55 V, designed at 0.50 V)
*        vcm_in   CTLE output CM replica (bias.sp), the tie level in cal (R1)
*        cal      1 = input switches open, both hold sides tied to vcm_in
*        ck ckb   thck/thckb from clkbuf: ck high tracks, ck low holds
*        outp outn buffer outputs, CM = vcm_lad (about 0.23 V tt), each loaded by
*                 4 fF wire + 7 comparator inputs in adc_slice
*        nbias    bias unit gate (nmos_rvt nfin=2 at 20 uA): each sink fin ~ 10 uA
* Sampling: a CMOS transmission gate onto a 10 fF hold cap per side.  At 0.5 V input the
* pmos (Vsg 0.5 V) carries the switch; the nmos (Vgs 0.2 V) adds conduction for the low
* half of the swing.  The switch gates are driven by local gates that also apply cal, so
* the hold edge is one gate after thck/thckb.
* Buffer: nmos slvt source follower at ~5 uA a fin (Vgs ~0.27 V) gives an output CM of
* ~0.23 V from a 0.50 V input, inside the 0.20..0.30 V window for vcm_lad.
.subckt th inp inn vcm_in cal ck ckb outp outn nbias vdd vss
* --- cal decode (static) ---
Ncbp calb cal vdd vdd pmos_lvt nfin=1   $ static inverter, speed irrelevant
Ncbn calb cal vss vss nmos_lvt nfin=1
* --- track-start reset (design review R7): for the first ~2 gate delays of each track phase
* the input switches stay open and a switch shorts hp to hn, so a track start loads the CTLE
* with the present line value only, never with the value held one period before (that kick
* would reach the tracking neighbour as ISI 3 UI back, which no FFE/DFE tap covers) ---
Nx1p x1 ck vdd vdd pmos_slvt nfin=2     $ x1, x2: local delay of ck, ~3 ps a stage
Nx1n x1 ck vss vss nmos_slvt nfin=2
Nx2p x2 x1 vdd vdd pmos_slvt nfin=2
Nx2n x2 x1 vss vss nmos_slvt nfin=2
* rstb = NAND(ck, x1): low from ck's rise until x1 falls; rst = INV(rstb)
Nrbp1 rstb ck vdd vdd pmos_slvt nfin=4
Nrbp2 rstb x1 vdd vdd pmos_slvt nfin=4  $ ends the pulse: drives the 16-fin reset pmos
Nrbn1 rstb ck xr vss nmos_slvt nfin=6
Nrbn2 xr x1 vss vss nmos_slvt nfin=6
Nrip rst rstb vdd vdd pmos_slvt nfin=3
Nrin rst rstb vss vss nmos_slvt nfin=3
* --- switch gate drivers ---
* gp = NAND3(ck, x2, calb): low (pmos on) while tracking after the reset; rises at the hold
* edge through the 16-fin ck pull-up (pulls up 32 switch + 10 dummy fins a side in ~3 ps).
Ngp1 gp ck vdd vdd pmos_slvt nfin=16
Ngp3 gp x2 vdd vdd pmos_slvt nfin=4     $ ends the track at the reset's start (ck low first)
Ngp2 gp calb vdd vdd pmos_lvt nfin=2    $ only moves in cal, small
Ngn1 gp ck xg vss nmos_slvt nfin=12     $ series triple: pulls gp low at track start
Ngn3 xg x2 xh vss nmos_slvt nfin=12
Ngn2 xh calb vss vss nmos_slvt nfin=12
* gn = NOR3(ckb, x1, cal): high (nmos on) while tracking after the reset; falls at the hold edge.
Nnp1 yg cal vdd vdd pmos_slvt nfin=6     $ series triple pulls gn up at track start
Nnp3 yh x1 yg vdd pmos_slvt nfin=6
Nnp2 gn ckb yh vdd pmos_slvt nfin=6
Nnn1 gn ckb vss vss nmos_slvt nfin=4     $ hold edge: drives 10 switch + 28 dummy fins (~1.5 fF)
Nnn3 gn x1 vss vss nmos_slvt nfin=2
Nnn2 gn cal vss vss nmos_lvt nfin=1      $ only moves in cal, small
* reset switch hp-hn: ~0.5 kohm into the 6.5 fF differential hold cap, ~3 ps
Nrsp hp rstb hn vdd pmos_slvt nfin=16
Nrsn hp rst hn vss nmos_slvt nfin=6
* --- input switches: ~0.35 kohm on (pmos 24 fins ~9 kohm/fin), R x Chold ~4 ps ---
Nspp inp gp hp vdd pmos_slvt nfin=32    $ main switch at Vsg 0.5 V
Nsnp inp gn hp vss nmos_slvt nfin=10     $ helps below 0.5 V, balances clock feedthrough
Nspn inn gp hn vdd pmos_slvt nfin=32
Nsnn inn gn hn vss nmos_slvt nfin=10
* --- half-size dummies, source and drain on the hold node, on the opposite gate: they take up
* the channel charge the switch releases at the hold edge, so the held common mode stays near
* the tracking one (a DC replica of the buffer then gives vcm_lad) ---
Ndpp hp gn hp vdd pmos_slvt nfin=14
Ndnp hp gp hp vss nmos_slvt nfin=5
Ndpn hn gn hn vdd pmos_slvt nfin=14
Ndnn hn gp hn vss nmos_slvt nfin=5
* --- cal tie to vcm_in: small transmission gates, settle over the long cal time ---
Ntpp vcm_in calb hp vdd pmos_lvt nfin=2
Ntnp vcm_in cal hp vss nmos_lvt nfin=2
Ntpn vcm_in calb hn vdd pmos_lvt nfin=2
Ntnn vcm_in cal hn vss nmos_lvt nfin=2
* --- hold caps: 10 fF + ~2 fF of switch, tie and follower parasitics per side ---
* kT/C per side sqrt(kT/12f) = 0.59 mV at 25 C
Chp hp vss {10f*cscale}
Chn hn vss {10f*cscale}
* --- buffer: source followers, 40 fins at ~5 uA a fin: gm ~2.9 mS, ~4 ps into 15 fF ---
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
Cw12 rstb vss {0.15f*wire*cscale}
Cw13 rst vss {0.15f*wire*cscale}
Cw14 xr vss {0.15f*wire*cscale}
Cw15 xh vss {0.15f*wire*cscale}
Cw16 yh vss {0.15f*wire*cscale}
.ends th
