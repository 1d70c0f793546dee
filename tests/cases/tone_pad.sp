tone gain of a matched 6 dB pad into the output port, whose return is bonded to the board through 50 ohm
.param vdd=1.2 ftone=2.4g
.param emf=6.3246m
.csparam vdd={vdd}
.csparam ftone={ftone}
.csparam emf={emf}

* the source halves while the mode pin is high and drops to three quarters from 95 ns
vdd vdd 0 {vdd}
vmode modesrc 0 0
bsig sig 0 v = emf*sin(2*pi*ftone*time)*(time < 95n ? 1 : 0.75)*(1 - 0.5*v(modesrc)/vdd)
vp1 rfin sig dc 0 portnum 1 z0 50
xdut rfin rfout vdd 0 padtop

* the port's 50 ohm and the return's 50 ohm divide the pad's output, so the port sees a third of its emf
vp2 rfout vsschip dc 0.9 portnum 2 z0 50
rground vsschip 0 50

.subckt padtop in out vdd vss
r1 in vss 150.476024
r2 in out 37.351877
r3 out vss 150.476024
xcore vdd vss core
.ends

* vcas divider dips to 0.3 V before the first edge, which must not count, and to 0.6 V between the edges
.subckt core vdd vss
rtop vdd vcas 1k
rbottom vcas vss 1meg
sdeep vcas vss early 0 deep
sdip vcas vss late 0 dip
vearly early 0 pwl(0 0 5n 0 5.1n 1 15n 1 15.1n 0)
vlate late 0 pwl(0 0 50n 0 50.1n 1 60n 1 60.1n 0)
.model deep sw vt=0.5 vh=0 ron=333.33 roff=1e12
.model dip sw vt=0.5 vh=0 ron=1k roff=1e12
.ends

.tran 5p 140n 0 5p
