first-order response of the bond current to a 10% reference step, time constant 100 ns
* dc, as in the fixture, and stepped by the bias bench's alter
iref 0 iref 100u
rref iref 0 10k
xdut iref 0 top

* buffered rc of 100 ns, then 10 mA per volt through two parallel bonds
.subckt top iref vss
ebuffer buffer vss iref vss 1
rfilter buffer filtered 100k
cfilter filtered vss 1p
gdrive vss src filtered vss 10m
xboard src vss board
.ends

.subckt board src vss
lbsrc1 src vss 1n
lbsrc2 src vss 1n
.ends

.tran 0.1n 2u 0 0.5n
