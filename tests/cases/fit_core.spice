* gurla_core, a few fingers of every group with the core's passives and wiring cards
.subckt gurla_core ina inm ing src c2return out rfout mode iref vdd vss
X0 x gate src vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u
+ pre_layout=0
X1 src gate x vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X2 out vcas x vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X3 x vcas out vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X4 vdd xstep_gstep x vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X5 x xstep_gstep vdd vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X6 vdd xstep_gstep x vss sg13_lv_nmos ad=0.7072p pd=4.84u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X7 iref vcas xbias_nref vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X8 xbias_nref iref vss vss sg13_lv_nmos ad=0.7072p pd=4.84u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0 ps=0 w=2.08u l=0.13u pre_layout=0
X10 vss mode xstep_modeb vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X11 vdd mode xstep_modeb vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 xstep_gstep xstep_modeb vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X13 vdd xstep_modeb xstep_gstep vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X14 ina inm cap_cmim l=17.3u w=17.3u
X15 inm c2return cap_cmim l=34.6u w=34.6u
X16 ing gate cap_cmim l=52u w=52u
X17 gate src cap_cmim l=7.3u w=7.3u
X18 out vdd cap_cmim l=20u w=20u
X19 out rfout cap_cmim l=58u w=58u
X20 out rfout cap_cmim l=58u w=58u
X21 vcas vdd cap_cmim l=58u w=58u
X22 xstep_gstep vdd cap_cmim l=58u w=58u
X23 xstep_gstep vdd cap_cmim l=58u w=58u
X24 iref vss cap_cmim l=58u w=58u
X25 vdd dec_a cap_cmim l=66u w=66u
X26 dec_a vss vss rppd l=0.5u w=50u
X27 vdd dec_b cap_cmim l=66u w=66u
X28 dec_b vss vss rppd l=0.5u w=50u
X29 vdd dec_c cap_cmim l=66u w=66u
X30 dec_c vss vss rppd l=0.5u w=50u
X31 vdd out vss rppd l=4u w=2u
X32 gate iref vss rppd l=39u w=0.5u
X33 vdd vcas vss rppd l=19.4u w=0.5u
Cw0 gate src 30f
Cw1 src gate 8.5e-15
Cw2 x xstep_gstep 0.1p
Cw3 dec_a vdd 7f
Cw4 dec_a vss 60f
Cw5 gate xbias_nref 0.5f
Cw6 gate vss 50f
Cw7 net_1 net_2 1f
Cw8 mode vdd 0.9f
Cw9 rfout out 14f
Rfloat0 net_1 0 1e15
.ends gurla_core
