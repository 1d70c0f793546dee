gurla two-tone transient for third-order intermodulation
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0 pin=-25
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

.include fixture.sp

* two tones in series, the second on the input port and so behind its 50 ohm
vtone1 tone 0 sin(0 {emf} {f1})
vp1 rfin tone dc 0 sin(0 {emf} {f2}) portnum 1 z0 50

* the die attach ties the chip's ground to the board's beside the bonds; 1 Mohm stands for it here,
* against 1.24 ohm of the ten ground bonds at 2.4 GHz (0.082 nH, solved from their inductance matrix with the
* K cards among them and their 0.1 ohm each, the couplings to the src and supply bonds left out). Without it the
* chip's nodes reach node 0 only through bond inductors, which look open in the first femtoseconds, and runs
* of this bench stopped there in either mode (timestep too small at iref, 2e-14 s or less after the operating point)
rattach vsschip 0 1meg

* the third-order products sit on a numerical floor near -70 dBm at the header's reltol 1e-4,
* so these options come after it and override it; run.log lists the options in force
* abstol stays at 1e-12, because at 1e-13 the run stops with a timestep too small at iref between 35 and 60 ns
* on the core with its 98 pF rf ground. At 1e-12 the floor is -115.1 dBm, as it was at 1e-13 on the former
* core (-115.3 dBm), in twotone at tt at -25 dBm with tones at 2.38 and 2.42 GHz and a 50 ns window
.options reltol=1e-5 vntol=1e-9 abstol=1e-12
.tran 1p {tsettle + twindow} 0 2p

.control
save v(rfout) v(vsschip)

* the first ns runs at the header's tolerances and the rest at the deck's, because at the deck's
* the first step from the operating point can stop (timestep too small at iref) in either mode
option reltol=1e-4 vntol=1e-6 abstol=1e-12
stop when time > $&ttight
run
delete all
option reltol=1e-5 vntol=1e-9 abstol=1e-12
resume

set filetype=binary
* the output across the port is taken by the post script from both nodes
write twotone.raw v(rfout) v(vsschip)
option
print f1 f2 tsettle twindow ttight pin emf
.endc
.end
