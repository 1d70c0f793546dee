* input device and cascode of one half, with its gate-source capacitor

.subckt gurla_diff_cascode gate src x out vcas vss
* the single-ended device, 96 unit fingers of 2.08 um, at 48 times iref (4.8 mA, 5.0 mA measured) from the
* two-finger reference; drawn as two cells of 48, one either side of the reference
xm1a x gate src vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm1b x gate src vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u

* half the single-ended m2 for half its current, so the pole at x stays where the single-ended design has it
xm2a out vcas x vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm2b out vcas x vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u

* 133 fF brings cgs + cex to about 0.47 pF; with the 6.7 nH gate coil the loop resonates near 2.75 GHz (by hand) and
* the first two sections take up the rest, because a loop resonant at 2.4 GHz would need about 0.62 pF,
* which costs about 2.4 dB of gain
xcex gate src cap_cmim w=9.35u l=9.35u
.ends gurla_diff_cascode
