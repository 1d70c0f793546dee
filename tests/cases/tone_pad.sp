tone gain of a matched 6 dB pad, source halved at 35 ns and raised to three quarters at 95 ns
.param vdd=1.2 ftone=2.4g
.param emf=6.3246m
.csparam ftone={ftone}
.csparam emf={emf}

vdd vdd 0 {vdd}
bsig sig 0 v = emf*sin(2*pi*ftone*time)*(time < 35n ? 1 : (time < 95n ? 0.5 : 0.75))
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
