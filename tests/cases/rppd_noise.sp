rppd thermal noise against 4kTR
.temp 27

iin 0 out dc 10u ac 1
xr out 0 0 rppd w=0.5u l=39u

.control
op
print v(out)
noise v(out) iin lin 3 10e6 30e6
setplot noise1
print onoise_spectrum
.endc
.end
