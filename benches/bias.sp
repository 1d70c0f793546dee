gurla bias loop: M1's current after a 10% step of the reference current
.include ../cells/gurla.sp

.param vdd=1.2

vdd vdd 0 {vdd}
iref vdd iref pwl(0 100u 20n 100u 21n 110u)
vmode modesrc 0 0
rmode modesrc mode 1k

xdut rfin rfout mode iref vdd 0 gurla

rsrc rfin 0 50
rload rfout bias2 50
vbias2 bias2 0 0.9
xmix 0 rfout 0 0 sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* 2 ns is a fiftieth of the loop's 100 ns time constant, so the last 1% crossing moves by well under 1 ns
.tran 0.1n 2u 0 2n

.control
save l.xdut.xboard.lbsrc1#branch l.xdut.xboard.lbsrc2#branch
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
