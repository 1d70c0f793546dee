* coil models for gurla (board parts and the on-chip load coil)

* off-chip coil, series loss set for the quoted q at 2.4 GHz
.subckt gurla_coil_board a b l=9.8n q=30 fq=2.4g
lcoil a mid {l}
rloss mid b {6.2831853*fq*l/q}
.ends gurla_coil_board

* on-chip load coil, spiral on the top metals
* series loss sets q at 2.4 GHz; oxide and substrate capacitance split over both ends
.subckt gurla_coil_chip a b vss l=2.5n q=10 fq=2.4g csub=50f
lcoil a mid {l}
rloss mid b {6.2831853*fq*l/q}
csuba a vss {csub}
csubb b vss {csub}
.ends gurla_coil_chip
