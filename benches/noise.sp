gurla noise figure, high-gain mode
.include ../cells/gurla.sp

.param vdd=1.2 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 0
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla lsrc={lsrc} lreturn={lreturn} lsupply={lsupply} padx={padx}

* 50 ohm source and load made noiseless: nf is referred to 290 K in the post script
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout bias2 50 noisy=0
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

.control
set filetype=binary
noise v(rfout) vsrc lin 61 2.1e9 2.7e9
setplot noise1
write noise_hg.raw inoise_spectrum onoise_spectrum
.endc
.end
