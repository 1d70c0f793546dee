* on-chip part of the lna, drawn as one leaf

.subckt gurla_core ina inm ing src c2return out rfout mode iref vdd vss
xladder ina inm c2return vss gurla_ladder
xcascode ing gate src x out vcas vss gurla_cascode
xstep x mode vdd vss gurla_step
xbias iref gate vcas vdd vss gurla_bias
xload out rfout vdd vss gurla_load

* supply decoupling, 20 pF in three units, each damped by 4 ohm
* the damping holds low-gain K above 1 where the decoupling rings with the supply and ground bonds near 1.4 GHz
xdec1 vdd dec1 cap_cmim w=66u l=66u
xdec2 vdd dec2 cap_cmim w=66u l=66u
xdec3 vdd dec3 cap_cmim w=66u l=66u
xrdec1 dec1 vss vss rppd w=50u l=0.5u
xrdec2 dec2 vss vss rppd w=50u l=0.5u
xrdec3 dec3 vss vss rppd w=50u l=0.5u

* rf pads, two on inm (shunt and gate-coil bonds), two on src (one per down-bond) and c2's return
* 80 um on topmetal2 alone, 20.7 fF of area and 10 fF of fringe
xpina ina vss cparasitic c=31f
xpinb inm vss cparasitic c=31f
xpinc inm vss cparasitic c=31f
xping ing vss cparasitic c=31f
xpsrc1 src vss cparasitic c=31f
xpsrc2 src vss cparasitic c=31f
xpc2 c2return vss cparasitic c=31f

* mim bottom plates, metal5 to substrate at 7.1 aF/um2 and 27.5 aF/um of edge
* c2 has its own on c2return, cref, cg and the decoupling theirs on vss, ccas and ct on vdd
xbc1 inm vss cparasitic c=4f
xbcdc gate vss cparasitic c=25f
xbcex src vss cparasitic c=2f
xbcout rfout vss cparasitic c=55f

* estimated wire loads, 100 to 200 um of lower metal each
xwgate gate vss cparasitic c=20f
xwsrc src vss cparasitic c=15f
xwx x vss cparasitic c=30f
xwout out vss cparasitic c=40f
xwrfout rfout vss cparasitic c=20f
.ends gurla_core
