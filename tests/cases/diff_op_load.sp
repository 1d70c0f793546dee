operating point of a resistive load with the differential lna's probe names, between four 50 ohm ports
.param vdd=1.2 lowgain=0

vdd vdd 0 {vdd}
vp1 rfinp 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfinn 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfoutp 0 dc 0 ac 0 portnum 3 z0 50
vp4 rfoutn 0 dc 0 ac 0 portnum 4 z0 50
xdut rfinp rfinn rfoutp rfoutn vdd 0 top

* two parallel bonds of 0.1 ohm each a half, so 10 mA through 120.05 ohm in the p half and 5 mA through 240.05 ohm in the n half
.subckt board srcp srcn vss
lbsrcp1 srcp bsrcp1 1n
rbsrcp1 bsrcp1 vss 0.1
lbsrcp2 srcp bsrcp2 1n
rbsrcp2 bsrcp2 vss 0.1
lbsrcn1 srcn bsrcn1 1n
rbsrcn1 bsrcn1 vss 0.1
lbsrcn2 srcn bsrcn2 1n
rbsrcn2 bsrcn2 vss 0.1
.ends

* low gain adds 10 ohm to the p half and 30 ohm to the n half
.subckt core inp inn outp outn vdd srcp srcn vss
rdrainp vdd xp 100
rsourcep xp srcp {20+10*lowgain}
rdrainn vdd xn 180
rsourcen xn srcn {60+30*lowgain}
rtop vdd vcas 1k
rbottom vcas vss 1k
rthroughp inp outp 50
rthroughn inn outn 50
.ends

.subckt top inp inn outp outn vdd vss
xboard srcp srcn vss board
xcore inp inn outp outn vdd srcp srcn vss core
.ends
