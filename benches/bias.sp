gurla bias loop: M1's current after a 10% step of the reference current
.include ../cells/gurla.sp

.param vdd=1.2 lowgain=0 lsrc=0.49n lreturn=0.5n lsupply=1n padx=0

.include fixture.sp

vp1 rfin 0 dc 0 portnum 1 z0 50

* 2 ns is a fiftieth of the loop's 100 ns time constant, so the last 1% crossing moves by well under 1 ns
.tran 0.1n 2u 0 2n

.control
save l.xdut.xboard.lbsrc1#branch l.xdut.xboard.lbsrc2#branch

* iref from 100 to 110 uA at 20 ns, 1 ns edge
alter @iref[pwl] = [ 0 100u 20n 100u 21n 110u ]
run

* m1's current is the sum of its two source bonds
let im1 = l.xdut.xboard.lbsrc1#branch + l.xdut.xboard.lbsrc2#branch
meas tran i_before avg im1 from=10n to=19n
meas tran i_after avg im1 from=1.8u to=2u
meas tran i_peak max im1 from=20n to=2u

* settling is the last crossing of 1% of the step, timed from the start of the step
let error_pct = 100*abs(im1 - i_after)/abs(i_after - i_before)
meas tran t_settled when error_pct=1 cross=last
let overshoot_pct = 100*(i_peak - i_after)/(i_after - i_before)
let settling_ns = (t_settled - 20n)*1e9

* a window past the end of the run measures zero without an error, and a run still ringing at its end is not settled
if time[length(time)-1] < 2u*0.9999
  echo "error: the run stopped short of the final window"
else
  if error_pct[length(error_pct)-1] >= 1
    echo "error: M1's current is not settled at the end of the run"
  else
    print overshoot_pct settling_ns
  end
end
.endc
.end
