* Smoke test of the runner: one inverter at the corner's supply (not a product bench).
* Pattern: corner parameters reach .control through .csparam; measures run inside .control.
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 10p 10p 10p 100p 200p)
Np out in vdd vdd pmos_rvt nfin=4
Nn out in 0 0 nmos_rvt nfin=4
C1 out 0 {1f*cscale}
.csparam vmid={vdd/2}
.control
tran 0.5p 1n
meas tran tpd_s trig v(in) val=$&vmid rise=2 targ v(out) val=$&vmid fall=2
let x = tpd_s*1e12
echo "tpd_ps = $&x"
echo DONE
.endc
