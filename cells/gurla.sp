* gurla top: board, bonds, core and load coil attached
* lsrc (src assembly), lreturn (each ground bond), lsupply (each supply bond) and padx (extra input pad load)
* are for sensitivity runs

.include coils.sp
.include gurla_match.sp

.subckt gurla rfin rfout mode iref vdd vss lsrc=0.49n lreturn=0.5n lsupply=1n padx=0
xboard rfin ina inm ing src c2return vddchip vsschip vdd vss gurla_match lsrc={lsrc} lreturn={lreturn} lsupply={lsupply}
xcore ina inm ing src c2return out rfout mode iref vddchip vsschip gurla_core

* 2.5 nH load coil, q 10 as drawn on the top metals
xld out vddchip vsschip gurla_coil_chip l=2.5n q=10

* extra pad load, none by default
xpadxa ina vsschip cparasitic c={padx}
xpadxm inm vsschip cparasitic c={2*padx}
xpadxg ing vsschip cparasitic c={padx}
.ends gurla
