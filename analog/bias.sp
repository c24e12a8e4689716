* bias: the Topvane bias generator (ASAP7, 0.7 V).
* Ports: ibias    the bench current, 50 uA DC from vdd into this pin
*        nb_ctle nb_th nb_lad  the bias unit (docs/conventions.md): the gate voltage of a diode
*                 nmos_rvt nfin=2 at 20 uA; a sink of nfin=N on it carries about N x 10 uA
*        vcm_in   CTLE output common mode (replica), the T&H cal tie level (design review R1)
*        vcm_lad  T&H buffer output common mode (replica, fed from vcm_in), the ladder centre
*
* Bias unit: the bench current flows into one diode nmos_rvt of 5 fins, 10 uA a fin, the unit's
*   own density, so its gate is the unit's voltage exactly (fins in parallel are one device).  Each
*   nb_* is that gate through its own RC (gates draw no DC: no drop), so a block's tail cannot kick
*   another block's bias through the shared gate.
* vcm_in: a 1/26 replica of one CTLE half-circuit (analog/ctle.sp): load 84 x 26 ohm (x rscale),
*   input pair device nmos_slvt 680/26 = 26 fins with its gate at a replica of vtt (5/7 vdd, as
*   rx_term), tail nmos_rvt 260/26 = 10 fins on the bias unit, so the tail sees the same Vds as the
*   CTLE's and the replica's current is 1/26 of the CTLE's branch: vcm_in = vdd - Itail x RL.
* vcm_lad: a 1/2 replica of one T&H buffer side (analog/th.sp): follower nmos_slvt 40/2 = 20 fins
*   with its gate on vcm_in, sink nmos_rvt 22/2 = 11 fins on the bias unit: equal current density,
*   so vcm_lad = vcm_in - Vgs(follower) as in the T&H, output resistance 1/gm ~0.7 kohm.
* Both are decoupled (2 pF) to hold under the T&H cal tie (8 hold sides x 12 fF) and the ladder's
*   kickback; the ladder's centre draws no DC current from vcm_lad.
* Power at tt: bench 50 uA + vtt replica 10 uA + CTLE replica ~92 uA + T&H replica ~100 uA
*   = ~252 uA from vdd, ~0.18 mW (rx_term's own vtt divider, 0.07 mW, is outside this block).
.subckt bias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd vss
* --- the bias unit ---
Nm0 ibias ibias vss vss nmos_rvt nfin=5    $ 50 uA at 10 uA a fin: the unit's density
Rbc ibias nb_ctle {2k*rscale}              $ isolation: with 1 pF, a 2 ns filter per branch
Rbt ibias nb_th {2k*rscale}
Rbl ibias nb_lad {2k*rscale}
Cbc nb_ctle vss {1p*cscale}                $ holds the CTLE tails' gate (520 fins) against CM kicks
Cbt nb_th vss {1p*cscale}                  $ holds the T&H sinks' gate against clocked loads
Cbl nb_lad vss {1p*cscale}
* --- vtt replica: 5/7 vdd as rx_term, at 10 uA ---
Rvt1 vdd vtr {20k*rscale}                  $ 2:5, the rx_term ratio; 70 kohm keeps it to 7 uW
Rvt2 vtr vss {50k*rscale}
Cvt vtr vss {100f*cscale}                  $ quiet gate for the replica input device
* --- vcm_in: 1/26 replica of a CTLE half-circuit ---
Rrl vdd vcm_in {2184*rscale}               $ 84 ohm x 26: the CTLE load scaled
Nri vcm_in vtr srr vss nmos_slvt nfin=26   $ 680 / 26 fins at the CTLE's 3.5 uA a fin: same Vgs, so the tail's Vds matches
Nrt srr nb_ctle vss vss nmos_rvt nfin=10   $ 260 / 26 fins of tail on the bias unit: 1/26 of the branch current
Cvi vcm_in vss {2p*cscale}                 $ decoupling: the T&H cal tie (about 0.1 pF in all) moves it < 5 %
* --- vcm_lad: 1/2 replica of a T&H buffer side ---
Nfr vdd vcm_in vcm_lad vss nmos_slvt nfin=20  $ 40 / 2 fins: the follower at its own density
Nkr vcm_lad nb_th vss vss nmos_rvt nfin=11    $ 22 / 2 fins of sink on the bias unit: ~100 uA
Cvl vcm_lad vss {2p*cscale}                $ decoupling: the ladder ties its taps here on entering cal (upper and lower charges cancel)
* --- local wire loads ---
Cw1 vtr vss {0.15f*wire*cscale}
Cw2 srr vss {0.15f*wire*cscale}
.ends bias
