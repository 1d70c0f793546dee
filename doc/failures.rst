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
