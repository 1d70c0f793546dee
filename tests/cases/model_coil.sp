drawn load coil from its written netlists, one port from la with lb and the substrate grounded
.include $model
.include $cell
.param tm1_rs=$tm1_rs tm2_rs=$tm2_rs
.temp $temp

xld la 0 0 gurla_ld

* 1 A into la, so v(la) reads the impedance in ohms
iin 0 la dc 0 ac 1

.control
set num_threads=1
set filetype=binary
ac lin 3 2.1g 2.7g
write coil.raw v(la)
.endc
.end
