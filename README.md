# Gurla

Gurla is a gain-stepped low-noise amplifier for 2.1 to 2.7 GHz in IHP SG13G2, for a multiband cellular receiver. It runs from 1.2 V and gives at least 10 dB of gain and at most 5 dB noise figure across the band, with a low-gain mode 12 dB down for strong blockers. A differential version, gurla_diff, runs as two halves in antiphase between a balanced 100 ohm input and a balanced mixer, with its gate coils drawn on the chip (see Differential version).

The amplifier is one inductively degenerated cascode common-source stage. Its gate network is completed into a third-order Chebyshev band-pass (0.1 dB ripple over 2.0 to 2.85 GHz), in which Cgs + Cex and the real part gm Ls / (Cgs + Cex) set by the source degeneration form the last section, so the input stays matched across the band. In low-gain mode a steering device M3, three times the cascode's width, takes three quarters of the signal current from the cascode node to the supply. M1's gate bias does not change, so the match holds in both modes. X rises by about 0.1 V when M2 and M3 share the current; a switched replica of M3 beside the replica of M2 in the bias lets Mref's drain follow it, so M1's current changes by less than 1 % between the modes.

```
 board                 chip           board              chip
 RFIN -- L1 --[INA]-- C1 --+--[INM]-- Lg --[ING]-- Cdc --+-- gate of M1
                           |    |                        |
                          C2  [INM]-- L2 to ground      Cex
                           |                             |
                     [C2RETURN] -- own down-bond    SRC [2 pads] -- Ls (two down-bonds) to ground

 M1 drain (X) -- M2 (gate at VCAS) -- OUT -- Ld (gurla_ld, drawn) || Rdq || Ct to VDD, Cout -- RFOUT
                                            RFOUT -- mixer's 50 ohm input || mixer switch gate -- chip VSS
 X -- M3 -- VDD, on when MODE is high (gate held to VDD by 20 pF, two-inverter driver)
 IREF -- Mref under replicas of M2 and (switched) M3 -- Rb (20 kOhm) -- gate of M1;  VDD -- rppd, and 5 pF to VDD -- VCAS
 VDD -- 98 pF undamped -- VSS;  VDD -- 5 ohm -- 65 pF -- VSS (damper);  VSS [5 pads] and VDD [2 pads], two bonds a pad
```

The load coil Ld is drawn on the top metals as its own leaf, gurla_ld. The other coils, the shunt assembly L2, the degeneration Ls (two parallel down-bonds, one from each SRC pad) and every bond of the chip are board and assembly parts, modelled in `cells/coils.sp` and `cells/gurla_match.sp` with the mutual inductance of neighbouring bonds. Every capacitor and resistor of the amplifier is the kit's cap_cmim or rppd inside `gurla_core`. The passive mixer that RFOUT feeds is on the same chip, so its 50 ohm input and its switch's gate return to the chip's VSS in every bench, the model and the side runs.

The chip's ground reaches the board through bonds, so no shunt element of the RF path returns through it. C2 has its own pad and down-bond, and the bond is part of the shunt section (C2 1.31 pF with L2 1.72 nH and the bond resonate at 2.77 GHz, above the band centre like the first section). Both cascode gates, M2's and M3's, are decoupled to VDD, so supply and ground bounce move them together and leave the current split alone. M3's dump current and the load coil's supply end return through the local decoupling (98 pF in fifteen units), which has no series resistor, so VDD stays below 0.8 ohm at 2.4 GHz at every corner whatever the bonds do, and the step sits at 12 dB. Its resonance with the supply and ground bonds near 0.64 GHz is damped by a separate branch, 65 pF through 5 ohm in ten units, about twice the resonance's characteristic impedance.

## Blocks

| File | Block | Contents |
|---|---|---|
| cells/gurla_ladder.sp | input ladder, on-chip part | C1 (series), C2 (shunt, to its own return pad) |
| cells/gurla_cascode.sp | cascode core | M1 (96 fingers of 2.08 um, two halves), M2 (twice M1), row dummies, Cex (7.3 um), Cdc |
| cells/gurla_step.sp | gain step | M3 (three times M2), 20 pF from its gate to VDD in four units, two-inverter mode driver from VDD |
| cells/gurla_bias.sp | bias | Mref (one finger of M1) under a replica of M2 and a replica of M3 switched by the steering gate, Rb = 20 kOhm, VCAS filter |
| cells/gurla_load.sp | tuned load | Rdq (550 ohm), Ct (25 um, about 0.95 pF), Cout (10 pF in two units) |
| cells/gurla_core.sp | core | the five blocks above, the undamped 98 pF RF ground and its R-C damper; the drawn leaf |
| layout/gurla_core.py | core layout | klayout.db script that draws gurla_core from the kit's PCells into build/gds/gurla_core.gds |
| layout/rules.py | rule script | LU.b, the wide-line spacing rules and the SRC pad count, measured on the drawn GDS |
| cells/gurla_match.sp, cells/coils.sp | board | L1, L2, Lg, Ls and every bond with its coupling |
| cells/gurla_ld.sp | drawn load coil | one kit inductor2 on TopMetal2 with a TopMetal1 underpass: w 14 um, s 2.1 um, d 278.4 um, two turns |
| layout/gurla_ld.py | coil layout | the kit's inductor2 PCell with its texts kept, leads from outside the IND marker and a ptap ring, into build/gds/gurla_ld.gds |
| layout/kitdraw.py | drawing helpers | the 5 nm grid, boxes, labels, cut arrays and the kit's PCell library loaded in a temp folder of its own, shared by the layout scripts |
| gurla/coil.py | coil model | reads the coil from its GDS, solves its partial inductances and filaments for R(f) and L(f), adds the oxide, substrate and turn capacitances, and writes one build/coil/inductor2.sp for both drawn coils with build/coil/gurla_ld.spice and build/coil/gurla_dg.spice; its size sweeps are doc/coil_sweep.rst and doc/gate_coil_sweep.rst |
| cells/gurla.sp | top | board, bonds, core and the drawn load coil attached, with the chip's VSS brought out as vsschip |
| benches/fixture.sp | bench fixture | supply, IREF, MODE driver, the LNA, the output port and the mixer switch on the chip's VSS, included by every bench of the whole LNA |
| gurla/model.py | model | the LNA from its parts: the ladder as scikit-rf networks, the amplifier's nodal equations with M1, M2 and M3 as small-signal devices with their noise, noise correlation matrices, and IIP3 by nonlinear currents from the taylor coefficients of M1, M2 and M3 |
| gurla/fit.py | model bench | fits the model from block simulations of the extracted core at each corner and compares its S21 with the whole LNA's |

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | board side of L1, 50 ohm |
| RFOUT | output | to the passive mixer on the same chip, loaded in every bench by 50 ohm at 0.9 V and the gate of a 40 um / 0.13 um mixer switch, both returned to the chip's VSS |
| MODE | input | 1.2 V logic, high selects low gain |
| IREF | input | 100 uA reference current into the chip |
| VDD, VSS | supply | 1.08 to 1.32 V, on the board side of the supply and ground bonds |

gurla_core adds the pad nets INA, INM (two pads), C2RETURN, ING, SRC (two pads), VSS (five pads) and VDD (two pads), and OUT, where the load coil attaches. RFOUT, MODE, IREF and OUT are labelled on metal in the top cell.

The drawn load coil gurla_ld has three ports, labelled on metal in its top cell:

| Port of gurla_ld | Description |
|---|---|
| LA | OUT side, M2's drain |
| LB | supply side |
| VSS | substrate, the ptap ring outside the IND marker |

## Layout

![gurla_core](doc/layout.png) ![gurla_ld](doc/layout_ld.png)

The core is 670 um by 552 um (0.370 mm2) with fourteen 80 um pads: INA, INM, C2RETURN, INM and ING on the west side, SRC, SRC, VSS, VSS and VSS on the south side, two VDD pads on the east side and two VSS pads on the north side, so that the ground returns through ten bonds. M1 is drawn as two halves of 48 fingers either side of Mref, with dummies at the row ends and the replica below Mref, so the mirror is common-centroid. M2 and M3 lie in rows above it with X as a shared bus. The fifteen decoupling units fill a grid of four columns east of the transistors, each column tied to both VDD bands by a 28 um TopMetal2 strap over one Metal5 VSS sheet, and the damper's ten units sit in two rows north of them. Every pad is the kit's bondpad PCell (square, TopMetal2 only), and every capacitor above 5625 um2 is split into units. `make layout-png` draws both pictures.

The load coil (right) is the kit's inductor2 PCell, 420.7 um by 439.7 um with its ring and leads (1.85e5 um2). Its IND marker is 398.6 um wide, just inside the 400 um that the kit's rule GFil.i allows for the GatPoly:nofill layer the PCell draws over it. The leads leave the marker on TopMetal1 with TopMetal2 on top, and the ptap ring is cut at the top so that it forms no closed turn.

## Load coil

The coil's model is computed from its drawing by gurla/coil.py. Each TopMetal2 and TopMetal1 strip becomes straight segments with partial self and mutual inductances (Ruehli's closed form for a bar, Grover's formula for parallel filaments, a Gauss-Legendre Neumann integral for segments at 45 degrees). Every segment is split into filaments across its width and thickness, and the filament impedance matrix solved from DC to 60 GHz gives R(f) and L(f) with skin and proximity effect. Sheet resistance follows the corner's tm1_rs and tm2_rs and the kit's TC1, so at slow_hot the metal is 1.61 times typical. The oxide to the silicon (Sakurai's line-over-plane formula) and the substrate's spreading resistance and capacitance under the coil's outline go into the cell's extracted netlist, and the capacitance across the turns and the underpass into the series branch. The series branch is written as an R-L ladder that follows the solved impedance within 0.5 % in R and in X at each fitted frequency from 0.1 to 10 GHz (the build stops otherwise), whose resistors scale with the corner's sheet resistance at fixed inductors, which is exact for a fixed geometry. The model chooses its values by the instance's w, s, d and nr_r and stops ngspice on a size set that it was not built from.

The sweep (doc/coil_sweep.rst, run at commit 99dc1ee) found no three-turn coil small enough for 2.5 nH and chose the widest two-turn coil whose marker fits GFil.i. By the same sweep a ground shield would raise Q at tt to 13.2 but would put about 0.3 pF on OUT, so none is drawn.

![coil](doc/datasheet/coil.png)

## Model

`gurla/model.py` builds the LNA from its parts: the ladder as scikit-rf networks, the amplifier as the nodal equations of its small-signal circuit with every bond and coupling of the board model, M1, M2 and M3 as four-terminal devices with their noise, and the load with the port and the mixer switch's gate. It gives S21, S11 and the noise figure across the band in both modes, the step and its error from 20 log 4, and IIP3 in both modes from the order-2 and order-3 terms of every device's current in its vgs, vds and vbs. The model bench (`python3 -m gurla.fit`, bench `model`) fits every part at each corner from two short ngspice runs of the extracted core and compares the model's S21 at 2.4 GHz with the whole LNA's on the same netlist. The load coil is the drawn one, taken from gurla/coil.py at the corner's sheet resistance and temperature, and the output port and the mixer switch's gate return to the chip's VSS as in the benches. The two-tone transients of `make linearity` through the whole LNA at tt (doc/linearity.rst, commit 8727380) give an IIP3 of 2.63 dBm in high gain and 4.73 dBm in low gain at -25 dBm a tone, and the model's 2.90 and 5.19 dBm lie 0.28 and 0.46 dB above them.

The design has no logic block. The mode driver is two transistor-level inverters, so there is no synthesis and no OpenROAD flow.

## Results

The tables are spec/table.md of `signoff run` on each configuration (signoff 1.6c) from `.ci/run` on a clean clone of commit 68bc481 with an empty HOME and a copy of the locked files beside it, which passed in 569 s on 8 cores (shared with a gate coil sweep) with SIGNOFF PASS on gurla, gurla_core and gurla_ld and no row of these three open. Every figure in them is the same as in the clean-clone runs of commits 429d9f0, the first on the drawn coil with the output on the chip's VSS, and 8727380. The one inductor2 model now holds the gate coil as well, and the load coil's bench gives the same L, Q and self-resonance through it. Every transistor figure comes from the whole LNA on the extracted core (Magic, capacitance only, pre_layout=0 on every MOS as signoff simulates it) and the drawn load coil's extracted model, with the board, bonds and pads attached and the output returned to the chip's VSS. Worst is taken over the four corners (tt, slow_cold, slow_hot, fast_cold) and, for mc_yield, over 100 mismatch samples at slow_cold. Model rows come from the model bench at each corner. Both stretch S11 rows are met on the extracted core. With the kit's pre-layout gate allowance restored on every MOS, S11 is at most -9.36 dB in high gain and -9.62 dB in low gain, both at slow_hot (doc/prelayout.rst, commit 429d9f0), so the binding -7 dB holds at both ends of the gate-capacitance uncertainty, while both stretch rows are missed at that end by up to 0.64 dB and the step there is 11.50 to 11.82 dB. The step is 11.85 to 12.16 dB, and M1's current changes by -0.86 to +0.86 % between the modes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| S21, high-gain mode, least over 2.1 to 2.7 GHz | at least 10 | 13.447 | dB | slow_hot | 13.447 | 15.185 | met | extracted |
| S11, high-gain mode, greatest over 2.1 to 2.7 GHz | at most -7 | -12.681 | dB | slow_hot | -14.156 | -12.681 | met | extracted |
| S11, low-gain mode, greatest over 2.1 to 2.7 GHz | at most -7 | -12.336 | dB | slow_hot | -14.873 | -12.336 | met | extracted |
| Noise figure from .noise, high-gain mode, greatest over 2.1 to 2.7 GHz | at most 5 | 1.9008 | dB | slow_hot | 1.2671 | 1.9008 | met | extracted |
| Gain step at 2.4 GHz, S21 high-gain less S21 low-gain, before any trim | at least 10, at most 14 | 12.162 | dB | fast_cold | 11.846 | 12.162 | met | extracted |
| Rollett K, high-gain mode, least over 0.1 to 10 GHz | at least 1 | 3.6745 |  | fast_cold | 3.6745 | 4.8164 | met | extracted |
| Determinant magnitude of S, high-gain mode, greatest over 0.1 to 10 GHz | at most 1 | 0.99667 |  | fast_cold | 0.98666 | 0.99667 | met | extracted |
| Rollett K, low-gain mode, least over 0.1 to 10 GHz | at least 1 | 54.172 |  | fast_cold | 54.172 | 64.475 | met | extracted |
| Determinant magnitude of S, low-gain mode, greatest over 0.1 to 10 GHz | at most 1 | 0.99667 |  | fast_cold | 0.98674 | 0.99667 | met | extracted |
| Share of 100 mismatch samples meeting the S21 and noise-figure rows at 1.08 V, slow, -40 C | at least 0.95 | 1 |  | slow_cold, mean of 100 samples | 1 | 1 | met | extracted |
| Power from the supply and the reference current, high-gain mode, settled after power-up | at most 13 | 11.934 | mW | tt | 11.934 | 11.934 | met | extracted |
| Model S21 at 2.4 GHz against the transistors at the same corner, absolute difference | at most 0.5 | 0.011873 | dB | fast_cold | 0.00084207 | 0.011873 | met | model |
| Transient gain of a 2.4 GHz tone through the whole LNA, high-gain mode, typical corner | at least 10 | 15.683 | dB | tt | 15.683 | 15.683 | met | extracted |
| Transient gain of a 2.4 GHz tone through the whole LNA, high-gain mode, every corner | at least 10 | 14.822 | dB | slow_hot | 14.822 | 16.283 | met | extracted |
| S11, high-gain mode, greatest over the band, extracted | at most -10 | -12.681 | dB | slow_hot | -14.156 | -12.681 | met (stretch) | extracted |
| S11, low-gain mode, greatest over the band, extracted | at most -10 | -12.336 | dB | slow_hot | -14.873 | -12.336 | met (stretch) | extracted |
| Input IIP3, low-gain mode, from the model | at least 0 | 2.8571 | dBm | slow_cold | 2.8571 | 5.8161 | met (stretch) | model |
| Transient gain of a 2.4 GHz tone after the return from low to high gain, every corner | at least 10 | 14.762 | dB | slow_hot | 14.762 | 16.225 | met | extracted |
| Gain step at 2.4 GHz held within 0.3 dB of 12 dB, every corner | at least 11.7, at most 12.3 | 12.162 | dB | fast_cold | 11.846 | 12.162 | met | extracted |
| Change of M1's current from high-gain to low-gain mode, share of its high-gain current | at least -1, at most 1 | 0.86115 | % | fast_cold | -0.8588 | 0.86115 | met | extracted |
| Overshoot of M1's current after a 10% step of IREF (100 to 110 uA, 1 ns edge), share of the step | at most 10 | 0 | % | slow_cold | 0 | 0 | met | extracted |
| Time from the IREF step until M1's current stays within 1% of its step | at most 1000 | 541.6 | ns | slow_cold | 374.4 | 541.6 | met | extracted |

The drawn core, gurla_core.toml (DRC zero errors, LVS match, 3.70e5 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| S21, high-gain mode, least over 2.1 to 2.7 GHz, drawn core extracted with coils and pads attached | at least 10 | 13.447 | dB | slow_hot | 13.447 | 15.185 | met | extracted |
| N+ areas outside a well with any part farther than 20 um from a substrate tie (LU.b), project's rule script | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |
| Spaces beside wide lines on Metal1 to Metal5 and TopMetal2 under the wide-line rules, project's rule script | at most 0 | 0 |  | tt | 0 | 0 | met | drawn GDS |
| SRC pads drawn, one for each degeneration down-bond | at least 2 | 2 |  | tt | 2 | 2 | met | drawn GDS |

The model bench of the same run, against the transistors on the same netlist (S21 and step at 2.4 GHz, S11 greatest in band, in dB; IIP3 in dBm):

| Corner | S21 HG, transistors | S21 HG, model | Difference | Step, transistors | Step, model | S11 LG, transistors | S11 LG, model | NF HG, model | IIP3 HG, model | IIP3 LG, model |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15.71 | 15.70 | 0.008 | 12.07 | 12.09 | -14.87 | -14.98 | 1.71 | 2.90 | 5.19 |
| slow_cold | 15.94 | 15.94 | 0.001 | 11.92 | 11.93 | -13.26 | -13.24 | 1.25 | 0.39 | 2.86 |
| slow_hot | 14.85 | 14.85 | 0.001 | 11.85 | 11.86 | -12.34 | -12.35 | 1.88 | 0.46 | 3.19 |
| fast_cold | 16.30 | 16.29 | 0.012 | 12.16 | 12.18 | -12.88 | -12.51 | 1.61 | 4.31 | 5.82 |

The model's step is within 0.02 dB of the transistors', and its low-gain S11 within 0.4 dB of theirs. The planted faults step_cap (step 8.61 to 9.36 dB) and cex_side (S11 in high gain -4.47 to -4.14 dB) fail their rows in the same run, and missing_ties fails its rule row in gurla_core's.

The drawn load coil, gurla_ld.toml (DRC zero errors, the kit's KLayout LVS matching one inductor2 of w 14 um, s 2.1 um, d 278.4 um and two turns with its three ports, 290.3 fF of oxide and substrate capacitance in the extracted netlist, 1.85e5 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| Quality factor of the drawn load coil at 2.4 GHz, one port with the supply end grounded, from its extracted model | at least 10 | 11.773 |  | tt | 11.773 | 11.773 | met | extracted |

The planted fault ld_turns (three turns drawn where two are listed) fails lvs in the same run. The row holds at tt only; at the other corners the coil bench (doc/datasheet/coil.png, whose title names its run) gives Q at 2.4 GHz of 12.01 (slow_cold), 8.71 (slow_hot) and 17.08 (fast_cold), L 2.478 to 2.513 nH and self-resonance 14.8 to 14.9 GHz. Every row of the whole LNA above runs on this coil at its corner.

## Differential version

gurla_diff is the same amplifier as two halves in antiphase, for a receiver whose duplexer hands over a balanced 100 ohm port and whose passive mixer on the chip is balanced. Each half keeps the single-ended topology: a board coil L1 and an on-chip C1 in series, a shunt section across the pair (C2 on the chip between INMP and INMN, L2 on the board between the two INM pads' bonds), a drawn gate coil gurla_dg on the chip into M1's gate, two down-bonds for the degeneration, M2, a steering device M3 and a drawn load coil gurla_ld. One bias serves both halves, and one steering gate drives M3P and M3N. Because L2 sits across the pair there is no DC path to ground in the ladder, so the gates take their bias through Rb and the gate coils, and the single-ended DC block Cdc is gone. The difference signal's dump current from M3P and M3N and the two load currents cancel at VDD, so only the common mode and the halves' mismatch see the bonds. The core is not drawn yet: gurla_diff_core is simulated from its schematic with estimated pad, MIM bottom-plate and wire loads, while both coils are drawn and run on their extracted models.

```
 board                      chip (gurla_diff_core)                                    chip
 RFINP -- L1 --[INAP]-- C1 --+-- gurla_dg (6.7 nH) -- M1P --XP-- M2P --OUTP-- gurla_ld to VDD, Cout -- RFOUTP
                             C2 (across the pair)       |     M3P to VDD
 RFINN -- L1 --[INAN]-- C1 --+-- gurla_dg (6.7 nH) -- M1N --XN-- M2N --OUTN-- gurla_ld to VDD, Cout -- RFOUTN
 L2 across the INMP and INMN bonds on the board     SRCP, SRCN: two down-bonds each     Rdq, Ct across OUTP-OUTN
 IREF -- Mref (two fingers) under replicas of M2 and M3 -- Rb (20 kOhm) to each gate;  MODE -- driver -- GSTEP of M3P and M3N
```

| File | Block | Contents |
|---|---|---|
| cells/gurla_diff.sp | top | board, bonds, core, two gate coils and two load coils attached |
| cells/gurla_diff_match.sp | board | L1 a half (7.84 nH), L2 across the pair (1.19 nH), each half's two source down-bonds (Ls 0.5 nH), ground and supply bonds with their coupling |
| cells/gurla_diff_ladder.sp | input ladder, on-chip part | C1 a half (0.50 pF), C2 across the pair (1.55 pF in two antiparallel units) |
| cells/gurla_diff_cascode.sp | one half's cascode | M1 (the single-ended device, 96 fingers, 48 times IREF), M2 (96 fingers), Cex (133 fF) |
| cells/gurla_diff_step.sp | gain step | M3P and M3N (288 fingers each, three times M2), 20 pF on the shared steering gate, the mode driver |
| cells/gurla_diff_bias.sp | bias | Mref (two fingers) under the single-ended replicas, Rb to each gate, the VCAS filter |
| cells/gurla_diff_load.sp | tuned loads | Rdq (about 3.9 kOhm) and Ct (0.29 pF) across the outputs, Cout (1.45 pF) a half |
| cells/gurla_diff_core.sp | core | the blocks above, row dummies, the undamped RF ground and its damper as in gurla_core, estimated pad and wire loads |
| cells/gurla_dg.sp, layout/gurla_dg.py | drawn gate coil | one kit inductor2: w 10 um, s 4 um, d 202.8 um, four turns, in a 366.9 um IND marker (doc/gate_coil_sweep.rst) |
| benches/diff/ | testbenches | four-port sp in both modes, noise through an ideal noiseless balun, power after a supply ramp, a differential tone across two MODE edges, one mismatch sample, bias start-up and IREF step |
| gurla/mixed.py | reduction | the four single-ended ports turned into mixed-mode S-parameters by scikit-rf (100 ohm differential, 25 ohm common), Sdd and Scc with K and delta of each mode |

Cout is the series arm of an L-section with the tank, so each drain sees the 50 ohm port as about 98 ohm (a hand computation that includes the mixer switch's gate). With the 6.7 nH gate coil and Cgs + Cex near 0.47 pF a half, the gate loop resonates near 2.75 GHz (a hand computation) and the first two sections of the ladder take up the rest. The ladder, Cex, Ct and Ls were trimmed at tt and slow_hot together, so the match is centred between the gate coil's loss at the two corners.

### Results at tt

The figures are tt values of `signoff run signoff/gurla_diff.toml` and `signoff run signoff/gurla_dg.toml` in the clean-clone CI run of commit 68bc481 (spec/values.csv), on the schematic core with both coils' extracted models. The worst column is the same run's worst over the four corners (over 100 mismatch samples at slow_cold for the yield).

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| Sdd21, high gain, least in band | at least 10 dB | 13.40 dB | 12.58 dB | slow_hot |
| Sdd11, high gain, greatest in band | at most -7 dB | -14.56 dB | -8.77 dB | fast_cold |
| Sdd11, low gain, greatest in band | at most -7 dB | -14.38 dB | -7.77 dB | fast_cold |
| Noise figure of the differential input, greatest in band | at most 5 dB | 3.08 dB | 3.32 dB | slow_hot |
| Gain step at 2.4 GHz | 10 to 14 dB | 12.00 dB | 11.81 to 12.00 dB | |
| K of the differential mode, high / low gain | above 1 | 7.33 / 94.0 | 6.03 / 79.7 | fast_cold |
| K of the common mode, high / low gain | above 1 | 4.51 / 23.7 | 3.41 / 17.2 | fast_cold |
| delta of Sdd and Scc, greatest | below 1 | 0.99979 | 0.99989 | fast_cold |
| Mismatch yield, 100 samples | at least 0.95 | | 1 | slow_cold |
| Power, both halves and the bias | at most 13 mW | 12.14 mW | | tt only |
| Transient gain of a differential tone, high gain | at least 10 dB | 14.69 dB | 13.48 dB | slow_hot |
| Transient gain after the return to high gain | at least 10 dB | 14.55 dB | 13.33 dB | slow_hot |
| M1's current change between modes, each half | -1 to +1 % | +0.16 % | +1.97 % | fast_cold (open) |
| Bias start-up | at most 1000 ns | 171 ns | 175 ns | fast_cold |
| Model Sdd21 against the transistors | at most 0.5 dB | not measured | | model not built (open) |
| Gate coil Q at 2.4 GHz | at least 10 | 9.17 | | tt only (open) |

At tt Sdd21 is 14.68 dB at 2.4 GHz in high gain and 2.68 dB in low gain, M1 carries 5.0 mA a half (50.07 times IREF), and the mismatch run's |Scd21| is 0.0028 to 0.055 in band at slow_cold. The common mode has 12.8 dB of gain in high gain with Scc11 near -2.9 dB, and Sdd22 is -3.2 dB; no row holds these. Both stretch S11 rows are missed at fast_cold (-8.77 dB in high gain, -7.77 dB in low gain), and the model's IIP3 is not measured.

| Gate coil corner | L at 2.1 / 2.4 / 2.7 GHz (nH) | Q at 2.1 / 2.4 / 2.7 GHz | Self-resonance |
|---|---|---|---|
| tt | 6.60 / 6.70 / 6.81 | 9.21 / 9.17 / 9.00 | 9.18 GHz |
| slow_hot | 6.63 / 6.73 / 6.85 | 7.21 / 7.34 / 7.34 | 9.16 GHz |

The gate coil's figures come from its coil bench (`signoff sim signoff/gurla_dg.toml coil`) at commit 68bc481. Its DC resistance is 4.39 ohm at tt. The cell, with its ptap ring and leads, covers 0.159 mm2.

![gurla_dg](doc/layout_dg.png)

Two gate coils stand at least 160.6 um apart in metal (167.2 um from a load coil) for a coupling of at most 0.01, because signoff's extracted netlist holds no mutual inductance. The coil misses the project's row q_dg (Q at least 10 at tt). The series branch alone has Q 15.4, and the substrate below the coil's oxide takes it to about 9.2. A Metal1 ground shield raises Q to 11.75 but moves the self-resonance to 5.6 GHz, below the 7 GHz floor, and no narrower shielded coil reaches both (doc/gate_coil_sweep.rst). Every row of gurla_diff holds at every corner on this coil. `make diff-side-runs` (doc/diff_side_runs.rst) shows what the coils' spread costs at slow_hot: both coils held at their tt model would raise the least Sdd21 in band by 0.54 dB.

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs on the machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. There are five configurations, and CI runs `signoff run` on each.

| Configuration | Kind | Includes | Holds |
|---|---|---|---|
| signoff/gurla.toml | models | signoff/gurla.limits.toml | every row of the specification, on the extracted core and the drawn load coil with the board and bonds attached, the model bench and its rows, the project's rows for the return to high gain, the bias step, the step within 0.3 dB of 12 dB (step_centred) and M1's current in both modes (m1_current_modes), and the planted faults step_cap (M3's gate capacitor left out) and cex_side (Cex drawn with C1's side) |
| signoff/gurla_core.toml | analog | signoff/gurla_core.limits.toml | DRC, LVS and extraction of the drawn core, the row s21_hg_core, the rule script's rows (lu_b, wide_space, src_pads) and the planted fault missing_ties |
| signoff/gurla_ld.toml | analog | signoff/gurla_ld.limits.toml | DRC and the kit's KLayout LVS of the drawn load coil, its extracted netlist written by gurla/coil.py, the row q_ld from the one-port coil bench (LB and VSS grounded), and the planted fault ld_turns (three turns drawn where two are listed) |
| signoff/gurla_diff.toml | models | signoff/gurla_diff.limits.toml | every row of the specification for the differential version in differential mode, with K and delta of both modes, on the schematic core and both drawn coils; the project's rows for the return to high gain, step_centred, each half's M1 current in both modes, the bias start-up and the bias step |
| signoff/gurla_dg.toml | analog | signoff/gurla_dg.limits.toml | DRC and the kit's KLayout LVS of the drawn gate coil, its extracted netlist written by gurla/coil.py, the project's row q_dg (Q at 2.4 GHz at least 10, tt) from its one-port coil bench (LB and VSS grounded), and the planted fault dg_width (12 um drawn where 10 um are listed) |

Items not met yet, and parts of the specification not built yet, stand in `signoff/pending` with their reasons, and CI prints them. In the CI run of 68bc481 gurla_dg and gurla_diff end in SIGNOFF OPEN on these items: the gate coil's Q (q_dg, 9.17 at tt), the differential model's row model_s21 (no model yet), and each half's M1 current change between the modes at fast_cold (+1.97 %). Four parts of the differential version are not built: its drawn core, whose locked file signoff/gurla_diff_core.limits.toml no configuration includes yet, its planted faults, its datasheet, and its runs at the crossing corners.

## Use

Two commands do all set-up (a Python venv with the packages in `requirements.txt`) and the work:

| Command | What it does |
|---|---|
| `make` | the main job: draws the core and both coils and builds the coils' model, then every bench of signoff/gurla.toml and signoff/gurla_diff.toml and the coil benches of signoff/gurla_ld.toml and signoff/gurla_dg.toml once at the typical corner (`signoff sim`), side by side, output in `build/typical.txt` and `build/typical.md`; a row missed at tt passes only where signoff/pending holds it open, and is printed as open; 146 s on a fresh clone of commit 68bc481 on 8 cores with nothing else running, venv included |
| `make check` | the tests: the drawn core and coils, pytest, then `signoff run` on every configuration, then the open items; 569 s through `.ci/run` on a clean clone of commit 68bc481 with an empty HOME, beside a gate coil sweep |

Runs kept outside CI write their records into doc/ and are committed with their generators:

| Command | Record |
|---|---|
| `make side-runs` | doc/side_runs.rst: Ls at 0.7 and 1.5 times its effective value, the input pads at 15.5 fF more, the ground bond swept from zero to twice its model value, the step and K with every ground and supply bond at half and at twice its model value at the four corners, and the supply impedance seen from the chip at 2.4 GHz and its peak from 0.1 to 10 GHz at the four corners in both modes |
| `make crossings` | doc/crossings.rst: the benches at the crossings that the ranges allow (ss cold, ff hot at low supply, MOS against passives) |
| `make prelayout` | doc/prelayout.rst: the sp bench on the extracted core with the kit's pre-layout gate allowance restored |
| `make layout-png` | doc/layout.png, doc/layout_ld.png and doc/layout_dg.png |
| `make coil-plot` | doc/datasheet/coil.png: L and Q of the drawn load coil from its bench at the four corners |
| `python3 -m gurla.coil sweep` | doc/coil_sweep.rst: the load coil's size sweep |
| `python3 -m gurla.coil sweep-gate --load build/gds/gurla_ld.gds --shielded` | doc/gate_coil_sweep.rst: the gate coil's size sweep, its shielded search and the coupling of two coils against their spacing (after `make layout`) |
| `make diff-side-runs` | doc/diff_side_runs.rst: the differential sp bench at slow_hot and tt with each coil held at its tt model and M2, M3 at the single-ended size |
| `make linearity` | doc/linearity.rst and doc/datasheet/linearity.json: two-tone transients at tt in both modes at two levels, beside the model's IIP3 (four runs, three side by side, 57 min in all on commit 8727380) |
| `make datasheet ROWS_RUN="..."` | doc/datasheet/*.png from the sp and noise benches at the four corners, and doc/datasheet_rows.rst from the values of the `signoff run` named by ROWS_RUN |
| `make touchstone` | build/touchstone/gurla_CORNER_MODE.s2p, both modes at the four corners (not committed) |

CI (`.ci/run`) installs what it needs and runs `make check`.

In the CI run of 68bc481 pytest passed 608 cases and kept two listed misses, strict xfails that do not fail CI, both in tests/test_model.py. `test_intercept_matches_a_two_tone_transient` compares the model's intercept with a two-tone transient of its own small deck, and the third-order products at 2.37 and 2.43 GHz differ there by 0.72 dB against the test's guard of 0.3 dB (their mean gives -22.68 dBm, 0.18 dB from the model's -22.50 dBm). `test_lna_against_ngspice_with_pads_on_the_chip_ground_at_band_centre` holds the model's S21 at 2.4 GHz within 0.03 dB of its own small deck, and misses by 0.053 dB because the model puts the three ladder pads on the board's ground while the deck returns them through the ground bonds, which the output now shares.

The tools used are ngspice 45, KLayout 0.30 (the `klayout` Python package) with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, scikit-rf and matplotlib, and `signoff`, whose DRC, LVS and extraction use KLayout, Magic and netgen.

## Documents

- `doc/datasheet.rst`: the datasheet, with every row, its worst figure and view, and the plots
- `doc/linearity.rst`: the two-tone record against the model
- `doc/design_review.rst`: cases found by review, their fixes and the runs that cover them
- `doc/failures.rst`: design failures met, with cause and fix
- `doc/side_runs.rst`: sensitivity to assembly inductance, pad capacitance and the ground return
- `doc/gate_coil_sweep.rst`: the gate coil's sweep, shield search and coupling
- `doc/diff_side_runs.rst`: the differential gain with each coil at its tt model and M2, M3 at both sizes
- `doc/crossings.rst`: the crossing runs
- `doc/prelayout.rst`: the match with the pre-layout gate allowance
