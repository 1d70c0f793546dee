# Gurla

Gurla is a gain-stepped low-noise amplifier for 2.1 to 2.7 GHz in IHP SG13G2, for a multiband cellular receiver. It runs from 1.2 V and gives at least 10 dB of gain and at most 5 dB noise figure across the band, with a low-gain mode 12 dB down for strong blockers.

The amplifier is one inductively degenerated cascode common-source stage. Its gate network is completed into a third-order Chebyshev band-pass (0.1 dB ripple over 2.0 to 2.85 GHz), in which Cgs + Cex and the real part gm Ls / (Cgs + Cex) set by the source degeneration form the last section, so the input stays matched across the band. In low-gain mode a steering device M3, three times the cascode's width, takes three quarters of the signal current from the cascode node to the supply. M1's bias does not change, so the match holds in both modes.

```
 board                 chip           board              chip
 RFIN -- L1 --[INA]-- C1 --+--[INM]-- Lg --[ING]-- Cdc --+-- gate of M1
                           |    |                        |
                          C2  [INM]-- L2 to ground      Cex
                           |                             |
                     [C2RETURN] -- own down-bond    SRC [2 pads] -- Ls (two down-bonds) to ground

 M1 drain (X) -- M2 (gate at VCAS) -- OUT -- Ld || Rdq || Ct to VDD, Cout -- RFOUT
 X -- M3 -- VDD, on when MODE is high (gate held to VDD by 10 pF, two-inverter driver)
 IREF -- Mref under a replica of M2 -- Rb (20 kOhm) -- gate of M1;  VDD -- rppd, and 5 pF to VDD -- VCAS
 VDD -- 20 pF in three units, each with 4 ohm -- VSS;  VSS [3 pads] and VDD [2 pads], two bonds a pad
```

The coils, the shunt assembly L2, the degeneration Ls (two parallel down-bonds, one from each SRC pad) and every bond of the chip are board and assembly parts, modelled in `cells/coils.sp` and `cells/gurla_match.sp` with the mutual inductance of neighbouring bonds. Every capacitor and resistor of the amplifier is the kit's cap_cmim or rppd inside `gurla_core`.

The chip's ground reaches the board through bonds, so no shunt element of the RF path returns through it. C2 has its own pad and down-bond, and the bond is part of the shunt section (C2 1.8 pF with L2 1.5 nH give the prototype's susceptance and slope at 2.4 GHz). Both cascode gates, M2's and M3's, are decoupled to VDD, so supply and ground bounce move them together and leave the current split alone. The supply decoupling is damped, because undamped it rings with the bonds near 1.4 GHz.

## Blocks

| File | Block | Contents |
|---|---|---|
| cells/gurla_ladder.sp | input ladder, on-chip part | C1 (series), C2 (shunt, to its own return pad) |
| cells/gurla_cascode.sp | cascode core | M1 (96 fingers of 2.08 um, two halves), M2 (twice M1), row dummies, Cex (7.3 um), Cdc |
| cells/gurla_step.sp | gain step | M3 (three times M2), 10 pF from its gate to VDD in two units, two-inverter mode driver from VDD |
| cells/gurla_bias.sp | bias | Mref (one finger of M1) under a replica of M2, Rb = 20 kOhm, VCAS filter |
| cells/gurla_load.sp | tuned load | Rdq, Ct, Cout (10 pF in two units) |
| cells/gurla_core.sp | core | the five blocks above and the damped supply decoupling; the drawn leaf |
| layout/gurla_core.py | core layout | klayout.db script that draws gurla_core from the kit's PCells into build/gds/gurla_core.gds |
| layout/rules.py | rule script | LU.b, the wide-line spacing rules and the SRC pad count, measured on the drawn GDS |
| cells/gurla_match.sp, cells/coils.sp | board | L1, L2, Lg, Ls, every bond with its coupling, and the load coil Ld |
| cells/gurla.sp | top | board, bonds, core and load coil attached |

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | board side of L1, 50 ohm |
| RFOUT | output | to the passive mixer, loaded in every bench by 50 ohm at 0.9 V and the gate of a 40 um / 0.13 um mixer switch |
| MODE | input | 1.2 V logic, high selects low gain |
| IREF | input | 100 uA reference current into the chip |
| VDD, VSS | supply | 1.08 to 1.32 V, on the board side of the supply and ground bonds |

gurla_core adds the pad nets INA, INM (two pads), C2RETURN, ING, SRC (two pads), VSS (three pads) and VDD (two pads), and OUT, where the load coil attaches. RFOUT, MODE, IREF and OUT are labelled on metal in the top cell.

## Layout

![gurla_core](doc/layout.png)

The core is 600 um by 540 um (0.324 mm2) with twelve 80 um pads: INA, INM, C2RETURN, INM and ING on the west side, SRC, SRC, VSS, VSS and VSS on the south side, and two VDD pads on the east side. M1 is drawn as two halves of 48 fingers either side of Mref, with dummies at the row ends and the replica below Mref, so the mirror is common-centroid. M2 and M3 lie in rows above it with X as a shared bus. Every pad is the kit's bondpad PCell (square, TopMetal2 only), and every capacitor above 5625 um2 is split into units. `make layout-png` draws the picture.

## Results

The table is spec/table.md of `signoff run signoff/gurla.toml` (signoff 1.6c) from `make check` on a clean clone of this circuit. Every figure comes from the schematic netlist with estimated pad and wire loads, because the core is not drawn yet. Worst is taken over the four corners (tt, slow_cold, slow_hot, fast_cold) and, for mc_yield, over 100 mismatch samples at slow_cold. The model row has no bench yet and stands in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, high-gain mode, least over 2.1 to 2.7 GHz | at least 10 | 14.051 | dB | slow_hot | 14.051 | 15.392 | met on the schematic |
| S11, high-gain mode, greatest over 2.1 to 2.7 GHz | at most -7 | -10.604 | dB | fast_cold | -12.062 | -10.604 | met on the schematic |
| S11, low-gain mode, greatest over 2.1 to 2.7 GHz | at most -7 | -10.52 | dB | slow_hot | -12.178 | -10.52 | met on the schematic |
| Noise figure from .noise, high-gain mode, greatest over 2.1 to 2.7 GHz | at most 5 | 2.5358 | dB | slow_hot | 1.7566 | 2.5358 | met on the schematic |
| Gain step at 2.4 GHz, S21 high-gain less S21 low-gain, before any trim | at least 10, at most 14 | 11.835 | dB | slow_cold | 11.835 | 12.035 | met on the schematic |
| Rollett K, high-gain mode, least over 0.1 to 10 GHz | at least 1 | 5.1753 |  | fast_cold | 5.1753 | 6.2836 | met on the schematic |
| Determinant magnitude of S, high-gain mode, greatest over 0.1 to 10 GHz | at most 1 | 0.9884 |  | fast_cold | 0.98328 | 0.9884 | met on the schematic |
| Rollett K, low-gain mode, least over 0.1 to 10 GHz | at least 1 | 80.306 |  | fast_cold | 80.306 | 100.61 | met on the schematic |
| Determinant magnitude of S, low-gain mode, greatest over 0.1 to 10 GHz | at most 1 | 0.9885 |  | fast_cold | 0.9834 | 0.9885 | met on the schematic |
| Share of 100 mismatch samples meeting the S21 and noise-figure rows at 1.08 V, slow, -40 C | at least 0.95 | 1 |  | slow_cold, mean of 100 samples | 1 | 1 | met on the schematic |
| Power from the supply and the reference current, high-gain mode, settled after power-up | at most 13 | 11.622 | mW | tt | 11.622 | 11.622 | met on the schematic |
| Model S21 at 2.4 GHz against the transistors at the same corner, absolute difference | at most 0.5 |  | dB |  |  |  | not measured |
| Transient gain of a 2.4 GHz tone through the whole LNA, high-gain mode, typical corner | at least 10 | 15.498 | dB | tt | 15.498 | 15.498 | met on the schematic |
| Transient gain of a 2.4 GHz tone through the whole LNA, high-gain mode, every corner | at least 10 | 14.752 | dB | slow_hot | 14.752 | 15.885 | met on the schematic |
| S11, high-gain mode, greatest over the band, extracted | at most -10 | -10.604 | dB | fast_cold | -12.062 | -10.604 | met on the schematic (stretch) |
| S11, low-gain mode, greatest over the band, extracted | at most -10 | -10.52 | dB | slow_hot | -12.178 | -10.52 | met on the schematic (stretch) |
| Input IIP3, low-gain mode, from the model | at least 0 |  | dBm |  |  |  | not measured (stretch) |

## Sign-off

`signoff` is the project's sign-off command and a tool that the project needs on the machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. There are two configurations, and CI runs `signoff run` on both.

| Configuration | Kind | Includes | Holds |
|---|---|---|---|
| signoff/gurla.toml | models | signoff/gurla.limits.toml | every row of the specification, on the extracted core with the board, bonds and load coil attached, the project's rows for the return to high gain and the bias step, and the planted fault step_cap |
| signoff/gurla_core.toml | analog | signoff/gurla_core.limits.toml | DRC, LVS and extraction of the drawn core, the row s21_hg_core, the rule script's rows (lu_b, wide_space, src_pads) and the planted fault missing_ties |

Items not met yet, and parts of the specification not built yet, stand in `signoff/pending` with their reasons, and CI prints them.

## Use

Two commands do all set-up (a Python venv with the packages in `requirements.txt`) and the work:

| Command | What it does |
|---|---|
| `make` | the main job: draws the core, then every bench once at the typical corner (`signoff sim`), output in `build/typical.txt` |
| `make check` | the tests: pytest, then the drawn core, then `signoff run` on both configurations, then the open items |

Runs kept outside CI write their records into doc/ and are committed with their generators:

| Command | Record |
|---|---|
| `make side-runs` | doc/side_runs.rst: Ls at 0.7 and 1.5 times its effective value, the input pads at 15.5 fF more, and the ground bond swept from zero to twice its model value |
| `make crossings` | doc/crossings.rst: the benches at the crossings that the ranges allow (ss cold, ff hot at low supply, MOS against passives) |
| `make prelayout` | doc/prelayout.rst: the sp bench on the extracted core with the kit's pre-layout gate allowance restored |
| `make layout-png` | doc/layout.png |

CI (`.ci/run`) installs what it needs and runs `make check`.

The tools used are ngspice 45, KLayout 0.30 (the `klayout` Python package) with the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, scikit-rf and matplotlib, and `signoff`, whose DRC, LVS and extraction use KLayout, Magic and netgen.

## Documents

- `doc/design_review.rst`: cases found by review, their fixes and the runs that cover them
- `doc/failures.rst`: design failures met, with cause and fix
- `doc/side_runs.rst`: sensitivity to assembly inductance, pad capacitance and the ground return
- `doc/crossings.rst`: the crossing runs
- `doc/prelayout.rst`: the match with the pre-layout gate allowance
