gurla supply power after power-up, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2

* supply ramp, reference current drawn from the same supply
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref 100u
vmode modesrc 0 0
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

rsrc rfin 0 50
rload rfout bias2 50
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* the truncation error sets the steps of the ramp, and past it the settling supply needs none under 5 ns
.tran 0.2n 1u 0 5n uic
.control
* the figures' vectors alone, not every node of the extracted core
save v(vdd) i(vdd) v(xdut.xcore.x) v(xdut.xcore.vcas) l.xdut.xboard.lbsrc1#branch l.xdut.xboard.lbsrc2#branch
run

* settled figures, last 200 ns
let supply = -v(vdd)*i(vdd)
let im1 = l.xdut.xboard.lbsrc1#branch + l.xdut.xboard.lbsrc2#branch
meas tran supply_w avg supply from=800n to=1u
meas tran m1_a avg im1 from=800n to=1u
meas tran x_v avg v(xdut.xcore.x) from=800n to=1u
meas tran vcas_v avg v(xdut.xcore.vcas) from=800n to=1u
let power_mw = supply_w*1e3
let m1_ratio = m1_a/100u

* a window past the end of the run measures zero without an error, which would pass the power row
if time[length(time)-1] < 1u*0.9999
  echo "error: the run stopped short of the settled window"
else
  print power_mw m1_ratio x_v vcas_v
end
.endc
.end
