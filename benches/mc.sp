gurla mismatch sample: in-band gain and noise figure, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 0
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

* ports are noiseless in .noise, so one circuit serves both analyses of a sample
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0.9 ac 0 portnum 2 z0 50
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

.control
set filetype=binary
sp lin 61 2.1e9 2.7e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
noise v(rfout) vp1 lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
