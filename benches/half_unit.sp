* half_unit: the half unit's trip shift as a share of one LSB, on both sign sides, hysteresis off
.include circuits/bias.sp
.include circuits/gain_stage.sp
.include circuits/outbuf.sp
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b6=0 bhalf=0

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 0.3

* code bits as logic levels, hysteresis off as during a search
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {bhalf*vdd}
vhyst code_hyst 0 0

.control
set num_threads=1
save v(out) v(vsup)

* coarse trip at code zero, then fine sweeps 5 mV either side of it
dc vinp 0.2 0.4 0.2m
let threshold = 0.5 * v(vsup)[0]
set threshold = "$&threshold"
let coarse = 0
meas dc coarse when v(out)=$threshold rise=1
if coarse < 0.2001
  echo half_unit: error: out never rises in the coarse sweep
  quit 1
end
let from = coarse - 0.005
let to = coarse + 0.005
set from = "$&from"
set to = "$&to"

* states 0 to 4: code zero, +1, +0 with the half unit, -1, -0 with the half unit
foreach state 0 1 2 3 4
  alterparam b0=0
  alterparam b6=0
  alterparam bhalf=0
  if $state = 1
    alterparam b0=1
    alterparam b6=1
  end
  if $state = 2
    alterparam b6=1
    alterparam bhalf=1
  end
  if $state = 3
    alterparam b0=1
  end
  if $state = 4
    alterparam bhalf=1
  end
  reset
  dc vinp $from $to 10u
  let trip = 0
  meas dc trip when v(out)=$threshold rise=1
  if trip < $from
    echo half_unit: error: no trip between $from and $to V in state $state
    quit 1
  end
  set trip_{$state} = "$&trip"
end

let lsb_up = 1000 * ($trip_1 - $trip_0)
let lsb_down = 1000 * ($trip_0 - $trip_3)
let half_up = 1000 * ($trip_2 - $trip_0)
let half_down = 1000 * ($trip_0 - $trip_4)
if (lsb_up <= 0) | (lsb_down <= 0)
  echo half_unit: error: one LSB does not move the trip in the sign's direction
  quit 1
end
let ratio_up = half_up / lsb_up
let ratio_down = half_down / lsb_down
echo lsb_up_mv = $&lsb_up
echo lsb_down_mv = $&lsb_down
echo ratio = $&ratio_up
echo ratio = $&ratio_down
.endc
.end
