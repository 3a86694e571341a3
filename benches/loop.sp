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
iref vdd ibias 2u
rref vdd ibias 100meg
vinp inp_drive 0 0.3
vinn inn_drive 0 0.3
rinp inp_drive inp 1k
rinn inn_drive inn 1k

* code zero with the half unit on
* Hysteresis is off so that the loads have a single operating point at the
* trip. With it on, .op can settle on the latch's unstable middle state.
vcode_low code_low 0 0
vcode_high code_high 0 {vdd}
xbuf0 trim0 code_low vdd 0 sg13g2_buf_1
xbuf1 trim1 code_low vdd 0 sg13g2_buf_1
xbuf2 trim2 code_low vdd 0 sg13g2_buf_1
xbuf3 trim3 code_low vdd 0 sg13g2_buf_1
xbuf4 trim4 code_low vdd 0 sg13g2_buf_1
xbuf5 trim5 code_low vdd 0 sg13g2_buf_1
xbuf6 trim6 code_low vdd 0 sg13g2_buf_1
xbufh half code_high vdd 0 sg13g2_buf_1
xbufy hyst_en code_low vdd 0 sg13g2_buf_1

* gorse_trip with the input stage placed on its own
xbias vdd 0 ibias vbn vbp vcg bias
xinput vdd 0 inp inn vbn vbp vcg v1 vrd vrg ia ib input_stage
xdac vdd 0 vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia trim_dac
xgain vdd 0 ia ib vbn hyst_en outg gain_stage
xout vdd 0 outg out outbuf
xload load out vdd 0 sg13g2_buf_1

* Both injections go in at vrd and the voltage probe lifts vrg, so the
* return ratios are read as -v(vrd)/v(vrg) and from i(vprobe).
vprobe vrg vrd dc 0 ac 0
iprobe 0 vrd dc 0 ac 0

* wire loads of core and gorse_trip, vr's on the fold side
xwire_vr vrd 0 cparasitic c=5f
xwire_v1 v1 0 cparasitic c=8f
xwell v1 0 cparasitic c=40f
xwire_ia ia 0 cparasitic c=10f
xwire_ib ib 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=20f
xwire_vbp vbp 0 cparasitic c=10f
xwire_vcg vcg 0 cparasitic c=10f
xwire_outg outg 0 cparasitic c=5f
xwire_out out 0 cparasitic c=10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(vrd) v(vrg) i(vprobe)

* balance point, with the loop closed through vprobe
dc vinp 0.25 0.35 0.1m
let level = mean(v(vdd)) / 2
meas dc trip when v(out)=$&level cross=1
let balance = 1000 * (trip - 0.3)
echo "balance_mv = $&balance"
alter vinp dc = $&trip

* voltage injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 10g
let tv = -v(vrd) / v(vrg)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_voltage.dat tv_re tv_im

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 10g
let ti = -(i(vprobe) + 1) / i(vprobe)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_current.dat ti_re ti_im
.endc
.end
