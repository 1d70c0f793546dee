gurla operating point of the input device, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 0
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

rsrc rfin 0 50
rload rfout bias2 50
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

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
