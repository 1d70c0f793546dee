asymmetric two-port, series r, shunt c with esr, forward transconductance
.subckt ladder in out
r1 in out 20
c1 out mid 2p
rc mid 0 5
g1 0 out in 0 10m
.ends

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 ladder

.control
set num_threads=1
set filetype=binary
sp lin 991 0.1e9 10e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
