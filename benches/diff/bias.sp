gurla_diff bias loop: M1's current in each half at power-up and after a 10% step of the reference current
.include ../../cells/gurla_diff.sp

.param vdd=1.2 lowgain=0 lreturn=0.5n lsupply=1n
.csparam vdd={vdd}

.include fixture.sp

vp1 rfinp 0 dc 0 portnum 1 z0 50
vp2 rfinn 0 dc 0 portnum 2 z0 50

* 2 ns is a fiftieth of the bias loop's time constant near 100 ns, so the last 1% crossing moves by well under 1 ns
.tran 0.1n 4u 0 2n uic

.control
save l.xdut.xboard.lbsrcp1#branch l.xdut.xboard.lbsrcp2#branch l.xdut.xboard.lbsrcn1#branch l.xdut.xboard.lbsrcn2#branch

* supply ramp over 100 ns from zero, then iref from 100 to 110 uA at 2 us, 1 ns edge
alter @vdd[pwl] = [ 0 0 100n $&vdd ]
alter @iref[pwl] = [ 0 100u 2u 100u 2.001u 110u ]
run

* m1's current in each half is the sum of its two source bonds
let im1p = l.xdut.xboard.lbsrcp1#branch + l.xdut.xboard.lbsrcp2#branch
let im1n = l.xdut.xboard.lbsrcn1#branch + l.xdut.xboard.lbsrcn2#branch
meas tran ip_before avg im1p from=1.8u to=1.99u
meas tran ip_after avg im1p from=3.8u to=4u
meas tran ip_start_peak max im1p from=0 to=2u
meas tran ip_peak max im1p from=2u to=4u
meas tran in_before avg im1n from=1.8u to=1.99u
meas tran in_after avg im1n from=3.8u to=4u
meas tran in_start_peak max im1n from=0 to=2u
meas tran in_peak max im1n from=2u to=4u

* start-up is the last crossing of 1% of the settled current, from the start of the ramp
let startp_pct = 100*abs(im1p - ip_before)/abs(ip_before)
let startn_pct = 100*abs(im1n - in_before)/abs(in_before)
meas tran tp_started when startp_pct=1 cross=last from=0 to=1.99u
meas tran tn_started when startn_pct=1 cross=last from=0 to=1.99u
let startup_p_ns = tp_started*1e9
let startup_n_ns = tn_started*1e9
let startup_overshoot_p_pct = 100*(ip_start_peak - ip_before)/ip_before
let startup_overshoot_n_pct = 100*(in_start_peak - in_before)/in_before

* settling is the last crossing of 1% of the step, timed from the start of the step
let errorp_pct = 100*abs(im1p - ip_after)/abs(ip_after - ip_before)
let errorn_pct = 100*abs(im1n - in_after)/abs(in_after - in_before)
meas tran tp_settled when errorp_pct=1 cross=last from=2u to=4u
meas tran tn_settled when errorn_pct=1 cross=last from=2u to=4u
let overshoot_p_pct = 100*(ip_peak - ip_after)/(ip_after - ip_before)
let overshoot_n_pct = 100*(in_peak - in_after)/(in_after - in_before)
let settling_p_ns = (tp_settled - 2u)*1e9
let settling_n_ns = (tn_settled - 2u)*1e9

* the worse half of each figure
let startup_ns = max(startup_p_ns, startup_n_ns)
let startup_overshoot_pct = max(startup_overshoot_p_pct, startup_overshoot_n_pct)
let overshoot_pct = max(overshoot_p_pct, overshoot_n_pct)
let settling_ns = max(settling_p_ns, settling_n_ns)

* a window past the end of the run measures zero without an error; a start-up later than 1 us leaves the
* current moving in the window before the step, and a current still ringing at the end is not settled
let last = length(time) - 1
if time[last] < 4u*0.9999
  echo "error: the run stopped short of the final window"
else
  if startup_ns > 1000
    echo "error: M1's current is not settled before the step"
  else
    if errorp_pct[last] >= 1 | errorn_pct[last] >= 1
      echo "error: M1's current is not settled at the end of the run"
    else
      print startup_ns startup_overshoot_pct overshoot_pct settling_ns startup_p_ns startup_n_ns overshoot_p_pct overshoot_n_pct settling_p_ns settling_n_ns
    end
  end
end
.endc
.end
