gurla transient gain of a 2.4 GHz tone across a mode toggle
.include ../cells/gurla.sp

.param vdd=1.2 ftone=2.4g
* -40 dBm available from 50 ohm: emf amplitude 2*sqrt(2*50*1e-7)
.param emf=6.3246m
.csparam ftone={ftone}
.csparam emf={emf}

vdd vdd 0 {vdd}
iref vdd iref 100u

* mode driver: 1 ns edges through 1 kohm, low gain from 60 ns
vmode modesrc 0 pwl(0 0 60n 0 61n {vdd})
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

vsig sig 0 sin(0 {emf} {ftone})
rsrc sig rfin 50
rload rfout bias2 50
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

.tran 5p 160n 0 5p

.control
run

* tone amplitude by quadrature over 48 whole periods in each mode
let vs = v(rfout)*sin(2*pi*ftone*time)
let vc = v(rfout)*cos(2*pi*ftone*time)
meas tran hg_s integ vs from=30n to=50n
meas tran hg_c integ vc from=30n to=50n
meas tran lg_s integ vs from=130n to=150n
meas tran lg_c integ vc from=130n to=150n
meas tran vcas_min min v(xdut.xcore.vcas) from=55n to=160n
let gain_hg_db = 20*log10(2/20n*sqrt(hg_s^2+hg_c^2)/(emf/2))
let gain_lg_db = 20*log10(2/20n*sqrt(lg_s^2+lg_c^2)/(emf/2))
print gain_hg_db gain_lg_db vcas_min
.endc
.end
