gurla supply impedance seen by the core, both modes
.include ../cells/gurla.sp

* klu: after alterparam and reset, the sparse solver does not return from the low-gain operating
* point of the extracted core at slow_hot (dynamic gmin stepping on a singular matrix), and klu solves
* it in seconds; set here and not config-wide, because ngspice runs no noise analysis with klu
.options klu

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n

vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 {lowgain*vdd}
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla lreturn={lreturn} lsupply={lsupply}

rsrc rfin 0 50
rload rfout bias2 50
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* 1 A ac from the chip's ground to its supply net, which the probe reaches by their flattened names
iprobe xdut.vsschip xdut.vddchip dc 0 ac 1

.control
ac dec 200 0.1e9 10e9
let z_ohm = abs(v(xdut.vddchip) - v(xdut.vsschip))
meas ac z_hg_peak_ohm max z_ohm
meas ac z_hg_2p4_ohm find z_ohm at=2.4e9
wrdata supply_hg.txt z_ohm
alterparam lowgain=1
reset
ac dec 200 0.1e9 10e9
let z_ohm = abs(v(xdut.vddchip) - v(xdut.vsschip))
meas ac z_lg_peak_ohm max z_ohm
meas ac z_lg_2p4_ohm find z_ohm at=2.4e9
wrdata supply_lg.txt z_ohm
.endc
.end
