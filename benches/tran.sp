gurla transient gain of a 2.4 GHz tone in high, low and high gain again
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0 ftone=2.4g
* -40 dBm available from 50 ohm: emf amplitude 2*sqrt(2*50*1e-7)
.param emf=6.3246m
.csparam vdd={vdd}
.csparam ftone={ftone}
.csparam emf={emf}

.include fixture.sp

* the tone's emf sits behind the input port's own 50 ohm
vp1 rfin 0 dc 0 sin(0 {emf} {ftone}) portnum 1 z0 50

* trapezoidal integration keeps a tuned tone's amplitude, where gear damps it: at 14 ps (30 points a
* period of 2.4 GHz) trap's gains stay within 0.01 dB of gear at 5 ps (0.003 dB in high gain, 0.009 dB in
* low gain at tt), and the run takes 84 s against 150 s for gear at 7 ps and 214 s at 5 ps; this line
* follows the configuration's options in run.sp, so it sets the method here
.options method=trap
.tran 14p 140n 0 14p

.control
save v(rfout) v(vsschip) v(xdut.xcore.vcas)

* mode driver: 1 ns edges, low gain from 35 ns, high gain again from 95 ns
alter @vmode[pwl] = [ 0 0 35n 0 36n $&vdd 95n $&vdd 96n 0 ]
run

* tone amplitude by quadrature over 48 whole periods in each window, across the output port
* each window's mean is taken off first, so the output's dc does not leak into the integrals
let vout = v(rfout) - v(vsschip)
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
