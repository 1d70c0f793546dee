* current-steering gain step of both halves, one steering gate

.subckt gurla_diff_step xp xn mode gstep vdd vss
* m3p, three times m2 of its half in the same cell; takes 3/4 of the signal current when on
xm3pa vdd gstep xp vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3pb vdd gstep xp vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3pc vdd gstep xp vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3pd vdd gstep xp vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3pe vdd gstep xp vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3pf vdd gstep xp vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u

* m3n, the same for the other half
xm3na vdd gstep xn vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3nb vdd gstep xn vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3nc vdd gstep xn vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3nd vdd gstep xn vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3ne vdd gstep xn vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u
xm3nf vdd gstep xn vss sg13_lv_nmos w=99.84u l=0.13u ng=48 as=19.59p ad=18.97p ps=122.8u pd=118.1u

* rf ground on the steering gate, 20 pF in four units held to vdd, as in the single-ended step
* the difference cancels on the shared gate, but the common mode and any mismatch of the halves do not
xcg1 gstep vdd cap_cmim w=58u l=58u
xcg2 gstep vdd cap_cmim w=58u l=58u
xcg3 gstep vdd cap_cmim w=58u l=58u
xcg4 gstep vdd cap_cmim w=58u l=58u

* mode driver, last stage from vdd so vcas is not loaded at a mode change
* m3p and m3n together have the single-ended m3's gate, so the single-ended driver serves unchanged
xn1 modeb mode vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xp1 modeb mode vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xn2 gstep modeb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xp2 gstep modeb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends gurla_diff_step
