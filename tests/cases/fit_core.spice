* gurla_core, a few fingers of every group with the core's passives and wiring cards
.subckt gurla_core ina inm ing src c2return out rfout mode iref vdd vss
X0 x gate src vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u
+ pre_layout=0
X1 src gate x vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X2 out vcas x vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X3 x vcas out vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X4 vdd gstep x vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X5 x gstep vdd vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X6 vdd gstep x vss sg13_lv_nmos ad=0.7072p pd=4.84u as=0.3952p ps=2.46u w=2.08u l=0.13u pre_layout=0
X7 iref vcas xbias_nref vss sg13_lv_nmos ad=0.2964p pd=1.94u as=0.5304p ps=3.8u w=1.56u l=0.13u pre_layout=0
X8 xbias_nref iref vss vss sg13_lv_nmos ad=0.7072p pd=4.84u as=0.7072p ps=4.84u w=2.08u l=0.13u pre_layout=0
X9 vss vss vss vss sg13_lv_nmos ad=0.3952p pd=2.46u as=0 ps=0 w=2.08u l=0.13u pre_layout=0
X10 vss mode xstep_modeb vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X11 vdd mode xstep_modeb vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 gstep xstep_modeb vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X13 vdd xstep_modeb gstep vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X14 ina inm cap_cmim l=17.3u w=17.3u
X15 inm c2return cap_cmim l=34.6u w=34.6u
X16 ing gate cap_cmim l=52u w=52u
X17 gate src cap_cmim l=7.3u w=7.3u
X18 out vdd cap_cmim l=20u w=20u
X19 out rfout cap_cmim l=58u w=58u
X20 out rfout cap_cmim l=58u w=58u
X21 vcas vdd cap_cmim l=58u w=58u
X22 gstep vdd cap_cmim l=58u w=58u
X23 gstep vdd cap_cmim l=58u w=58u
X24 iref vss cap_cmim l=58u w=58u
X25 vdd vss cap_cmim l=66u w=66u
X26 vdd vss cap_cmim l=66u w=66u
X27 vss vdd cap_cmim l=66u w=66u
X28 net_308_342_5 vdd vss rppd l=0.5u w=4u
X29 net_308_342_5 vss cap_cmim l=66u w=66u
X30 vdd net_380_342_5 vss rppd l=0.5u w=4u
X31 net_380_342_5 vss cap_cmim l=66u w=66u
X32 damp3 vdd vss rppd l=0.5u w=4u
X33 vss damp3 cap_cmim l=66u w=66u
X34 net_524_342_5 vdd vss rppd l=0.5u w=4u
X35 net_524_342_5 vss cap_cmim l=66u w=66u
X36 vdd out vss rppd l=4u w=2u
X37 gate iref vss rppd l=39u w=0.5u
X38 vdd vcas vss rppd l=19.4u w=0.5u
X39 gstep vdd cap_cmim l=58u w=58u
X40 gstep vdd cap_cmim l=58u w=58u
X41 xbias_nref gstep iref vss sg13_lv_nmos ad=0.5304p pd=3.8u as=0.2964p ps=1.94u w=1.56u l=0.13u pre_layout=0
X42 iref gstep xbias_nref vss sg13_lv_nmos ad=0.2964p pd=1.94u as=0.2964p ps=1.94u w=1.56u l=0.13u pre_layout=0
X43 vdd vss cap_cmim l=66u w=66u
X44 vss vdd cap_cmim l=66u w=66u
X45 vdd vss cap_cmim l=66u w=66u
X46 vdd vss cap_cmim l=66u w=66u
X47 vdd vss cap_cmim l=66u w=66u
X48 vss vdd cap_cmim l=66u w=66u
X49 vdd vss cap_cmim l=66u w=66u
X50 vdd vss cap_cmim l=66u w=66u
X51 vdd vss cap_cmim l=66u w=66u
X52 vss vdd cap_cmim l=66u w=66u
X53 vdd vss cap_cmim l=66u w=66u
X54 vdd vss cap_cmim l=66u w=66u
X55 net_596_342_5 vdd vss rppd l=0.5u w=4u
X56 net_596_342_5 vss cap_cmim l=66u w=66u
X57 vdd net_668_342_5 vss rppd l=0.5u w=4u
X58 net_668_342_5 vss cap_cmim l=66u w=66u
X59 damp7 vdd vss rppd l=0.5u w=4u
X60 vss damp7 cap_cmim l=66u w=66u
X61 net_812_342_5 vdd vss rppd l=0.5u w=4u
X62 net_812_342_5 vss cap_cmim l=66u w=66u
X63 vdd net_884_342_5 vss rppd l=0.5u w=4u
X64 net_884_342_5 vss cap_cmim l=66u w=66u
X65 damp10 vdd vss rppd l=0.5u w=4u
X66 vss damp10 cap_cmim l=66u w=66u
Cw0 gate src 30f
Cw1 src gate 8.5e-15
Cw2 x gstep 0.1p
Cw3 net_308_342_5 vdd 7f
Cw4 net_308_342_5 vss 60f
Cw5 gate xbias_nref 0.5f
Cw6 gate vss 50f
Cw7 net_1 net_2 1f
Cw8 mode vdd 0.9f
Cw9 rfout out 14f
Cw10 xbias_nref gstep 1.3f
Rfloat0 net_1 0 1e15
.ends gurla_core
