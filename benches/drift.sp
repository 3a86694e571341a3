* drift: one phase, a search at 27 C and 1.2 V or the stored code loaded at an extreme
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param supply=1.2 search=1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param tclk=5u span=0.012 rate=2000
.param start={0.3-(1-search)*span} t0={search*55u+(1-search)*1u}
.param t1={search*(t0+span/rate)+(1-search)*2.5u} t2={t1+2*span/rate} t3={t2+2*span/rate}

vsupply vsup 0 {supply}
vinn inn_drive 0 0.3

* One triangle at 2 mV/us. The search needs both inputs at 0.3 V, and it
* raises done at 52.5 us, so the triangle starts 2.5 us later. A load raises
* done at 2.5 us, the first clock edge after reset, and the input waits for it
* at the bottom of the triangle, below every falling trip. The hysteresis-on
* trips of a part in the specification lie within 10.5 mV of 0.3 V at every
* extreme, inside the 12 mV span.
vinp inp_drive 0 pwl(0 {start} {t0} {start} {t1} {0.3-span} {t2} {0.3+span} {t3} {0.3-span})

* clock and reset with real edges, then a start or a load of the stored code
vclk clk 0 pulse(0 {supply} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
vrst rst_n 0 pwl(0 0 2u 0 2.01u {supply})
vstart start 0 pwl(0 0 8u 0 8.01u {search*supply})
vload load 0 pwl(0 0 2u 0 2.01u {(1-search)*supply})
vstored0 stored0 0 {b0*supply}
vstored1 stored1 0 {b1*supply}
vstored2 stored2 0 {b2*supply}
vstored3 stored3 0 {b3*supply}
vstored4 stored4 0 {b4*supply}
vstored5 stored5 0 {b5*supply}
vstored6 stored6 0 {b6*supply}

* trim search
ain [load stored6 stored5 stored4 stored3 stored2 stored1 stored0 start out rst_n clk]
+ [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk] bridge_in
adut [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk]
+ [d_done d_hyst d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] search
aout [d_done d_hyst d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [done code_hyst code_half code6 code5 code4 code3 code2 code1 code0] bridge_out

.model search d_cosim simulation="$ROOT/build/rtl/trim_search_cosim.so"
.model bridge_in adc_bridge in_low={0.4*supply} in_high={0.6*supply}
.model bridge_out dac_bridge out_low=0 out_high={supply} t_rise=10n t_fall=10n

.control
set num_threads=1
save v(out) v(done) v(code_hyst) v(inp) v(inn) v(xdut.vbn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* phase, set by benches/drift.tcl
set temperature = 27
set level = 1.2
set search = 1

option temp=$temperature
let half_level = 0.5 * $level
set threshold = "$&half_level"

* Steps of at most 5 ns in the search phase and 3 ns at the extremes: with
* ngspice's own limit, the simulator stops at a Schmitt edge of the gain stage
* while hysteresis-on trips are read, and at 5 ns one drift run (typical,
* sample 8) still stopped in its 125 C, 1.32 V phase
* (gain_stage-schmitt-timestep note).
if $search = 1
  tran 20n 85u 0 5n
  meas tran done_v find v(done) at=54.9u
  echo phase $temperature $level done $&done_v
  set from_rise = 61u
  set from_fall = 73u
else
  tran 20n 26.5u 0 3n
  meas tran loaded_v find v(done) at=2.9u
  echo phase $temperature $level loaded $&loaded_v
  set from_rise = 2.5u
  set from_fall = 14.5u
end

* A trip outside the triangle leaves its measure failed, and a failed measure
* keeps its old value, so both start at zero and zero fails the run.
let rise_v = 0
let fall_v = 0
meas tran rise_v find v(inp) when v(out)=$threshold rise=1 from=$from_rise
meas tran fall_v find v(inp) when v(out)=$threshold fall=1 from=$from_fall
if (rise_v = 0) | (fall_v = 0)
  echo drift: error: out does not both rise and fall on the triangle at $temperature C and $level V
  quit 1
end
meas tran reference find v(inn) at=$from_fall
meas tran hysteresis_v find v(code_hyst) at=$from_rise
let offset = 500 * (rise_v + fall_v) - 1000 * reference
let hysteresis = 1000 * (rise_v - fall_v)
echo phase $temperature $level offset $&offset
echo phase $temperature $level hysteresis $&hysteresis
echo phase $temperature $level enable $&hysteresis_v
let reference_width = @n.xdut.xbias.xmref.nsg13_lv_nmos[w]
echo phase $temperature $level width $&reference_width
meas tran bias_v find v(xdut.vbn) at=20u
echo phase $temperature $level vbn $&bias_v

* stored code, read from the bridges' outputs
let last = length(v(code0)) - 1
let c0 = v(code0)[last] gt half_level
let c1 = v(code1)[last] gt half_level
let c2 = v(code2)[last] gt half_level
let c3 = v(code3)[last] gt half_level
let c4 = v(code4)[last] gt half_level
let c5 = v(code5)[last] gt half_level
let c6 = v(code6)[last] gt half_level
let code = (2 * c6 - 1) * (32 * c5 + 16 * c4 + 8 * c3 + 4 * c2 + 2 * c1 + c0)
echo code = $&code
echo bits $&c6 $&c5 $&c4 $&c3 $&c2 $&c1 $&c0
.endc
.end
