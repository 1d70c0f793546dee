* on-chip capacitors of the differential input ladder

.subckt gurla_diff_ladder inap inan inmp inmn
* series section of each half, 0.50 pF, resonant with l1 at 2.55 GHz, above the band centre
xc1p inap inmp cap_cmim w=18.15u l=18.15u
xc1n inan inmn cap_cmim w=18.15u l=18.15u

* shunt section across the pair, 1.55 pF (3.1 pF a half); with l2 and the inm bonds it resonates near 2.6 GHz
* two units in antiparallel so each side carries one bottom plate
xc2a inmp inmn cap_cmim w=22.7u l=22.7u
xc2b inmn inmp cap_cmim w=22.7u l=22.7u
.ends gurla_diff_ladder
