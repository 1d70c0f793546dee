* coil model for gurla's board parts

* off-chip coil, series loss set for the quoted q at 2.4 GHz
.subckt gurla_coil_board a b l=9.8n q=30 fq=2.4g
lcoil a mid {l}
rloss mid b {6.2831853*fq*l/q}
.ends gurla_coil_board
