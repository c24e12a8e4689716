* cal_ref (behavioural): the ideal calibration level, same ports and name as analog/cal_ref.sp.
* j = 4 t2 + 2 t1 + t0 (each input high above vdd/2); k = j - 4 (0 at j = 0).  calp and caln are
*   ideal sources at cm +- k x 15 mV, cm = (cop + con) / 2 read without load, so
*   calp - caln = (j - 4) x 30 mV on the CTLE's output common mode, in cal and in mission (the
*   transistor block's string carries its current in both; cal_thr = 0 parks both on cm).
* Each output is behind 0.74 kohm, the on-resistance of the transistor block's mux; its supply
*   current (about 1.45 mA at tt) is drawn from vdd.  nbias is not used.
* Not modelled: the taps' dip and recovery after a cal_thr change, the servo's and the
*   reference's offsets.
.subckt cal_ref cal t2 t1 t0 calp caln cop con nbias vdd vss
Bj j vss V = 4*(V(t2,vss) > V(vdd,vss)/2 ? 1 : 0) + 2*(V(t1,vss) > V(vdd,vss)/2 ? 1 : 0)
+ + (V(t0,vss) > V(vdd,vss)/2 ? 1 : 0)
Bk k vss V = V(j,vss) > 0.5 ? V(j,vss) - 4 : 0
Bp ip vss V = 0.5*(V(cop,vss) + V(con,vss)) + V(k,vss)*0.015
Bn in vss V = 0.5*(V(cop,vss) + V(con,vss)) - V(k,vss)*0.015
Rp ip calp 0.74k
Rn in caln 0.74k
Bs vdd vss I = 1.45m
.ends cal_ref
