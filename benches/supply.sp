gurla supply impedance seen by the core, both modes
.include ../cells/gurla.sp

* klu: after alterparam and reset, the sparse solver does not return from the low-gain operating
* point of the extracted core at slow_hot (dynamic gmin stepping on a singular matrix), and klu solves
* it in seconds; set here and not config-wide, because ngspice runs no noise analysis with klu
.options klu

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

.include fixture.sp

* the input's port, 50 ohm to the board's ground with no ac drive; ngspice runs an ac analysis only with
* port 1 present beside the fixture's port 2
vp1 rfin 0 dc 0 ac 0 portnum 1 z0 50

* 1 A ac from the chip's ground to its supply net, which the probe reaches by its flattened name
iprobe vsschip xdut.vddchip dc 0 ac 1

.control
ac dec 200 0.1e9 10e9
let z_ohm = abs(v(xdut.vddchip) - v(vsschip))
meas ac z_hg_peak_ohm max z_ohm
meas ac z_hg_2p4_ohm find z_ohm at=2.4e9
wrdata supply_hg.txt z_ohm
alterparam lowgain=1
reset
ac dec 200 0.1e9 10e9
let z_ohm = abs(v(xdut.vddchip) - v(vsschip))
meas ac z_lg_peak_ohm max z_ohm
meas ac z_lg_2p4_ohm find z_ohm at=2.4e9
wrdata supply_lg.txt z_ohm
.endc
.end
