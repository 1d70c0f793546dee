* linear small-signal gurla in high gain, with the board and bonds of the cells
* the load coil gurla_ld is written by the test in gurla.coil's form, and the deck that includes this
* file includes it from its own folder
.include ../../cells/coils.sp
.include ../../cells/gurla_match.sp

* top metals' sheet resistance for the load coil, the slow corner's
.param tm1_rs=0.021 tm2_rs=0.0145

* core values, read by the test
.param c1=574f c2=1.31p cdc=4.056p cex=80f ct=600f cout=10.09p ccas=5.05p cg=20.18p
.param cref=5.05p cdec=98p rdamp=5.02 cdamp=65.3p rdq=550 rb=20k rcas=10k c_mixer=40f
.param gstep_resistance=300
.param w_ina_vss=38f w_inm_vss=101f w_c2return_vss=52f w_ing_vss=40f w_ina_inm=1.9f
.param w_c2return_inm=11.6f w_gate_ing=5.9f w_gate_src=38.5f w_src_x=27f w_out_x=54.6f
.param w_vdd_x=167f w_gstep_x=166f w_vdd_vss=347f w_src_vss=91f w_out_rfout=14.3f
.param w_rfout_vss=60f w_gstep_vss=117f w_vcas_x=54f w_iref_vdd=17f

* devices, drain noise as a resistor at the circuit temperature whose conductance is cancelled
.param m1_gm=72m m1_gmb=9.2m m1_gds=4.4m m1_cgs=152f m1_cgd=98.6f m1_cgb=3.8f m1_csb=48.5f
.param m1_cdb=40f m1_noise_resistance=48
.param m2_gm=90.5m m2_gmb=8.5m m2_gds=5.6m m2_cgs=289f m2_cgd=193.5f m2_cgb=8f m2_csb=80f
.param m2_cdb=69f m2_noise_resistance=13
.param m3_gm=1n m3_gmb=0 m3_gds=1n m3_cgs=547f m3_cgd=510f m3_cgb=74f m3_csb=225f
.param m3_cdb=196f m3_noise_resistance=1e12

* m1's channel current is a cubic in vgs for the two-tone deck, linear about zero for the others
.param m1_gm2=5 m1_gm3=-13

.subckt device d g s b gm=0 gmb=0 gds=1n cgs=0 cgd=0 cgb=0 csb=0 cdb=0 noise_resistance=1e12
+ gm2=0 gm3=0
bchannel d s i = {gm}*v(g,s) + {gm2}*v(g,s)*v(g,s) + {gm3}*v(g,s)*v(g,s)*v(g,s)
gmb d s b s {gmb}
rds d s {1/gds} noisy=0
cgs g s {cgs}
cgd g d {cgd}
cgb g b {cgb}
csb s b {csb}
cdb d b {cdb}
rnoise d s {noise_resistance}
gcancel d s d s {-1/noise_resistance}
.ends

.subckt linear_core ina inm ing src c2return out rfout iref vdd vss
* ladder and cascode capacitors
c1 ina inm {c1}
c2 inm c2return {c2}
cdc ing gate {cdc}
cex gate src {cex}

xm1 x gate src vss device gm={m1_gm} gmb={m1_gmb} gds={m1_gds} cgs={m1_cgs} cgd={m1_cgd}
+ cgb={m1_cgb} csb={m1_csb} cdb={m1_cdb} noise_resistance={m1_noise_resistance}
+ gm2={m1_gm2} gm3={m1_gm3}
xm2 out vcas x vss device gm={m2_gm} gmb={m2_gmb} gds={m2_gds} cgs={m2_cgs} cgd={m2_cgd}
+ cgb={m2_cgb} csb={m2_csb} cdb={m2_cdb} noise_resistance={m2_noise_resistance}
xm3 vdd gstep x vss device gm={m3_gm} gmb={m3_gmb} gds={m3_gds} cgs={m3_cgs} cgd={m3_cgd}
+ cgb={m3_cgb} csb={m3_csb} cdb={m3_cdb} noise_resistance={m3_noise_resistance}

* bias and steering gate, high gain
rb gate iref {rb}
cref iref vss {cref}
rcas vdd vcas {rcas}
ccas vcas vdd {ccas}
cg gstep vdd {cg}
rgstep gstep vss {gstep_resistance}

* load
rdq out vdd {rdq}
ct out vdd {ct}
cout out rfout {cout}

* supply decoupling in fifteen units, and the damper in ten units, each with 10 rdamp and cdamp/10
cdec1 vdd vss {cdec/15}
cdec2 vdd vss {cdec/15}
cdec3 vdd vss {cdec/15}
cdec4 vdd vss {cdec/15}
cdec5 vdd vss {cdec/15}
cdec6 vdd vss {cdec/15}
cdec7 vdd vss {cdec/15}
cdec8 vdd vss {cdec/15}
cdec9 vdd vss {cdec/15}
cdec10 vdd vss {cdec/15}
cdec11 vdd vss {cdec/15}
cdec12 vdd vss {cdec/15}
cdec13 vdd vss {cdec/15}
cdec14 vdd vss {cdec/15}
cdec15 vdd vss {cdec/15}
rdamp1 vdd damp1 {10*rdamp}
cdamp1 damp1 vss {cdamp/10}
rdamp2 vdd damp2 {10*rdamp}
cdamp2 damp2 vss {cdamp/10}
rdamp3 vdd damp3 {10*rdamp}
cdamp3 damp3 vss {cdamp/10}
rdamp4 vdd damp4 {10*rdamp}
cdamp4 damp4 vss {cdamp/10}
rdamp5 vdd damp5 {10*rdamp}
cdamp5 damp5 vss {cdamp/10}
rdamp6 vdd damp6 {10*rdamp}
cdamp6 damp6 vss {cdamp/10}
rdamp7 vdd damp7 {10*rdamp}
cdamp7 damp7 vss {cdamp/10}
rdamp8 vdd damp8 {10*rdamp}
cdamp8 damp8 vss {cdamp/10}
rdamp9 vdd damp9 {10*rdamp}
cdamp9 damp9 vss {cdamp/10}
rdamp10 vdd damp10 {10*rdamp}
cdamp10 damp10 vss {cdamp/10}

* wiring and pads, the ladder's pads on the chip ground or, with board_pads=1, on the board ground
cw1 ina vss {w_ina_vss*(1-board_pads)}
cw2 inm vss {w_inm_vss*(1-board_pads)}
cw3 c2return vss {w_c2return_vss*(1-board_pads)}
cb1 ina 0 {w_ina_vss*board_pads}
cb2 inm 0 {w_inm_vss*board_pads}
cb3 c2return 0 {w_c2return_vss*board_pads}
cw4 ing vss {w_ing_vss}
cw5 ina inm {w_ina_inm}
cw6 c2return inm {w_c2return_inm}
cw7 gate ing {w_gate_ing}
cw8 gate src {w_gate_src}
cw9 src x {w_src_x}
cw10 out x {w_out_x}
cw11 vdd x {w_vdd_x}
cw12 gstep x {w_gstep_x}
cw13 vdd vss {w_vdd_vss}
cw14 src vss {w_src_vss}
cw15 out rfout {w_out_rfout}
cw16 rfout vss {w_rfout_vss}
cw17 gstep vss {w_gstep_vss}
cw18 vcas x {w_vcas_x}
cw19 iref vdd {w_iref_vdd}
.ends

* the output and the mixer's gate return to the chip's ground
.subckt lna rfin rfout vsschip
xboard rfin ina inm ing src c2return vddchip vsschip 0 0 gurla_match
xcore ina inm ing src c2return out rfout iref vddchip vsschip linear_core
xld out vddchip vsschip gurla_ld
cmixer rfout vsschip {c_mixer}
.ends

