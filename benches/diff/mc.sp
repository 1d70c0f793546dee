gurla_diff mismatch sample: in-band differential gain and noise figure, high-gain mode
.include ../../cells/gurla_diff.sp

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n

.include fixture.sp

* the balun's ports serve the sp analysis too, which excites each port alone, so one circuit serves both
* analyses of a sample
.include balun.sp

.control
set filetype=binary
sp lin 61 2.1e9 2.7e9
write sp_hg.raw S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
noise v(rfoutp, rfoutn) vsrc lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
