gurla two-tone transient for third-order intermodulation
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 pin=-25
.param f1=2.395g f2=2.405g tsettle=40n twindow=200n ttight=1n
* emf amplitude of each tone for pin dBm available from 50 ohm
.param emf={2*sqrt(100*pwr(10, (pin - 30)/10))}
.csparam f1={f1}
.csparam f2={f2}
.csparam tsettle={tsettle}
.csparam twindow={twindow}
.csparam ttight={ttight}
.csparam pin={pin}
.csparam emf={emf}

vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 {lowgain*vdd}
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

* two tones in series behind the 50 ohm source
vtone1 tone 0 sin(0 {emf} {f1})
vtone2 sig tone sin(0 {emf} {f2})
rsrc sig rfin 50
rload rfout bias2 50
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* the third-order products sit on a numerical floor near -70 dBm at the header's reltol 1e-4,
* so these options come after it and override it; run.log lists the options in force
.options reltol=1e-5 vntol=1e-9 abstol=1e-13
.tran 1p {tsettle + twindow} 0 2p

.control
save v(rfout)

* the first ns runs at the header's tolerances and the rest at the deck's, because at the deck's
* the first step from the operating point can stop (timestep too small at iref) in either mode
option reltol=1e-4 vntol=1e-6 abstol=1e-12
stop when time > $&ttight
run
delete all
option reltol=1e-5 vntol=1e-9 abstol=1e-13
resume

set filetype=binary
write twotone.raw v(rfout)
option
print f1 f2 tsettle twindow ttight pin emf
.endc
.end
