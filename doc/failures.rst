Design failures
===============

Each failure met while designing is kept here with its cause and fix.

Power bench stopped on a current probe
--------------------------------------

The first power bench measured M1's current with ``i()`` of a board inductor inside a ``.meas ... par()`` expression, and ngspice stopped with "unknown controlling source". A ``par()`` expression becomes a B source, and a B source can't take an inductor's current from inside a subcircuit. The current is now taken in the control block from the inductors' branch vectors and averaged with ``meas`` there.

Transient gain read from a missing vector
-----------------------------------------

The first tran bench used the tone frequency ``.param ftone`` inside the control block, where deck parameters are not visible, so the quadrature products were never built and every ``meas`` failed. The frequency and source amplitude are now passed with ``.csparam``.

rppd noise check read low at 1 GHz
----------------------------------

The check that rppd makes thermal noise (tests/test_kit.py) first ran at 1 to 3 GHz and read 2.7 % below the 4kTR density of a 20 kOhm resistor. The model's own body capacitance to substrate (about 4 fF) shunts 20 kOhm at those frequencies. The check now runs at 10 to 30 MHz, where it agrees within 2 %, which shows that the resistor's thermal noise is in .noise.

Shunt section detuned by its return bond
----------------------------------------

With the chip's ground modelled as bonds, C2 (4.3 pF) was first given its own 0.8 nH down-bond and nothing else changed. The bond and C2 are series resonant near 2.7 GHz, so the shunt section became a short at the top of the band and S11 rose to -1.2 dB in both modes (sp bench, tt). The shunt section was designed again with the bond in it: C2 is 1.8 pF and L2 1.55 nH, which give the prototype's susceptance and slope at 2.4 GHz (C2 equals the prototype's 4.3 pF times (1 - w0^2 Lb C2)^2). S11 returned to -12.2 dB in high gain at tt.

Instability through the chip's ground and supply bonds
------------------------------------------------------

With the ground and supply bonds modelled, the first circuit was unstable in both modes at every corner (sp bench, K as low as -132 near 2.8 GHz in high gain). Tying one group at a time to the board ground showed that the body terminals of M1 and M2, the pad capacitance and the wire loads each close a loop through the ground bonds, and that the supply bond moves the cascode gate. The cascode gate's 5 pF was moved from VSS to VDD, and 20 pF of supply decoupling was added with the ground return doubled to two down-bonds on each of two ground pads. Undamped, the decoupling rang with the bonds near 1.4 GHz and took low-gain K to -8.7 at slow_cold, so each of its three units has 4 ohm (rppd) in series. Every row then held at the four corners (K 3.0 in high gain and 9.6 in low gain at slow_cold). A separate supply pad for M3's drain was tried and dropped, because the bond on M3's drain made high gain unstable near 5.5 GHz.

Gain step set by the ground bond
--------------------------------

With M2's gate decoupled to VDD and M3's gate to VSS, the sweep of the ground-bond inductance (make side-runs, tt) gave a step of 18.3 dB with no ground bond and 12.4 dB only at the model value of 0.5 nH. Supply and ground bounce moved the two gates against each other and changed the current split. Both steering capacitor units now hold M3's gate to VDD like the cascode gate, which gave 12.3, 11.6 and 10.8 dB at 0, 0.5 and 1.0 nH on the schematic.

High-gain instability at 1.3 times the ground bond
--------------------------------------------------

With two ground pads (four down-bonds), high-gain K at slow_cold fell to 0.01 at 0.65 nH a bond and -7.4 at 1.0 nH, near 5.7 GHz, while every row held at the model value of 0.5 nH. The instability follows the total ground-return inductance, and neither a resistor in M2's gate nor more damping on the supply decoupling helped. A third ground pad with two more down-bonds was added.

Wide-line space between two wide lines went unseen
--------------------------------------------------

The first form of the rule script checked the metal against its own wide part, as the kit's deck does, and found nothing between two 0.5 um lines 0.2 um apart, because each wide part's copy of its own edge shields that edge. The script now checks spaces on the merged metal and keeps a pair only where a wide part's real edge runs along it for more than the run limit.

LU.b on a tie ring took 16 s a case
-----------------------------------

Growing a polygon with a hole by a round disc is slow in KLayout, and the distance search repeats it about twelve times. Each tie edge is now grown into its own rounded strip and the strips are merged, which gives the same region 250 times faster.

Metal1 notches at the substrate ties
------------------------------------

The ptap1 PCell draws its own Metal1 from 0.03 to 0.97 um of a 1 um tie, and a narrower Metal1 cover left 0.04 um notches that broke M1.b. The cover now matches the tie's Activ exactly, and the driver's tie runs its Metal1 into the VSS spine instead of stopping 0.1 um short.

X and OUT heavily loaded on the first extraction
------------------------------------------------

The first drawing ran source and drain Metal2 side by side over the whole finger and covered the steering rows with a Metal4 plane. X came out at 965 fF (442 fF of it to VDD) and OUT at 224 fF. Sources are now tapped on the lower half of each finger and drains on the upper half, and the X buses are joined by five Metal4 straps, which gave 538 fF and 133 fF.

Gate wiring coupled to the source and in series with the gate
-------------------------------------------------------------

The SRC TopMetal2 strap first covered Cex's top plate and the gate hub, adding 34 fF from gate to source, and the gate reached the M1 row through 32 um of 0.6 um Metal3, about 5 ohm. The strap now keeps off the gate wiring, and that run is 6.2 um wide with Metal4 over the source half of the row.

GDS not repeatable
------------------

Two runs of the layout script gave different files because KLayout writes time stamps into the GDS header. They are switched off, so a redrawn core is byte for byte the same.

Rule bench without its netlist
------------------------------

signoff refuses a command bench of a cell that never opens the extracted netlist, so the first rules bench gave no figure and the planted layout fault could not be judged. The rule script now takes the extracted netlist and fails unless it holds the subcircuit of the layout's top cell, so the figures always belong to the circuit that is simulated.

A measurement window past the end of a run read zero
----------------------------------------------------

ngspice measures a window beyond the last time point as zero with no error, so a power run that stopped early would have passed the power row at 0 mW. The power, tran and bias benches now check where the run ended and print no figure when it is short.

Output DC in the tone measurement
---------------------------------

The 0.9 V at RFOUT leaked into the quadrature integrals and made the shorter windows of the three-window tran bench read about 0.9 dB low. Each window's mean is now taken off before the products are formed.

Match lost with the gate allowance restored
-------------------------------------------

The first trim on the extracted core (Cex 8.2 um, L1 9.38 nH, L2 1.50 nH, Lg 8.59 nH, Ls 0.46 nH) left S11 at -9.64 dB in the worst corner as signoff simulates it, but with pre_layout=1 restored on every MOS (make prelayout) S11 in high gain rose to -6.51 dB at fast_cold, past the specification's -7 dB. The added gate capacitance lowers both the resonance and the real part gm Ls / Cgs. The trim was run again over both netlists at the four corners, holding S11 within -7.6 dB with the allowance restored, which set Cex to 7.3 um, L1 to 9.52 nH, L2 to 1.49 nH, Lg to 8.39 nH and Ls to 0.49 nH. Both ends of the uncertainty then met the binding rows with about 0.6 dB in hand, and the stretch rows of -10 dB were missed in both.

That trim left every reflection zero between 1.95 and 2.4 GHz and S11 worst at 2.6 to 2.7 GHz at every corner (-8.89 dB in high gain and -7.67 dB in low gain at slow_cold): centring the whole ladder between the two gate views had pulled the first two sections, which see no gate allowance, down with the last. The next trim moved only the first two sections above the band centre (L1 6.51 nH with C1 0.57 pF at 2.6 GHz, L2 1.72 nH with C2 1.31 pF and its return bond at 2.77 GHz), set Lg to 6.73 nH for the last section between the two gate views and held Cex at 7.3 um. S11 is now at most -12.70 dB in high gain and -12.55 dB in low gain as signoff simulates it, and at most -9.64 dB with the gate allowance restored (make prelayout, doc/prelayout.rst, commit 65b1ba3), so both stretch rows are met on the extracted core.

Model S21 off by the coupling of the ING bond
---------------------------------------------

The first structure of the model ended the ladder at the chip side of the ING bond and left out the coupling between bonds of different groups. The 0.1 coupling between the ING bond and the first SRC bond alone moves S21 at 2.4 GHz by 0.34 dB, most of the model's 0.5 dB allowance. The ING bond now sits in the amplifier's nodal equations with every other bond of the chip and every coupling of cells/gurla_match.sp, and the ladder ends at the board side of that bond. The remaining simplification, the INA, INM and C2RETURN pads returned to the board ground instead of the chip's, costs 0.014 dB at 2.4 GHz against ngspice on the same linear circuit.

Model intercept from M1's gate voltage alone
--------------------------------------------

The first model took M1's current as a function of its gate-source voltage alone and gave IIP3 of +8.91 dBm in high gain and +7.13 dBm in low gain at tt, where the two-tone transient on the extracted core gives +3.65 and +5.12 dBm at -25 dBm a tone. M1 sits near the zero of its gm3 (-13 mA/V^3 at tt, changing sign over the corners), so the terms left out decide the figure: X swings four times as far in high gain, the source swings with the degeneration, and OUT pulls M2 toward its vdsat. The model now takes every order-2 and order-3 term of the current of M1, M2 and M3 in vgs, vds and vbs, fitted on a grid at each corner, and is within 0.3 dB in high gain and 0.5 dB in low gain of those runs. M3 must be counted in low gain, because its product cancels most of M2's.

Open-item listing failed when nothing was open
----------------------------------------------

`make pending` printed the open items with grep, which exits 1 when it selects no line, so with every item closed the listing failed and took `make check` with it after both configurations had passed. The listing now prints "none" for an empty list, and still fails when signoff/pending is missing.

Fault builds racing in the kit's PCell loader
---------------------------------------------

A clean-clone CI run stopped with SIGNOFF FAIL because the build of the planted fault step_cap failed, which is no catch. The kit's PCell library preprocesses some of its modules into fixed file names in the temp folder while it loads and deletes them afterwards, so the two fault builds, which signoff runs at the same time, deleted each other's files (FileNotFoundError on via_stack_code_pre.py). Six parallel drawings failed once. The layout script now loads the library in a temp folder of its own, and the rule test does the same, so parallel drawings no longer share a file. Four parallel drawings then gave the same GDS, byte for byte, as one.

Step short of 12 dB through the ground bonds
--------------------------------------------

The step was 11.33 to 11.58 dB over the corners. Shorting the three 4 ohm dampers of the supply decoupling raised it to 11.94 to 12.43 dB, but low-gain K fell to 1.93 at fast_cold, and that gain came from the undamped ring of the decoupling with the bonds near 1.4 GHz, not from a better ground. With the dampers shorted and a separate series R-C across the supply (2 to 4 ohm, 40 to 60 pF) the step fell to 10.90 to 11.16 dB, and an ideal 1 uF from the chip's VDD to its VSS gave 10.73 to 10.84 dB. The chip's VSS held ideally to the board ground, with the damped decoupling, gave 12.10 to 12.37 dB. These were runs of the CI's extracted sp deck at the four corners with one element changed in a copy. M3's dump current returns to M1's source through the chip's ground bonds, and their drop moves the supply end of the load against the board-referenced output in low gain only. Two more ground pads on the north side (ten down-bonds), undamped local decoupling and a separate damper of 8 ohm and 26 pF gave 11.98 to 12.04 dB on the redrawn core (`signoff sim` of the sp bench, four corners), with K at least 4.47 in high gain and 6.86 in low gain. A third of the shortfall was M3's gate. With 10 pF against about 1.4 pF of Cgs3 the gate followed X by about a tenth, and 20 pF added 0.15 dB. With ground pads left at three, a weak damper (12 to 20 ohm) also centred the step at 11.83 to 12.25 dB, but it fell to 11.0 dB with the bonds doubled, against 11.6 dB with five pads.

Vias stacked twice at the load resistor
---------------------------------------

The first drawing of the two new steering capacitor units tapped their bottom plates down to the supply band across the stack of Rdq's supply end, and the two via arrays overlapped off grid (TV1.a, TV1.b, TV2.a and TV2.b, 102 places). The taps of the western units now start 36 um into the unit, clear of that stack.

Damper drawn the other way round
--------------------------------

The damper units were drawn with their bottom plates on VSS and the resistor from the top plate to VDD, while the cell listed the capacitor from VDD and the resistor to VSS. LVS reported four unmatched nets. The series branch is the same either way, so the cell now lists the resistor from VDD and the capacitor to VSS, as drawn.

Replica of M3 on unit fingers
-----------------------------

The first switched replica of M3 used unit fingers like M1 (M2's replica 4.16 um, M3's 12.48 um). M1's current then changed between the modes by 0.37, 0.07, 0.19 and 1.52 % at tt, slow_cold, slow_hot and fast_cold (extracted sp bench). At fast_cold the gate-source voltages of M1 and M2 add up to about VDD, so the replicas had 0.08 V across them in high gain and 0.03 V in low gain, and nref rose 0.053 V where X rose 0.101 V. Wider replicas (four and five times M2's replica) and denser replicas on unit fingers moved the error between fast_cold and slow_cold without closing it. Fingers of 1.56 um, which run the replicas at 4/3 of M2's current density, give -0.28, -0.82, -0.78 and +0.91 %. Exact tracking at fast_cold would need Mref's drain above its gate, which this mirror can't give without another amplifier.

Operating point that never returned
-----------------------------------

The sp bench at slow_hot stopped returning from the low-gain operating point: ngspice's default sparse solver sat in dynamic gmin stepping for more than ten minutes on the extracted core, after a singular-matrix warning at a damper node. It came and went with small changes that move no figure, such as the replicas' finger at 1.56 or 1.6 um, and with the gate allowance (pre_layout=1), and it needs the sequence of the deck: the same deck with lowgain=1 from the start gave its operating point in 5 s. With `.options klu` the operating point came in 9 s, with the same figures as the sparse solver at the other corners (sp bench, four corners, equal to the last digit printed).

The first fix set klu in the spice options of every configuration, and it broke the noise and mismatch benches: ngspice runs no noise analysis with klu ("Noise simulation is not (yet) supported with 'option KLU'"). The fix now sets `.options klu` only in the decks that take the low-gain operating point after `alterparam` and `reset` and run no noise analysis (benches/sp.sp, benches/supply.sp, and the model bench's benches/model/lna.sp); the noise and mismatch benches stay on the sparse solver and take only the high-gain operating point.

The noise bench at slow_hot then stopped in the same way in its high-gain operating point, with the singular-matrix warning at the same damper node (the node between a damper's rppd and its cap_cmim, which has no DC path but through the rppd's internal nodes while gmin steps). Of four variants of that deck run side by side for up to 15 minutes (rshunt=1e12; gminsteps=0; itl1=500; gminsteps=0 with srcsteps=20), only the shunt returned: 2.4 s. The tran bench at slow_hot, on trapezoidal integration at 14 ps, then stopped at the same node in its first operating point. Every configuration's spice options now carry `rshunt=1e12`: a 1 Tohm resistor from every node to ground, 1e-12 S a node, whose noise current of 0.13 fA/rtHz is far below any device's; klu stays in the decks that take the low-gain operating point. With the shunt the sp bench at tt gives the same figures to the last digit printed, and the tran bench at slow_hot returns (signoff sim of both at commit 09dbf2b) (gain 14.45 dB in high gain, 2.82 dB in low gain). The noise figure at tt is unchanged to the last digit printed (1.7522 dB), and the four corners give 1.75, 1.29, 1.92 and 1.64 dB (tt, slow_cold, slow_hot, fast_cold; noise bench on the extracted core, clean-clone CI run of commit 61566ba).

The model bench's whole-LNA deck lost its `.options klu` line when the fit of the new supply network was merged, and its slow_hot run sat again in the sparse solver's gmin stepping for seven minutes. The line is back; the model bench gives model_s21 of 0.029, 0.036, 0.035 and 0.026 dB (tt, slow_cold, slow_hot, fast_cold; clean-clone CI run of commit 61566ba).

Main job of twelve minutes
--------------------------

Once the core was drawn, `make` on a fresh clone took 12 min 40 s: it ran the seven benches one after another, and the tran bench alone ran for minutes at tt, at a 5 ps step over 140 ns with every node saved. The benches now run side by side, each in its own run folder, with the hundred mismatch runs at low priority so that the single transient keeps its core; the tran bench saves only the two nodes it reads, and the power and bias benches take longer steps once settled. Gear integration lowers a tuned tone's gain as its step grows (on the circuit of commit 0a1a7ee, 0.03 dB at 7 ps and 0.10 dB at 10 ps against 5 ps), so the tran bench first kept gear at 7 ps. Trapezoidal integration at 14 ps is what the bench now uses: at tt on the extracted core of commit 61566ba (the CI run's tran deck, method and step changed alone, three runs side by side) it gives 14.947, 3.126 and 14.881 dB (high gain, low gain, return to high gain) against gear's 14.943, 3.117 and 14.878 dB at 5 ps and 14.924, 3.105 and 14.859 dB at 7 ps, in 84 s against 214 s and 150 s. `make` on a fresh clone, venv included, now takes 174 s on 8 cores with the same figures at tt (run on commit 61566ba).

Load coil drawn smaller than the PCell allows
---------------------------------------------

The load coil was first drawn with three turns of 15 um at an inner diameter of 140 um. The kit's inductor2 PCell never draws a diameter below its own least for the width, space and turns (215.5 um here) and widens it without a message, while its device text keeps the diameter that was asked for. The kit's LVS measured the drawn 215.5 um and failed against the schematic. The 140 um diameter was also off the 5 nm grid once halved, which failed 13 off-grid and angle rules in DRC. layout/gurla_ld.py now refuses a drawing whose measured diameter differs from the listed one by more than 1 %, and the sizes are chosen on a 0.1 um step.

Swept coil too large for the fill-blocking rule
-----------------------------------------------

The first size sweep chose two turns of 22 um at an inner diameter of 296.4 um (Q 13.2 at tt). The PCell draws GatPoly:nofill over the whole IND marker, and the kit's rule GFil.i allows that layer at most 400 um on a side, while this coil's marker is 448.6 um wide. The sweep now records each coil's marker and chooses only among those that fit, which gives two turns of 14 um at 278.4 um (marker 398.6 um, Q 11.8 at tt in doc/coil_sweep.rst, run at commit f70ac3f). The 22 um coil stands in the same table with its marker, Q 13.22 at tt.

Gain step centred by two errors that cancelled
----------------------------------------------

The step of 12.06 to 12.18 dB held only because two errors of the benches cancelled. The output port and the mixer switch returned to the board's ground, while the mixer sits on this chip, and the supply's 20 pF left VDD at 3.4 to 3.8 ohm at 2.4 GHz. On the drawn load coil with the output returned to the chip's VSS the step was 12.53 to 12.89 dB (sp bench on the extracted core, four corners), above the 12.3 dB goal everywhere. The local decoupling was raised to 98 pF in fifteen units, which brings VDD to 0.7 ohm at 2.4 GHz, and its resonance with the bonds near 0.6 GHz is damped by 65 pF through 5 ohm. That gave 12.04 to 12.33 dB, and Ct was raised from 20 to 25 um of side for the drawn coil, which is 0.15 nH smaller in its series branch than the coil model was, to give 11.85 to 12.16 dB.

An ac analysis refused with only port 2
---------------------------------------

Once the output port was part of the shared fixture, the supply bench stopped with "vp2: incorrect port ordering". ngspice refuses every analysis, op and tran included, when a port numbered 2 exists without port 1, even where no S-parameters are asked for. Every bench of the whole LNA now terminates its input in port 1 (with no ac drive where the bench has no input signal).

Two-tone transient stopped at its tight tolerances
--------------------------------------------------

On the core with the 98 pF RF ground, the two-tone transient stopped with "timestep too small" at iref 35 to 60 ns into its tight phase (reltol 1e-5, vntol 1e-9, abstol 1e-13), with the output on either ground and with either load coil, while the former core ran the same short trial. abstol was raised to 1e-12 in the tight phase. A short trial at tt in high gain (-25 dBm a tone, 50 ns window) then gave a floor of -115.1 dBm for the third-order products, against -115.3 dBm on the former core at 1e-13.

Two-tone transient stopped at its first step
--------------------------------------------

In `make linearity` on commit 99dc1ee the run at -15 dBm a tone in high gain stopped with "timestep too small" at iref 2e-14 s after the operating point, while the three other runs went through. Short trials of the run's own deck failed at every tolerance tried for the first phase (reltol 1e-4 and 1e-5, vntol 1e-6 and 1e-9, gmin 1e-15, itl4 100, trapezoidal integration, order 1, rshunt 1e9). Tones that rise over the first nanosecond on a raised cosine let both high-gain runs through and stopped both low-gain runs the same way, so the tones were not the cause. An operating point by a 2 ns transient went through from a wrong bias (iref 0.03 V), and one over 10 us was stopped unfinished after 13 minutes, against 30 to 60 minutes for a whole run. The chip's nodes reach node 0 only through bond inductors, which look open at the first femtoseconds. A 1 Mohm resistor from the chip's ground to node 0, standing for the die attach, let every trial deck through its first 50 ps (high gain at -15 dBm and low gain at -25 and -15 dBm with the tones as before, and three of the ramped decks), and the bench now has it, with its tones as before. With it all four runs of `make linearity` on commit 8727380 went through (doc/linearity.rst). The tie's own effect on the products was not run apart: the runs before it were on the ideal coil with the output on the board's ground.

Gate coil resonating low at the least space
-------------------------------------------

The first gate coils of the sweep used the PCell's least space of 2.1 um, as the load coil does. Four turns of 6.7 nH then resonate at 7.5 to 7.8 GHz, close to the 7 GHz floor, because the capacitance across the turns grows with the number of turns. A space of 4 um raised the self-resonance to 9.2 GHz and Q at tt from 9.04 to 9.19.

Mixed-mode blocks from a wrong port pairing
-------------------------------------------

The first reduction renumbered the four ports to RFINP, RFOUTP, RFINN, RFOUTN before scikit-rf's conversion, on the belief that it pairs port n with port n + 2. With 100 ohm across the pair between matched through lines it gave Sdd11 = -1 and Sdd21 = 0 instead of -1/3 and 2/3. scikit-rf pairs neighbouring ports and takes the first of a pair as the positive leg, so the bench's own order is converted as it stands, and the known-answer tests in tests/test_mixed.py hold the pairing.

Port numbering refused by ngspice
---------------------------------

The first differential noise deck drove the input through a balun and kept only the output ports, numbered 3 and 4, and ngspice stopped with "incorrect port ordering". Ports must be numbered from 1, so every differential bench places ports 1 and 2 on RFINP and RFINN, and the noise bench's balun drives the input through them.

Power over its budget at a mirror ratio of 50
---------------------------------------------

The first differential circuit mirrored each M1 at 50 times IREF (100 fingers over a two-finger Mref) for 5.0 mA a half. M1 runs about 4 % above its finger ratio, so it took 5.22 mA and the amplifier 12.64 mW, over the 12.5 mW budget. M1 is now the single-ended 96-finger device at a ratio of 48, which gives 5.0 mA a half and 12.14 mW at tt.

Start-up check that passed a slow start
---------------------------------------

The differential bias bench first allowed start-up up to 1.8 us before its 2 us IREF step. A start-up that late leaves the mean before the step unsettled, so the step's overshoot and settling were measured against a moving value. The bench now fails any start-up later than 1 us.

Gate coil short of Q 10
-----------------------

The gate coil was sized for 6.7 nH with Q of at least 10 at 2.4 GHz at tt, self-resonance of at least 7 GHz and an IND marker of at most 400 um. Three searches are recorded in doc/gate_coil_sweep.rst. The bare coils reach Q 8.52 to 9.19 at tt (9.50 at 6 nH), because the substrate below the oxide takes Q from 15.4 for the series branch alone to about 9.2. A Metal1 ground shield removes that loss (Q up to 11.75) but puts the whole oxide capacitance on the ends, so the coil resonates at 5.2 to 5.9 GHz. Narrower shielded turns reach 7 GHz only at Q 7.0, since the metal's loss then sets Q. The drawn coil (Q 9.17) stays, and its row q_dg is open in signoff/pending. Every row of the differential amplifier holds at every corner on it.
