* bias (behavioural): the ideal bias generator, same ports and name as analog/bias.sp.
* nb_*: the bench current into the bias unit's own diode (nmos_rvt, 5 fins at 10 uA a fin: the unit's
* density), copied to each output by an ideal buffer, since only a device at the corner gives the
* unit's voltage.  vcm_in: the CTLE output common mode, 5/7 vdd (the target of ctle.sp's stage-2
* CM loop; the transistor CTLE sits 1.9 mV above it at tt, 8.9 mV at ss, 0.8 mV below at ff).
* vcm_lad: vcm_in less the T&H follower Vgs, 0.273 V (th.sp at tt).  The transistor replicas track
* every corner.
* Each output is an ideal source behind 100 ohm with 2 pF (x cscale), as the transistor block's
* decoupling.
.subckt bias ibias nb_ctle nb_th nb_lad vcm_in vcm_lad vdd vss
Nm0 ibias ibias vss vss nmos_rvt nfin=5
Ebc nb_ctle vss ibias vss 1
Ebt nb_th vss ibias vss 1
Ebl nb_lad vss ibias vss 1
Bvi vi vss V = V(vdd,vss)*5/7
Rvi vi vcm_in 100
Cvi vcm_in vss {2p*cscale}
Bvl vl vss V = V(vcm_in,vss) - 0.273
Rvl vl vcm_lad 100
Cvl vcm_lad vss {2p*cscale}
.ends bias
