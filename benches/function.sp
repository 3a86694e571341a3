* function: trim search, then decisions on a step pattern
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param tclk=5u
.param tsearch=60u hold=10u

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3

* inputs at 0.3 V for the search, then the pattern, one level each hold
vinp inp_drive 0 pwl(0 0.3 {tsearch} 0.3
+ {tsearch+10n} 0.33 {tsearch+1*hold} 0.33 {tsearch+1*hold+10n} 0.27
+ {tsearch+2*hold} 0.27 {tsearch+2*hold+10n} 0.33 {tsearch+3*hold} 0.33
+ {tsearch+3*hold+10n} 0.27 {tsearch+4*hold} 0.27 {tsearch+4*hold+10n} 0.6
+ {tsearch+5*hold} 0.6 {tsearch+5*hold+10n} 0.27 {tsearch+6*hold} 0.27
+ {tsearch+6*hold+10n} 0.9 {tsearch+7*hold} 0.9 {tsearch+7*hold+10n} 0.27
+ {tsearch+8*hold} 0.27 {tsearch+8*hold+10n} 0.325)

* clock, reset and start with real edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
vrst rst_n 0 pwl(0 0 2u 0 2.01u {vdd})
vstart start 0 pwl(0 0 8u 0 8.01u {vdd})
vzero zero 0 0

* trim search
aclk [zero zero zero zero zero zero zero zero start out rst_n clk]
+ [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk] bridge_in
adut [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk]
+ [d_done d_hyst d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] search
aout [d_done d_hyst d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [done code_hyst code_half code6 code5 code4 code3 code2 code1 code0] bridge_out

.model search d_cosim simulation="$ROOT/build/rtl/trim_search_cosim.so"
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n

.control
set num_threads=1
save v(out) v(done) v(vsup) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 20n 150u

let threshold = 0.5 * v(vsup)[0]
set threshold = "$&threshold"

* decisions at the end of each hold, expected high above the trip
meas tran done_v find v(done) at=59u
meas tran out1 find v(out) at=69u
meas tran out2 find v(out) at=79u
meas tran out3 find v(out) at=89u
meas tran out4 find v(out) at=99u
meas tran out5 find v(out) at=109u
meas tran out6 find v(out) at=119u
meas tran out7 find v(out) at=129u
meas tran out8 find v(out) at=139u
meas tran out9 find v(out) at=149u
let wrong = (done_v lt threshold) + (out1 lt threshold) + (out2 gt threshold)
let wrong = wrong + (out3 lt threshold) + (out4 gt threshold) + (out5 lt threshold)
let wrong = wrong + (out6 gt threshold) + (out7 lt threshold) + (out8 gt threshold)
let wrong = wrong + (out9 lt threshold)
echo wrong_decisions = $&wrong

* code found, sign bit as the sign
let magnitude = 0
let magnitude = magnitude + 32 * (v(code5)[length(v(code5))-1] gt threshold)
let magnitude = magnitude + 16 * (v(code4)[length(v(code4))-1] gt threshold)
let magnitude = magnitude + 8 * (v(code3)[length(v(code3))-1] gt threshold)
let magnitude = magnitude + 4 * (v(code2)[length(v(code2))-1] gt threshold)
let magnitude = magnitude + 2 * (v(code1)[length(v(code1))-1] gt threshold)
let magnitude = magnitude + (v(code0)[length(v(code0))-1] gt threshold)
let sign = 2 * (v(code6)[length(v(code6))-1] gt threshold) - 1
let code = sign * magnitude
echo code = $&code
.endc
.end
