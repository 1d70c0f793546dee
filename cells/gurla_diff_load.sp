* tuned drain loads of both halves, the coils themselves are attached by the top level

.subckt gurla_diff_load outp outn rfoutp rfoutn vss
* de-q across the pair, about 3.9 kohm (2 kohm a half); k of the differential mode stays above 7 at tt,
* and the common mode, which does not see it, is held by the coils' own loss
xrdq outp outn vss rppd w=2u l=30u

* 0.29 pF across the pair, about 0.58 pF a half, with the drain and coil capacitance and cout's shunt part
* centres each tank between the corners (2.1 GHz least at tt, 2.7 GHz at slow_hot)
* two units in antiparallel so each side carries one bottom plate
xcta outp outn cap_cmim w=9.75u l=9.75u
xctb outn outp cap_cmim w=9.75u l=9.75u

* 1.45 pF, the series arm of an l-section with the tank, so each drain sees the 50 ohm port as about 98 ohm
xcoutp outp rfoutp cap_cmim w=31u l=31u
xcoutn outn rfoutn cap_cmim w=31u l=31u
.ends gurla_diff_load
