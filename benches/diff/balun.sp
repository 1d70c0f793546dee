* ideal balun: one source's emf split in antiphase onto the legs, each behind its port's 50 ohm, so the
* source is 100 ohm across the pair and 25 ohm in common, as in the sp bench, and adds no noise
vsrc bal 0 dc 0 ac 1
ebalp legp 0 bal 0 0.5
ebaln legn 0 bal 0 -0.5
vp1 rfinp legp dc 0 ac 0 portnum 1 z0 50
vp2 rfinn legn dc 0 ac 0 portnum 2 z0 50
