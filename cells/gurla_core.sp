* on-chip part of the lna, drawn as one leaf

.subckt gurla_core ina inm ing src c2return out rfout mode iref vdd vss
xladder ina inm c2return vss gurla_ladder
xcascode ing gate src x out vcas vss gurla_cascode
* the steering gate keeps the flat name xstep_gstep, which the model fit reads
xstep x mode xstep_gstep vdd vss gurla_step
xbias iref gate vcas xstep_gstep vdd vss gurla_bias
xload out rfout vdd vss gurla_load

* supply decoupling, 20 pF in three units, each damped by 4 ohm
* the damping holds low-gain K above 1 where the decoupling rings with the supply and ground bonds near 1.4 GHz
xdec1 vdd dec1 cap_cmim w=66u l=66u
xdec2 vdd dec2 cap_cmim w=66u l=66u
xdec3 vdd dec3 cap_cmim w=66u l=66u
xrdec1 dec1 vss vss rppd w=50u l=0.5u
xrdec2 dec2 vss vss rppd w=50u l=0.5u
xrdec3 dec3 vss vss rppd w=50u l=0.5u
.ends gurla_core
