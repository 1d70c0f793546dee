* the including deck sets vdd, lowgain, lsrc, lreturn, lsupply and padx: none has a default here, so a deck
* that leaves one out stops ngspice rather than run at a value it did not choose
* the deck also places port 1 on rfin against node 0, because ngspice refuses every analysis, op and tran
* included, with port 2 alone

* supply, reference and mode driver
vdd vdd 0 {vdd}
iref vdd iref 100u
vmode modesrc 0 {lowgain*vdd}
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 vsschip gurla lsrc={lsrc} lreturn={lreturn} lsupply={lsupply} padx={padx}

* the mixer that rfout feeds is on this chip, so its 50 ohm input and its switch's gate return to the
* chip's ground and every output is read as v(rfout, vsschip); the port's 0.9 V biases the gate
vp2 rfout vsschip dc 0.9 ac 0 portnum 2 z0 50
xmix vsschip rfout vsschip vsschip sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
