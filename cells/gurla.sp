* gurla top: board, bonds, core and drawn load coil attached
* lsrc (src assembly), lreturn (each ground bond), lsupply (each supply bond) and padx (extra input pad load)
* are for sensitivity runs
* vsschip is the chip's ground, brought out so that a bench returns the on-chip mixer's input and its
* switch to it, as the mixer on this chip does, rather than to the board's ground below the bonds

.include coils.sp
.include gurla_match.sp

.subckt gurla rfin rfout mode iref vdd vss vsschip lsrc=0.49n lreturn=0.5n lsupply=1n padx=0
xboard rfin ina inm ing src c2return vddchip vsschip vdd vss gurla_match lsrc={lsrc} lreturn={lreturn} lsupply={lsupply}
xcore ina inm ing src c2return out rfout mode iref vddchip vsschip gurla_core

* drawn load coil (cells/gurla_ld.sp), la on the drain side, lb on the chip's supply, its substrate ring on vsschip
xld out vddchip vsschip gurla_ld

* extra pad load, none by default
xpadxa ina vsschip cparasitic c={padx}
xpadxm inm vsschip cparasitic c={2*padx}
xpadxg ing vsschip cparasitic c={padx}
.ends gurla
