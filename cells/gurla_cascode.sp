* input device, cascode, gate-source and dc-block capacitors

.subckt gurla_cascode ing gate src x out vcas vss
* 96 unit fingers of 2.08 um, 96 times iref (9.6 mA) from a one-finger reference
* drawn as two halves of 48 either side of the reference, common-centroid
xm1a x gate src vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm1b x gate src vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u

* dummies at both ends of the input row, every terminal on vss
xdummy1 vss vss vss vss sg13_lv_nmos w=4.16u l=0.13u ng=2 as=1.414p ad=0.7904p ps=9.68u pd=4.92u
xdummy2 vss vss vss vss sg13_lv_nmos w=4.16u l=0.13u ng=2 as=1.414p ad=0.7904p ps=9.68u pd=4.92u

* twice m1 so vgs2 leaves x above 0.35 V at slow and cold, drawn as two cells of 96 fingers
xm2a out vcas x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u
xm2b out vcas x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u

* 80 fF trims cgs, the miller part of cgd and the pad into the last section; less would widen the section but
* leaves the gate allowance a larger share of its capacitance, and more costs s21, so it is held at 7.3 um
xcex gate src cap_cmim w=7.3u l=7.3u

* 4 pF dc block, large against the device side; bottom plate on the gate so it adds to cex
xcdc ing gate cap_cmim w=52u l=52u
.ends gurla_cascode
