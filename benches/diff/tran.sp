gurla_diff transient gain of a differential 2.4 GHz tone in high, low and high gain again
.include ../../cells/gurla_diff.sp

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n ftone=2.4g
* -40 dBm available from 100 ohm across the pair: differential emf amplitude 2*sqrt(2*100*1e-7)
.param emf=8.9443m
.csparam vdd={vdd}
.csparam ftone={ftone}
.csparam emf={emf}

.include fixture.sp

* each leg carries half the emf in antiphase behind its port's own 50 ohm
vp1 rfinp 0 dc 0 sin(0 {emf/2} {ftone}) portnum 1 z0 50
vp2 rfinn 0 dc 0 sin(0 {-emf/2} {ftone}) portnum 2 z0 50

* trapezoidal integration keeps a tuned tone's amplitude, where gear damps it (14 ps, 30 points a period,
* as in the single-ended tran bench); this line follows the configuration's options in run.sp, so it sets
* the method here
.options method=trap
.tran 14p 140n 0 14p

.control
save v(rfoutp) v(rfoutn) v(xdut.xcore.vcas)

* mode driver: 1 ns edges, low gain from 35 ns, high gain again from 95 ns
alter @vmode[pwl] = [ 0 0 35n 0 36n $&vdd 95n $&vdd 96n 0 ]
run

* tone amplitude by quadrature over 48 whole periods in each window, across the output pair
* each window's mean is taken off first, so the outputs' dc offset does not leak into the integrals
let vout = v(rfoutp) - v(rfoutn)
let wsin = sin(2*pi*ftone*time)
let wcos = cos(2*pi*ftone*time)

meas tran hg_dc avg vout from=10n to=30n
let vs = (vout - hg_dc)*wsin
let vc = (vout - hg_dc)*wcos
meas tran hg_s integ vs from=10n to=30n
meas tran hg_c integ vc from=10n to=30n

meas tran lg_dc avg vout from=70n to=90n
let vs = (vout - lg_dc)*wsin
let vc = (vout - lg_dc)*wcos
meas tran lg_s integ vs from=70n to=90n
meas tran lg_c integ vc from=70n to=90n

meas tran back_dc avg vout from=120n to=140n
let vs = (vout - back_dc)*wsin
let vc = (vout - back_dc)*wcos
meas tran back_s integ vs from=120n to=140n
meas tran back_c integ vc from=120n to=140n

meas tran vcas_min min v(xdut.xcore.vcas) from=30n to=140n

* a window past the end of the run measures zero without an error, so a short run prints no figure
let gain_hg_db = 20*log10(2/20n*sqrt(hg_s^2+hg_c^2)/(emf/2))
let gain_lg_db = 20*log10(2/20n*sqrt(lg_s^2+lg_c^2)/(emf/2))
let gain_hg_return_db = 20*log10(2/20n*sqrt(back_s^2+back_c^2)/(emf/2))
if time[length(time)-1] < 140n*0.9999
  echo "error: the run stopped short of the last window"
else
  print gain_hg_db gain_lg_db gain_hg_return_db vcas_min
end
.endc
.end
