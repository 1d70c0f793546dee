gurla model bench, whole lna at its operating point in both modes
.include ${header}
.include ${netlist}
.include ${top}

* sparse 1.3 does not return from the operating point at slow_hot in 30 minutes, and klu solves it in
* seconds; at tt both give the same s-parameters within 2e-8
.options klu

.param lowgain=0

vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 {lowgain*vdd}
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

* ports as in the sp bench, port 2 biases the mixer switch gate at 0.9 V
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0.9 ac 0 portnum 2 z0 50
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

.control
set filetype=binary

* high gain
op
let op_vss = v(xdut.vsschip)
let op_vdd = v(xdut.vddchip)
let op_gate = v(xdut.xcore.gate)
let op_x = v(xdut.xcore.x)
let op_vcas = v(xdut.xcore.vcas)
let op_out = v(xdut.out)
let op_src = v(xdut.src)
let op_gstep = v(xdut.xcore.gstep)
let op_iref = v(iref)
let op_mode = v(mode)
write op_hg.raw op_vss op_vdd op_gate op_x op_vcas op_out op_src op_gstep op_iref op_mode
sp lin 61 2.1e9 2.7e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2

* low gain
alterparam lowgain=1
reset
op
let op_vss = v(xdut.vsschip)
let op_vdd = v(xdut.vddchip)
let op_gate = v(xdut.xcore.gate)
let op_x = v(xdut.xcore.x)
let op_vcas = v(xdut.xcore.vcas)
let op_out = v(xdut.out)
let op_src = v(xdut.src)
let op_gstep = v(xdut.xcore.gstep)
let op_iref = v(iref)
let op_mode = v(mode)
write op_lg.raw op_vss op_vdd op_gate op_x op_vcas op_out op_src op_gstep op_iref op_mode
sp lin 61 2.1e9 2.7e9
write sp_lg.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
