Design review
=============

The plan was reviewed twice by reviewers who had no part in it: once before design work, by hand, and again once the first circuit had landed, against the landed netlists, the kit's decks and a few simulations, looking for what breaks when the core is drawn, extracted and closed over corners and mode changes, a third time once the extracted core had signed off, looking for thin margins, and a fourth time once the margins had landed, against the output's reference and the differential plan. A reading of the plan against the specification between the two rounds added two cases of its own (A and B). Every case below was taken into the design.

The last column names the bench, test or run that covers each case. Unless a row says otherwise, its figures come from the clean-clone CI run of `signoff run` whose table is in the README, on the extracted core with the board, bonds and the drawn load coil attached, and the output returned to the chip's VSS. Figures in the failing-case column are the reviewers' own estimates or runs on the first circuit.

First round
-----------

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
     - A 20 pF cap_cmim (four units) holds M3's gate to VDD, about fourteen times Cgs3 (10 pF, the first value, let the gate follow X by a tenth and cost 0.15 dB of step). The driver's last stage runs from VDD, so charging this capacitor does not pull on VCAS.
     - sp bench, step_db at every corner (11.85 to 12.16 dB). tran bench, lowest v(VCAS) across both mode edges (1.1935 V at tt, 1.0759 V at slow_cold). The planted fault step_cap removes the capacitor from the cell and the drawing and must fail gain_step (8.61 to 9.36 dB over the corners).
   * - 2
     - At 85 C and -40 C ngspice makes resistor noise at the circuit temperature, so a noise figure read from the source resistor's own noise is false (5.5 dB reads 4.86 dB at slow_hot).
     - medium
     - The noise figure is referred to 290 K. The bench makes the source and load resistors noiseless and the post script adds the 290 K source noise, F = 1 + v_in,n^2 / (4 k T0 Rs).
     - pytest: a matched 6 dB pad gives 6.00 dB at 290 K, 6.70 dB at 85 C and 5.31 dB at -40 C. noise bench at slow_hot.
   * - 3
     - At slow_hot and 2.7 GHz the hot ladder and M1's rising share of the noise put NF near 5.2 dB.
     - medium
     - M1 runs at 96 times IREF (ratio 96.97 at tt in the power bench). The on-chip ladder capacitors are MIM, so the ladder's loss is set by the Q 30 coils. Cex is kept small.
     - noise bench prints NF at 2.1, 2.4 and 2.7 GHz and the greatest across the band, at every corner (1.90 dB at slow_hot).
   * - 4
     - A diode-connected reference sits 0.3 V above X, and drain-induced barrier lowering leaves M1 9 to 13 % short of its ratio.
     - medium
     - Mref is placed under a replica of M2 and takes its gate from the replica's drain, so its drain sits at the level of X. A replica of M3 beside it, its gate on the steering gate, makes the drain follow X in low gain too.
     - power bench prints the settled ratio I(M1)/IREF (98.45 at tt against 96 by design) and v(X). The sp bench prints both at its operating point at every corner (98.04 to 99.34 in high gain), the low-gain ratio and its change, held by the project row m1_current_modes (-0.86 to +0.86 %).
   * - 5
     - At slow_cold the cascode's Vgs leaves X near 0.28 V and M1 only 0.1 V above saturation.
     - medium
     - M2 is twice as wide as M1 and M3 six times, which lowers Vgs2.
     - sp bench prints v(X) at every corner (0.348 V at slow_cold). mc_yield runs at slow_cold. make crossings prints M1's vds less vdsat at every crossing (doc/crossings.rst).
   * - 6
     - A single bond to the SRC pad adds 0.5 to 1 nH to a degeneration of about 0.4 nH, which moves the real part to 110 to 171 ohm and loses S11 and S21.
     - high
     - Ls is the whole assembly from the SRC pads to ground, two parallel down-bonds, and nothing else is added to it.
     - make side-runs: sp and noise at tt with Ls at 0.7 and 1.5 times its value (doc/side_runs.rst).
   * - 7
     - An input pad estimate of 50 fF is low. A stacked pad is near 75 fF, and a MIM bottom plate facing the pad adds about 33 fF.
     - medium
     - The RF pads are the kit's bondpad on TopMetal2 alone. Their capacitance, the bottom plates and the wiring now come from extraction, and Cex, Lg, L1, L2 and Ls were trimmed on the extracted core.
     - Every row on the extracted core. make side-runs also loads every input pad with 15.5 fF more.
   * - 8
     - With every coil and capacitor of the ladder on the board and one input pad, the pad can only load the last section, not the first.
     - medium
     - Resolved by case A. The input pad now sits between L1 and the on-chip C1, in the first section, and L1 and C1 absorb it.
     - sp bench, S11 in both modes at every corner.
   * - 9
     - Near 0.1 GHz both ports are nearly lossless, and K's numerator is a difference of numbers near one that text output cannot resolve.
     - medium
     - The S-matrix is read from the binary rawfile at full precision, and K is formed without that cancellation.
     - pytest: a near-lossless reciprocal two-port at 0.1 GHz of known K, read through the bench's own file path.
   * - 10
     - The work was planned in too few steps for the time that each takes.
     - medium
     - Replaced by case 19.
     - CI is green at each delivery.
   * - A
     - With C1 and C2 as board parts, the capacitor corners move only the last section, so S11 and S21 pass without the kit's spread in the first two sections.
     - medium
     - C1 and C2 are cap_cmim in gurla_core. The core has pads INA (L1 to C1), two on INM (the shunt assembly L2 and the gate coil Lg, one bond each) and ING (Lg to Cdc). L2 is modelled as the whole assembly from its INM pad to ground.
     - sp and noise benches at every corner, which move C1, C2, Cex and Cdc with the cap corner.
   * - B
     - The source connection is modelled as two bonds while the plan drew one SRC pad. One bond doubles Ls and costs about 3 dB of S21 at slow_hot, and no bench would see it.
     - high
     - gurla_core has two SRC pads, one for each down-bond, in the drawing and in the board model. The layout script refuses to write a GDS with fewer than two.
     - Row src_pads of signoff/gurla_core.toml, counted on the drawn GDS by layout/rules.py (2).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - signoff simulates every extracted MOS with pre_layout=0, which removes about a third of Cgs, and the extraction adds back only fringe. On the first circuit this alone took S11 in low gain to -6.91 dB at slow_hot.
     - high
     - Cex (now 7.3 um square), Lg, L1, L2 and the src assembly were trimmed together over the four corners on the extracted core, with pre_layout=0 as signoff simulates it and with pre_layout=1 restored on every MOS, so that S11 holds at both ends of the gate-capacitance uncertainty; the last trim moved the first two sections up in frequency (finding 26). The pre_layout=1 runs are a recorded side run.
     - Every S11 row on the extracted core (worst -12.68 dB in high gain and -12.34 dB in low gain, both at slow_hot). make prelayout writes doc/prelayout.rst, whose worst with pre_layout=1 is -9.36 dB in high gain at slow_hot.
   * - 12
     - Once the core is drawn, a fault that deletes M3's gate capacitor from the SPICE alone leaves it in the GDS, so LVS fails instead of gain_step.
     - high
     - The planted fault patches the cell and the layout script together, and its build redraws the GDS.
     - [[fault]] step_cap in signoff/gurla.toml, which must fail spec:gain_step on the extracted core (without the capacitor the schematic gave 8.1 to 9.5 dB, the extracted core now 8.61 to 9.36 dB).
   * - 13
     - Every bench tied the chip's VSS to the board ground. With 0.1 nH between them the first circuit fell to K 0.82 and S11 -7.1 dB at tt.
     - high
     - The chip's ground, its supply and C2's return are bonds in cells/gurla_match.sp with K cards between neighbours. C2 has its own pad and down-bond, designed into the shunt section (now C2 1.31 pF, L2 1.72 nH). Both cascode gates are decoupled to VDD. The supply has 98 pF on chip, undamped, with a separate 5 ohm, 65 pF damper (findings 20 and 28). The ground return is five pads with two down-bonds each.
     - Every row with the return modelled. make side-runs sweeps the ground bond from zero to twice its model value at tt and slow_cold (doc/side_runs.rst).
   * - 14
     - An 80 um TopMetal2 square without the pad marker is no pad to the DRC deck, and the kit's bondpad at its defaults is a stacked octagon of 50 to 55 fF.
     - medium
     - Every pad is the kit's bondpad PCell with shape square and stack nil, TopVia2 outside the passivation opening.
     - drc of gurla_core (zero errors). `signoff extract` of the drawn core gives 35 to 38 fF a pad against the 31 fF estimate.
   * - 15
     - Two 0.8 nH down-bonds at 88 um pitch couple with M near 0.4 nH, so in parallel they give 0.6 nH, not 0.4 nH.
     - medium
     - The src pair is sized for the effective Ls that the match wants (0.49 nH, two 0.75 nH bonds at k 0.3), with K cards between the src pair, ING and src, the ground bonds and the supply bonds.
     - make side-runs states its Ls cases as effective values with the coupling.
   * - 16
     - The tran bench toggled MODE once, so the return to high gain, where M3's gate capacitor discharges through the driver's NMOS, was never simulated.
     - low
     - The tran bench runs high, low and high gain again and prints the gain in each window.
     - Row function_return at every corner (14.76 dB at slow_hot).
   * - 17
     - Mref and its replica form a local loop that nothing stepped.
     - low
     - A bench steps IREF from 100 to 110 uA with a 1 ns edge and measures M1's current. It does not ring, so nothing was mended.
     - Rows bias_overshoot and bias_settling at slow_cold and fast_cold (0 % overshoot, 542 ns to 1 % at slow_cold).
   * - 18
     - Cg and Cout are 82 um squares, beyond MIM.g (5625 um2 a device).
     - medium
     - Each is split into two 58 um units, drawn and listed in the schematic as two instances.
     - drc and lvs of gurla_core.
   * - 19
     - Finding 10 split the work into four deliveries, but the first circuit met every row at every corner, so little corner work was left.
     - low
     - Three deliveries: the first circuit; corners closed and the drawn core; the model, the second circuit fault and the datasheet.
     - CI is green at each delivery.

Third round
-----------

The third round read the landed netlists, layout and plots of the signed-off core and reran its extracted sp deck at the four corners with one element changed. Findings 22 to 24 concern the drawn load coil and are listed below with it, and finding 25 (the model's coil) with the fourth round. Finding 27 concerns the differential version and is listed with it below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - The step was 11.33 to 11.58 dB, 0.5 to 0.7 dB short of 20 log 4 at every corner, and fell to 10.74 dB at twice the ground-bond inductance. M3 dumps its current into VDD, whose decoupling was damped by 4 ohm a unit, and the load coil returns to that VDD, so VDD was no RF ground at 2.4 GHz.
     - medium
     - The local decoupling (then 20 pF in three units) lost its series resistors and carries M3's dump current and the load coil's supply end. A separate damper branch took over the ring with the bonds. Two more VSS pads give ten ground bonds, and M3's gate capacitor is 20 pF. That step was centred only by an error of the benches, and finding 28 completes the fix.
     - As for finding 28.
   * - 21
     - S11 was worst at 2.6 to 2.7 GHz at every corner (-8.89 dB in high gain and -7.67 dB in low gain at slow_cold), with every reflection zero between 1.95 and 2.4 GHz: the pass band sat low.
     - medium
     - The ladder is re-centred as finding 26 says.
     - sp bench at every corner: S11 at most -12.68 dB in high gain and -12.34 dB in low gain, both at slow_hot, so both stretch rows are met. make prelayout at every corner: at most -9.36 dB in high gain and -9.62 dB in low gain, both at slow_hot, with the gate allowance restored (doc/prelayout.rst, commit 429d9f0).
   * - 22
     - The kit's LVS extracts inductor2 with three terminals (LA, LB and the substrate) and w, s, d and nr_r, which signoff compares within 1 % and hands to ngspice, so a ``.subckt inductor2`` without those parameters stops ngspice. The core's drawing deletes every PCell text, and without the LA, LB and device texts the deck extracts nothing. A TopMetal2 lead running into the IND marker changed the extracted sizes to w 1 um and nr_r 5.
     - high
     - gurla_ld has the ports LA, LB and VSS (a ptap ring outside the marker, cut at the top so it is no closed turn), and the instance is ``xl la lb vss inductor2 w= s= d= nr_r=``. The model declares the four sizes. The coil's drawing keeps the PCell's texts. Each lead is TopMetal1 with TopMetal2 on it outside the marker, because the kit's deck joins a pin to TopMetal2 alone, and the TopMetal2 stops at the marker's edge. The drawing also refuses a listed d below the PCell's least inner diameter, which the PCell widens without a word.
     - lvs of gurla_ld through the kit's KLayout deck in ``signoff run signoff/gurla_ld.toml`` of ``.ci/run`` on a clean clone of commit 038139e (1 device and 3 ports match, ``la lb sub inductor w=14u s=2.1u d=278.4u nr_r=2``). coil bench at the four corners. Planted fault ld_turns (three turns drawn, two listed) is caught by lvs.
   * - 23
     - signoff's ``extracted`` netlist takes only R and C besides the device and must hold at least half of Magic's capacitance (Magic sees the spiral as one wire). With the oxide and substrate inside the ``inductor2`` model the netlist is refused, or the capacitance counts twice.
     - high
     - ``inductor2`` holds the series branch alone (L, the R(f) ladder of TopMetal2 and TopMetal1, and the capacitance across the turns and the underpass). gurla/coil.py writes the oxide capacitance and the substrate R parallel C of each end into gurla_ld's extracted netlist as R and C elements. The coil bench drives the cell, not the bare device.
     - pex of gurla_ld in the same run (290.3 fF in the project's netlist against Magic's 112.2 fF, which tests/test_coil_drawing.py reads from ``signoff extract``). tests/test_coil_drawing.py compares the model's oxide capacitance (216.7 fF) with Magic's figure from ``signoff extract`` and holds it within 1.2 to 2.5 times, since Magic's tech counts area and a shadowed edge fringe while the model takes Sakurai's line-over-plane fringe.
   * - 24
     - Q of 10 at 2.4 GHz is at the edge of what inductor2 reaches (a 3-turn, 10 um coil of about 2.5 nH has about 3 ohm DC and Q near 9 to 10.5), and at slow_hot the metal's resistance is 1.61 times typical.
     - high
     - gurla/coil.py sweeps width (12 to 25 um), two and three turns and the inner diameter for 2.5 nH with the substrate, before the coil is drawn (doc/coil_sweep.rst). No three-turn coil comes down to 2.5 nH at the PCell's least diameter. Two turns at 14 um are the widest whose IND marker stays within the kit's 400 um limit on GatPoly:nofill (GFil.i): Q 11.8 at tt against the goal of 11.5 (doc/coil_sweep.rst, run at commit 99dc1ee). By the same sweep a ground shield would raise Q to 13.2 but puts about 0.3 pF on OUT and brings the self-resonance to 9.1 GHz, so none is drawn.
     - coil bench (``make coil-plot`` at commit 99dc1ee, doc/datasheet/coil.png) at tt / slow_cold / slow_hot / fast_cold: Q at 2.4 GHz 11.77 / 12.01 / 8.71 / 17.08, L 2.498 / 2.497 / 2.513 / 2.478 nH, self-resonance 14.8 to 14.9 GHz. Locked row q_ld (at least 10 at tt) met with 11.77.
   * - 26
     - Re-centring the whole ladder on pre_layout=0 repeats an attempt already recorded (-9.64 dB there, -6.51 dB with pre_layout=1), and the last section's Q, about 2.9, is set by Cgs + Cex, so the band has little room to widen.
     - medium
     - Only the first two sections moved up: L1 6.51 nH with C1 0.57 pF resonate at 2.6 GHz, L2 1.72 nH with C2 1.31 pF and its return bond at 2.77 GHz. Lg (6.73 nH) sets the last section between the two gate views. Cex is held at 7.3 um (80 fF). Spending it toward zero was not tried, because both stretch rows are met with 2.5 dB in hand without it; a smaller Cex would widen the section but leave the gate allowance a larger share of its capacitance.
     - sp bench at every corner and make prelayout at every corner, as in 21: the two gate views differ by at most 4.8 dB in high gain and 4.4 dB in low gain, both at tt, and the binding -7 dB holds in both with at least 2.3 dB in hand.

Fourth round
------------

The fourth round reran the CI's extracted sp deck at the four corners with one element changed (finding 28) and read the model against the drawn coil (finding 25, raised in the third round). Findings 29 to 31 concern the differential version and are listed with it below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - gurla/model.py held the load coil at 2.5 nH and Q 10 at every corner, while the decks follow tm1_rs, tm2_rs and the temperature. On the schematic at slow_hot, Q going from 10 to 6.3 moves S21 at 2.4 GHz by 0.41 dB, so model_s21 would have reached about 0.49 dB.
     - medium
     - The model takes the coil's L, its R(f) ladder, the capacitance across it and the oxide and substrate network of each end from the coil's extracted model (build/coil, written by gurla/coil.py from the GDS) at the corner's SIGNOFF_TM1_RS, SIGNOFF_TM2_RS and SIGNOFF_TEMP, and returns its output port and the mixer switch to the chip's VSS as the benches do.
     - tests/test_model.py::test_load_coil_matches_ngspice_on_the_written_netlists at tt and slow_hot: the model's coil impedance at 2.1, 2.4 and 2.7 GHz against ngspice's one-port on the written netlists, within 1 %. model bench at every corner: model_s21 0.0083 / 0.0014 / 0.0008 / 0.0119 dB at tt / slow_cold / slow_hot / fast_cold (was up to 0.036 dB on the ideal coil), against the 0.5 dB limit.
   * - 28
     - The step was centred only by two offsets that cancel. With the output port and the mixer switch on the board's ground it was 12.18 / 12.09 / 12.06 / 12.16 dB (tt / slow_cold / slow_hot / fast_cold); returned to the chip's VSS, where the on-chip mixer sits, 12.69 / 12.59 / 12.53 / 12.69 dB, outside 11.7 to 12.3 at every corner; with about 100 pF of undamped local decoupling alone 11.73 / 11.60 / 11.59 / 11.73 dB.
     - high
     - Every bench includes benches/fixture.sp, which states the supply, IREF, the mode source, the 50 ohm output port and the mixer switch's gate once, with the port and the switch returned to the chip's VSS (gurla's port vsschip). The model, the side runs, make prelayout and make linearity use the same fixture. VDD at the load coil's supply end and M3's drains has 98 pF of MIM in fifteen undamped units, and the bond resonance is damped by a separate branch of ten units of 50 ohm and 6.5 pF in parallel (65 pF with 5 ohm in all). Ct went from 20 to 25 um for the drawn coil. The core grew to 0.370 mm2.
     - sp bench at every corner: step 12.07 / 11.92 / 11.85 / 12.16 dB, K at least 3.67 in high gain and 54.2 in low gain (fast_cold). make side-runs at every corner: with every ground and supply bond at half and at twice its value, together and each set alone, the step is 11.77 to 12.23 dB, K at least 3.42 in high gain (fast_cold, ground bonds at twice) and 49.7 in low gain; the supply's impedance seen from the chip is 0.64 to 0.79 ohm at 2.4 GHz with its peak from 0.1 to 10 GHz 5.68 to 6.43 ohm at 0.62 to 0.66 GHz (doc/side_runs.rst, run on commit ae39a8b).

Differential version
--------------------

Findings 27 and 29 to 31 concern the differential version. Its first circuit runs on the schematic core with the drawn gate and load coils, and its figures below come from `signoff run signoff/gurla_diff.toml` in the clean-clone CI run named in the README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - A 12 to 15 nH on-chip gate coil a half reaches Q near 5 to 9 with self-resonance near 4 to 5 GHz, and its loss in series with the source would take NF past 5 dB at slow_hot.
     - medium
     - The single-ended DC block is gone, so the gate coil is 6.7 nH (w 10 um, s 4 um, d 202.8 um, four turns). Its Q at 2.4 GHz is 9.17 at tt and 7.34 at slow_hot, with self-resonance at 9.2 GHz (doc/gate_coil_sweep.rst). Cgs + Cex stays near 0.47 pF a half, so the gate loop resonates near 2.75 GHz by hand computation, and the first two sections of the ladder take up the rest.
     - noise bench at every corner: NF at most 3.32 dB (slow_hot) against the 5 dB limit. coil bench of signoff/gurla_dg.toml.
   * - 29
     - Sdd21 at slow_hot falls below 10 dB: from the single-ended 13.66 dB, half the current costs 3.3 dB, the load coil's Q at slow_hot 0.4 dB, the gate coil's Q from 10 to 7 another 0.4 dB, and M2 and M3 left at the single-ended size 0.3 dB at 2.7 GHz, about 9.3 dB in all.
     - high
     - M1 is the single-ended device at 48 times IREF from a two-finger Mref (5.0 mA a half, 12.14 mW in all at tt). M2 is 96 fingers and M3 288 fingers a half. Cout (1.45 pF a half) is the series arm of an L-section with the tank, so each drain sees the 50 ohm port as about 98 ohm (a hand computation with the mixer switch's gate). The ladder, Cex, Ct and Ls were trimmed at tt and slow_hot together, so the last section is centred between the gate coil's loss at the two corners.
     - sp bench at every corner: Sdd21 at least 12.58 dB (slow_hot). At slow_hot Sdd21 is 12.78 / 13.49 / 12.58 dB at 2.1 / 2.4 / 2.7 GHz. make diff-side-runs (doc/diff_side_runs.rst): at slow_hot the gate coils held at their tt model gain 0.19 dB of the least Sdd21 in band, the load coils 0.36 dB, both 0.54 dB. M2 and M3 at the single-ended size change it by -0.06 dB at slow_hot and +0.63 dB at tt, because their larger drain capacitance moves the trimmed tank down in frequency, so the pole at X cannot be told apart from the retuning without a retrim.
   * - 30
     - One inductor2 serves two drawn coils. Signoff hands every extracted instance's w, s, d and nr_r to the one subcircuit that `[spice] include` names, so a model written from one GDS would simulate both coils alike, and two definitions of one name would collide.
     - high
     - gurla/coil.py writes one build/coil/inductor2.sp from both GDS files. Its element values are chosen by w, s, d and nr_r from a table built from each coil's drawing, and a size set not in the table divides by zero, so ngspice stops. Every configuration includes that one file.
     - tests/test_gate_coil.py: test_written_model_matches_solver_for_both_coils (each coil at tt and slow_hot within 1 % of gurla/coil.py's own solution), test_size_set_off_the_table_stops_ngspice, test_coil_bench_prints_its_own_inductance (2.50 nH for gurla_ld, 6.70 nH for gurla_dg through the shared include). The load coil's bench gives the same L, Q and self-resonance as before the gate coil joined the model.
   * - 31
     - The planned mixed-mode tests cannot tell the differential mode from the common mode: two identical uncoupled halves give Sdd at 100 ohm and Scc at 25 ohm both equal to the half's S, so a reduction that swapped the blocks or referred the common mode to 50 ohm would pass, and the eight K and delta rows would judge the wrong mode.
     - medium
     - gurla/mixed.py is tested on networks whose modes differ, each with its ports in the bench's order, with the legs swapped and with the pairs swapped. scikit-rf pairs neighbouring ports and takes the first of a pair as the positive leg, so the bench's order (RFINP, RFINN, RFOUTP, RFOUTN) is converted as it stands. The common mode is referred to 25 ohm.
     - tests/test_mixed.py: test_resistor_across_the_pair (Sdd11 = -1/3, Sdd21 = 2/3, Scc11 = 0, Scc21 = 1), test_shunt_on_one_leg (Sdc11 = -1/6 with 50 ohm on the P leg, +1/6 on the N leg), test_common_mode_reference_of_50_ohm_is_caught, test_balanced_pair_is_its_half, test_unequal_legs_in_every_order, test_k_and_delta_of_either_mode, test_noise_figure_of_a_differential_pad (6.00 dB), test_truncated_rawfile_fails.
