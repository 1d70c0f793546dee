* on-chip part of the lna, drawn as one leaf

.subckt gurla_core ina inm ing src c2return out rfout mode iref vdd vss
xladder ina inm c2return vss gurla_ladder
xcascode ing gate src x out vcas vss gurla_cascode
xstep x mode gstep vdd vss gurla_step
xbias iref gate vcas gstep vdd vss gurla_bias
xload out rfout vdd vss gurla_load

* local supply decoupling, 20 pF in three units, undamped
* it carries m3's dump current and the load coil's supply end at 2.4 GHz, so it has no series resistor
xdec1 vdd vss cap_cmim w=66u l=66u
xdec2 vdd vss cap_cmim w=66u l=66u
xdec3 vdd vss cap_cmim w=66u l=66u

* damper for the ring of the decoupling with the supply and ground bonds near 1.4 GHz
* 26 pF in four units, 25 ohm from vdd to each (6.25 ohm in all), near the ring's characteristic impedance
* of about 5 ohm; the step rises with this resistor (sp bench at tt: 12.18, 12.31 and 12.44 dB at 6.25, 8
* and 10 ohm), and 6.25 ohm centres it at 12 dB over the corners (12.06 to 12.18 dB)
xrdamp1 vdd damp1 vss rppd w=8u l=0.5u
xrdamp2 vdd damp2 vss rppd w=8u l=0.5u
xrdamp3 vdd damp3 vss rppd w=8u l=0.5u
xrdamp4 vdd damp4 vss rppd w=8u l=0.5u
xdamp1 damp1 vss cap_cmim w=66u l=66u
xdamp2 damp2 vss cap_cmim w=66u l=66u
xdamp3 damp3 vss cap_cmim w=66u l=66u
xdamp4 damp4 vss cap_cmim w=66u l=66u
.ends gurla_core
