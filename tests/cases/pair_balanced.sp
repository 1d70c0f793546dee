two identical uncoupled halves, each series 20 ohm then shunt 2 pF with 5 ohm
.subckt half in out
r1 in out 20
c1 out mid 2p
rc mid 0 5
.ends

.subckt pair ap an bp bn
xp ap bp half
xn an bn half
.ends

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50
xdut p1 p2 p3 p4 pair

.control
set num_threads=1
set filetype=binary
sp lin 991 0.1e9 10e9
write sp_hg.raw S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end
