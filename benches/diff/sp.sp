gurla_diff four-port s-parameters in both modes
.include ../../cells/gurla_diff.sp

* klu: after alterparam and reset, the sparse solver may not return from the low-gain operating point, as
* in the single-ended sp bench; set here and not config-wide, because ngspice runs no noise analysis with klu
.options klu

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n

.include fixture.sp

* ports 1 and 2: the input legs, 50 ohm each against the board's ground
vp1 rfinp 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfinn 0 dc 0 ac 1 portnum 2 z0 50

.control
set filetype=binary
op
let xp_op_v = v(xdut.xcore.xp)
let xn_op_v = v(xdut.xcore.xn)
let vcas_op_v = v(xdut.xcore.vcas)
let m1p_op_ratio = (l.xdut.xboard.lbsrcp1#branch + l.xdut.xboard.lbsrcp2#branch)/100u
let m1n_op_ratio = (l.xdut.xboard.lbsrcn1#branch + l.xdut.xboard.lbsrcn2#branch)/100u
print xp_op_v xn_op_v vcas_op_v m1p_op_ratio m1n_op_ratio
set op_hg = $curplot
sp lin 991 0.1e9 10e9
write sp_hg.raw S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
alterparam lowgain=1
reset

* m1's current in low gain, against the high-gain ratio kept from the first operating point
op
let m1p_op_ratio_lg = (l.xdut.xboard.lbsrcp1#branch + l.xdut.xboard.lbsrcp2#branch)/100u
let m1n_op_ratio_lg = (l.xdut.xboard.lbsrcn1#branch + l.xdut.xboard.lbsrcn2#branch)/100u
let m1p_ratio_change_pct = 100*(m1p_op_ratio_lg/{$op_hg}.m1p_op_ratio - 1)
let m1n_ratio_change_pct = 100*(m1n_op_ratio_lg/{$op_hg}.m1n_op_ratio - 1)
print m1p_op_ratio_lg m1n_op_ratio_lg m1p_ratio_change_pct m1n_ratio_change_pct
sp lin 991 0.1e9 10e9
write sp_lg.raw S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end
