* trip: hysteresis at code zero and both full-scale codes, trim range, from dc sweeps
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhalf=0

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 0.3

* code bits as logic levels, hysteresis on
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {bhalf*vdd}
vhyst code_hyst 0 {vdd}

.control
set num_threads=1
save v(out) v(vsup)

* Each sweep starts far from the trip, so the latch state at its first point
* is never in doubt, and each point continues from the last one. A latch that
* has lost its feedback switches at the same point both ways, and that run
* must fail rather than print zero hysteresis, so any pair of trips closer
* than two sweep steps stops the bench.
set step = 0.0002

* code zero, half unit off
dc vinp 0.1 0.5 $step
let half = 0.5 * v(vsup)[0]
set threshold = "$&half"
meas dc rise_zero when v(out)=$threshold rise=1
set rise_zero = "$&rise_zero"
dc vinp 0.5 0.1 -$step
meas dc fall_zero when v(out)=$threshold fall=1
set fall_zero = "$&fall_zero"

* code -63 with the half unit, the lowest trip a search can leave
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam bhalf=1
reset
dc vinp 0.1 0.5 $step
meas dc rise_down when v(out)=$threshold rise=1
set rise_down = "$&rise_down"
dc vinp 0.5 0.1 -$step
meas dc fall_down when v(out)=$threshold fall=1
set fall_down = "$&fall_down"

* code +63 with the half unit
alterparam b6=1
reset
dc vinp 0.1 0.5 $step
meas dc rise_up when v(out)=$threshold rise=1
set rise_up = "$&rise_up"
dc vinp 0.5 0.1 -$step
meas dc fall_up when v(out)=$threshold fall=1
set fall_up = "$&fall_up"

let hysteresis_zero = 1000 * ($rise_zero - $fall_zero)
let hysteresis_down = 1000 * ($rise_down - $fall_down)
let hysteresis_up = 1000 * ($rise_up - $fall_up)
let least = 2000 * $step
if (hysteresis_zero < least) | (hysteresis_down < least) | (hysteresis_up < least)
  echo trip: error: rising and falling trips coincide so the latch has no hysteresis
  echo trip: hysteresis at codes 0 -63 +63 in mV: $&hysteresis_zero $&hysteresis_down $&hysteresis_up
  quit 1
end

let midpoint_zero = 500 * ($rise_zero + $fall_zero) - 300
let midpoint_down = 500 * ($rise_down + $fall_down) - 300
let midpoint_up = 500 * ($rise_up + $fall_up) - 300
let range_up = midpoint_up - midpoint_zero
let range_down = midpoint_zero - midpoint_down

* one hysteresis line a code, each judged
echo hysteresis_mv = $&hysteresis_zero
echo hysteresis_mv = $&hysteresis_down
echo hysteresis_mv = $&hysteresis_up
echo hysteresis_code0_mv = $&hysteresis_zero
echo hysteresis_minus63_mv = $&hysteresis_down
echo hysteresis_plus63_mv = $&hysteresis_up
echo midpoint_zero_mv = $&midpoint_zero
echo range_up_mv = $&range_up
echo range_down_mv = $&range_down
.endc
.end
