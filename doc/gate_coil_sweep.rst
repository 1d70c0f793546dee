Gate coil sweep
===============

The gate coil Lg of the differential version (gurla_dg, one a half) is one kit inductor2. For each width, space and turn count the inner diameter d is found at which the coil shows 6.7 nH at 2.4 GHz from LA with LB and VSS grounded, its own capacitance included, as in the load coil sweep (doc/coil_sweep.rst) and with the same code in gurla/coil.py. The PCell's nr_r is its number of turns, each an octagon of centreline around the inner diameter.

Chosen coil
-----------

The chosen coil has w 10 um, s 4 um, d 202.8 um and 4 turns, 306.8 um across the metal, in a marker 366.9 um wide, and its metal's bounding box covers 0.1034 mm2. It has the highest Q at tt of the coils whose IND marker fits the kit's 400 um limit (GFil.i) and that resonate above 7 GHz. Its DC resistance is 4.39 ohm at tt and 6.91 ohm at slow_hot.

========  ==============  ==============  ==============  =========  =========  =========  =========
corner    L 2.1 GHz (nH)  L 2.4 GHz (nH)  L 2.7 GHz (nH)  Q 2.1 GHz  Q 2.4 GHz  Q 2.7 GHz  SRF (GHz)
========  ==============  ==============  ==============  =========  =========  =========  =========
tt        6.604           6.700           6.815           9.22       9.19       9.02       9.2
slow_hot  6.635           6.733           6.850           7.22       7.35       7.35       9.2
========  ==============  ==============  ==============  =========  =========  =========  =========

Q 9.19 at tt misses the project's row q_dg (at least 10) and stays below the aim of 11. The series branch alone has Q 15.4 at 2.4 GHz. The rest is lost in the substrate below the coil's oxide capacitance and to the capacitance across the turns. Over every coil that fits the marker and resonates above 7 GHz, Q at tt lies between 8.52 and 9.19, because a wider turn lowers the metal's loss about as much as its larger oxide capacitance raises the substrate's.

Its capacitances are listed below. The oxide capacitance and the substrate go into the cell's extracted netlist, half at each end. The capacitance across the turns and the underpass sits in the inductor2 model between LA and LB.

=====================  ========
element                value
=====================  ========
oxide to the silicon   259.8 fF
substrate resistance   790 ohm
substrate capacitance  66.7 fF
across turns           18.44 fF
across the underpass   3.65 fF
=====================  ========

Ground shield
-------------

The patterned Metal1 shield of the load coil sweep removes the substrate's loss and brings the whole oxide capacitance onto LA and LB, with d found again for 6.7 nH.
On the chosen sizes the shielded coil (d 180.2 um) gives Q 11.75 at tt but resonates at 5.6 GHz, with 130 fF from each end to VSS.
Shielded coils that fit the marker reach Q 10.74 to 11.75 at tt, but resonate at 5.2 to 5.9 GHz, so none of them keep the 7 GHz floor. The shield is not drawn.

Narrow shielded turns
---------------------

The shield's capacitance grows with the metal's area, so narrower turns at wider spaces were searched for a shielded coil that keeps the resonance floor, at the cost of the metal's loss. Every coil has d found with the shield for 6.7 nH. The widths are 4, 5, 6, 7, 8 um, the spaces 2.1, 3, 4, 6, 8 um and the turns 4, 5, 6, 7. No coil whose marker fits keeps both Q 10 at tt and 7 GHz. The highest Q at or above 7 GHz is 7.01 (w 4 um, s 3 um, 5 turns, 7.1 GHz). The highest resonance at Q 10 or more is 6.1 GHz (w 7 um, s 3 um, 4 turns, Q 10.06). Over the 41 coils that fit the marker the oxide capacitance lies between 111 and 275 fF. Along the front Q at tt falls from 11.06 to 6.61 as the self-resonance rises from 5.9 to 7.1 GHz.

The Pareto front of Q at tt against the self-resonance holds the fitting coils that no other fitting coil betters in both.

======  ======  =====  ======  ===========  =========  =====  ==========  =========  ==========  ========
w (um)  s (um)  turns  d (um)  marker (um)  L tt (nH)  Q tt   Q slow_hot  SRF (GHz)  oxide (fF)  series Q
======  ======  =====  ======  ===========  =========  =====  ==========  =========  ==========  ========
8       4       4      181.1   329.2        6.699      11.06  7.86        5.9        223         13.3
7       4       4      181.2   321.3        6.702      10.09  7.06        6.1        205         11.9
7       3       4      179.9   314.0        6.700      10.06  7.11        6.1        191         11.9
6       3       4      179.3   305.4        6.700      9.68   6.71        6.4        173         11.3
6       3       5      122.9   267.0        6.698      9.16   6.50        6.5        164         10.7
5       3       4      178.4   296.5        6.701      7.93   5.40        6.6        156         9.2
5       3       5      123.5   257.6        6.701      7.49   5.18        6.7        146         8.6
4       3       4      176.9   287.0        6.699      7.27   4.84        6.9        139         8.3
4       3       5      123.6   247.7        6.698      7.01   4.72        7.1        128         7.9
4       3       6      88.6    226.7        6.702      6.61   4.51        7.1        124         7.5
======  ======  =====  ======  ===========  =========  =====  ==========  =========  ==========  ========

The coils named above give the following figures on the fine mesh.

======  ======  =====  ========  ===========  ========  ======  ==============
w (um)  s (um)  turns  corner    L fine (nH)  Q coarse  Q fine  SRF fine (GHz)
======  ======  =====  ========  ===========  ========  ======  ==============
4       3       5      tt        6.697        7.01      7.00    7.1
4       3       5      slow_hot  6.690        4.72      4.72    7.0
7       3       4      tt        6.699        10.06     10.04   6.1
7       3       4      slow_hot  6.728        7.11      7.10    6.1
======  ======  =====  ========  ===========  ========  ======  ==============

Lower inductance
----------------

The gate coil may settle nearer 6 nH, so the bare coils of the sweep were sized again for 6 nH. At each inductance the coil of the highest Q at tt that fits the marker and resonates above 7 GHz is listed below.

===========  ======  ======  =====  ======  ===========  ====  ==========  =========
target (nH)  w (um)  s (um)  turns  d (um)  marker (um)  Q tt  Q slow_hot  SRF (GHz)
===========  ======  ======  =====  ======  ===========  ====  ==========  =========
6            10      4       4      185.6   349.7        9.50  7.52        10.0
6.7          10      4       4      202.8   366.9        9.19  7.35        9.2
===========  ======  ======  =====  ======  ===========  ====  ==========  =========

At 6 nH every bare coil that fits and resonates above 7 GHz has Q 9.01 to 9.50 at tt.

Coupling
--------

Signoff's extracted netlist holds no mutual inductance, so the coils stand far enough apart that their coupling k = M / sqrt(L1 L2) is at most 0.01. The partial inductances of both coils' segments are solved together (4 by 2 filaments) with the second coil mirrored beside the first, as a symmetric pair is drawn, and both leads on the same side. The spacing is the gap between the two coils' metal. Each IND marker reaches about 30 um beyond its coil's metal, and the gap between the markers is given beside it.

============  ==============  ==============
spacing (um)  k gate to gate  k gate to load
============  ==============  ==============
10            +0.0483         +0.0508
20            +0.0410         +0.0430
40            +0.0312         +0.0325
60            +0.0246         +0.0257
80            +0.0199         +0.0208
100           +0.0165         +0.0172
150           +0.0108         +0.0114
200           +0.0076         +0.0080
300           +0.0042         +0.0044
============  ==============  ==============

The coupling falls to k 0.01 at the following spacings.

============  ==================  ===================
pair          metal spacing (um)  marker spacing (um)
============  ==================  ===================
gate to gate  160.6               100.6
gate to load  167.2               107.1
============  ==================  ===================

Table
-----

L and Q are at 2.4 GHz. The area is the bounding box of the coil's metal. Every coil of 3 turns needs a marker above 400 um.

======  ======  =====  ======  ===========  =========  ====  ==========  =========  ===========  ==========  =============  ===========  ================
w (um)  s (um)  turns  d (um)  marker (um)  L tt (nH)  Q tt  Q slow_hot  SRF (GHz)  DC tt (ohm)  area (mm2)  d shield (um)  Q shield tt  SRF shield (GHz)
======  ======  =====  ======  ===========  =========  ====  ==========  =========  ===========  ==========  =============  ===========  ================
8       2.1     3      300.4   416.9        6.701      8.64  6.68        7.9        5.16         0.1380      277.2          11.20        5.7
8       3       3      307.4   427.5        6.700      8.68  6.70        8.7        5.29         0.1460      281.4          11.40        5.8
8       4       3      312.4   436.5        6.699      8.63  6.66        9.2        5.39         0.1530      284.0          11.44        5.8
8       5       3      316.2   444.3        6.701      8.54  6.60        9.5        5.48         0.1592      285.5          11.40        5.7
10      2.1     3      308.1   436.6        6.701      8.93  7.09        7.6        4.23         0.1531      280.0          12.25        5.4
10      3       3      315.0   447.1        6.701      8.97  7.13        8.4        4.33         0.1614      283.8          12.50        5.5
10      4       3      319.7   455.8        6.698      8.93  7.11        8.8        4.41         0.1685      286.0          12.60        5.5
10      5       3      323.2   463.3        6.700      8.86  7.05        9.1        4.48         0.1747      287.1          12.59        5.4
12      2.1     3      314.4   454.9        6.699      9.02  7.29        7.4        3.62         0.1677      281.4          12.96        5.1
12      3       3      321.3   465.4        6.699      9.06  7.34        8.1        3.70         0.1765      284.9          13.26        5.2
12      4       3      325.9   474.0        6.699      9.03  7.33        8.5        3.77         0.1838      286.7          13.39        5.2
12      5       3      329.2   481.3        6.701      8.96  7.28        8.8        3.82         0.1901      287.5          13.41        5.2
8       2.1     4      192.5   329.2        6.699      8.88  6.94        8.1        5.09         0.0805      177.7          10.74        5.8
8       3       4      197.0   339.1        6.702      8.98  6.99        9.0        5.24         0.0862      180.1          10.99        5.9
8       4       4      199.8   347.9        6.698      8.96  6.96        9.6        5.36         0.0915      181.1          11.06        5.9
8       5       4      201.7   355.8        6.698      8.89  6.89        10.0       5.47         0.0963      181.3          11.02        5.9
10      2.1     4      195.9   348.6        6.700      9.04  7.26        7.8        4.18         0.0919      177.7          11.29        5.5
10      3       4      200.2   358.3        6.701      9.17  7.35        8.6        4.30         0.0979      179.6          11.62        5.6
10      4       4      202.8   366.9        6.700      9.19  7.35        9.2        4.39         0.1034      180.2          11.75        5.6
10      5       4      204.4   374.5        6.700      9.14  7.30        9.5        4.47         0.1083      180.0          11.74        5.5
12      2.1     4      198.3   367.0        6.699      8.99  7.34        7.5        3.59         0.1034      176.5          11.40        5.2
12      3       4      202.5   376.6        6.700      9.14  7.46        8.3        3.68         0.1097      none           none         none
12      4       4      204.9   385.0        6.699      9.17  7.48        8.8        3.76         0.1153      none           none         none
12      5       4      206.3   392.4        6.699      9.13  7.45        9.1        3.83         0.1204      none           none         none
8       2.1     5      131.1   288.0        6.701      8.52  6.79        8.2        5.19         0.0588      none           none         none
8       3       5      133.5   297.6        6.700      8.67  6.87        9.1        5.35         0.0636      none           none         none
======  ======  =====  ======  ===========  =========  ====  ==========  =========  ===========  ==========  =============  ===========  ================

These coils exceed 6.7 nH already at the PCell's least diameter: w 8 um and s 4 um of 5 turns, w 8 um and s 5 um of 5 turns, w 10 um and s 2.1 um of 5 turns, w 10 um and s 3 um of 5 turns, w 10 um and s 4 um of 5 turns, w 10 um and s 5 um of 5 turns, w 12 um and s 2.1 um of 5 turns, w 12 um and s 3 um of 5 turns, w 12 um and s 4 um of 5 turns, w 12 um and s 5 um of 5 turns.

The shielded search is listed below, at 2.4 GHz and with d found with the shield.

======  ======  =====  ======  ===========  =========  =====  ==========  =========  ==========  ===========
w (um)  s (um)  turns  d (um)  marker (um)  L tt (nH)  Q tt   Q slow_hot  SRF (GHz)  oxide (fF)  DC tt (ohm)
======  ======  =====  ======  ===========  =========  =====  ==========  =========  ==========  ===========
4       2.1     4      173.3   278.0        6.701      7.27   4.87        6.7        126         9.84
4       3       4      176.9   287.0        6.699      7.27   4.84        6.9        139         10.10
4       4       4      179.2   295.3        6.699      7.17   4.74        6.9        151         10.33
4       6       4      181.6   309.7        6.698      6.90   4.54        6.8        172         10.70
4       8       4      181.7   321.8        6.700      6.60   4.32        6.5        195         11.00
5       2.1     4      175.1   287.8        6.698      7.87   5.40        6.5        143         8.51
5       3       4      178.4   296.5        6.701      7.93   5.40        6.6        156         8.71
5       4       4      180.3   304.4        6.701      7.87   5.32        6.6        169         8.88
5       6       4      182.1   318.2        6.699      7.66   5.14        6.5        189         9.17
5       8       4      181.7   329.8        6.700      7.37   4.91        6.3        213         9.38
6       2.1     4      176.4   297.1        6.700      9.56   6.69        6.2        160         6.39
6       3       4      179.3   305.4        6.700      9.68   6.71        6.4        173         6.55
6       4       4      180.9   313.0        6.702      9.66   6.64        6.4        187         6.68
6       6       4      181.6   325.7        6.698      9.42   6.40        6.2        212         6.89
6       8       4      181.3   337.4        6.698      9.14   6.17        6.1        231         7.08
7       2.1     4      177.3   306.0        6.702      9.88   7.06        6.0        178         5.74
7       3       4      179.9   314.0        6.700      10.06  7.11        6.1        191         5.87
7       4       4      181.2   321.3        6.702      10.09  7.06        6.1        205         5.98
7       6       4      181.4   333.5        6.698      9.91   6.85        6.0        231         6.15
7       8       4      180.8   344.9        6.701      9.66   6.64        5.9        250         6.30
8       2.1     4      177.7   314.4        6.698      10.74  7.79        5.8        196         4.82
8       3       4      180.1   322.2        6.699      10.99  7.89        5.9        209         4.93
8       4       4      181.1   329.2        6.699      11.06  7.86        5.9        223         5.02
8       6       4      181.0   341.1        6.702      10.92  7.67        5.8        249         5.16
8       8       4      179.3   351.4        6.698      10.61  7.41        5.6        275         5.27
4       2.1     5      121.7   238.6        6.701      7.02   4.76        6.9        116         10.19
4       3       5      123.6   247.7        6.698      7.01   4.72        7.1        128         10.49
4       4       5      124.4   256.5        6.702      6.90   4.62        7.0        142         10.76
4       6       5      124.2   272.3        6.700      6.63   4.41        6.9        161         11.21
5       2.1     5      121.9   248.8        6.699      7.43   5.19        6.6        133         8.94
5       3       5      123.5   257.6        6.701      7.49   5.18        6.7        146         9.16
5       4       5      123.9   266.0        6.702      7.43   5.10        6.7        160         9.36
5       6       5      123.2   281.3        6.703      7.21   4.91        6.6        179         9.71
6       2.1     5      121.7   258.6        6.703      9.02   6.49        6.3        150         6.56
6       3       5      122.9   267.0        6.698      9.16   6.50        6.5        164         6.74
6       4       5      123.0   275.1        6.701      9.14   6.42        6.5        178         6.90
7       2.1     5      121.1   268.0        6.701      9.10   6.71        6.1        168         5.94
7       3       5      122.1   276.2        6.700      9.29   6.76        6.2        182         6.09
4       2.1     6      88.1    217.2        6.698      6.62   4.55        6.9        111         10.70
4       3       6      88.6    226.7        6.702      6.61   4.51        7.1        124         11.03
5       2.1     6      86.9    228.0        6.696      6.84   4.87        6.6        128         9.49
======  ======  =====  ======  ===========  =========  =====  ==========  =========  ==========  ===========

These shielded coils need a marker above 400 um already at the PCell's least diameter, so they were not solved: w 8 um and s 8 um of 6 turns, w 7 um and s 8 um of 7 turns, w 8 um and s 6 um of 7 turns, w 8 um and s 8 um of 7 turns.

These shielded coils exceed 6.7 nH already at the PCell's least diameter: w 4 um and s 8 um of 5 turns, w 5 um and s 8 um of 5 turns, w 6 um and s 6 um of 5 turns, w 6 um and s 8 um of 5 turns, w 7 um and s 4 um of 5 turns, w 7 um and s 6 um of 5 turns, w 7 um and s 8 um of 5 turns, w 8 um and s 2.1 um of 5 turns, w 8 um and s 3 um of 5 turns, w 8 um and s 4 um of 5 turns, w 8 um and s 6 um of 5 turns, w 8 um and s 8 um of 5 turns, w 4 um and s 4 um of 6 turns, w 4 um and s 6 um of 6 turns, w 4 um and s 8 um of 6 turns, w 5 um and s 3 um of 6 turns, w 5 um and s 4 um of 6 turns, w 5 um and s 6 um of 6 turns, w 5 um and s 8 um of 6 turns, w 6 um and s 2.1 um of 6 turns, w 6 um and s 3 um of 6 turns, w 6 um and s 4 um of 6 turns, w 6 um and s 6 um of 6 turns, w 6 um and s 8 um of 6 turns, w 7 um and s 2.1 um of 6 turns, w 7 um and s 3 um of 6 turns, w 7 um and s 4 um of 6 turns, w 7 um and s 6 um of 6 turns, w 7 um and s 8 um of 6 turns, w 8 um and s 2.1 um of 6 turns, w 8 um and s 3 um of 6 turns, w 8 um and s 4 um of 6 turns, w 8 um and s 6 um of 6 turns, w 4 um and s 2.1 um of 7 turns, w 4 um and s 3 um of 7 turns, w 4 um and s 4 um of 7 turns, w 4 um and s 6 um of 7 turns, w 4 um and s 8 um of 7 turns, w 5 um and s 2.1 um of 7 turns, w 5 um and s 3 um of 7 turns, w 5 um and s 4 um of 7 turns, w 5 um and s 6 um of 7 turns, w 5 um and s 8 um of 7 turns, w 6 um and s 2.1 um of 7 turns, w 6 um and s 3 um of 7 turns, w 6 um and s 4 um of 7 turns, w 6 um and s 6 um of 7 turns, w 6 um and s 8 um of 7 turns, w 7 um and s 2.1 um of 7 turns, w 7 um and s 3 um of 7 turns, w 7 um and s 4 um of 7 turns, w 7 um and s 6 um of 7 turns, w 8 um and s 2.1 um of 7 turns, w 8 um and s 3 um of 7 turns, w 8 um and s 4 um of 7 turns.

Mesh
----

The sweep splits each segment into 8 filaments across its width and 3 through its thickness, the build into 12 and 4. On the chosen coil the two agree as follows.

========  =============  ===========  ======  ========  ======  ======
corner    L coarse (nH)  L fine (nH)  dL (%)  Q coarse  Q fine  dQ (%)
========  =============  ===========  ======  ========  ======  ======
tt        6.6997         6.6978       +0.03   9.186     9.172   +0.16
slow_hot  6.7333         6.7317       +0.02   7.349     7.339   +0.15
========  =============  ===========  ======  ========  ======  ======

Made by ``python3 -m gurla.coil sweep-gate --load build/gds/gurla_ld.gds --shielded`` at commit 68bc481.
