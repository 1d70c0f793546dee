gurla noise figure, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

.include fixture.sp

* both ports are noiseless in .noise, so nf is referred to 290 K by the post script: with noiseless 50 ohm
* resistors in their place the noise bench at tt gives exactly the same nf
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50

.control
set filetype=binary
noise v(rfout, vsschip) vp1 lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
