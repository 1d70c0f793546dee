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
