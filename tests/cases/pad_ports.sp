matched 6 dB resistive pi pad between the two ports, the output port on the chip's ground
.temp 16.85

* pad, shunt 50 (k+1)/(k-1) and series 50 (k^2-1)/(2k) with k = 10^(6/20)
.subckt pad in out
r1 in 0 150.476024
r2 in out 37.351877
r3 out 0 150.476024
.ends

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
xpad rfin rfout pad
vp2 rfout vsschip dc 0.9 ac 0 portnum 2 z0 50
vground vsschip 0 0
