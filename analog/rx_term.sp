* rx_term: the 50 ohm receive termination of one Topvane lane.
* Ports: padp padn vtt vdd vss.
* Each pad sees 50 ohm (x rterm, +-10 % over corners) to vtt, and 150 fF (x cscale) of pad and ESD.
* vtt comes from an ideal resistor divider, vtt = 5/7 x vdd (0.500 V tt, 0.475 V ss, 0.525 V ff):
* the CTLE's input pair (nmos_slvt at about 3.5 uA a fin, Vgs about 0.26 V) then leaves its rvt
* tails about 0.24 V of Vds at tt. The bench transmitter's common mode equals vtt, so a data
* pattern draws no DC current from the divider; the decoupling holds vtt against common-mode
* currents (crosstalk, CTLE input) in the data band.
* The 15 fF wire load of each pad net belongs to the level above (rx_afe.sp).
.subckt rx_term padp padn vtt vdd vss
R1   padp vtt {50*rterm}       $ termination, half of 100 ohm differential
R2   padn vtt {50*rterm}       $ termination, half of 100 ohm differential
Cp   padp vss {150f*cscale}    $ pad and ESD, per the specification
Cn   padn vss {150f*cscale}    $ pad and ESD, per the specification
Rt   vdd  vtt {2k*rscale}      $ divider top: 7 kohm total keeps the divider at 70 uW (tt)
Rb   vtt  vss {5k*rscale}      $ divider bottom: vtt = 5/7 vdd, independent of rscale
Cdec vtt  vss {10p*cscale}     $ decoupling: 2 ohm at 8 GHz, far under the 25 ohm common-mode load
Cw   vtt  vss {0.15f*wire*cscale}  $ local wire load
.ends
