linear small-signal gurla with a cubic input device, two tones
.include model_lna.sp
.include inductor2.sp
.include gurla_ld.spice
.temp 27
.param board_pads=0

* -56 dBm a tone at 2.39 and 2.41 GHz, so 100 ns holds a whole number of cycles of each product
vtone1 tone 0 sin(0 1m 2.39g)
vtone2 src tone sin(0 1m 2.41g)
rs src rfin 50
xdut rfin rfout rfvss lna
rl rfout rfvss 50

.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
set filetype=binary
tran 1p 120n 20n 1p
linearize v(rfout) v(rfvss)
let output = v(rfout) - v(rfvss)
write tone.raw output
.endc
.end
