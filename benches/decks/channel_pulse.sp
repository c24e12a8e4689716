* Channel pulse response (channel/channel_16db.sp): one 62.5 ps UI pulse on the victim, 1 V
* differential EMF (+-0.5 V a side, 0 before), 15 ps 10-90 % linear edges (18.75 ps 0-100 %), its
* first edge's 50 % crossing at 50 ps; every port in 50 ohm.  The receiver's differential voltage
* goes to pulse.txt (time, v) for the comparison with the FFT of the analytic S21 (tests).
* Run with --include channel/channel_16db.sp.
Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n rvp rvn ra2p ra2n 0 channel_16db
Vsvp svp 0 PULSE(0 0.5 40.625p 18.75p 18.75p 43.75p 1)
Vsvn svn 0 PULSE(0 -0.5 40.625p 18.75p 18.75p 43.75p 1)
Rsvp svp tvp 50
Rsvn svn tvn 50
Rsa1p ta1p 0 50
Rsa1n ta1n 0 50
Rsa2p ta2p 0 50
Rsa2n ta2n 0 50
Rta1p ra1p 0 50
Rta1n ra1n 0 50
Rtvp rvp 0 50
Rtvn rvn 0 50
Rta2p ra2p 0 50
Rta2n ra2n 0 50
.control
tran 1p 3n 0 1p
let vd = v(rvp) - v(rvn)
meas tran vdmax max vd
echo "pulse_peak_v = $&vdmax"
linearize vd
wrdata pulse.txt vd
echo DONE
.endc
