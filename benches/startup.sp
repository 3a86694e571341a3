* startup: decisions and the derived bias line after a supply ramp
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param vin=0.33
.param tstart=1u tramp=10u settle=20u
.param tend={tstart+tramp+settle}

* supply ramp, hysteresis enable rising with it
vsupply vsup 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vhyst code_hyst 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})

* inputs are already present when the ramp begins
vinn inn_drive 0 0.3
vinp inp_drive 0 {vin}

* code zero, half unit off
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
vcodeh code_half 0 0

.control
set num_threads=1
save v(vsup) v(out) v(xdut.vbn) v(xdut.vbp) v(xdut.vcg) v(xdut.v1) v(xdut.xcore.vr)

* inp 30 mV above inn
alterparam vin=0.33
reset
tran 20n 31u
meas tran vdd_settled_v find v(vsup) at=31u
meas tran out_high_v find v(out) at=31u
meas tran vbn_settled_v find v(xdut.vbn) at=31u
meas tran vbp_settled_v find v(xdut.vbp) at=31u
meas tran vcg_settled_v find v(xdut.vcg) at=31u
meas tran v1_settled_v find v(xdut.v1) at=31u
meas tran vr_settled_v find v(xdut.xcore.vr) at=31u
* the device's state at the last time point, 31 us
let vbp_line_ua = 1e6 * abs(@n.xdut.xbias.xmdp.nsg13_lv_pmos[ids])
echo vbp_line_ua = $&vbp_line_ua
set supply = "$&vdd_settled_v"
set out_high = "$&out_high_v"

* inp 30 mV below inn
alterparam vin=0.27
reset
tran 20n 31u
meas tran out_low_v find v(out) at=31u
* the device's state at the last time point, 31 us
let vbp_line_ua = 1e6 * abs(@n.xdut.xbias.xmdp.nsg13_lv_pmos[ids])
echo vbp_line_ua = $&vbp_line_ua
set out_low = "$&out_low_v"

let threshold = $supply / 2
let wrong = ($out_high lt threshold) + ($out_low gt threshold)
echo wrong_decisions = $&wrong
.endc
.end
