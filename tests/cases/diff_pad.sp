balanced 6 dB pi pad, matched at 100 ohm across the pair, the output ports on the chip's ground
.temp 16.85

* each leg 50 (k^2-1)/(2k) in series, and 2*50 (k+1)/(k-1) across the pair at either end, k = 10^(6/20),
* so the differential half is the 50 ohm pad of pad.sp and the common mode sees the series arms alone
.subckt diffpad inp inn outp outn
racrossin inp inn 300.952048
rseriesp inp outp 37.351877
rseriesn inn outn 37.351877
racrossout outp outn 300.952048
.ends

xpad rfinp rfinn rfoutp rfoutn diffpad
vp3 rfoutp vsschip dc 0.9 ac 0 portnum 3 z0 50
vp4 rfoutn vsschip dc 0.9 ac 0 portnum 4 z0 50
vground vsschip 0 0
