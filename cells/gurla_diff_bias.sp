* current-mirror bias of both input devices and the shared cascode gate

.subckt gurla_diff_bias iref gatep gaten vcas gstep vdd vss
* reference: two unit fingers of m1 under replicas of m2 and m3, so each m1 of 96 fingers carries 48 times iref
* m1 runs 4% above the ratio, so 48 rather than 50 keeps the whole amplifier near 12.1 mW
xmref nref iref vss vss sg13_lv_nmos w=4.16u l=0.13u ng=2 as=1.414p ad=0.7904p ps=9.68u pd=4.92u

* replicas on fingers of 1.56 um at 4/3 of m2's current density, as in the single-ended bias
* a half's m2 is 96 fingers over mref's two, the single-ended ratio, so the replicas keep their sizes
xmrep iref vcas nref vss sg13_lv_nmos w=3.12u l=0.13u ng=2 as=1.061p ad=0.5928p ps=7.6u pd=3.88u

* three times the replica of m2, switched by the steering gate, so nref follows x in low gain
xmrep3 iref gstep nref vss sg13_lv_nmos w=9.36u l=0.13u ng=6 as=2.246p ad=1.778p ps=15.36u pd=11.64u

* decoupling of the reference gate, 5 pF
xcref iref vss cap_cmim w=58u l=58u

* isolation to each m1's gate, 20 kohm
* the gates take their bias here and through the gate coils, since l2 across the pair gives no path to ground
xrbp iref gatep vss rppd w=0.5u l=39u
xrbn iref gaten vss rppd w=0.5u l=39u

* cascode gate filter, 10 kohm and 5 pF held to vdd, shared by both halves
xrcas vdd vcas vss rppd w=0.5u l=19.4u
xccas vcas vdd cap_cmim w=58u l=58u
.ends gurla_diff_bias
