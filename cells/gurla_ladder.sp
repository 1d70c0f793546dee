* on-chip capacitors of the input ladder

.subckt gurla_ladder ina inm vss
* series section, 0.45 pF prototype
xc1 ina inm cap_cmim w=17.3u l=17.3u

* shunt section, 4.3 pF less the two inm pads and c1's bottom plate
xc2 inm vss cap_cmim w=52.93u l=52.93u
.ends gurla_ladder
