gurla supply power after power-up, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0
.csparam vdd={vdd}

.include fixture.sp

vp1 rfin 0 dc 0 portnum 1 z0 50

* the truncation error sets the steps of the ramp, and past it the settling supply needs none under 5 ns
.tran 0.2n 1u 0 5n uic
.control
* the figures' vectors alone, not every node of the extracted core
save v(vdd) i(vdd) v(xdut.xcore.x) v(xdut.xcore.vcas) l.xdut.xboard.lbsrc1#branch l.xdut.xboard.lbsrc2#branch

* supply ramp, the reference current drawn from the same supply
alter @vdd[pwl] = [ 0 0 100n $&vdd ]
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
