memoryless cubic amplifier, two tones, iip3 known
.param pin=-30 f1=2.3g f2=2.5g tsettle=2n twindow=10n a1=5 a3=-20
.param ttight=1n
.param emf={2*sqrt(100*pwr(10, (pin - 30)/10))}
.csparam f1={f1}
.csparam f2={f2}
.csparam tsettle={tsettle}
.csparam twindow={twindow}
.csparam ttight={ttight}
.csparam pin={pin}

* matched 50 ohm input, output straight into the 50 ohm load around 0.9 V
vtone1 tone 0 sin(0 {emf} {f1})
vtone2 sig tone sin(0 {emf} {f2})
rsrc sig in 50
rin in 0 50
bamp rfout vsschip v={0.9 + a1*v(in) + a3*v(in)*v(in)*v(in)}
rload rfout vsschip 50

* the chip's ground carries 50 mV at f1, as much as the output's tone at -30 dBm, which the load must not see
vground vsschip 0 sin(0 50m {f1})

.options reltol=1e-5 vntol=1e-9 abstol=1e-12
.tran 1p {tsettle + twindow} 0 2p

.control
set num_threads=1
option reltol=1e-4 vntol=1e-6 abstol=1e-12
stop when time > $&ttight
run
delete all
option reltol=1e-5 vntol=1e-9 abstol=1e-12
resume
set filetype=binary
write twotone.raw v(rfout) v(vsschip)
option
print f1 f2 tsettle twindow ttight pin
.endc
.end
