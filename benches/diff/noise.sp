gurla_diff noise figure of the differential input, high-gain mode
.include ../../cells/gurla_diff.sp

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n

.include fixture.sp
.include balun.sp

* the ports are noiseless in .noise, so nf is referred to 290 K by the post script, from the source's
* 100 ohm across the pair
.control
set filetype=binary
noise v(rfoutp, rfoutn) vsrc lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
