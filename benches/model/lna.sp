gurla model bench, whole lna at its operating point in both modes
.include ${header}
.include ${netlist}
.include ${coil}
.include ${top}

* sparse 1.3 does not return from the operating point at slow_hot in 30 minutes, and klu solves it in
* seconds; at tt both give the same s-parameters within 2e-8
.options klu

.param lowgain=0 lsrc=${lsrc} lreturn=${lreturn} lsupply=${lsupply} padx=0

.include ${fixture}

* port 1 against the board's ground, port 2 is the fixture's across rfout and vsschip
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50

.control
set filetype=binary

* high gain
op
let op_vss = v(vsschip)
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
let op_vss = v(vsschip)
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
