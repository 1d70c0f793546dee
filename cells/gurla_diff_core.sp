* on-chip part of the differential lna, one leaf, coils attached by the top level

.subckt gurla_diff_core inap inan inmp inmn gatep gaten srcp srcn outp outn rfoutp rfoutn mode iref vdd vss
xladder inap inan inmp inmn gurla_diff_ladder
xcascodep gatep srcp xp outp vcas vss gurla_diff_cascode
xcascoden gaten srcn xn outn vcas vss gurla_diff_cascode
xstep xp xn mode gstep vdd vss gurla_diff_step
xbias iref gatep gaten vcas gstep vdd vss gurla_diff_bias
xload outp outn rfoutp rfoutn vss gurla_diff_load

* dummies at both ends of the input row
xdummy1 vss vss vss vss sg13_lv_nmos w=4.16u l=0.13u ng=2 as=1.414p ad=0.7904p ps=9.68u pd=4.92u
xdummy2 vss vss vss vss sg13_lv_nmos w=4.16u l=0.13u ng=2 as=1.414p ad=0.7904p ps=9.68u pd=4.92u

* rf ground, 98 pF in fifteen units, undamped, as in the single-ended core
* the halves' dump and load currents cancel at vdd, so it now carries the common mode and the mismatch
xdec1 vdd vss cap_cmim w=66u l=66u
xdec2 vdd vss cap_cmim w=66u l=66u
xdec3 vdd vss cap_cmim w=66u l=66u
xdec4 vdd vss cap_cmim w=66u l=66u
xdec5 vdd vss cap_cmim w=66u l=66u
xdec6 vdd vss cap_cmim w=66u l=66u
xdec7 vdd vss cap_cmim w=66u l=66u
xdec8 vdd vss cap_cmim w=66u l=66u
xdec9 vdd vss cap_cmim w=66u l=66u
xdec10 vdd vss cap_cmim w=66u l=66u
xdec11 vdd vss cap_cmim w=66u l=66u
xdec12 vdd vss cap_cmim w=66u l=66u
xdec13 vdd vss cap_cmim w=66u l=66u
xdec14 vdd vss cap_cmim w=66u l=66u
xdec15 vdd vss cap_cmim w=66u l=66u

* damper of the rf ground's resonance with the supply and ground bonds, 65 pF through 5 ohm in ten units
xrdamp1 vdd damp1 vss rppd w=4u l=0.5u
xrdamp2 vdd damp2 vss rppd w=4u l=0.5u
xrdamp3 vdd damp3 vss rppd w=4u l=0.5u
xrdamp4 vdd damp4 vss rppd w=4u l=0.5u
xrdamp5 vdd damp5 vss rppd w=4u l=0.5u
xrdamp6 vdd damp6 vss rppd w=4u l=0.5u
xrdamp7 vdd damp7 vss rppd w=4u l=0.5u
xrdamp8 vdd damp8 vss rppd w=4u l=0.5u
xrdamp9 vdd damp9 vss rppd w=4u l=0.5u
xrdamp10 vdd damp10 vss rppd w=4u l=0.5u
xdamp1 damp1 vss cap_cmim w=66u l=66u
xdamp2 damp2 vss cap_cmim w=66u l=66u
xdamp3 damp3 vss cap_cmim w=66u l=66u
xdamp4 damp4 vss cap_cmim w=66u l=66u
xdamp5 damp5 vss cap_cmim w=66u l=66u
xdamp6 damp6 vss cap_cmim w=66u l=66u
xdamp7 damp7 vss cap_cmim w=66u l=66u
xdamp8 damp8 vss cap_cmim w=66u l=66u
xdamp9 damp9 vss cap_cmim w=66u l=66u
xdamp10 damp10 vss cap_cmim w=66u l=66u

* rf pads, 80 um on topmetal2 alone, 20.7 fF of area and 10 fF of fringe
xpinap inap vss cparasitic c=31f
xpinan inan vss cparasitic c=31f
xpinmp inmp vss cparasitic c=31f
xpinmn inmn vss cparasitic c=31f
xpsrcp1 srcp vss cparasitic c=31f
xpsrcp2 srcp vss cparasitic c=31f
xpsrcn1 srcn vss cparasitic c=31f
xpsrcn2 srcn vss cparasitic c=31f

* mim bottom plates, metal5 to substrate at 7.1 aF/um2 and 27.5 aF/um of edge
* c1's on inm, c2's and ct's one on each side, cex's on src, cout's on rfout; cref, cg, ccas and the
* decoupling sit on supply nets
xbc1p inmp vss cparasitic c=4.3f
xbc1n inmn vss cparasitic c=4.3f
xbc2p inmp vss cparasitic c=6.2f
xbc2n inmn vss cparasitic c=6.2f
xbcexp srcp vss cparasitic c=1.7f
xbcexn srcn vss cparasitic c=1.7f
xbctp outp vss cparasitic c=1.7f
xbctn outn vss cparasitic c=1.7f
xbcoutp rfoutp vss cparasitic c=10.2f
xbcoutn rfoutn vss cparasitic c=10.2f

* estimated wire loads, 100 to 200 um of lower metal each
* the gate wire runs from the coil to m1 at the centre of the pair, so it is counted longer
xwgatep gatep vss cparasitic c=30f
xwgaten gaten vss cparasitic c=30f
xwsrcp srcp vss cparasitic c=15f
xwsrcn srcn vss cparasitic c=15f
xwxp xp vss cparasitic c=25f
xwxn xn vss cparasitic c=25f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
xwrfoutp rfoutp vss cparasitic c=20f
xwrfoutn rfoutn vss cparasitic c=20f
.ends gurla_diff_core
