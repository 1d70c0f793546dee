* current-steering gain step

.subckt gurla_step x mode gstep vdd vss
* three times m2, same finger; takes 3/4 of the signal current when on
* drawn as six cells of 96 fingers in three rows
xm3a vdd gstep x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u
xm3b vdd gstep x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u
xm3c vdd gstep x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u
xm3d vdd gstep x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u
xm3e vdd gstep x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u
xm3f vdd gstep x vss sg13_lv_nmos w=199.68u l=0.13u ng=96 as=38.56p ad=37.94p ps=240.9u pd=236.2u

* rf ground on the steering gate, 20 pF against about 1.4 pF of cgs3
* with 10 pF the gate followed x by about a tenth and the step lost 0.15 dB
* held to vdd like the cascode gate, so that supply and ground bounce do not move the current split
* four units of 58 um, because one square of that area is over the kit's largest mim (MIM.g)
xcg1 gstep vdd cap_cmim w=58u l=58u
xcg2 gstep vdd cap_cmim w=58u l=58u
xcg3 gstep vdd cap_cmim w=58u l=58u
xcg4 gstep vdd cap_cmim w=58u l=58u

* mode driver, last stage from vdd so vcas is not loaded at a mode change
* the 16 um pmos charges the 20 pF with a time constant near 10 ns, estimated
* first stage small, it drives only the second
xn1 modeb mode vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xp1 modeb mode vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn2 gstep modeb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp2 gstep modeb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends gurla_step
