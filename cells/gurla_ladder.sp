* on-chip capacitors of the input ladder

.subckt gurla_ladder ina inm c2return vss
* series section, 0.45 pF prototype
xc1 ina inm cap_cmim w=17.3u l=17.3u

* shunt section, 1.8 pF to its own return pad; with that pad's 0.8 nH down-bond and 1.49 nH of l2
* it has the 4.3 pF prototype's susceptance and slope at 2.4 GHz
xc2 inm c2return cap_cmim w=34.6u l=34.6u
.ends gurla_ladder
