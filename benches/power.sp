* power: settled supply power over trim codes and both decisions
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param vin=0.6
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhalf=0

* The power is taken at vsupply, so it includes the 2 uA reference, the code
* and hysteresis buffers and the load cell. The cells are static CMOS and draw
* only leakage here.
vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 {vin}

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
set num_threads=1
save v(vsup) i(vsupply) v(out)

* code zero, inp 300 mV above and below inn
alterparam vin=0.6
reset
tran 20n 40u
let p = -v(vsup) * i(vsupply) * 1e6
meas tran p_code0_high_uw avg p from=30u to=40u
meas tran out_code0_high_v find v(out) at=40u
set p1 = "$&p_code0_high_uw"
alterparam vin=0.0
reset
tran 20n 40u
let p = -v(vsup) * i(vsupply) * 1e6
meas tran p_code0_low_uw avg p from=30u to=40u
meas tran out_code0_low_v find v(out) at=40u
set p2 = "$&p_code0_low_uw"

* code +63, half unit on
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
alterparam b6=1
alterparam bhalf=1
alterparam vin=0.6
reset
tran 20n 40u
let p = -v(vsup) * i(vsupply) * 1e6
meas tran p_plus63_high_uw avg p from=30u to=40u
meas tran out_plus63_high_v find v(out) at=40u
set p3 = "$&p_plus63_high_uw"
alterparam vin=0.0
reset
tran 20n 40u
let p = -v(vsup) * i(vsupply) * 1e6
meas tran p_plus63_low_uw avg p from=30u to=40u
meas tran out_plus63_low_v find v(out) at=40u
set p4 = "$&p_plus63_low_uw"

* code -63
alterparam b6=0
alterparam vin=0.6
reset
tran 20n 40u
let p = -v(vsup) * i(vsupply) * 1e6
meas tran p_minus63_high_uw avg p from=30u to=40u
meas tran out_minus63_high_v find v(out) at=40u
set p5 = "$&p_minus63_high_uw"
alterparam vin=0.0
reset
tran 20n 40u
let p = -v(vsup) * i(vsupply) * 1e6
meas tran p_minus63_low_uw avg p from=30u to=40u
meas tran out_minus63_low_v find v(out) at=40u
set p6 = "$&p_minus63_low_uw"

compose cases values $p1 $p2 $p3 $p4 $p5 $p6
let worst = vecmax(cases)
echo worst_uw = $&worst
.endc
.end
