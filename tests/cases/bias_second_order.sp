second-order response of the bond current to a 10% reference step, 10 MHz and damping 0.5
* dc, as in the fixture, and stepped by the bias bench's alter
iref 0 iref 100u
rref iref 0 10k
xdut iref 0 top

* buffered series rlc: 2.533 uH and 100 pF resonate at 10 MHz, 159.15 ohm damps it by 0.5
.subckt top iref vss
ebuffer buffer vss iref vss 1
rdamp buffer middle 159.155
lfilter middle filtered 2.53303u
cfilter filtered vss 100p
gdrive vss src filtered vss 10m
xboard src vss board
.ends

.subckt board src vss
lbsrc1 src vss 1n
lbsrc2 src vss 1n
.ends

.tran 0.1n 2u 0 0.5n
