* th (behavioural): ideal model of analog/th.sp with the same ports and name, for closing the
* lane on behavioural blocks.  Figures from the transistor block at tt (th_ts, th_bw):
*   track when ck, delayed 5.5 ps (the local gate to the switch), is above vdd/2 and cal below:
*   0.35 kohm onto 14 fF a side (the CTLE sees the transistor's 13.9 fF while tracking); with
*   the behavioural clkbuf this holds the input at t_s ~22 ps as the transistors do (tt);
*   cal high: input open, hold nodes tied to calp (hp) and caln (hn) through 175 ohm;
*   buffer: gain 0.927 about the 0.50 V input common mode, output CM 0.2275 V, 0.35 kohm out
*   (the follower's 1/gm); supply current 0.43 mA from vdd (0.30 mW at 0.70 V).
* Not modelled: the track-start reset of the hold nodes (off in cal in the transistor block),
* charge injection, leakage.
.subckt th inp inn calp caln cal ck ckb outp outn nbias vdd vss
.model th_swm sw vt={vdd/2} vh=0.02 ron=175 roff=1e12
Eck k0 vss ck vss 2
Rk0 k0 k1 50
Tk k1 vss kd vss z0=50 td=5.5p
Rkd kd vss 50
S1p inp xp kd vss th_swm          $ closed while ck (delayed) high
S2p xp hp vdd cal th_swm          $ closed while cal low (control = vdd - cal)
S1n inn xn kd vss th_swm
S2n xn hn vdd cal th_swm
S3p calp hp cal vss th_swm        $ cal tie
S3n caln hn cal vss th_swm
Ch hp vss {14f*cscale}
Cn hn vss {14f*cscale}
Eop op vss value={0.2275 + 0.927*(v(hp,vss) - 0.5)}
Eon on vss value={0.2275 + 0.927*(v(hn,vss) - 0.5)}
Rop op outp 350
Ron on outn 350
Iq vdd vss 430u
Rnb nbias vss 1e12
Rck ckb vss 1e12
Cw1 xp vss {0.15f*wire*cscale}
Cw2 xn vss {0.15f*wire*cscale}
.ends th
