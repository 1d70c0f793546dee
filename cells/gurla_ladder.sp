* on-chip capacitors of the input ladder

.subckt gurla_ladder ina inm c2return vss
* series section, 0.57 pF, resonant with l1 at 2.6 GHz above the band centre
xc1 ina inm cap_cmim w=19.5u l=19.5u

* shunt section, 1.31 pF to its own return pad; with that pad's 0.8 nH down-bond and 1.72 nH of l2
* it resonates at 2.77 GHz, above the band centre like the series section
xc2 inm c2return cap_cmim w=29.5u l=29.5u
.ends gurla_ladder
