* comparator (behavioural): the ideal model of analog/comparator.sp, same subckt name and ports.
* A clocked decision with its SR hold: the decision
*   d = (inp - inn) - (refp - refn) - vtrim - vos > 0
* is taken at the rising edge of ck (a master stage tracks d while ck is low and holds it while
* ck is high; a slave passes it on while ck is high and holds it through the reset), and q
* follows tdel after the edge (cmpck 50 % rise to q at vdd/2). qb = not q.
*   vtrim = +m x step with ts = 1, -m x step with ts = 0, m = 16 t4 + 8 t3 + 4 t2 + 2 t1 + t0;
*   vos: an input-referred offset (mismatch stand-in), 0 by default;
*   cin: capacitance of each input pin to vss, 0 by default (transistor level: see comp_cin).
* Parameters: step (V a code), tdel (s), vos (V), cin (F). Defaults from the transistor level
* at tt: step 2.33 mV (comp_trim, mean over the range), tdel 28 ps (comp_resolve, trim 0, 20 mV
* beyond a threshold; 29.8 ps for the first preamp cut).  The transistor comparator's static
* preamp (design review F1) makes its threshold independent of the pins' common modes, as here;
* its 13/12 signal-pair ratio, which takes out the T&H buffer's gain below 1, is not modelled
* (this model sits behind an ideal T&H).
.subckt comparator inp inn refp refn ck ts t4 t3 t2 t1 t0 q qb vdd vss step=2.33m tdel=28p vos=0 cin=0
.param gt=1m ct=1f rd=10k cd={(tdel-4p)/0.6931/10k}
* logic levels of the digital pins (1 above vdd/2)
Bm m vss V = 16*(v(t4,vss)>v(vdd,vss)/2) + 8*(v(t3,vss)>v(vdd,vss)/2) + 4*(v(t2,vss)>v(vdd,vss)/2)
+ + 2*(v(t1,vss)>v(vdd,vss)/2) + (v(t0,vss)>v(vdd,vss)/2)
Bd d vss V = v(vdd,vss)*(0.5 + 0.5*tanh(((v(inp,inn) - v(refp,refn)) - ((v(ts,vss)>v(vdd,vss)/2)*2-1)*v(m,vss)*step - vos)/1e-4))
* ck low: the master a tracks d; ck high: the slave s tracks a (time constant ct/gt = 1 ps)
Ba vss a I = gt*(v(d,vss) - v(a,vss))*(0.5 - 0.5*tanh((v(ck,vss) - v(vdd,vss)/2)/0.01))
Ca a vss {ct}
Bs vss s I = gt*(v(a,vss) - v(s,vss))*(0.5 + 0.5*tanh((v(ck,vss) - v(vdd,vss)/2)/0.01))
Cs s vss {ct}
* the decision delay: an RC that crosses half its swing tdel after the edge (the 4 ps taken off
* cover the clock threshold and the slave's time constant), then a sharp buffer; tdel > 5 ps
Rdl s dl {rd}
Cdl dl vss {cd}
Bq q vss V = v(vdd,vss)*(0.5 + 0.5*tanh((v(dl,vss) - v(vdd,vss)/2)/0.005))
Bqb qb vss V = v(vdd,vss)*(0.5 - 0.5*tanh((v(dl,vss) - v(vdd,vss)/2)/0.005))
Cip inp vss {cin}
Cin inn vss {cin}
Crp refp vss {cin}
Crn refn vss {cin}
.ends comparator
