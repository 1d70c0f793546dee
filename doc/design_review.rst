Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan and the specification added two cases (rows 11 and 12). Every case below was taken into the design. The last column names the bench, test or run that covers it, and says where that part is not built yet. Figures in that column come from the clean-clone CI run of `signoff run signoff/gurla.toml` on the schematic, whose table is in the README. Figures in the failing-case column are the reviewers' hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - In low-gain mode the gate of M3 reaches its level only through the driver, so at 2.4 GHz it follows X through Cgs3 and M3 takes far less than three quarters of the current (step near 10 dB with 100 ohm of driver, 4 dB with 1 kOhm).
     - high
     - A 10 pF cap_cmim holds M3's gate to VSS (about ten times Cgs3). The driver's last stage runs from VDD, so charging this capacitor does not pull on VCAS.
     - sp bench, step_db at every corner (11.84 to 12.04 dB). tran bench, lowest v(VCAS) across the mode toggle (1.1991 V at tt, 1.0792 V at slow_cold, within 1 mV of VDD). The planted fault that removes the capacitor is not built yet and is listed in signoff/pending.
   * - 2
     - At 85 C and -40 C ngspice makes resistor noise at the circuit temperature, so a noise figure read from the source resistor's own noise is false (5.5 dB reads 4.86 dB at slow_hot).
     - medium
     - The noise figure is referred to 290 K. The bench makes the source and load resistors noiseless and the post script adds the 290 K source noise, F = 1 + v_in,n^2 / (4 k T0 Rs).
     - pytest: a matched 6 dB pad gives 6.00 dB at 290 K, 6.70 dB at 85 C and 5.31 dB at -40 C. noise bench at slow_hot.
   * - 3
     - At slow_hot and 2.7 GHz the hot ladder and M1's rising share of the noise put NF near 5.2 dB.
     - medium
     - M1 runs at 96 times IREF (9.59 mA at tt in the power bench). The on-chip ladder capacitors are MIM, so the ladder's loss is set by the Q 30 coils. Cex is kept small.
     - noise bench prints NF at 2.1, 2.4 and 2.7 GHz and the greatest across the band, at every corner (2.54 dB at slow_hot).
   * - 4
     - A diode-connected reference sits 0.3 V above X, and drain-induced barrier lowering leaves M1 9 to 13 % short of its ratio.
     - medium
     - Mref is placed under a unit replica of M2 and takes its gate from the replica's drain, so its drain sits at the level of X.
     - power bench prints the settled ratio I(M1)/IREF (95.85 at tt against 96 by design) and v(X).
   * - 5
     - At slow_cold the cascode's Vgs leaves X near 0.28 V and M1 only 0.1 V above saturation.
     - medium
     - M2 is twice as wide as M1 and M3 six times, which lowers Vgs2.
     - sp bench writes v(X) to its log at every corner (0.350 V at slow_cold, 0.398 V at slow_hot). mc_yield runs at slow_cold. The crossing run that prints M1's vds less vdsat is not built yet and is listed in signoff/pending.
   * - 6
     - A single bond to the SRC pad adds 0.5 to 1 nH to a degeneration of about 0.4 nH, which moves the real part to 110 to 171 ohm and loses S11 and S21.
     - high
     - Ls is the whole assembly from the SRC pads to ground, two parallel down-bonds, and nothing else is added to it.
     - make side-runs: sp and noise at tt with Ls at 0.7 and 1.5 times its value (doc/side_runs.rst).
   * - 7
     - An input pad estimate of 50 fF is low. A stacked pad is near 75 fF, and a MIM bottom plate facing the pad adds about 33 fF.
     - medium
     - The RF pads are 80 um squares on TopMetal2 alone (31 fF each from the kit's area and fringe capacitance). Bottom plates of C1, Cdc, Cex and Cout are counted as wire loads, and C2 has its bottom plate on VSS. Cex is set again from the extracted value once the core is drawn.
     - make side-runs: sp and noise at tt with every input pad at 1.5 times its estimate.
   * - 8
     - With every coil and capacitor of the ladder on the board and one input pad, the pad can only load the last section, not the first.
     - medium
     - Resolved by case 11. The input pad now sits between L1 and the on-chip C1, in the first section, and L1 and C1 absorb it.
     - sp bench, S11 in both modes at every corner.
   * - 9
     - Near 0.1 GHz both ports are nearly lossless, and K's numerator is a difference of numbers near one that text output cannot resolve.
     - medium
     - The S-matrix is read from the binary rawfile at full precision, and K is formed without that cancellation.
     - pytest: a near-lossless reciprocal two-port at 0.1 GHz of known K, read through the bench's own file path.
   * - 10
     - The work was planned in too few steps for the time that each takes.
     - medium
     - Four deliveries: the first circuit; corners and mismatch with the first circuit fault; the drawn core with the layout fault; the model, the second circuit fault and the datasheet.
     - CI is green at each delivery.
   * - 11
     - With C1 and C2 as board parts, the capacitor corners move only the last section, so S11 and S21 pass without the kit's spread in the first two sections.
     - medium
     - C1 and C2 are cap_cmim in gurla_core. The core has pads INA (L1 to C1), two on INM (the shunt assembly L2 and the gate coil Lg, one bond each) and ING (Lg to Cdc). L2 is modelled as the whole assembly from its INM pad to ground, so the bond in series with the shunt branch is part of L2 and does not detune C2.
     - sp and noise benches at every corner, which now move C1, C2, Cex and Cdc with the cap corner.
   * - 12
     - The source connection is modelled as two bonds while the plan drew one SRC pad. One bond doubles Ls and costs about 3 dB of S21 at slow_hot, and no bench would see it.
     - high
     - gurla_core has two SRC pads, one for each down-bond, both in the schematic's pad loads and in the board model.
     - The layout script's check that both SRC pads are drawn comes with the layout and is listed in signoff/pending.
