* board side of the input ladder, and every bond of the chip

.subckt gurla_match rfin ina inm ing src c2return vddchip vsschip vdd vss lsrc=0.49n lreturn=0.5n lsupply=1n ksrc=0.3 kgnd=0.3
* l1, c1, l2, c2 and lg are trimmed together on the extracted core at every corner, for equal s11 margins to -10 dB
* as signoff simulates it (pre_layout=0) and to -7 dB with the kit's pre-layout gate allowance restored

* series section with the ina bond, resonant with c1 at 2.6 GHz and with less slope than the 9.7 nH prototype,
* because the first two sections see no gate allowance and can sit high and wide
xl1 rfin ina gurla_coil_board l=6.51n q=30

* shunt assembly from an inm pad to ground, bond included; with c2 and its return bond it resonates at 2.77 GHz
xl2 inm vss gurla_coil_board l=1.72n q=30

* gate coil on the board, then the ing bond on its own so that it can couple to src; with the bond and lsrc it
* centres the last section between the extracted gate and the pre-layout allowance
xlg inm ingboard gurla_coil_board l=6.73n q=30
lbing ingboard bing 0.8n
rbing bing ing 0.1

* bond loss is 0.1 ohm (0.12 ohm on the supply), at or below the skin loss of 25 um gold at 2.4 GHz
* (about 0.19 ohm/mm) for bonds of 0.5 to 1 mm, so the bonds never damp more than they would

* degeneration: two down-bonds, fanned apart, sized for lsrc with their mutual inductance
lbsrc1 src bsrc1 {2*lsrc/(1+ksrc)}
rbsrc1 bsrc1 vss 0.1
lbsrc2 src bsrc2 {2*lsrc/(1+ksrc)}
rbsrc2 bsrc2 vss 0.1

* c2's own down-bond
lbc2 c2return bc2 0.8n
rbc2 bc2 vss 0.1

* chip ground, two down-bonds on each of five pads, 0.5 nH each to the paddle
* m3's dump current returns through these bonds, and their drop reaches the output through the load,
* so three pads on the south side left the step 0.4 dB short; two more sit on the north side
lbgnd1 vsschip bgnd1 {lreturn}
rbgnd1 bgnd1 vss 0.1
lbgnd2 vsschip bgnd2 {lreturn}
rbgnd2 bgnd2 vss 0.1
lbgnd3 vsschip bgnd3 {lreturn}
rbgnd3 bgnd3 vss 0.1
lbgnd4 vsschip bgnd4 {lreturn}
rbgnd4 bgnd4 vss 0.1
lbgnd5 vsschip bgnd5 {lreturn}
rbgnd5 bgnd5 vss 0.1
lbgnd6 vsschip bgnd6 {lreturn}
rbgnd6 bgnd6 vss 0.1
lbgnd7 vsschip bgnd7 {lreturn}
rbgnd7 bgnd7 vss 0.1
lbgnd8 vsschip bgnd8 {lreturn}
rbgnd8 bgnd8 vss 0.1
lbgnd9 vsschip bgnd9 {lreturn}
rbgnd9 bgnd9 vss 0.1
lbgnd10 vsschip bgnd10 {lreturn}
rbgnd10 bgnd10 vss 0.1

* chip supply, two bonds on each of two pads to the board's decoupled supply, 1 nH each to the trace
lbvdd1 vddchip bvdd1 {lsupply}
rbvdd1 bvdd1 vdd 0.12
lbvdd2 vddchip bvdd2 {lsupply}
rbvdd2 bvdd2 vdd 0.12
lbvdd3 vddchip bvdd3 {lsupply}
rbvdd3 bvdd3 vdd 0.12
lbvdd4 vddchip bvdd4 {lsupply}
rbvdd4 bvdd4 vdd 0.12

* neighbouring bonds: ing beside the first src pad on the next side, the src pair,
* the second src pad beside the first ground pad, the ground row, the last ground pad beside the first supply pad,
* and the pair of ground pads on the north side, which has no other bonds
* k 0.5 for two bonds on one pad, 0.3 for bonds of neighbouring pads fanned apart, 0.1 across a corner
ksrc12 lbsrc1 lbsrc2 {ksrc}
kingsrc lbing lbsrc1 0.1
ksrcgnd lbsrc2 lbgnd1 {kgnd}
kgnd12 lbgnd1 lbgnd2 0.5
kgnd23 lbgnd2 lbgnd3 {kgnd}
kgnd34 lbgnd3 lbgnd4 0.5
kgnd45 lbgnd4 lbgnd5 {kgnd}
kgnd56 lbgnd5 lbgnd6 0.5
kgndvdd lbgnd6 lbvdd1 0.1
kgnd78 lbgnd7 lbgnd8 0.5
kgnd89 lbgnd8 lbgnd9 {kgnd}
kgnd910 lbgnd9 lbgnd10 0.5
kvdd12 lbvdd1 lbvdd2 0.5
kvdd23 lbvdd2 lbvdd3 0.3
kvdd34 lbvdd3 lbvdd4 0.5
.ends gurla_match
