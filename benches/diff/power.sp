gurla_diff supply power after power-up, high-gain mode
.include ../../cells/gurla_diff.sp

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n
.csparam vdd={vdd}

.include fixture.sp

vp1 rfinp 0 dc 0 portnum 1 z0 50
vp2 rfinn 0 dc 0 portnum 2 z0 50

* the truncation error sets the steps of the ramp, and past it the settling supply needs none under 5 ns
.tran 0.2n 1u 0 5n uic
.control
* the figures' vectors alone, not every node of the extracted core
save v(vdd) i(vdd) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.vcas) l.xdut.xboard.lbsrcp1#branch l.xdut.xboard.lbsrcp2#branch l.xdut.xboard.lbsrcn1#branch l.xdut.xboard.lbsrcn2#branch

* supply ramp, the reference current drawn from the same supply
alter @vdd[pwl] = [ 0 0 100n $&vdd ]
run

* settled figures, last 200 ns
let supply = -v(vdd)*i(vdd)
let im1p = l.xdut.xboard.lbsrcp1#branch + l.xdut.xboard.lbsrcp2#branch
let im1n = l.xdut.xboard.lbsrcn1#branch + l.xdut.xboard.lbsrcn2#branch
meas tran supply_w avg supply from=800n to=1u
meas tran m1p_a avg im1p from=800n to=1u
meas tran m1n_a avg im1n from=800n to=1u
meas tran xp_v avg v(xdut.xcore.xp) from=800n to=1u
meas tran xn_v avg v(xdut.xcore.xn) from=800n to=1u
meas tran vcas_v avg v(xdut.xcore.vcas) from=800n to=1u
let power_mw = supply_w*1e3
let m1p_ratio = m1p_a/100u
let m1n_ratio = m1n_a/100u

* a window past the end of the run measures zero without an error, which would pass the power row
if time[length(time)-1] < 1u*0.9999
  echo "error: the run stopped short of the settled window"
else
  print power_mw m1p_ratio m1n_ratio xp_v xn_v vcas_v
end
.endc
.end
