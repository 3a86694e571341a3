* trim: search, then the trimmed trip point with and without hysteresis
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param tclk=5u
.param tsearch=60u span=0.02 tramp=40u tgap=5u
.param window=0.010 slow=100 fast=2000
.param tfast={(span-window)/fast} tslow={window/slow} tedge={span/fast}
.param t1={tsearch} a1={t1+tedge} a2={a1+tslow} a3={a2+tfast} a4={a3+tedge} a5={a4+tslow}
.param t3={a5+tfast} t4={t3+tgap} t5={t4+tramp} t6={t5+tramp}

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3

* Search at 0.3 V, then two triangles, hysteresis on and then off. The search
* leaves the hysteresis-off trip near 0.3 V, so the hysteresis-on trips of a
* part inside the specification lie 2 to 9 mV either side of it. The first
* triangle crosses the 10 mV on either side at 0.1 mV/us and the rest at
* 2 mV/us, because the gain stage's lag adds to the hysteresis in proportion
* to the rate (0.25 mV more at 1 mV/us than at 0.5 mV/us). The second
* triangle runs at 1 mV/us, where the lags of the two trips cancel.
vinp inp_drive 0 pwl(0 0.3 {t1-tgap} 0.3 {t1} {0.3-span}
+ {a1} 0.3 {a2} {0.3+window} {a3} {0.3+span} {a4} 0.3 {a5} {0.3-window} {t3} {0.3-span}
+ {t4} {0.3-span} {t5} {0.3+span} {t6} {0.3-span})

* clock, reset and start with real edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
vrst rst_n 0 pwl(0 0 2u 0 2.01u {vdd})
vstart start 0 pwl(0 0 8u 0 8.01u {vdd})
vzero zero 0 0

* The search's hysteresis enable passes a gate that the bench opens for the
* last triangle, which reads the trip without hysteresis at the same code.
vallow allow 0 pwl(0 {vdd} {t3} {vdd} {t3+10n} 0)
xgate code_hyst search_hyst allow vsup 0 sg13g2_and2_1

* trim search
ain [zero zero zero zero zero zero zero zero start out rst_n clk]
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
save v(out) v(done) v(vsup) v(inp) v(inn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* Steps of at most 5 ns: with ngspice's own limit of 20 ns, the simulator
* stops at a Schmitt edge of the gain stage in some runs
* (gain_stage-schmitt-timestep note).
tran 20n 375u 0 5n

let threshold = 0.5 * v(vsup)[0]
set threshold = "$&threshold"
meas tran done_v find v(done) at=55u

* A search that never finished leaves an arbitrary code, so the run fails
if done_v < $threshold
  echo trim: error: the search did not raise done by 55 us
  quit 1
end

* triangle tops and bottom from the input itself
meas tran top_on when v(inp)=0.3195 rise=1 from=60u
meas tran bottom when v(inp)=0.2805 fall=1 from=$&top_on
meas tran top_off when v(inp)=0.3195 rise=1 from=$&bottom
meas tran reference find v(inn) at=$&top_on
meas tran rise_on find v(inp) when v(out)=$threshold rise=1 from=60u to=$&top_on
meas tran fall_on find v(inp) when v(out)=$threshold fall=1 from=$&top_on to=$&bottom
meas tran rise_off find v(inp) when v(out)=$threshold rise=1 from=$&bottom to=$&top_off
meas tran fall_off find v(inp) when v(out)=$threshold fall=1 from=$&top_off

* A hysteresis-on trip outside the slow part of the ramp would carry the
* stage's lag, so the run fails. The margin leaves 5 us at 0.1 mV/us for
* the lag of the fast part to settle (window as in .param window).
let window = 0.010
let margin = 0.0005
let rise_inside = (rise_on gt 0.3 + margin) & (rise_on lt 0.3 + window - margin)
let fall_inside = (fall_on lt 0.3 - margin) & (fall_on gt 0.3 - window + margin)
if (rise_inside = 0) | (fall_inside = 0)
  echo trim: error: a hysteresis-on trip lies outside the slow ramp, rising $&rise_on V, falling $&fall_on V
  quit 1
end
let midpoint_on = 500 * (rise_on + fall_on) - 1000 * reference
let midpoint_off = 500 * (rise_off + fall_off) - 1000 * reference
let offset = abs(midpoint_on)
let shift = abs(midpoint_on - midpoint_off)
let hysteresis = 1000 * (rise_on - fall_on)
echo offset_mv = $&midpoint_on
echo offset_abs_mv = $&offset
echo midpoint_shift_mv = $&shift
echo hysteresis_mv = $&hysteresis

* code found, with its sign
let last = length(v(code0)) - 1
let magnitude = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold)
let magnitude = magnitude + 8 * (v(code3)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
let magnitude = magnitude + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
let code = (2 * (v(code6)[last] gt threshold) - 1) * magnitude
echo code = $&code
.endc
.end
