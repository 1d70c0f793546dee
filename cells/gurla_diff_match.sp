* board side of the differential input ladder, and every bond of the chip

.subckt gurla_diff_match rfinp rfinn inap inan inmp inmn srcp srcn vddchip vsschip vdd vss lsrc=0.5n lreturn=0.5n lsupply=1n ksrc=0.3 kgnd=0.3
* l1, c1, l2, c2, cex and lsrc are trimmed together on the drawn gate coil at tt and slow_hot, so the match
* is centred between the coil's loss at the two corners

* series section of each half with its ina bond, resonant with c1 at 2.55 GHz
xl1p rfinp inap gurla_coil_board l=7.84n q=30
xl1n rfinn inan gurla_coil_board l=7.84n q=30

* shunt assembly across the pair: the two inm bonds and l2 between their board ends, 2.31 nH in all
* (1.16 nH a half) with the bonds' mutual inductance; no shunt rf current returns through a ground bond
lbinmp inmp binmp 0.8n
rbinmp binmp l2p 0.1
lbinmn inmn binmn 0.8n
rbinmn binmn l2n 0.1
xl2 l2p l2n gurla_coil_board l=1.19n q=30

* degeneration of each half: two down-bonds, fanned apart, sized for lsrc with their mutual inductance
* lsrc 0.5 nH gives a real part of about 40 ohm at the gate (gm ls / c by hand), which with the gate coil's 11 ohm at tt
* terminates the last section in 50 ohm
* the p half's src pads are on the north side and the n half's on the south, so the halves' bonds do not couple
lbsrcp1 srcp bsrcp1 {2*lsrc/(1+ksrc)}
rbsrcp1 bsrcp1 vss 0.1
lbsrcp2 srcp bsrcp2 {2*lsrc/(1+ksrc)}
rbsrcp2 bsrcp2 vss 0.1
lbsrcn1 srcn bsrcn1 {2*lsrc/(1+ksrc)}
rbsrcn1 bsrcn1 vss 0.1
lbsrcn2 srcn bsrcn2 {2*lsrc/(1+ksrc)}
rbsrcn2 bsrcn2 vss 0.1

* bond loss is 0.1 ohm (0.12 ohm on the supply), as in the single-ended board

* chip ground, two down-bonds on each of five pads: two beside each half's src pads, one on the east side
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

* chip supply, two bonds on each of two pads on the east side, either side of the east ground pad
lbvdd1 vddchip bvdd1 {lsupply}
rbvdd1 bvdd1 vdd 0.12
lbvdd2 vddchip bvdd2 {lsupply}
rbvdd2 bvdd2 vdd 0.12
lbvdd3 vddchip bvdd3 {lsupply}
rbvdd3 bvdd3 vdd 0.12
lbvdd4 vddchip bvdd4 {lsupply}
rbvdd4 bvdd4 vdd 0.12

* neighbouring bonds: the inm pair in the middle of the west side, each half's src pair beside its ground row,
* the ground rows' last pads across a corner from the supply pads, and the east side
* k 0.5 for two bonds on one pad, 0.3 for bonds of neighbouring pads fanned apart, 0.1 across a corner
kinm lbinmp lbinmn 0.3
ksrcp lbsrcp1 lbsrcp2 {ksrc}
ksrcpgnd lbsrcp2 lbgnd1 {kgnd}
kgnd12 lbgnd1 lbgnd2 0.5
kgnd23 lbgnd2 lbgnd3 {kgnd}
kgnd34 lbgnd3 lbgnd4 0.5
kgnd4vdd lbgnd4 lbvdd1 0.1
kvdd12 lbvdd1 lbvdd2 0.5
kvdd2gnd lbvdd2 lbgnd9 0.3
kgnd910 lbgnd9 lbgnd10 0.5
kgndvdd3 lbgnd10 lbvdd3 0.3
kvdd34 lbvdd3 lbvdd4 0.5
kgnd8vdd lbgnd8 lbvdd4 0.1
ksrcn lbsrcn1 lbsrcn2 {ksrc}
ksrcngnd lbsrcn2 lbgnd5 {kgnd}
kgnd56 lbgnd5 lbgnd6 0.5
kgnd67 lbgnd6 lbgnd7 {kgnd}
kgnd78 lbgnd7 lbgnd8 0.5
.ends gurla_diff_match
