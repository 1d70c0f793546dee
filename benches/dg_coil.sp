gurla gate coil, one-port impedance with the gate end grounded

xdg la 0 0 gurla_dg

* 1 A into la, so v(la) reads the impedance in ohms
iin 0 la dc 0 ac 1

.control
set filetype=binary

* 10 MHz steps to 30 GHz land exactly on the band's three frequencies
ac lin 3001 10meg 30.01g
write dg_coil.raw v(la)

let omega = 2*pi*frequency
let z_re = real(v(la))
let z_im = imag(v(la))
let l_nh = z_im/omega*1e9
let q = z_im/z_re

meas ac l_2g1_nh find l_nh at=2.1g
meas ac l_2g4_nh find l_nh at=2.4g
meas ac l_2g7_nh find l_nh at=2.7g
meas ac q_2g1 find q at=2.1g
meas ac q_2g4 find q at=2.4g
meas ac q_2g7 find q at=2.7g

* first fall of the reactance through zero; with no crossing in the sweep the measure
* fails, and the missing vector then stops the run rather than printing a stale figure
meas ac srf_hz find frequency when z_im=0 fall=1
let srf_ghz = srf_hz/1e9
print srf_ghz
.endc
.end
