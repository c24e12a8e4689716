* ladder (behavioural): the ideal reference ladder, same ports and name as analog/ladder.sp.
* Each tap is an ideal source at vcm_lad + k x 15 mV (k = +3 .. -3), in cal as in mission (the
* ladder has no cal state), with the transistor ladder's 4 pF (x cscale) of decoupling behind
* 10 ohm so a kick sees the same charge store.  nbias is unused (no current drawn).
.subckt ladder rp3 rp2 rp1 r0 rm1 rm2 rm3 vcm_lad nbias vdd vss
Bp3 ip3 vss V = V(vcm_lad,vss) + 0.045
Bp2 ip2 vss V = V(vcm_lad,vss) + 0.030
Bp1 ip1 vss V = V(vcm_lad,vss) + 0.015
B0  i0  vss V = V(vcm_lad,vss)
Bm1 im1 vss V = V(vcm_lad,vss) - 0.015
Bm2 im2 vss V = V(vcm_lad,vss) - 0.030
Bm3 im3 vss V = V(vcm_lad,vss) - 0.045
Rp3 ip3 rp3 10
Rp2 ip2 rp2 10
Rp1 ip1 rp1 10
R0  i0  r0  10
Rm1 im1 rm1 10
Rm2 im2 rm2 10
Rm3 im3 rm3 10
Cp3 rp3 vss {4p*cscale}
Cp2 rp2 vss {4p*cscale}
Cp1 rp1 vss {4p*cscale}
C0  r0  vss {4p*cscale}
Cm1 rm1 vss {4p*cscale}
Cm2 rm2 vss {4p*cscale}
Cm3 rm3 vss {4p*cscale}
.ends ladder
