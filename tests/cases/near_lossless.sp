near-lossless l network, series c and shunt l with small series resistances
.subckt network in out
ra in a 0.01
ca a out 0.2p
lc out b 10n
rc b 0 0.01
.ends

vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut p1 p2 network

.control
set num_threads=1
set filetype=binary
sp lin 991 0.1e9 10e9
write sp_hg.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
