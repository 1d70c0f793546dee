* tuned drain load, the coil itself is attached by the top level

.subckt gurla_load out rfout vdd vss
* de-q across the coil, about 550 ohm; with the port and the coil's loss the drain sees near 40 ohm
xrdq out vdd vss rppd w=2u l=4u

* 0.6 pF across the coil, with the drain and pad capacitance centres the load in band
xct out vdd cap_cmim w=20u l=20u

* output coupling, 10 pF so the drain sees close to the 50 ohm port
xcout out rfout cap_cmim w=82u l=82u
.ends gurla_load
