* N = 8 chain driven by an ideal sine at RF, input admittance at the operating point

.param va=0.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include chain.inc

vrf rf 0 sin(0 {va} 915e6)

.control
set num_threads=1
save v(rf) i(vrf) v(out) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)

* 9150 periods from 0 V, record over the last 100, step 1/50 period
set tstep = 21.857923p
set stop = 10u
set start = 9.8907104u
set early = 9.7814208u

foreach amplitude 0.60 0.66 0.72 0.80 0.88 0.96 1.04
  alterparam va=$amplitude
  reset
  tran $tstep $stop 0 $tstep uic

  let freq = 915e6
  let span = 100/freq
  let vin = v(rf)
  let iin = -i(vrf)
  let wt = 2*pi*freq*time
  let p = vin*iin
  let vs = vin*sin(wt)
  let vc = vin*cos(wt)
  let is = iin*sin(wt)
  let ic = iin*cos(wt)
  meas tran vo avg v(out) from=$start to=$stop
  meas tran vo_early avg v(out) from=$early to=$start
  meas tran pin avg p from=$start to=$stop
  meas tran vs_int integ vs from=$start to=$stop
  meas tran vc_int integ vc from=$start to=$stop
  meas tran is_int integ is from=$start to=$stop
  meas tran ic_int integ ic from=$start to=$stop
  meas tran n1 avg v(n1) from=$start to=$stop
  meas tran n2 avg v(n2) from=$start to=$stop
  meas tran n3 avg v(n3) from=$start to=$stop
  meas tran n4 avg v(n4) from=$start to=$stop
  meas tran n5 avg v(n5) from=$start to=$stop
  meas tran n6 avg v(n6) from=$start to=$stop
  meas tran n7 avg v(n7) from=$start to=$stop

  * fundamental phasors with sin as the real axis
  let v_re = 2*vs_int/span
  let v_im = 2*vc_int/span
  let i_re = 2*is_int/span
  let i_im = 2*ic_int/span
  let v_sq = v_re*v_re + v_im*v_im
  let g = (i_re*v_re + i_im*v_im)/v_sq
  let b = (i_im*v_re - i_re*v_im)/v_sq
  let rin = 1/g
  let cin = b/(2*pi*freq)
  let va_fund = sqrt(v_sq)
  echo "va = $amplitude"
  print vo vo_early pin va_fund rin cin
  print n1 n2 n3 n4 n5 n6 n7
end
.endc

.end
