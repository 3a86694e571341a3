* delay: rising decision time, 50 mV below to 20 mV above the rising trip, at code zero and both full-scale codes
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param below=0.25 above=0.32
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 pulse({below} {above} 20u 1n 1n 1 2)

* code bits as logic levels, half unit on as the search leaves it, hysteresis on
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {vdd}
vhyst code_hyst 0 {vdd}

.control
set num_threads=1
save v(vsup) v(inp_drive) v(out)

* code zero, then -63 and +63 as sign and magnitude bits
* A failed meas keeps an earlier vector of the same name, so each result is
* seeded with a value that the checks below reject. Levels are carried into
* the transient as variables, because vectors stay with the plot of the sweep.
foreach code 0 -63 63
  if $code = -63
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
  end
  if $code = 63
    alterparam b6=1
  end

  * rising trip, swept up from well below
  reset
  dc vinp 0.05 0.55 0.1m
  let threshold = v(vsup)[0] / 2
  let rise_trip_v = 0
  meas dc rise_trip_v when v(out)=$&threshold rise=1
  if rise_trip_v < 0.0501
    echo delay: error: out never rises in the sweep from 0.05 to 0.55 V at code $code
    quit 1
  end
  let low = rise_trip_v - 0.05
  let high = rise_trip_v + 0.02
  let middle = (low + high) / 2
  set threshold = $&threshold
  set middle = $&middle
  alterparam below = $&low
  alterparam above = $&high

  * step from 50 mV below to 20 mV above that trip
  reset
  tran 0.1n 22u 0 2n
  let out_before_v = 1e3
  meas tran out_before_v find v(out) at=19.9u
  if out_before_v > $threshold
    echo delay: error: out is high before the step at code $code
    quit 1
  end
  let rise_delay_s = -1
  meas tran rise_delay_s trig v(inp_drive) val=$middle rise=1 targ v(out) val=$threshold rise=1
  if rise_delay_s <= 0
    echo delay: error: out does not rise within 2 us of the step at code $code
    quit 1
  end
  let rise_ns = rise_delay_s * 1e9
  echo rise_ns = $&rise_ns
end
.endc
.end
