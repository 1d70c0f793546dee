* input device, cascode, gate-source and dc-block capacitors

.subckt gurla_cascode ing gate src x out vcas vss
* 96 unit fingers of 2.08 um, 96 times iref (9.6 mA) from a one-finger reference
xm1 x gate src vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u

* twice m1 so vgs2 leaves x above 0.35 V at slow and cold
xm2 out vcas x vss sg13_lv_nmos w=399.36u l=0.13u ng=192 as=76.5p ad=75.88p ps=477.1u pd=472.3u

* 0.15 pF trims cgs, the miller part of cgd and the pad into the last section
xcex gate src cap_cmim w=10u l=10u

* 4 pF dc block, large against the device side; bottom plate on the gate so it adds to cex
xcdc ing gate cap_cmim w=52u l=52u
.ends gurla_cascode
