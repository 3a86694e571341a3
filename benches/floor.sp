* floor: return ratio at vr in the tripped states, where the vr floor acts
.include circuits/bias.sp
.include circuits/input_stage.sp
.include circuits/trim_dac.sp
.include circuits/gain_stage.sp
.include circuits/outbuf.sp

* supply, reference and inputs as in the harness
vsupply vsup 0 {vdd}
rsupply vsup vdd 2
xdecouple vdd 0 cparasitic c=20p
iref vdd ibias 2u
rref vdd ibias 100meg
.param vin=0.6
vinp inp_drive 0 {vin}
vinn inn_drive 0 0.3
rinp inp_drive inp 1k
rinn inn_drive inn 1k

* code bits as logic levels, half unit on, hysteresis on as in use
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcode_high code_high 0 {vdd}
xbuf0 trim0 code0 vdd 0 sg13g2_buf_1
xbuf1 trim1 code1 vdd 0 sg13g2_buf_1
xbuf2 trim2 code2 vdd 0 sg13g2_buf_1
xbuf3 trim3 code3 vdd 0 sg13g2_buf_1
xbuf4 trim4 code4 vdd 0 sg13g2_buf_1
xbuf5 trim5 code5 vdd 0 sg13g2_buf_1
xbuf6 trim6 code6 vdd 0 sg13g2_buf_1
xbufh half code_high vdd 0 sg13g2_buf_1
xbufy hyst_en code_high vdd 0 sg13g2_buf_1

* gorse_trip with the input stage placed on its own, as in the loop bench
xbias vdd 0 ibias vbn vbp vcg bias
xinput vdd 0 inp inn vbn vbp vcg v1 vrd vrg ia ib input_stage
xdac vdd 0 vbn vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia trim_dac
xgain vdd 0 ia ib vbn hyst_en outg gain_stage
xout vdd 0 outg out outbuf
xload load out vdd 0 sg13g2_buf_1

* The floor senses vrg and drives vrd, so the probe that opens the mirror loop
* opens the floor loop too. Both injections go in at vrd.
vprobe vrg vrd dc 0 ac 0
iprobe 0 vrd dc 0 ac 0

* wire loads of gorse_trip outside the core, and the n-well estimate on v1
xwell v1 0 cparasitic c=40f
xwire_ia ia 0 cparasitic c=10f
xwire_ib ib 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=10f
xwire_vcg vcg 0 cparasitic c=10f
xwire_outg outg 0 cparasitic c=5f
xwire_out out 0 cparasitic c=10f

* The core's own wiring, whose subcircuits carry none: each net's total
* coupling in the extracted core (signoff run signoff/core.toml --only pex on
* the layout of commit b2ec6e1), lumped to ground. vr's goes on the fold side.
xcore_v1 v1 0 cparasitic c=33.3f
xcore_vr vrd 0 cparasitic c=41.6f
xcore_ia ia 0 cparasitic c=12.2f
xcore_ib ib 0 cparasitic c=7.2f
xcore_vbn vbn 0 cparasitic c=15f
xcore_vbp vbp 0 cparasitic c=11.5f
xcore_vcg vcg 0 cparasitic c=10.3f
xcore_d2 xinput.d2 0 cparasitic c=24f
xcore_d3 xinput.d3 0 cparasitic c=17.2f
xcore_h xinput.h 0 cparasitic c=15.2f
xcore_hsink xinput.hsink 0 cparasitic c=2.4f
xcore_sum xdac.sum 0 cparasitic c=22.5f
xcore_ug xdac.ug 0 cparasitic c=239.7f
xcore_ufeed xdac.ufeed 0 cparasitic c=2f

* A start in the tripped-low state for every operating point. Without it the
* operating point at slow_cold, code -63, tripped low does not converge: the
* iterations reach NaN in the kit's MOS model (gain_stage-schmitt-timestep
* note). At 300 mV of overdrive each state has one operating point, and the
* tripped-high states give the same values with and without this start.
.nodeset v(outg)=0 v(xgain.win_a)=0 v(xgain.win_b)=1.2 v(out)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vrd) v(vrg) i(vprobe) v(xinput.h)

* states 1 to 3: inp 300 mV above inn at codes 0, -63 and +63
* states 4 to 6: inp 300 mV below inn at the same codes
foreach state 1 2 3 4 5 6
  alterparam b0=0
  alterparam b1=0
  alterparam b2=0
  alterparam b3=0
  alterparam b4=0
  alterparam b5=0
  alterparam b6=0
  alterparam vin=0.6
  if $state > 3
    alterparam vin=0.0
  end
  if ($state = 2) | ($state = 5)
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
  end
  if ($state = 3) | ($state = 6)
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    alterparam b6=1
  end
  if $state = 1
    set name = high_code0
  end
  if $state = 2
    set name = high_minus63
  end
  if $state = 3
    set name = high_plus63
  end
  if $state = 4
    set name = low_code0
  end
  if $state = 5
    set name = low_minus63
  end
  if $state = 6
    set name = low_plus63
  end
  reset

  * tripped operating point
  op
  echo out_{$name}_v = $&v(out)
  echo h_{$name}_v = $&v(xinput.h)

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 10g
  let tv = -v(vrd) / v(vrg)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata floor_voltage_{$name}.dat tv_re tv_im

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 10g
  let ti = -(i(vprobe) + 1) / i(vprobe)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata floor_current_{$name}.dat ti_re ti_im
end
.endc
.end
