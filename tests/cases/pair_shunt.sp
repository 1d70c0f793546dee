50 ohm to ground on one leg at the input, then matched 50 ohm through lines of 40 ps
.subckt pair ap an bp bn
rshunt ap 0 50
tp ap 0 bp 0 z0=50 td=40p
tn an 0 bn 0 z0=50 td=40p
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
