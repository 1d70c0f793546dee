Gurla datasheet
===============

Gurla is a gain-stepped low-noise amplifier for 2.1 to 2.7 GHz in IHP SG13G2, built for the receive path of a
multiband cellular receiver. It runs from 1.2 V and drives the 50 ohm input of a passive mixer. One inductively
degenerated cascode stage gives the gain, and its gate network is completed into a third-order Chebyshev
band-pass, so the input stays matched across the band. In low-gain mode a steering device takes three
quarters of the signal current from the cascode node to the supply, which lowers the gain by about 12 dB and
leaves the input device's gate bias, and with it the match, unchanged. The shared cascode current lifts X by
about 0.1 V in low gain; a replica of M3, switched with it, lets the bias reference follow, so M1's current
changes by less than 1 % between the modes. The drawn core is gurla_core, and the load coil is drawn on the top
metals as gurla_ld. The other coils, the degeneration and every bond are board and assembly parts.

Block diagram
-------------

::

    board and assembly                chip (gurla_core)
    RFIN -- L1 6.51n --[INA]-- C1 0.57p --+--[INM x2]-- Lg 6.73n -- ING bond --[ING]-- Cdc 4p --+-- gate of M1
                                          |      |                                            |
                                       C2 1.31p  L2 1.72n to ground                         Cex 80f
                                          |                                                   |
                                     [C2RETURN] -- own down-bond                [SRC x2] -- two down-bonds (Ls) to ground

    M1 (96 x 2.08u) drain X -- M2 (2 x M1, gate VCAS) -- OUT -- Ld (gurla_ld, 2.5n) to VDD, Rdq || Ct 0.95p across Ld
                                                           \-- Cout 10p -- RFOUT -- 50 ohm at 0.9 V || mixer switch gate, to chip VSS
    X -- M3 (3 x M2) -- VDD, gate GSTEP held to VDD by 20p, driven from MODE by two inverters
    IREF -- Mref (one finger of M1) under replicas of M2 and of M3 (gate GSTEP), 5p to VSS -- Rb 20k -- gate of M1
    VDD -- 10k rppd -- VCAS, 5p from VCAS to VDD
    VDD -- 98p in fifteen units, undamped -- VSS;  VDD -- 5 ohm -- 65p -- VSS, damper in ten units
    VSS [5 pads] and VDD [2 pads], two bonds a pad

The coils are off-chip parts of Q 30 at 2.4 GHz except Ld, which is drawn on the top metals (Q at 2.4 GHz from 8.7
at slow_hot to 17.1 at fast_cold) and attached to OUT by the top level. L2 is the shunt assembly from an INM pad to ground, and C2 returns through its
own pad and bond, which form part of the shunt section. Both steering and cascode gates are decoupled to VDD, so
supply and ground bounce move them together and leave the current split alone. The local decoupling of 98 pF has no
series resistor, so M3's dump current and the load coil's supply end see at most 0.8 ohm at 2.4 GHz. Its
resonance with the bonds near 0.64 GHz is damped by a separate branch of 65 pF through 5 ohm. The passive mixer
is on the same chip, so its 50 ohm input and its switch's gate return to the chip's VSS, not to the board.

The design has no logic block. The mode driver is two transistor-level inverters in the gain-step block, so
there is no synthesis or OpenROAD flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - board side of L1, 50 ohm
   * - RFOUT
     - output
     - to the passive mixer on the same chip, 50 ohm at 0.9 V with the gate of a 40 um / 0.13 um mixer switch, both returned to the chip's VSS
   * - MODE
     - input
     - 1.2 V logic, high selects low gain
   * - IREF
     - input
     - 100 uA reference current into the chip
   * - VDD
     - supply
     - board side of the four supply bonds
   * - VSS
     - supply
     - board ground, where the ground, SRC and C2RETURN bonds and L2 return

gurla_core has fourteen pads and two nets without a pad.

.. list-table::
   :header-rows: 1

   * - Net
     - Pads
     - Attached to
   * - INA
     - 1
     - L1, series input of the ladder (C1)
   * - INM
     - 2
     - shunt assembly L2, gate coil Lg, C1 and C2
   * - C2RETURN
     - 1
     - down-bond of C2
   * - ING
     - 1
     - gate coil Lg through its bond, Cdc
   * - SRC
     - 2
     - source of M1, one degeneration down-bond per pad
   * - VSS
     - 5
     - chip ground, two down-bonds per pad, ten in all
   * - VDD
     - 2
     - chip supply, two bonds per pad
   * - OUT
     - none
     - drain of M2, load coil Ld attached by the top level
   * - RFOUT, MODE, IREF
     - none
     - labelled on metal in the top cell

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -40 to 85 C
   * - IREF
     - 100 uA into the chip
   * - Source
     - 50 ohm at RFIN
   * - Load
     - 50 ohm at RFOUT to the chip's VSS, biased at 0.9 V, with the mixer switch's gate (sg13_lv_nmos, 40 um / 0.13 um) in parallel
   * - MODE low (0 V)
     - high gain, M3 off
   * - MODE high (VDD)
     - low gain, M3 on and carrying three quarters of M1's current

The benches drive MODE through 1 kOhm and share one fixture (benches/fixture.sp) for the supply, IREF, MODE, the
output port and the mixer switch. Figures are taken at the four sign-off corners unless a row or plot names
fewer. The top metals' sheet resistance (TopMetal1 and TopMetal2) follows the corner and sets the load coil's
loss: 18 and 11 mOhm/sq at tt, 21 and 14.5 at the slow corners, 15 and 7.5 at fast_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - rppd, cap_cmim
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - slow_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - fast_cold
     - ff
     - 1.32
     - -40
     - bcs

Rows
----

Each row of the three sign-off configurations is listed with its worst figure over the corners. Rows of
signoff/gurla.toml run on the whole LNA with the extracted core, the drawn load coil's extracted model, and the
board and bonds attached. The rule rows of signoff/gurla_core.toml (LU.b, wide-line spacing, SRC pads) are measured on the drawn
GDS by the project's rule script. A model row compares the Python model, fitted from block simulations at the
same corner, with the transistors.

.. include:: datasheet_rows.rst

Model
-----

gurla/model.py builds the LNA from its parts. The ladder is a cascade of scikit-rf networks from the coil
values and Q, the on-chip capacitors and the extracted pad capacitance. The amplifier is the nodal equations
of its small-signal circuit, with every bond and its coupling, M1, M2 and M3 as four-terminal devices with
their noise, the load coil, Rdq, Ct, Cout, the 50 ohm port and the mixer switch's gate, both on the chip's VSS.
The load coil is the drawn one, taken from gurla/coil.py at the corner's sheet resistance and temperature (its
series R-L ladder and its oxide and substrate network), so the model and the transistors run on the same coil. Noise is carried by
correlation matrices and referred to 290 K. IIP3 comes from the order-2 and order-3 terms of the channel
current of M1, M2 and M3 in their own vgs, vds and vbs, injected as nonlinear currents into the same network.
The model bench (gurla/fit.py) fits every part at each corner from short simulations of the extracted core and
compares the model's S21 at 2.4 GHz with the whole LNA's, which is the row model_s21. The low-gain IIP3 stretch
row is the model's. doc/linearity.rst compares the model's intercept with a two-tone transient.

Plots
-----

The plots are generated by scripts/datasheet.py (``make datasheet``). Each names its view and its run in its
title. Corners are coloured alike in every plot, high gain is drawn solid and low gain dashed, and the band is
shaded.

.. figure:: datasheet/s21.png

   S21 in both modes at the four corners, extracted. The dotted line is the 10 dB row, which applies to
   high gain.

.. figure:: datasheet/s11.png

   S11 in both modes at the four corners, extracted. The dotted line is the -7 dB row and the dash-dotted
   line the -10 dB stretch row.

.. figure:: datasheet/s22.png

   S22 in both modes at the four corners, extracted. The output match is set by the de-Q'd tuned load and
   carries no row.

.. figure:: datasheet/nf.png

   Noise figure from .noise in high-gain mode at the four corners, extracted, referred to 290 K. The dotted
   line is the 5 dB row.

.. figure:: datasheet/stability.png

   Rollett K and mu from 0.1 to 10 GHz in both modes at the four corners, extracted. mu above one at every
   frequency is the condition for unconditional stability with any passive source and load.

.. figure:: datasheet/step.png

   Gain step at 2.4 GHz at each corner, extracted. The dotted lines are the 10 and 14 dB limits.

.. figure:: datasheet/coil.png

   Inductance and Q of the drawn load coil at the four corners, from its one-port bench on the extracted model
   (``make coil-plot``).

.. figure:: datasheet/im3.png

   Fundamental and third-order products of a two-tone test at tt against the input level per tone. The
   lines are the model's, from its gain and IIP3, and the points are the extracted transistors' from the
   two-tone transient of doc/linearity.rst, whose run the plot names. The low-gain IIP3 stretch row is the
   model's.

The Touchstone files of both modes at the four corners are written by ``make touchstone`` into
build/touchstone (gurla_CORNER_hg.s2p and gurla_CORNER_lg.s2p, 0.1 to 10 GHz, 50 ohm) and are not committed.

Layout
------

.. figure:: layout.png

   gurla_core as drawn by layout/gurla_core.py, pictured by ``make layout-png``.

The core is 670 um by 552 um (0.370 mm2) with fourteen 80 um pads: INA, INM, C2RETURN, INM and ING on the west side, two SRC
and three VSS pads on the south side, two VDD pads on the east side and two VSS pads on the north side. M1 is drawn as two halves of 48
fingers either side of Mref, with dummies at the row ends and the replica below Mref, so the mirror is
common-centroid. M2 and M3 lie in rows above it with X as a shared bus.

The supply decoupling fills a grid of four columns east of the transistor block, each column tied to both VDD
bands by a 28 um TopMetal2 strap, over one Metal5 VSS sheet that runs into the south ground pads. The damper's
ten units sit in two rows north of it.

.. figure:: layout_ld.png

   gurla_ld as drawn by layout/gurla_ld.py: the kit's inductor2 PCell (w 14 um, s 2.1 um, d 278.4 um, two
   turns) with its leads and a ptap ring cut open at the top, 420.7 um by 439.7 um.
