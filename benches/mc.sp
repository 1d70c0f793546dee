gurla mismatch sample: in-band gain and noise figure, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

.include fixture.sp

* ports are noiseless in .noise, so one circuit serves both analyses of a sample
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50

.control
set filetype=binary
sp lin 61 2.1e9 2.7e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
noise v(rfout, vsschip) vp1 lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
