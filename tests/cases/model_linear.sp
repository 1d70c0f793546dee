linear small-signal gurla, s-parameters and noise
.include model_lna.sp
.include inductor2.sp
.include gurla_ld.spice
.temp 27
.param board_pads=0

* s-parameters, port 2 across rfout and the chip's ground
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 p2vss dc 0 ac 0 portnum 2 z0 50
xsp p1 p2 p2vss lna

* noise, source and load noiseless
vsrc src 0 dc 0 ac 1
rs src rfin 50 noisy=0
xnoise rfin rfout rfvss lna
rl rfout rfvss 50 noisy=0

.control
set num_threads=1
set filetype=binary
sp lin 61 2.1e9 2.7e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
noise v(rfout, rfvss) vsrc lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
