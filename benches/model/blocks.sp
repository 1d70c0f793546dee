gurla model bench, finger groups, mode driver and kit parts at the operating point of the lna
.include ${header}

${subcircuits}

${circuits}

* mixer switch gate at the port's 0.9 V, as it loads rfout against the chip's ground in the fixture
vmixer mixer 0 dc 0.9 ac 1
xmixer 0 mixer 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

.control
set filetype=binary

${analyses}
.endc
.end
