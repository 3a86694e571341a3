* trim: one pass, the search with fast trips, or the trimmed trips in slow windows on the loaded code
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param tclk=5u span=0.015 fast=2000 slow=100
.param search=1 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param rise_low=0.29 rise_high=0.3 fall_high=0.31 fall_low=0.3
.csparam rise_low={rise_low}
.csparam rise_high={rise_high}
.csparam fall_high={fall_high}
.csparam fall_low={fall_low}

* search pass: both inputs at 0.3 V for the search, a hysteresis-on triangle
* at 2 mV/us, then a hysteresis-off triangle at 1 mV/us over 5 mV either side
.param s1=55u s2={s1+span/fast} s3={s2+2*span/fast} s4={s3+2*span/fast}
.param s5={s4+0.010/fast} s6={s5+10u} s7={s6+10u}

* window pass: the stored code loaded at 2.5 us, then a hysteresis-on
* triangle that crosses the windows from rise_low to rise_high and from
* fall_high to fall_low at 0.1 mV/us and the rest at 2 mV/us
.param w1={2.5u+(rise_low-0.3+span)/fast} w2={w1+(rise_high-rise_low)/slow}
.param w3={w2+(0.3+span-rise_high)/fast} w4={w3+(0.3+span-fall_high)/fast}
.param w5={w4+(fall_high-fall_low)/slow} w6={w5+(fall_low-0.3+span)/fast}

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3

* The two passes' inputs in series, each flat at its own zero in the other pass
vinp_search inp_drive inp_window pwl(0 0 {s1} 0 {s2} {-search*span} {s3} {search*span} {s4} {-search*span}
+ {s5} {-search*0.005} {s6} {search*0.005} {s7} {-search*0.005})
vinp_window inp_window 0 pwl(0 {0.3-(1-search)*span} 2.5u {0.3-(1-search)*span}
+ {w1} {0.3+(1-search)*(rise_low-0.3)} {w2} {0.3+(1-search)*(rise_high-0.3)}
+ {w3} {0.3+(1-search)*span} {w4} {0.3+(1-search)*(fall_high-0.3)}
+ {w5} {0.3+(1-search)*(fall_low-0.3)} {w6} {0.3-(1-search)*span})

* clock, reset, and a start or a load of the stored code, with real edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
vrst rst_n 0 pwl(0 0 2u 0 2.01u {vdd})
vstart start 0 pwl(0 0 8u 0 8.01u {search*vdd})
vload load 0 pwl(0 0 2u 0 2.01u {(1-search)*vdd})
vstored0 stored0 0 {b0*vdd}
vstored1 stored1 0 {b1*vdd}
vstored2 stored2 0 {b2*vdd}
vstored3 stored3 0 {b3*vdd}
vstored4 stored4 0 {b4*vdd}
vstored5 stored5 0 {b5*vdd}
vstored6 stored6 0 {b6*vdd}

* The search's hysteresis enable passes a gate that the bench opens for the
* hysteresis-off triangle, which reads the trip without hysteresis at the
* same code.
vallow allow 0 pwl(0 {vdd} {search*s4+(1-search)*1} {vdd} {search*s4+(1-search)*1+10n} 0)
xgate code_hyst search_hyst allow vsup 0 sg13g2_and2_1

* trim search
ain [load stored6 stored5 stored4 stored3 stored2 stored1 stored0 start out rst_n clk]
+ [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk] bridge_in
adut [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk]
+ [d_done d_hyst d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] search
aout [d_done d_hyst d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [done search_hyst code_half code6 code5 code4 code3 code2 code1 code0] bridge_out

.model search d_cosim simulation="$ROOT/build/rtl/trim_search_cosim.so"
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

.control
set num_threads=1
save v(out) v(done) v(code_hyst) v(vsup) v(inp) v(inn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* pass, set by benches/trim.tcl
set search = 1

* The hysteresis-on triangle after the search runs at 2 mV/us and finds both
* trips with the gain stage's lag in them. The window pass loads the code and
* crosses a window from 2.5 mV before to 0.3 mV past each of those trips at
* 0.1 mV/us, where the lag no longer moves the reading (ramp-rate note). The
* hysteresis-off triangle runs at 1 mV/us, where the lags of the two trips
* cancel.
* Steps of at most 5 ns: with ngspice's own limit, the simulator stops at a
* Schmitt edge of the gain stage in some runs (gain_stage-schmitt-timestep
* note).
if $search = 1
  tran 20n 117.5u 0 5n
else
  let length = 2.5e-6 + 4 * 0.015 / 2000 + (rise_high - rise_low + fall_high - fall_low) * (1 / 100 - 1 / 2000)
  tran 20n $&length 0 5n
end
let threshold = 0.5 * v(vsup)[0]
set threshold = "$&threshold"

* A trip outside its triangle leaves its measure failed, and a failed measure
* keeps its old value, so every trip starts at zero and zero fails the run.
if $search = 1
  meas tran done_v find v(done) at=54.9u
  if done_v < $threshold
    echo trim: error: the search did not raise done by 55 us
    quit 1
  end
  let rise_fast = 0
  let fall_fast = 0
  let rise_off = 0
  let fall_off = 0
  meas tran rise_fast find v(inp) when v(out)=$threshold rise=1 from=62.5u to=77.5u
  meas tran fall_fast find v(inp) when v(out)=$threshold fall=1 from=77.5u to=92.5u
  meas tran rise_off find v(inp) when v(out)=$threshold rise=1 from=92.5u to=107.5u
  meas tran fall_off find v(inp) when v(out)=$threshold fall=1 from=107.5u
  meas tran reference find v(inn) at=107.5u
  if (rise_fast = 0) | (fall_fast = 0) | (rise_off = 0) | (fall_off = 0)
    echo trim: error: out does not both rise and fall on each triangle after the search
    quit 1
  end
  let midpoint_off = 500 * (rise_off + fall_off) - 1000 * reference
  echo search rise_fast $&rise_fast
  echo search fall_fast $&fall_fast
  echo search midpoint_off $&midpoint_off

  * code found, with its sign
  let last = length(v(code0)) - 1
  let c0 = v(code0)[last] gt threshold
  let c1 = v(code1)[last] gt threshold
  let c2 = v(code2)[last] gt threshold
  let c3 = v(code3)[last] gt threshold
  let c4 = v(code4)[last] gt threshold
  let c5 = v(code5)[last] gt threshold
  let c6 = v(code6)[last] gt threshold
  let code = (2 * c6 - 1) * (32 * c5 + 16 * c4 + 8 * c3 + 4 * c2 + 2 * c1 + c0)
  echo search code $&code
  echo search bits $&c6 $&c5 $&c4 $&c3 $&c2 $&c1 $&c0
else
  meas tran loaded_v find v(done) at=2.9u
  meas tran hysteresis_v find v(code_hyst) at=2.9u
  if (loaded_v < $threshold) | (hysteresis_v < $threshold)
    echo trim: error: the load did not raise done and hysteresis enable by 2.9 us
    quit 1
  end
  let top = 0.3 + 0.015 - 0.0005
  let rise_on = 0
  let fall_on = 0
  meas tran turn when v(inp)=$&top rise=1 from=2.5u
  meas tran rise_on find v(inp) when v(out)=$threshold rise=1 from=2.5u to=$&turn
  meas tran fall_on find v(inp) when v(out)=$threshold fall=1 from=$&turn
  meas tran reference find v(inn) at=$&turn
  if (rise_on = 0) | (fall_on = 0)
    echo trim: error: out does not both rise and fall on the window pass
    quit 1
  end

  * A trip in the first 0.5 mV of its window still carries the lag of the
  * fast part, so it fails the run.
  let rise_start = rise_low + 0.0005
  let fall_start = fall_high - 0.0005
  let rise_inside = (rise_on gt rise_start) & (rise_on lt rise_high)
  let fall_inside = (fall_on lt fall_start) & (fall_on gt fall_low)
  if (rise_inside = 0) | (fall_inside = 0)
    echo trim: error: a hysteresis-on trip lies outside its slow window, rising $&rise_on V, falling $&fall_on V
    quit 1
  end
  let midpoint_on = 500 * (rise_on + fall_on) - 1000 * reference
  let hysteresis = 1000 * (rise_on - fall_on)
  echo window midpoint_on $&midpoint_on
  echo window hysteresis $&hysteresis
end
.endc
.end
