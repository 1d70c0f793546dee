gurla s-parameters in both modes
.include ../cells/gurla.sp

* klu: after alterparam and reset, the sparse solver does not return from the low-gain operating
* point of the extracted core at slow_hot (dynamic gmin stepping on a singular matrix), and klu solves
* it in seconds; set here and not config-wide, because ngspice runs no noise analysis with klu
.options klu

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

.include fixture.sp

* port 1: the antenna side, 50 ohm against the board's ground
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50

.control
set filetype=binary
op
let x_op_v = v(xdut.xcore.x)
let vcas_op_v = v(xdut.xcore.vcas)
let m1_op_ratio = (l.xdut.xboard.lbsrc1#branch + l.xdut.xboard.lbsrc2#branch)/100u
print x_op_v vcas_op_v m1_op_ratio
set op_hg = $curplot
sp lin 991 0.1e9 10e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
alterparam lowgain=1
reset

* m1's current in low gain, against the high-gain ratio kept from the first operating point
op
let m1_op_ratio_lg = (l.xdut.xboard.lbsrc1#branch + l.xdut.xboard.lbsrc2#branch)/100u
let m1_ratio_change_pct = 100*(m1_op_ratio_lg/{$op_hg}.m1_op_ratio - 1)
print m1_op_ratio_lg m1_ratio_change_pct
sp lin 991 0.1e9 10e9
write sp_lg.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
