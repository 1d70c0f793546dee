operating point of a resistive load with the lna's probe names, between two 50 ohm ports
.param vdd=1.2 lowgain=0

vdd vdd 0 {vdd}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd 0 top

* two parallel bonds of 0.1 ohm each, as the degeneration bonds, so 10 mA in all through 120.05 ohm
.subckt board src vss
lbsrc1 src bsrc1 1n
rbsrc1 bsrc1 vss 0.1
lbsrc2 src bsrc2 1n
rbsrc2 bsrc2 vss 0.1
.ends

.subckt core rfin rfout vdd src vss
rdrain vdd x 100
* 10 ohm more in low gain, so m1's ratio falls by 10/130.05
rsource x src {20+10*lowgain}
rtop vdd vcas 1k
rbottom vcas vss 1k
rthrough rfin rfout 50
.ends

.subckt top rfin rfout vdd vss
xboard src vss board
xcore rfin rfout vdd src vss core
.ends
