supply power of a resistive load with the differential lna's probe names, unequal halves
.param vdd=1.2
.csparam vdd={vdd}

* dc, as in the fixture, and ramped by the power bench's alter
vdd vdd 0 {vdd}
xdut vdd 0 top

* 10 mA in the p half and 5 mA in the n half, each through two parallel bonds
.subckt board srcp srcn vss
lbsrcp1 srcp vss 1n
lbsrcp2 srcp vss 1n
lbsrcn1 srcn vss 1n
lbsrcn2 srcn vss 1n
.ends

.subckt core vdd srcp srcn vss
rdrainp vdd xp 100
rsourcep xp srcp 20
rdrainn vdd xn 180
rsourcen xn srcn 60
rtop vdd vcas 1k
rbottom vcas vss 1k
.ends

.subckt top vdd vss
xboard srcp srcn vss board
xcore vdd srcp srcn vss core
.ends

.tran 0.2n 1u 0 1n uic
