* tuned drain load, the coil itself is attached by the top level

.subckt gurla_load out rfout vdd vss
* de-q across the coil, about 550 ohm; with the port and the coil's loss the drain sees near 40 ohm
xrdq out vdd vss rppd w=2u l=4u

* 0.6 pF across the coil, with the drain and pad capacitance centres the load in band
xct out vdd cap_cmim w=20u l=20u

* output coupling, 10 pF so the drain sees close to the 50 ohm port
* two units of 58 um, because one 82 um square is over the kit's largest mim (MIM.g)
xcout1 out rfout cap_cmim w=58u l=58u
xcout2 out rfout cap_cmim w=58u l=58u
.ends gurla_load
