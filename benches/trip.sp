* trip: hysteresis at code zero and both full-scale codes, trim range, from slow ramps
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhalf=0 bhyst=0
.param centre=0.3 span=0.015 window=0.010 lead=0 slow=100 fast=2000
.param tfast={(span-window)/fast} tslow={(window+lead)/slow} tedge={(span-lead)/fast}
.param a1={5u+tedge} a2={a1+tslow} a3={a2+tfast} a4={a3+tedge} a5={a4+tslow} a6={a5+tfast}

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3

* A triangle 15 mV either side of the hysteresis-off trip, after 5 us at its
* bottom. It crosses the 10 mV on either side of the trip at 0.1 mV/us, rising
* above the trip and falling below it, and the rest at 2 mV/us, because the
* gain stage's lag adds to the hysteresis in proportion to the rate. With lead
* set, the slow parts start that far before the trip as well.
vinp inp_drive 0 pwl(0 {centre-span} 5u {centre-span} {a1} {centre-lead} {a2} {centre+window}
+ {a3} {centre+span} {a4} {centre+lead} {a5} {centre-window} {a6} {centre-span})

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
* come from the triangle centred on that trip, which starts well below the
* falling trip, so the latch state at the start is never in doubt. A trip
* outside the slow part of the ramp would carry the stage's lag, so then the
* triangle runs again with its slow parts across the 10 mV on both sides of
* the trip (lead), where a part whose hysteresis-on trips lie on the wrong
* side of the hysteresis-off trip is read too. A trip outside that fails the
* run (window and margin as in .param window). A latch that has lost its
* feedback switches at the same point both ways: its hysteresis is printed as
* read, a figure near zero, and fails the row's lower limit.
set window = 0.010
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

  * hysteresis-on trips from the triangle, then from the triangle with 10 mV
  * lead if a trip lies outside the slow parts
  alterparam bhyst=1
  foreach lead_mv 0 10
    if $lead_mv = 0
      alterparam lead = 0
    else
      alterparam lead = 0.010
    end
    reset
    * Steps of at most 5 ns: with ngspice's own limit of 20 ns, the simulator
    * stops at a Schmitt edge of the gain stage in some runs
    * (gain_stage-schmitt-timestep note).
    if $lead_mv = 0
      tran 20n 225u 0 5n
    else
      tran 20n 425u 0 5n
    end
    let lead = $lead_mv / 1000
    let rise_low = $centre_v - lead + $margin
    let rise_high = $centre_v + $window - $margin
    let fall_low = $centre_v - $window + $margin
    let fall_high = $centre_v + lead - $margin
    let top = $centre_v + $window + $margin
    let rise = 0
    let fall = 0
    meas tran turn when v(inp)=$&top rise=1 from=5u
    meas tran rise find v(inp) when v(out)=$threshold rise=1 from=5u to=$&turn
    meas tran fall find v(inp) when v(out)=$threshold fall=1 from=$&turn
    meas tran reference find v(inn) at=$&turn
    if (rise = 0) | (fall = 0)
      echo trip: error: out does not both rise and fall on the triangle with $lead_mv mV lead at code $code
      quit 1
    end
    let rise_inside = (rise gt rise_low) & (rise lt rise_high)
    let fall_inside = (fall gt fall_low) & (fall lt fall_high)
    if (rise_inside = 1) & (fall_inside = 1)
      break
    end
    if $lead_mv = 10
      echo trip: error: a trip lies outside the slow ramps of the triangle with 10 mV lead at code $code, rising $&rise V, falling $&fall V
      quit 1
    end
    echo code $code a trip lies outside the slow ramp, rising $&rise V, falling $&fall V, so the triangle runs again with 10 mV lead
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
