* trip: hysteresis at code zero and both full-scale codes, trim range, from slow windows at the trips
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhalf=0 bhyst=0
.param centre=0.3 span=0.015 slow=100 fast=2000
.param rise_low=0.3 rise_high=0.3 fall_high=0.3 fall_low=0.3
.param bottom={centre-span} top={centre+span}
.param a1={5u+(rise_low-bottom)/fast} a2={a1+(rise_high-rise_low)/slow} a3={a2+(top-rise_high)/fast}
.param a4={a3+(top-fall_high)/fast} a5={a4+(fall_high-fall_low)/slow} a6={a5+(fall_low-bottom)/fast}

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3

* A triangle 15 mV either side of the hysteresis-off trip, after 5 us at its
* bottom. It crosses the window from rise_low to rise_high and the window from
* fall_high to fall_low at the slow rate and the rest at 2 mV/us.
vinp inp_drive 0 pwl(0 {bottom} 5u {bottom} {a1} {rise_low} {a2} {rise_high}
+ {a3} {top} {a4} {fall_high} {a5} {fall_low} {a6} {bottom})

* code bits and hysteresis enable as logic levels
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {bhalf*vdd}
* With bhyst set, hysteresis turns on 2 us into a transient. The operating
* point is then found with hysteresis off, which has one state at every input.
vhyst code_hyst 0 pwl(0 0 2u 0 2.01u {bhyst*vdd})

.control
set num_threads=1
save v(out) v(vsup) v(inp) v(inn)

* With hysteresis off the comparator has one state at every input, so a .dc
* sweep finds its trip without crossing a fold. The hysteresis-on trips then
* come from two triangles centred on that trip, each starting well below the
* falling trip, so the latch state at the start is never in doubt. The first
* runs at 2 mV/us throughout and finds both trips with the stage's lag in
* them. The second crosses a window from 2.5 mV before to 0.3 mV past each of
* those trips at 0.1 mV/us, where the lag no longer moves the reading, and
* the rest at 2 mV/us. A trip in the first 0.5 mV of its window would still
* carry the lag of the fast part, so it fails the run. A latch that has lost
* its feedback switches at the same point both ways: its hysteresis is
* printed as read, a figure near zero, and fails the row's lower limit.
set margin = 0.0005

* code zero with the half unit off, then -63 and +63 with the half unit
foreach code 0 -63 63
  if $code = -63
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    alterparam bhalf=1
  end
  if $code = 63
    alterparam b6=1
  end

  * hysteresis-off trip
  alterparam bhyst=0
  reset
  dc vinp 0.05 0.55 0.5m
  let threshold = 0.5 * v(vsup)[0]
  set threshold = "$&threshold"
  let centre = 0
  meas dc centre when v(out)=$threshold rise=1
  if centre < 0.0501
    echo trip: error: no hysteresis-off trip between 0.05 and 0.55 V at code $code
    quit 1
  end
  alterparam centre = $&centre
  set centre_v = "$&centre"

  * fast triangle, then slow windows at the trips that it found
  alterparam bhyst=1
  foreach pass 1 2
    if $pass = 1
      alterparam slow = 2000
      alterparam rise_low = $centre_v
      alterparam rise_high = $centre_v
      alterparam fall_high = $centre_v
      alterparam fall_low = $centre_v
      let length = 5e-6 + 4 * 0.015 / 2000
    else
      * Vectors belong to the plot of the transient that made them, so the
      * window edges are kept as variables for the checks after the next one.
      let rise_low = rise - 0.0025
      let rise_high = rise + 0.0003
      let fall_high = fall + 0.0025
      let fall_low = fall - 0.0003
      set rise_low = "$&rise_low"
      set rise_high = "$&rise_high"
      set fall_high = "$&fall_high"
      set fall_low = "$&fall_low"
      alterparam slow = 100
      alterparam rise_low = $rise_low
      alterparam rise_high = $rise_high
      alterparam fall_high = $fall_high
      alterparam fall_low = $fall_low
      let length = 5e-6 + 4 * 0.015 / 2000 + (rise_high - rise_low + fall_high - fall_low) * (1 / 100 - 1 / 2000)
    end
    reset
    * Steps of at most 5 ns: with ngspice's own limit, the simulator stops at
    * a Schmitt edge of the gain stage while hysteresis-on trips are read
    * (gain_stage-schmitt-timestep note).
    tran 20n $&length 0 5n
    let top = $centre_v + 0.015 - $margin
    let rise = 0
    let fall = 0
    meas tran turn when v(inp)=$&top rise=1 from=5u
    meas tran rise find v(inp) when v(out)=$threshold rise=1 from=5u to=$&turn
    meas tran fall find v(inp) when v(out)=$threshold fall=1 from=$&turn
    meas tran reference find v(inn) at=$&turn
    if (rise = 0) | (fall = 0)
      echo trip: error: out does not both rise and fall on triangle $pass at code $code
      quit 1
    end
    echo code $code triangle $pass, rising $&rise V, falling $&fall V
  end
  let rise_start = $rise_low + $margin
  let fall_start = $fall_high - $margin
  let rise_end = $rise_high
  let fall_end = $fall_low
  let rise_inside = (rise gt rise_start) & (rise lt rise_end)
  let fall_inside = (fall lt fall_start) & (fall gt fall_end)
  if (rise_inside = 0) | (fall_inside = 0)
    echo trip: error: a trip lies outside its slow window at code $code, rising $&rise V, falling $&fall V
    quit 1
  end
  let hysteresis = 1000 * (rise - fall)
  let midpoint = 500 * (rise + fall) - 1000 * reference
  echo hysteresis_mv = $&hysteresis
  set midpoint_$code = "$&midpoint"
  echo code $code hysteresis $&hysteresis mV midpoint $&midpoint mV
end

let midpoint_zero = $midpoint_0
let range_up = $midpoint_63 - $midpoint_0
let range_down = $midpoint_0 - $midpoint_-63
echo midpoint_zero_mv = $&midpoint_zero
echo range_up_mv = $&range_up
echo range_down_mv = $&range_down
.endc
.end
