* loop: gain and phase margin of the mirror loop, opened between vrd and vrg at balance
.include circuits/bias.sp
.include circuits/input_stage.sp
.include circuits/trim_dac.sp
.include circuits/gain_stage.sp
.include circuits/outbuf.sp

* supply, reference and inputs as in the harness
vsupply vsup 0 {vdd}
rsupply vsup vdd 2
xdecouple vdd 0 cparasitic c=20p

* The gain stage and the output sit at their switching point here, where their
* supply current follows the decision with enormous gain. Through a shared 2
* ohm that current moves vdd, which is M1's source, and at full-scale codes
* it reaches the mirror loop beside vrg (input_stage-loop-full-scale-codes
* note). They get a supply of their own, with the same impedance, so the
* bench reads the mirror loop alone.
vsupply_decision vsup_decision 0 {vdd}
rsupply_decision vsup_decision vdd_decision 2
xdecouple_decision vdd_decision 0 cparasitic c=20p
iref vdd ibias 2u
rref vdd ibias 100meg
vinp inp_drive 0 0.3
vinn inn_drive 0 0.3
rinp inp_drive inp 1k
rinn inn_drive inn 1k

* code bits as logic levels, half unit on as the search leaves it
* Hysteresis is off so that the loads have a single operating point at the
* trip. With it on, .op can settle on the latch's unstable middle state.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0
xbuf0 trim0 code0 vdd 0 sg13g2_buf_1
xbuf1 trim1 code1 vdd 0 sg13g2_buf_1
xbuf2 trim2 code2 vdd 0 sg13g2_buf_1
xbuf3 trim3 code3 vdd 0 sg13g2_buf_1
xbuf4 trim4 code4 vdd 0 sg13g2_buf_1
xbuf5 trim5 code5 vdd 0 sg13g2_buf_1
xbuf6 trim6 code6 vdd 0 sg13g2_buf_1
xbufh half code_high vdd 0 sg13g2_buf_1
xbufy hyst_en code_low vdd_decision 0 sg13g2_buf_1

* gorse_trip with the input stage placed on its own
xbias vdd 0 ibias vbn vbp vcg bias
xinput vdd 0 inp inn vbn vbp vcg v1 vrd vrg ia ib input_stage
xdac vdd 0 vbn vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia trim_dac
xgain vdd_decision 0 ia ib vbn hyst_en outg gain_stage
xout vdd_decision 0 outg out outbuf
xload load out vdd_decision 0 sg13g2_buf_1

* The sweep's first point, inp 250 mV below inn, has out low. Started there,
* it converges at slow_mos_fast_passives too, where gmin and source stepping
* both failed (loop-operating-point note). Hysteresis is off, so the state
* at that point is the only one and the figures do not move.
.nodeset v(outg)=0 v(out)=0

* Both injections go in at vrd and the voltage probe lifts vrg, so the
* return ratios are read as -v(vrd)/v(vrg) and from i(vprobe).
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd_decision) v(vrd) v(vrg) i(vprobe)

* code zero, then -63 and +63 as sign and magnitude bits
foreach code 0 -63 63
  if $code = -63
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
  end
  if $code = 63
    alterparam b6=1
  end
  if $code = 0
    set name = code0
  end
  if $code = -63
    set name = minus63
  end
  if $code = 63
    set name = plus63
  end
  reset

  * balance point, with the loop closed through vprobe
  alter vprobe acmag = 0
  alter iprobe acmag = 0
  dc vinp 0.05 0.55 0.1m
  let level = mean(v(vdd_decision)) / 2
  meas dc trip when v(out)=$&level cross=1
  let balance = 1000 * (trip - 0.3)
  echo balance_{$name}_mv = $&balance
  alter vinp dc = $&trip

  * voltage injection
  alter vprobe acmag = 1
  ac dec 20 1 10g
  let tv = -v(vrd) / v(vrg)
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata loop_voltage_{$name}.dat tv_re tv_im

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 10g
  let ti = -(i(vprobe) + 1) / i(vprobe)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_current_{$name}.dat ti_re ti_im
end
.endc
.end
