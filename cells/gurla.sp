* gurla top: board ladder, core and load coil attached
* lsrc is the src assembly's inductance and padx extra load on each input pad, both for sensitivity runs

.include coils.sp
.include gurla_match.sp

.subckt gurla rfin rfout mode iref vdd vss lsrc=0.4n padx=0
xboard rfin ina inm ing src vss gurla_match lsrc={lsrc}
xcore ina inm ing src out rfout mode iref vdd vss gurla_core

* 2.5 nH load coil, q 10 as drawn on the top metals
xld out vdd vss gurla_coil_chip l=2.5n q=10

* extra pad load, none by default
xpadxa ina vss cparasitic c={padx}
xpadxm inm vss cparasitic c={2*padx}
xpadxg ing vss cparasitic c={padx}
.ends gurla
