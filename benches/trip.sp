* trip: hysteresis and trim range from dc sweeps
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 0.3

* code bits as logic levels, half unit off, hysteresis on
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 0
vhyst code_hyst 0 {vdd}

.control
set num_threads=1
save v(out) v(vsup)

* Each sweep starts far from the trip, so the latch state at its first point
* is never in doubt, and each point continues from the last one.

* code zero
dc vinp 0.1 0.5 0.0002
let half = 0.5 * v(vsup)[0]
set threshold = "$&half"
meas dc rise_zero when v(out)=$threshold rise=1
set rise_zero = "$&rise_zero"
dc vinp 0.5 0.1 -0.0002
meas dc fall_zero when v(out)=$threshold fall=1
set fall_zero = "$&fall_zero"

* code -63
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
dc vinp 0.1 0.5 0.0002
meas dc rise_down when v(out)=$threshold rise=1
set rise_down = "$&rise_down"
dc vinp 0.5 0.1 -0.0002
meas dc fall_down when v(out)=$threshold fall=1
set fall_down = "$&fall_down"

* code +63
alterparam b6=1
reset
dc vinp 0.1 0.5 0.0002
meas dc rise_up when v(out)=$threshold rise=1
set rise_up = "$&rise_up"
dc vinp 0.5 0.1 -0.0002
meas dc fall_up when v(out)=$threshold fall=1
set fall_up = "$&fall_up"

let hysteresis = 1000 * ($rise_zero - $fall_zero)
let midpoint_zero = 500 * ($rise_zero + $fall_zero) - 300
let midpoint_down = 500 * ($rise_down + $fall_down) - 300
let midpoint_up = 500 * ($rise_up + $fall_up) - 300
let range_up = midpoint_up - midpoint_zero
let range_down = midpoint_zero - midpoint_down
echo hysteresis_mv = $&hysteresis
echo midpoint_zero_mv = $&midpoint_zero
echo range_up_mv = $&range_up
echo range_down_mv = $&range_down
.endc
.end
