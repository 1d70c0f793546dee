Load coil sweep
===============

The load coil Ld is one kit inductor2 at the least space of 2.1 um. For each width and turn count the inner diameter d is found at which the coil shows 2.5 nH at 2.4 GHz from LA with LB and VSS grounded, its own capacitance included. The figures come from gurla/coil.py on the kit's PCell: partial inductances and filaments for the metal, the oxide to the silicon and the substrate below the coil.

Chosen coil
-----------

The chosen coil has w 14 um, s 2.1 um, d 278.4 um and 2 turns, in a marker 398.6 um wide. It has the highest Q at tt of the coils whose IND marker fits the kit's 400 um limit on GatPoly:nofill (GFil.i, the PCell draws that layer over the whole marker) and that resonate above 8 GHz, against a goal of Q 11.5. Wider coils need a larger inner diameter for the same inductance and no longer fit the marker; at slow_hot the metal's resistance is 1.61 times typical and Q falls accordingly.

========  ==============  ==============  ==============  =========  =========  =========  =========
corner    L 2.1 GHz (nH)  L 2.4 GHz (nH)  L 2.7 GHz (nH)  Q 2.1 GHz  Q 2.4 GHz  Q 2.7 GHz  SRF (GHz)
========  ==============  ==============  ==============  =========  =========  =========  =========
tt        2.488           2.499           2.512           11.15      11.80      12.29      14.8
slow_hot  2.504           2.514           2.528           8.13       8.73       9.21       14.8
========  ==============  ==============  ==============  =========  =========  =========  =========

Its capacitances are listed below. The oxide capacitance and the substrate go into the cell's extracted netlist, half at each end. The capacitance across the turns and the underpass sits in the inductor2 model between LA and LB.

=====================  ========
element                value
=====================  ========
oxide to the silicon   216.7 fF
substrate resistance   716 ohm
substrate capacitance  73.6 fF
across turns           18.84 fF
across the underpass   1.95 fF
=====================  ========

No coil of three turns reaches 2.5 nH: at the PCell's least diameter every width of the sweep gives more.

Ground shield
-------------

A patterned shield on Metal1 is modelled as removing the substrate's loss while it brings the oxide capacitance to ground 9.74 um below TopMetal2 instead of 10.8 um, with d found again for 2.5 nH.
On the chosen width the shielded coil gives Q 13.22 at tt and resonates at 9.1 GHz, against Q 11.80 and 14.8 GHz bare. The shield is not drawn, because the bare coil already reaches the goal of Q 11.5.
Shielded coils 12 to 18 um wide resonate above 8 GHz with Q 12.26 to 14.69 at tt, but only at 8.3 to 9.6 GHz. The shield puts the whole oxide capacitance (about 0.3 pF) on LA and LB instead of behind the substrate's resistance, so on OUT it takes half of Ct's range and brings the self-resonance toward the 8 GHz floor, while that capacitance is only an estimate.

Table
-----

L and Q are at 2.4 GHz. The area is the bounding box of the coil's metal.

======  =====  ======  ===========  =========  =====  ==========  =========  ==========  =============  ===========  =================  ================
w (um)  turns  d (um)  marker (um)  L tt (nH)  Q tt   Q slow_hot  SRF (GHz)  area (mm2)  d shield (um)  Q shield tt  Q shield slow_hot  SRF shield (GHz)
======  =====  ======  ===========  =========  =====  ==========  =========  ==========  =============  ===========  =================  ================
12      2      272.5   384.7        2.499      11.14  8.15        15.3       0.1152      264.0          12.26        8.62               9.6
13      2      275.5   391.7        2.498      11.43  8.40        15.1       0.1200      266.3          12.67        8.93               9.3
14      2      278.4   398.6        2.499      11.80  8.73        14.8       0.1248      268.5          13.22        9.34               9.1
15      2      281.1   405.3        2.499      12.02  8.93        14.6       0.1296      270.5          13.57        9.61               8.9
16      2      283.6   411.8        2.498      12.31  9.19        14.4       0.1343      272.2          14.02        9.94               8.7
18      2      288.3   424.5        2.498      12.70  9.57        13.9       0.1438      275.3          14.69        10.45              8.3
20      2      292.6   436.8        2.499      13.00  9.87        13.5       0.1533      277.8          15.25        10.88              8.0
22      2      296.4   448.6        2.499      13.22  10.11       13.2       0.1627      279.9          15.70        11.24              7.7
25      2      301.5   465.7        2.498      13.42  10.37       12.7       0.1768      282.5          16.20        11.64              7.3
======  =====  ======  ===========  =========  =====  ==========  =========  ==========  =============  ===========  =================  ================

Mesh
----

The sweep splits each segment into 8 filaments across its width and 3 through its thickness, the build into 12 and 4. On the chosen coil the two agree as follows.

========  =============  ===========  ======  ========  ======  ======
corner    L coarse (nH)  L fine (nH)  dL (%)  Q coarse  Q fine  dQ (%)
========  =============  ===========  ======  ========  ======  ======
tt        2.4988         2.4978       +0.04   11.800    11.773  +0.23
slow_hot  2.5142         2.5134       +0.03   8.727     8.710   +0.19
========  =============  ===========  ======  ========  ======  ======

Made by ``python3 -m gurla.coil sweep`` at commit 99dc1ee.
