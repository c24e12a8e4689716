* Channel S-parameters (channel/channel_16db.sp): victim SDD21, FEXT of each aggressor, Zdiff, DC loss.
* Every port ends in 50 ohm (the reference of the mixed-mode parameters, not the corner's rterm).
* One pair at a time is driven by +-0.5 V AC EMF through its 50 ohm pair; SDD = 2 Vd / 1 V.
* Zdiff: the victim's differential input impedance with its far end open and shorted,
* Zdiff = sqrt(Zopen Zshort), the aggressors terminated.  Run with --include channel/channel_16db.sp.
Xch ta1p ta1n tvp tvn ta2p ta2n ra1p ra1n rvp rvn ra2p ra2n 0 channel_16db
Vsa1p sa1p 0 dc 0 ac 0
Vsa1n sa1n 0 dc 0 ac 0 180
Vsvp svp 0 dc 0 ac 0.5
Vsvn svn 0 dc 0 ac 0.5 180
Vsa2p sa2p 0 dc 0 ac 0
Vsa2n sa2n 0 dc 0 ac 0 180
Rsa1p sa1p ta1p 50
Rsa1n sa1n ta1n 50
Rsvp svp tvp 50
Rsvn svn tvn 50
Rsa2p sa2p ta2p 50
Rsa2n sa2n ta2n 50
Rta1p ra1p 0 50
Rta1n ra1n 0 50
Rtvp rvp 0 50
Rtvn rvn 0 50
Rta2p ra2p 0 50
Rta2n ra2n 0 50
.control
* victim driven: SDD21 and DC loss
ac lin 3 1k 3k
let dcl = db(2*(v(rvp)-v(rvn)))
meas ac dc_loss_db find dcl at=2k
ac lin 320 0.1g 32g
let sdd21 = db(2*(v(rvp)-v(rvn)))
let sdd11 = db(2*(v(tvp)-v(tvn)) - 1)
meas ac sdd21_db_8g find sdd21 at=8g
meas ac sdd21_db_4g find sdd21 at=4g
meas ac sdd21_db_16g find sdd21 at=16g
meas ac sdd11_max_db max sdd11 from=0.1g to=16g
wrdata sdd21.txt sdd21
* aggressor 1 driven
alter @vsvp[acmag]=0
alter @vsvn[acmag]=0
alter @vsa1p[acmag]=0.5
alter @vsa1n[acmag]=0.5
ac lin 320 0.1g 32g
let fext1 = db(2*(v(rvp)-v(rvn)))
meas ac fext1_db_8g find fext1 at=8g
wrdata fext1.txt fext1
* aggressor 2 driven
alter @vsa1p[acmag]=0
alter @vsa1n[acmag]=0
alter @vsa2p[acmag]=0.5
alter @vsa2n[acmag]=0.5
ac lin 320 0.1g 32g
let fext2 = db(2*(v(rvp)-v(rvn)))
meas ac fext2_db_8g find fext2 at=8g
wrdata fext2.txt fext2
* victim driven, far end open then shorted
alter @vsa2p[acmag]=0
alter @vsa2n[acmag]=0
alter @vsvp[acmag]=0.5
alter @vsvn[acmag]=0.5
alter Rtvp=1e12
alter Rtvn=1e12
ac lin 320 0.1g 32g
let zop = (v(tvp)-v(tvn)) / ((1 - v(tvp) + v(tvn)) / 100)
set zplot = $curplot
alter Rtvp=1e-6
alter Rtvn=1e-6
ac lin 320 0.1g 32g
let zsh = (v(tvp)-v(tvn)) / ((1 - v(tvp) + v(tvn)) / 100)
let zd = mag(sqrt({$zplot}.zop * zsh))
meas ac zdiff_8g find zd at=8g
meas ac zdiff_4g find zd at=4g
meas ac zdiff_16g find zd at=16g
meas ac zdiff_min_2to16g min zd from=2g to=16g
meas ac zdiff_max_2to16g max zd from=2g to=16g
wrdata zdiff.txt zd
echo DONE
.endc
