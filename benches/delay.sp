* delay: rising decision time, 50 mV below to 20 mV above the rising trip, at code zero and both full-scale codes
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhyst=0
.param low=0 high=0 below=0 above=0

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3

* a slow ramp from low to high after 5 us, in series with a step from below to
* above at 20 us; each analysis sets the other one's levels to zero
vinp inp_drive step pwl(0 {low} 5u {low} 65u {high})
vstep step 0 pulse({below} {above} 20u 1n 1n 1 2)

* code bits as logic levels, half unit on as the search leaves it
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {vdd}
* With bhyst set, hysteresis turns on 2 us into a transient. The operating
* point is then found with hysteresis off, which has one state at every input.
vhyst code_hyst 0 pwl(0 0 2u 0 2.01u {bhyst*vdd})

.control
set num_threads=1
save v(vsup) v(inp_drive) v(inp) v(out)

* The rising trip comes from a ramp at 0.5 mV/us over 30 mV around the
* hysteresis-off trip of a .dc sweep, which has no fold to cross. A failed
* meas keeps an earlier vector of the same name, so each result is seeded
* with a value that the checks below reject, and levels are carried between
* analyses as variables.

* code zero, then -63 and +63 as sign and magnitude bits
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

  * hysteresis-off trip
  alterparam bhyst=0
  alterparam below=0
  alterparam above=0
  reset
  dc vinp 0.05 0.55 0.5m
  let threshold = v(vsup)[0] / 2
  set threshold = "$&threshold"
  let centre = 0
  meas dc centre when v(out)=$threshold rise=1
  if centre < 0.0501
    echo delay: error: no hysteresis-off trip between 0.05 and 0.55 V at code $code
    quit 1
  end
  let low = centre - 0.015
  let high = centre + 0.015
  alterparam low = $&low
  alterparam high = $&high

  * rising trip with hysteresis on
  alterparam bhyst=1
  reset
  tran 20n 65u
  let rise_trip_v = 0
  meas tran rise_trip_v find v(inp_drive) when v(out)=$threshold rise=1 from=5u
  if rise_trip_v = 0
    echo delay: error: out never rises on the ramp at code $code
    quit 1
  end
  let below = rise_trip_v - 0.05
  let above = rise_trip_v + 0.02
  let middle = (below + above) / 2
  set middle = "$&middle"

  * step from 50 mV below to 20 mV above that trip
  alterparam below = $&below
  alterparam above = $&above
  alterparam low = 0
  alterparam high = 0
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
