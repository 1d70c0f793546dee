* board side of the input ladder and the source assembly

.subckt gurla_match rfin ina inm ing src vss lsrc=0.4n
* series section with the ina bond, 9.7 nH prototype trimmed for the ina pad
xl1 rfin ina gurla_coil_board l=8.95n q=30

* shunt assembly from an inm pad to ground, bond included
xl2 inm vss gurla_coil_board l=1.02n q=30

* gate coil, bonds of the other inm pad and ing included
xlg inm ing gurla_coil_board l=8.8n q=30

* degeneration is the whole src assembly, one down-bond from each src pad
xls1 src vss gurla_coil_board l={2*lsrc} q=30
xls2 src vss gurla_coil_board l={2*lsrc} q=30
.ends gurla_match
