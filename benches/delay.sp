* delay: rising decision time, 50 mV below to 20 mV above the rising trip
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param below=0.25 above=0.32

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 pulse({below} {above} 20u 1n 1n 1 2)

* code zero with the half unit, as the search leaves it, hysteresis on
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcodeh code_half 0 {vdd}
vhyst code_hyst 0 {vdd}

.control
set num_threads=1
save v(vsup) v(inp_drive) v(out)

* rising trip, swept up from well below
* A failed meas keeps an earlier vector of the same name, so each result is
* seeded with a value that the checks below reject. Levels are carried into
* the transient as variables, because vectors stay with the plot of the sweep.
dc vinp 0.2 0.4 0.1m
let threshold = v(vsup)[0] / 2
let rise_trip_v = 0
meas dc rise_trip_v when v(out)=$&threshold rise=1
if rise_trip_v < 0.2001
  echo delay: error: out never rises in the sweep from 0.2 to 0.4 V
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
  echo delay: error: out is high before the step
  quit 1
end
let rise_delay_s = -1
meas tran rise_delay_s trig v(inp_drive) val=$middle rise=1 targ v(out) val=$threshold rise=1
if rise_delay_s <= 0
  echo delay: error: out does not rise within 2 us of the step
  quit 1
end
let rise_ns = rise_delay_s * 1e9
echo rise_ns = $&rise_ns
.endc
.end
