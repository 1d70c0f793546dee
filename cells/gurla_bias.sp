* current-mirror bias of the input device and the cascode gate

.subckt gurla_bias iref gate vcas vdd vss
* reference: one unit finger of m1 under a unit replica of m2
* mref's gate comes from the replica's drain, so its drain sits at the level of x
xmref nref iref vss vss sg13_lv_nmos w=2.08u l=0.13u ng=1 as=0.7072p ad=0.7072p ps=4.84u pd=4.84u
xmrep iref vcas nref vss sg13_lv_nmos w=4.16u l=0.13u ng=2 as=1.414p ad=0.7904p ps=9.68u pd=4.92u

* decoupling of the reference gate, 5 pF
xcref iref vss cap_cmim w=58u l=58u

* isolation to m1's gate, 20 kohm at 258 ohm/sq keeps its share of nf near 0.2 dB (its .noise contribution at tt)
xrb iref gate vss rppd w=0.5u l=39u

* cascode gate filter, 10 kohm and 5 pF, no dc current
* the 5 pF is held to vdd, not vss, so ground-bond current never reaches the cascode gate
xrcas vdd vcas vss rppd w=0.5u l=19.4u
xccas vcas vdd cap_cmim w=58u l=58u
.ends gurla_bias
