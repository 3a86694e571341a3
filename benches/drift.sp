* drift: one search at 27 C and 1.2 V, the code reloaded at the supply and temperature extremes
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param supply=1.2 search=1
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param tclk=5u span=0.02 tramp=20u
.param t1={search*50u+20u} t2={t1+tramp} t3={t2+tramp}

vsupply vsup 0 {supply}
vinn inn_drive 0 0.3

* inputs at 0.3 V for the search or the load, then one triangle at 2 mV/us
* The search raises done at 52.5 us and a load at 12.5 us, so the ramp starts
* 12.5 us and 2.5 us after them.
vinp inp_drive 0 pwl(0 0.3 {t1-5u} 0.3 {t1} {0.3-span} {t2} {0.3+span} {t3} {0.3-span})

* clock and reset with real edges, then a start or a load of the stored code
vclk clk 0 pulse(0 {supply} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
vrst rst_n 0 pwl(0 0 2u 0 2.01u {supply})
vstart start 0 pwl(0 0 8u 0 8.01u {search*supply})
vload load 0 pwl(0 0 8u 0 8.01u {(1-search)*supply})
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
save v(out) v(done) v(inp) v(inn) v(xdut.vbn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* search at 27 C and 1.2 V
option temp=27
* Steps of at most 3 ns: with ngspice's own limit of 20 ns, the simulator
* stops at a Schmitt edge of the gain stage in some runs, and at 5 ns one
* drift run (typical, sample 8) still stopped in its 125 C, 1.32 V phase
* (gain_stage-schmitt-timestep note).
tran 20n 110u 0 3n
set threshold = 0.6
meas tran done_v find v(done) at=59.9u
meas tran rise_v find v(inp) when v(out)=$threshold rise=1 from=70u
meas tran fall_v find v(inp) when v(out)=$threshold fall=1 from=90u
meas tran reference find v(inn) at=90u
let offset = 500 * (rise_v + fall_v) - 1000 * reference
echo phase 27 1.2 done $&done_v
echo phase 27 1.2 offset $&offset
let reference_width = @n.xdut.xbias.xmref.nsg13_lv_nmos[w]
echo phase 27 1.2 width $&reference_width
meas tran bias_v find v(xdut.vbn) at=50u
echo phase 27 1.2 vbn $&bias_v

* stored code, read from the bridges' outputs
let last = length(v(code0)) - 1
let c0 = v(code0)[last] gt 0.6
let c1 = v(code1)[last] gt 0.6
let c2 = v(code2)[last] gt 0.6
let c3 = v(code3)[last] gt 0.6
let c4 = v(code4)[last] gt 0.6
let c5 = v(code5)[last] gt 0.6
let c6 = v(code6)[last] gt 0.6
let code = (2 * c6 - 1) * (32 * c5 + 16 * c4 + 8 * c3 + 4 * c2 + 2 * c1 + c0)
echo code = $&code
alterparam b0=$&c0
alterparam b1=$&c1
alterparam b2=$&c2
alterparam b3=$&c3
alterparam b4=$&c4
alterparam b5=$&c5
alterparam b6=$&c6
alterparam search=0

* reset and load at each extreme
foreach temperature -40 125
  foreach level 1.08 1.32
    alterparam supply=$level
    reset
    option temp=$temperature
    tran 20n 60u 0 3n
    let half_level = 0.5 * $level
    set threshold = "$&half_level"
    meas tran loaded_v find v(done) at=14.9u
    meas tran rise_v find v(inp) when v(out)=$threshold rise=1 from=20u
    meas tran fall_v find v(inp) when v(out)=$threshold fall=1 from=40u
    meas tran reference find v(inn) at=40u
    let offset = 500 * (rise_v + fall_v) - 1000 * reference
    echo phase $temperature $level loaded $&loaded_v
    echo phase $temperature $level offset $&offset
    let reference_width = @n.xdut.xbias.xmref.nsg13_lv_nmos[w]
    echo phase $temperature $level width $&reference_width
    meas tran bias_v find v(xdut.vbn) at=50u
    echo phase $temperature $level vbn $&bias_v
  end
end
.endc
.end
