* tuned drain load, the coil itself is attached by the top level

.subckt gurla_load out rfout vdd vss
* de-q across the coil, about 550 ohm; kept on the drawn coil, whose q runs from 8.7 (slow_hot) to 17 (fast_cold):
* 420 ohm costs 0.2 dB of the least s21 at slow_hot, 700 ohm takes k in high gain from 3.7 to 3.4 at fast_cold
xrdq out vdd vss rppd w=2u l=4u

* about 0.95 pF across the coil, with the drain, pad and coil capacitance centres the load in band
* the step falls about 0.03 dB a micron of side, and 25 um centres it on 12 dB over the corners
* (sp bench on the extracted core: 11.85 to 12.16 dB, 17 um gave 12.11 to 12.38 dB)
xct out vdd cap_cmim w=25u l=25u

* output coupling, 10 pF so the drain sees close to the 50 ohm port; 52 to 64 um move no row by more than 0.1 dB
* two units of 58 um, because one 82 um square is over the kit's largest mim (MIM.g)
xcout1 out rfout cap_cmim w=58u l=58u
xcout2 out rfout cap_cmim w=58u l=58u
.ends gurla_load
