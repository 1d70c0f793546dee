* current-mirror bias of the input device and the cascode gate

.subckt gurla_bias iref gate vcas gstep vdd vss
* reference: one unit finger of m1 under replicas of m2 and m3
* mref's gate comes from the replicas' drain, so its drain follows x in both modes
xmref nref iref vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u

* replicas on fingers of 1.56 um, 3/4 of m2's, so they run at 4/3 of its current density
* at fast_cold vgs of m1 and m2 add up to vdd and leave the replicas in triode, where nref lags x
* the denser replicas get more vds there, at the cost of nref sitting a little lower in the other corners
xmrep iref vcas nref vss sg13_lv_nmos w=3.12u l=0.13u ng=2 as=1.061p ad=0.5928p ps=7.6u pd=3.88u

* three times the replica of m2, as m3 is three times m2, switched by the steering gate
* it shares iref with the replica of m2 as m3 shares m1's current with m2, so nref rises with x in low gain
xmrep3 iref gstep nref vss sg13_lv_nmos w=9.36u l=0.13u ng=6 as=2.246p ad=1.778p ps=15.36u pd=11.64u

* decoupling of the reference gate, 5 pF
xcref iref vss cap_cmim w=58u l=58u

* isolation to m1's gate, 20 kohm at 258 ohm/sq keeps its share of nf near 0.2 dB (its .noise contribution at tt)
xrb iref gate vss rppd w=0.5u l=39u

* cascode gate filter, 10 kohm and 5 pF, no dc current
* the 5 pF is held to vdd, not vss, so ground-bond current never reaches the cascode gate
xrcas vdd vcas vss rppd w=0.5u l=19.4u
xccas vcas vdd cap_cmim w=58u l=58u
.ends gurla_bias
