two nonlinear channels in a small linear network, two tones
.temp 27

* channel current from d to s, gm v(g,s) plus every order-2 and order-3 term in vgs, vds and vbs
.subckt channel d g s b gm=0 gds=1n t200=0 t110=0 t101=0 t020=0 t011=0 t002=0 t300=0 t210=0 t201=0
+ t120=0 t111=0 t102=0 t030=0 t021=0 t012=0 t003=0
bchannel d s i = {gm}*v(g,s)
+ + {t200}*v(g,s)*v(g,s) + {t110}*v(g,s)*v(d,s) + {t101}*v(g,s)*v(b,s)
+ + {t020}*v(d,s)*v(d,s) + {t011}*v(d,s)*v(b,s) + {t002}*v(b,s)*v(b,s)
+ + {t300}*v(g,s)*v(g,s)*v(g,s) + {t210}*v(g,s)*v(g,s)*v(d,s) + {t201}*v(g,s)*v(g,s)*v(b,s)
+ + {t120}*v(g,s)*v(d,s)*v(d,s) + {t111}*v(g,s)*v(d,s)*v(b,s) + {t102}*v(g,s)*v(b,s)*v(b,s)
+ + {t030}*v(d,s)*v(d,s)*v(d,s) + {t021}*v(d,s)*v(d,s)*v(b,s) + {t012}*v(d,s)*v(b,s)*v(b,s)
+ + {t003}*v(b,s)*v(b,s)*v(b,s)
rds d s {1/gds}
.ends

* network, read by the test
.param rsource=50 cg=1p cgs=0.2p rdegeneration=10 cdegeneration=0.5p cd=0.2p rload=200 cload=0.3p

* input device degenerated, its current depending on the gate, the drain and the source
.param m1_gm=50m m1_gds=2m m1_t200=0.15 m1_t110=0.03 m1_t101=0.05 m1_t020=-0.01 m1_t300=-0.3
.param m1_t210=0.4 m1_t120=-0.2 m1_t030=0.05 m1_t201=0.1

* cascode with its gate at ground
.param m2_gm=60m m2_gds=3m m2_t200=0.2 m2_t110=0.05 m2_t020=-0.02 m2_t300=0.5 m2_t210=0.3
.param m2_t030=0.04

vtone1 tone 0 sin(0 20m 2.39g)
vtone2 src tone sin(0 20m 2.41g)
rs src g {rsource}
cg g 0 {cg}
cgs g s {cgs}
rdeg s 0 {rdegeneration}
cdeg s 0 {cdegeneration}
x1 d g s 0 channel gm={m1_gm} gds={m1_gds} t200={m1_t200} t110={m1_t110} t101={m1_t101}
+ t020={m1_t020} t300={m1_t300} t210={m1_t210} t120={m1_t120} t030={m1_t030} t201={m1_t201}
cd d 0 {cd}
x2 o 0 d 0 channel gm={m2_gm} gds={m2_gds} t200={m2_t200} t110={m2_t110} t020={m2_t020}
+ t300={m2_t300} t210={m2_t210} t030={m2_t030}
rl o 0 {rload}
cl o 0 {cload}

.options reltol=1e-6 abstol=1e-15 vntol=1e-10
.control
set num_threads=1
set filetype=binary
tran 2p 120n 20n 2p
linearize v(o)
write channels.raw v(o)
.endc
.end
