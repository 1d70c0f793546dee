tone gain of a differential stage into the output ports, whose return is bonded to the board through 50 ohm
.param vdd=1.2 ftone=2.4g
.param emf=8.9443m
.csparam vdd={vdd}
.csparam ftone={ftone}
.csparam emf={emf}

vdd vdd 0 {vdd}
vmode modesrc 0 0
rmode modesrc mode 1k
xdut rfinp rfinn rfoutp rfoutn mode vdd 0 top

* the legs' 50 ohm and the ports' 50 ohm halve the differential emf, and the return carries the common term alone
vp3 rfoutp vsschip dc 0.9 portnum 3 z0 50
vp4 rfoutn vsschip dc 0.9 portnum 4 z0 50
rground vsschip 0 50

* each input leg ends in 50 ohm, and each output leg's emf is the gain times its own input plus a
* common term from the p input alone, which the differential reading must not see; the gain halves while
* the mode pin is high and drops to three quarters from 95 ns
.subckt top inp inn outp outn mode vdd vss
rinp inp vss 50
rinn inn vss 50
bp sourcep vss v = v(inp)*(time < 95n ? 1 : 0.75)*(1 - 0.5*v(mode)/1.2) + 0.3*v(inp)
bn sourcen vss v = v(inn)*(time < 95n ? 1 : 0.75)*(1 - 0.5*v(mode)/1.2) + 0.3*v(inp)
routp sourcep outp 50
routn sourcen outn 50
xcore vdd vss core
.ends

* vcas divider at 0.6 V
.subckt core vdd vss
rtop vdd vcas 1k
rbottom vcas vss 1k
.ends

.tran 5p 140n 0 5p
