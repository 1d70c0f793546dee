matched 6 dB resistive pi pad, 50 ohm
.temp 16.85

* pad, shunt 50 (k+1)/(k-1) and series 50 (k^2-1)/(2k) with k = 10^(6/20)
.subckt pad in out
r1 in 0 150.476024
r2 in out 37.351877
r3 out 0 150.476024
.ends

* noise, source and load noiseless
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xpad rfin rfout pad
rl rfout 0 50 noisy=0

.control
set num_threads=1
set filetype=binary
noise v(rfout) vsrc lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
