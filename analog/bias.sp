* bias: the Topvane bias generator (ASAP7, 0.7 V).
* Ports: ibias    the bench current, 50 uA DC from vdd into this pin
*        nb_ctle nb_th nb_lad  the bias unit (doc/conventions.md): the gate voltage of a diode
*                 nmos_rvt nfin=2 at 20 uA; a sink of nfin=N on it carries about N x 10 uA
*        vcm_in   CTLE output common mode (replica), the input of the vcm_lad replica (the T&H's cal
*                 level now comes from cal_ref, on 5/7 vdd like the CTLE's CM loop: R1, G3)
*        vcm_lad  T&H buffer output common mode (replica, fed from vcm_in), the ladder centre
*
* Bias unit: the bench current flows into one diode nmos_rvt of 5 fins, 10 uA a fin, the unit's
*   own density, so its gate is the unit's voltage exactly (fins in parallel are one device).  Each
*   nb_* is that gate through its own RC (gates draw no DC: no drop), so a block's tail cannot kick
*   another block's bias through the shared gate.
* vcm_in: a replica of the two-stage CTLE's output common mode (analog/ctle.sp).
*   Stage 1: a 1/13 replica of one stage-1 half-circuit: load 168 x 13 ohm (x rscale), input pair
*   device nmos_slvt 340/13 = 26 fins with its gate at a replica of vtt (5/7 vdd, as rx_term), tail
*   nmos_rvt 132/13 = 10 fins on the bias unit; its output vcm1 is stage 1's output CM.
*   Stage 2: a 1/20 replica of one stage-2 half-circuit: load 75 x 20 ohm, input nmos_slvt 320/20 =
*   16 fins on vcm1, tail nmos_rvt 300/20 = 15 fins on its own copy of the CTLE's CM loop (the same
*   OTA, its reference vtr = 5/7 vdd from the same 20k:50k ratio), so the replica carries the same
*   loop error as the CTLE's stage 2 at every corner: vcm_in = the CTLE's output CM.
* vcm_lad: a 1/2 replica of one T&H buffer side (analog/th.sp): follower nmos_slvt 40/2 = 20 fins
*   with its gate on vcm_in, sink nmos_rvt 22/2 = 11 fins on the bias unit: equal current density,
*   so vcm_lad = vcm_in - Vgs(follower) as in the T&H, output resistance 1/gm ~0.7 kohm.
* Both are decoupled (2 pF): vcm_lad against the ladder's kickback, vcm_in as the quiet gate of the
*   vcm_lad replica; the ladder's centre draws no DC current from vcm_lad.
* Power at tt: bench 50 uA + vtt replica 10 uA + CTLE replicas ~92 + ~134 + 20 uA (OTA)
*   + T&H replica ~100 uA = ~406 uA from vdd, ~0.28 mW (rx_term's own vtt divider, 0.07 mW, is outside this block).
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
* --- vcm_in: replica of the CTLE's two stages ---
Rrl vdd vcm1 {2184*rscale}                 $ stage 1: 168 ohm x 13, the CTLE load scaled
Nri vcm1 vtr srr vss nmos_slvt nfin=26     $ 340 / 13 fins at the CTLE's 3.5 uA a fin: same Vgs, so the tail's Vds matches
Nrt srr nb_ctle vss vss nmos_rvt nfin=10   $ 132 / 13 fins of tail on the bias unit: 1/13 of the branch current
Cv1 vcm1 vss {200f*cscale}                 $ quiet gate for the stage-2 replica
Rr2 vdd vcm_in {1500*rscale}               $ stage 2: 75 ohm x 20, the CTLE load scaled
Nr2 vcm_in vcm1 sr2 vss nmos_slvt nfin=16  $ 320 / 20 fins on stage 1's replica output, as the CTLE's pair on stage 1's outputs
Nt2 sr2 cmr vss vss nmos_rvt nfin=15       $ 300 / 20 fins of tail on the replica CM loop's gate
N9r cdr vcm_in ctr vss nmos_rvt nfin=4 nf=200  $ the CTLE's CM-loop OTA, device for device (its sense side on the replica output)
N10r cmr vtr ctr vss nmos_rvt nfin=4 nf=200    $ reference side on 5/7 vdd
N11r ctr nb_ctle vss vss nmos_rvt nfin=2   $ OTA tail, one bias unit
N12r cdr cdr mdr vdd pmos_slvt nfin=4 nf=32  $ mirror diode
N13r cmr cdr mgr vdd pmos_slvt nfin=4 nf=32  $ mirror output
Rmdr vdd mdr {5k*rscale}                   $ degeneration, as the CTLE's
Rmgr vdd mgr {5k*rscale}
Ccr cmr vss {4p*cscale}                    $ the loop's dominant pole: 4 pF puts it well under the 2 pF output's pole (about 50 MHz) at the larger pair's gm
Cvi vcm_in vss {2p*cscale}                 $ decoupling: a quiet gate for the vcm_lad replica
* --- vcm_lad: 1/2 replica of a T&H buffer side ---
Nfr vdd vcm_in vcm_lad vss nmos_slvt nfin=20  $ 40 / 2 fins: the follower at its own density
Nkr vcm_lad nb_th vss vss nmos_rvt nfin=11    $ 22 / 2 fins of sink on the bias unit: ~100 uA
Cvl vcm_lad vss {2p*cscale}                $ decoupling: the ladder servo's reference against kickback
* --- local wire loads ---
Cw1 vtr vss {0.15f*wire*cscale}
Cw2 srr vss {0.15f*wire*cscale}
Cw3 sr2 vss {0.15f*wire*cscale}
Cw4 cmr vss {0.15f*wire*cscale}
Cw5 cdr vss {0.15f*wire*cscale}
Cw6 ctr vss {0.15f*wire*cscale}
Cw7 vcm1 vss {0.15f*wire*cscale}
Cw8 mdr vss {0.15f*wire*cscale}
Cw9 mgr vss {0.15f*wire*cscale}
.ends bias
