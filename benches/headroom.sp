gurla operating point of the input device, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

.include fixture.sp

vp1 rfin 0 dc 0 ac 0 portnum 1 z0 50

.control
op

* m1 and m2 are each listed as two equal halves at one bias, so the first half's vdsat stands for the device
* device figures reach the schematic's instance names only, so this deck runs on the schematic
let m1_vds_v = v(xdut.xcore.x) - v(xdut.src)
let m1_vdsat_v = @n.xdut.xcore.xcascode.xm1a.nsg13_lv_nmos[vdss]
let m1_margin_v = m1_vds_v - m1_vdsat_v
let m1_ratio = (l.xdut.xboard.lbsrc1#branch + l.xdut.xboard.lbsrc2#branch)/100u
let m2_margin_v = v(xdut.out) - v(xdut.xcore.x) - @n.xdut.xcore.xcascode.xm2a.nsg13_lv_nmos[vdss]
print m1_vds_v m1_vdsat_v m1_margin_v m1_ratio m2_margin_v
.endc
.end
