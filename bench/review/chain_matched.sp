* N = 8 chain behind the L-section at Q = 50, cold start and seeded start

.param vsource=0.068003 l1=147.504n rloss=16.960 c1=164.48f
.param seeded=1 s1=0.2195 s2=0.3279 s3=0.4968 s4=0.5846 s5=0.7241 s6=0.7977 s7=0.9168 so=0.9836
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include chain.inc

vsrc src 0 sin(0 {vsource} 915e6)
rs src a 50
c1 a rf {c1}
l1 rf lq {l1}
rq lq 0 {rloss}

.ic v(n1)={seeded*s1} v(n2)={seeded*s2} v(n3)={seeded*s3} v(n4)={seeded*s4}
+ v(n5)={seeded*s5} v(n6)={seeded*s6} v(n7)={seeded*s7} v(out)={seeded*so}

.control
set num_threads=1
save v(src) v(a) v(rf) i(vsrc) l1#branch v(out)

* step 1/50 period, vo over 100 periods ending 10 us and 5 us before the stop and at it
* the cold start runs longer because it approaches with about 4 us, not 1.5 us
set tstep = 21.857923p

foreach start_from 0 1
  if $start_from = 0
    set stop = 50u
  else
    set stop = 20u
  end
  alterparam seeded=$start_from
  reset
  tran $tstep $stop 0 $tstep uic

  let freq = 915e6
  let span = 100/freq
  let t_end = time[length(time) - 1]
  let end_from = t_end - span
  let mid_to = t_end - 5u
  let mid_from = mid_to - span
  let early_to = t_end - 10u
  let early_from = early_to - span
  let wt = 2*pi*freq*time
  let p_drawn = -v(src)*i(vsrc) - (v(src) - v(a))^2/50
  let p_chain = -v(rf)*(i(vsrc) + l1#branch)
  let rf_sin = v(rf)*sin(wt)
  let rf_cos = v(rf)*cos(wt)
  meas tran vo_early avg v(out) from=$&early_from to=$&early_to
  meas tran vo_mid avg v(out) from=$&mid_from to=$&mid_to
  meas tran vo_end avg v(out) from=$&end_from to=$&t_end
  meas tran drawn avg p_drawn from=$&end_from to=$&t_end
  meas tran into_chain avg p_chain from=$&end_from to=$&t_end
  meas tran sin_int integ rf_sin from=$&end_from to=$&t_end
  meas tran cos_int integ rf_cos from=$&end_from to=$&t_end
  let va_rf = 2*sqrt(sin_int^2 + cos_int^2)/span
  echo "seeded = $start_from"
  print t_end vo_early vo_mid vo_end drawn into_chain va_rf
end
.endc

.end
