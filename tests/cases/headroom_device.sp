operating point of sg13_lv_nmos halves with the lna's instance and net names
vgate gate 0 0.7
vx x 0 0.5
vcas vcas 0 1.0
vout out 0 1.0
xdut gate x vcas out top

* m1 from x to the bonds, m2 from out to x, each as two halves
.subckt cascode gate src x out vcas
xm1a x gate src 0 sg13_lv_nmos w=10.4u l=0.13u ng=5
xm1b x gate src 0 sg13_lv_nmos w=10.4u l=0.13u ng=5
xm2a out vcas x 0 sg13_lv_nmos w=20.8u l=0.13u ng=10
xm2b out vcas x 0 sg13_lv_nmos w=20.8u l=0.13u ng=10
.ends

.subckt core gate src out vcas xforced
xcascode gate src x out vcas cascode
rforce xforced x 1m
.ends

* two parallel bonds of 0.1 ohm each, as the degeneration bonds
.subckt board src vss
lbsrc1 src bsrc1 1n
rbsrc1 bsrc1 vss 0.1
lbsrc2 src bsrc2 1n
rbsrc2 bsrc2 vss 0.1
.ends

.subckt top gate xforced vcas outforced
xboard src 0 board
xcore gate src out vcas xforced core
rforce outforced out 1m
.ends

* m1's current from the sources: vx takes m1's drain current less m2's
.control
op
let drain_ratio = (-i(vx) - i(vout))/100u
let source_v = v(xdut.src)
print drain_ratio source_v
.endc
