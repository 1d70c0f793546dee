supply power of a resistive load with the lna's probe names
.param vdd=1.2
.csparam vdd={vdd}

* dc, as in the fixture, and ramped by the power bench's alter
vdd vdd 0 {vdd}
xdut vdd 0 top

* 10 mA through two parallel bonds, as through the degeneration bonds
.subckt board src vss
lbsrc1 src vss 1n
lbsrc2 src vss 1n
.ends

.subckt core vdd src vss
rdrain vdd x 100
rsource x src 20
rtop vdd vcas 1k
rbottom vcas vss 1k
.ends

.subckt top vdd vss
xboard src vss board
xcore vdd src vss core
.ends

.tran 0.2n 1u 0 1n uic
