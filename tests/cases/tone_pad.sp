tone gain of a matched 6 dB pad, source halved at 60 ns
.param vdd=1.2 ftone=2.4g
.param emf=6.3246m
.csparam ftone={ftone}
.csparam emf={emf}

vdd vdd 0 {vdd}
bsig sig 0 v = emf*sin(2*pi*ftone*time)*(time < 60n ? 1 : 0.5)
rsrc sig rfin 50
xdut rfin rfout vdd 0 padtop
rload rfout bias2 50
vbias2 bias2 0 0.9

.subckt padtop in out vdd vss
r1 in vss 150.476024
r2 in out 37.351877
r3 out vss 150.476024
xcore vdd vss core
.ends

* vcas divider dips to 0.6 V for 10 ns from 80 ns
.subckt core vdd vss
rtop vdd vcas 1k
rbottom vcas vss 1meg
sdip vcas vss ctl 0 dip
vctl ctl 0 pwl(0 0 80n 0 80.1n 1 90n 1 90.1n 0)
.model dip sw vt=0.5 vh=0 ron=1k roff=1e12
.ends

.tran 5p 160n 0 5p
