first-order responses of the two halves' bond currents at power-up and to a 10% reference step, time constants 100 and 150 ns
.param vdd=1.2
.csparam vdd={vdd}

* dc, as in the fixture, and ramped or stepped by the bias bench's alters
vdd vdd 0 {vdd}
iref 0 iref 100u
rref iref 0 10k
xdut iref vdd 0 top

* the reference scaled by the supply and buffered, an rc of 100 ns into the p half and 150 ns into the n
* half, then 10 mA per volt through two bonds each
.subckt top iref vdd vss
bbuffer buffer vss v = v(iref)*v(vdd)/1.2
rfilterp buffer filteredp 100k
cfilterp filteredp vss 1p
gdrivep vss srcp filteredp vss 10m
rfiltern buffer filteredn 150k
cfiltern filteredn vss 1p
gdriven vss srcn filteredn vss 10m
xboard srcp srcn vss board
.ends

.subckt board srcp srcn vss
lbsrcp1 srcp vss 1n
lbsrcp2 srcp vss 1n
lbsrcn1 srcn vss 1n
lbsrcn2 srcn vss 1n
.ends

.tran 0.1n 4u 0 0.5n uic
