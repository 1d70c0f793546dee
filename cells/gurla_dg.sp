* drawn gate coil of the differential version, one a half, la on the input network, lb on the gate of m1

.subckt gurla_dg la lb vss
* w 10u: q at tt within 0.25 over 8 to 12 um, and highest at 10 um, in a 367 um marker (doc/gate_coil_sweep.rst)
* s 4u: the capacitance across the turns falls with the space, so the coil resonates at 9.2 ghz against 7.8 ghz at 2.1 um
* d 202.8u: 6.7 nh at 2.4 ghz with the coil's own capacitance, the on-chip part of the input loop with cgs + cex
* nr_r 4: four turns; three need a marker above the kit's 400 um (GFil.i) and five give less q
xl la lb vss inductor2 w=10u s=4u d=202.8u nr_r=4
.ends gurla_dg
