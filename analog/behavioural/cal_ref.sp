* cal_ref (behavioural): the ideal calibration level, same ports and name as analog/cal_ref.sp.
* j = 4 t2 + 2 t1 + t0 (each input high above vdd/2).  cal high: calp and caln are ideal sources at
*   5/7 vdd +- (j - 4) x 15 mV x vdd / 0.70 (j = 0 gives 5/7 vdd on both), so
*   calp - caln = (j - 4) x 30 mV x vdd / 0.70; cal low: both at vdd, where the transistor block
*   parks them (its string floats up to vdd with no current).
* Each output is behind 0.74 kohm, the on-resistance of the transistor block's mux; the string's
*   100 uA (x vdd / 0.70) is drawn from vdd in cal only.
* Not modelled: the taps' dip and recovery after a cal_thr change, the footer's 0.15 % and the
*   taps' descent from vdd on entering cal.
.subckt cal_ref cal t2 t1 t0 calp caln vdd vss
Bj j vss V = 4*(V(t2,vss) > V(vdd,vss)/2 ? 1 : 0) + 2*(V(t1,vss) > V(vdd,vss)/2 ? 1 : 0)
+ + (V(t0,vss) > V(vdd,vss)/2 ? 1 : 0)
Bk k vss V = V(j,vss) > 0.5 ? V(j,vss) - 4 : 0
Bon on vss V = V(cal,vss) > V(vdd,vss)/2 ? 1 : 0
Bp ip vss V = V(on,vss) > 0.5 ? V(vdd,vss)*(5/7 + V(k,vss)*0.015/0.70) : V(vdd,vss)
Bn in vss V = V(on,vss) > 0.5 ? V(vdd,vss)*(5/7 - V(k,vss)*0.015/0.70) : V(vdd,vss)
Rp ip calp 0.74k
Rn in caln 0.74k
Bs vdd vss I = V(on,vss) > 0.5 ? 100u*V(vdd,vss)/0.70 : 0
.ends cal_ref
