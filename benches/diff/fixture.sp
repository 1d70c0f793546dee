* the including deck sets vdd, lowgain, lreturn and lsupply: none has a default here, so a deck that
* leaves one out stops ngspice rather than run at a value it did not choose; lsrc stays at the cell's own
* the deck also places ports 1 and 2 on rfinp and rfinn, because ngspice refuses every analysis, op and
* tran included, with ports 3 and 4 alone

* supply, reference and mode driver
vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 {lowgain*vdd}
rmode modesrc mode 1k

xdut rfinp rfinn rfoutp rfoutn mode iref vdd 0 vsschip gurla_diff lreturn={lreturn} lsupply={lsupply}

* the balanced mixer that the outputs feed is on this chip, so each leg's 50 ohm input and its switch's
* gate return to the chip's ground; each port's 0.9 V biases its gate
vp3 rfoutp vsschip dc 0.9 ac 0 portnum 3 z0 50
vp4 rfoutn vsschip dc 0.9 ac 0 portnum 4 z0 50
xmixp vsschip rfoutp vsschip vsschip sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xmixn vsschip rfoutn vsschip vsschip sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
