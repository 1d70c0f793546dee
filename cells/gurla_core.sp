* on-chip part of the lna, drawn as one leaf

.subckt gurla_core ina inm ing src c2return out rfout mode iref vdd vss
xladder ina inm c2return vss gurla_ladder
xcascode ing gate src x out vcas vss gurla_cascode
xstep x mode gstep vdd vss gurla_step
xbias iref gate vcas gstep vdd vss gurla_bias
xload out rfout vdd vss gurla_load

* rf ground, 98 pF in fifteen units, undamped
* m3's dump current and the load coil's supply end return here at 2.4 GHz, so the supply must stay below
* about 1 ohm there (0.7 ohm at tt, doc/side_runs.rst) whatever the bonds do
xdec1 vdd vss cap_cmim w=66u l=66u
xdec2 vdd vss cap_cmim w=66u l=66u
xdec3 vdd vss cap_cmim w=66u l=66u
xdec4 vdd vss cap_cmim w=66u l=66u
xdec5 vdd vss cap_cmim w=66u l=66u
xdec6 vdd vss cap_cmim w=66u l=66u
xdec7 vdd vss cap_cmim w=66u l=66u
xdec8 vdd vss cap_cmim w=66u l=66u
xdec9 vdd vss cap_cmim w=66u l=66u
xdec10 vdd vss cap_cmim w=66u l=66u
xdec11 vdd vss cap_cmim w=66u l=66u
xdec12 vdd vss cap_cmim w=66u l=66u
xdec13 vdd vss cap_cmim w=66u l=66u
xdec14 vdd vss cap_cmim w=66u l=66u
xdec15 vdd vss cap_cmim w=66u l=66u

* damper for the resonance of the rf ground with the supply and ground bonds near 0.6 GHz
* 65 pF in ten units, 50 ohm to each (5 ohm in all), about twice the resonance's characteristic impedance;
* it holds the supply's peak to 5.7 to 6.4 ohm over the corners and modes, where the former four units
* (26 pF) left 10.3 ohm at tt (doc/side_runs.rst)
xrdamp1 vdd damp1 vss rppd w=4u l=0.5u
xrdamp2 vdd damp2 vss rppd w=4u l=0.5u
xrdamp3 vdd damp3 vss rppd w=4u l=0.5u
xrdamp4 vdd damp4 vss rppd w=4u l=0.5u
xrdamp5 vdd damp5 vss rppd w=4u l=0.5u
xrdamp6 vdd damp6 vss rppd w=4u l=0.5u
xrdamp7 vdd damp7 vss rppd w=4u l=0.5u
xrdamp8 vdd damp8 vss rppd w=4u l=0.5u
xrdamp9 vdd damp9 vss rppd w=4u l=0.5u
xrdamp10 vdd damp10 vss rppd w=4u l=0.5u
xdamp1 damp1 vss cap_cmim w=66u l=66u
xdamp2 damp2 vss cap_cmim w=66u l=66u
xdamp3 damp3 vss cap_cmim w=66u l=66u
xdamp4 damp4 vss cap_cmim w=66u l=66u
xdamp5 damp5 vss cap_cmim w=66u l=66u
xdamp6 damp6 vss cap_cmim w=66u l=66u
xdamp7 damp7 vss cap_cmim w=66u l=66u
xdamp8 damp8 vss cap_cmim w=66u l=66u
xdamp9 damp9 vss cap_cmim w=66u l=66u
xdamp10 damp10 vss cap_cmim w=66u l=66u
.ends gurla_core
