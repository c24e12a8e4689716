* rx_term (behavioural): the termination is ideal resistors and capacitors already, so the
* behavioural model is the same network as analog/rx_term.sp (same ports and subckt name).
* Ports: padp padn vtt vdd vss.  vtt = 5/7 vdd from a 7 kohm divider, decoupled by 10 pF.
.subckt rx_term padp padn vtt vdd vss
R1   padp vtt {50*rterm}       $ termination, half of 100 ohm differential
R2   padn vtt {50*rterm}       $ termination, half of 100 ohm differential
Cp   padp vss {150f*cscale}    $ pad and ESD
Cn   padn vss {150f*cscale}    $ pad and ESD
Rt   vdd  vtt {2k*rscale}      $ divider top
Rb   vtt  vss {5k*rscale}      $ divider bottom: vtt = 5/7 vdd
Cdec vtt  vss {10p*cscale}     $ decoupling
.ends
