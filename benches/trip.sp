* trip: hysteresis and trim range from slow input ramps
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param center=0.3 span=0.02 rate=1e3
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhalf=0
.param settle=20u
.param tramp={2*span/rate}

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 pwl(0 {center-span} {settle} {center-span} {settle+tramp} {center+span} {settle+2*tramp} {center-span})

* code bits as logic levels
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {bhalf*vdd}
vhyst code_hyst 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(out)

* code zero, then the same ramp at half the rate
alterparam center=0.3
alterparam span=0.02
reset
tran 20n 60u
wrdata trip_zero.dat v(inp) v(inn) v(out)
alterparam rate=0.5e3
reset
tran 20n 100u
wrdata trip_zero_slow.dat v(inp) v(inn) v(out)
alterparam rate=1e3

* full scale, sign 1 moves the trip up
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
alterparam bhalf=1
alterparam center=0.325
alterparam span=0.04
reset
tran 20n 180u
wrdata trip_up.dat v(inp) v(inn) v(out)

* full scale, sign 0 moves it down
alterparam b6=0
alterparam center=0.27
alterparam span=0.055
reset
tran 20n 250u
wrdata trip_down.dat v(inp) v(inn) v(out)
.endc
.end
