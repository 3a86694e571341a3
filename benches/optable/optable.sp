* optable: balance operating point, trim step and floor current of gorse_trip at one corner
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2

.include circuits/bias.sp
.include circuits/core.sp
.include circuits/gain_stage.sp
.include circuits/outbuf.sp
.include circuits/gorse_trip.sp
.include benches/lib/harness.sp

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 bhalf=0

vsupply vsup 0 {vdd}
vinn inn_drive 0 0.3
vinp inp_drive 0 0.3

* code bits as logic levels, hysteresis off as during a search
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vcode6 code6 0 {b6*vdd}
vcodeh code_half 0 {bhalf*vdd}
vhyst code_hyst 0 0

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
save v(out) v(vsup) v(xdut.vbn)

* states 1 to 5: code 0, +8 and -8 with the half unit off, then +63 and -63
* with it on. Each trip is a coarse sweep and then a 5 uV sweep around it.
foreach state 1 2 3 4 5
  alterparam b0=0
  alterparam b1=0
  alterparam b2=0
  alterparam b3=0
  alterparam b4=0
  alterparam b5=0
  alterparam b6=0
  alterparam bhalf=0
  if $state = 1
    set name = code0
  end
  if $state = 2
    alterparam b3=1
    alterparam b6=1
    set name = plus8
  end
  if $state = 3
    alterparam b3=1
    set name = minus8
  end
  if $state > 3
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
    alterparam bhalf=1
  end
  if $state = 4
    alterparam b6=1
    set name = plus63
  end
  if $state = 5
    set name = minus63
  end
  reset

  dc vinp 0.15 0.45 0.5m
  let threshold = 0.5 * v(vsup)[0]
  set threshold = "$&threshold"
  let coarse = 0
  meas dc coarse when v(out)=$threshold rise=1
  if coarse < 0.1501
    echo optable: error: out never rises in the coarse sweep at $name
    quit 1
  end
  let from = coarse - 0.001
  let to = coarse + 0.001
  set from = "$&from"
  set to = "$&to"
  dc vinp $from $to 5u
  let trip = 0
  meas dc trip when v(out)=$threshold rise=1
  if trip < $from
    echo optable: error: no trip in the fine sweep at $name
    quit 1
  end
  echo trip_{$name}_v = $&trip

  * balance operating point at this code
  alter vinp dc = $&trip
  op
  let clamp = @n.xdut.xcore.xinput.xmfi.nsg13_lv_nmos[ids]
  let fold = @n.xdut.xcore.xinput.xmcg.nsg13_lv_nmos[ids]
  echo clamp_{$name}_a = $&clamp
  echo fold_{$name}_a = $&fold
  if $state = 1
    let i3 = @n.xdut.xcore.xinput.xm3.nsg13_lv_pmos[ids]
    let i4 = @n.xdut.xcore.xinput.xm4.nsg13_lv_pmos[ids]
    let gm4 = @n.xdut.xcore.xinput.xm4.nsg13_lv_pmos[gm]
    let unit = @n.xdut.xcore.xdac.xmsrc0.nsg13_lv_pmos[ids]
    let half = @n.xdut.xcore.xdac.xmhalf2.nsg13_lv_pmos[ids]
    let margin5 = @n.xdut.xcore.xinput.xm5.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xm5.nsg13_lv_nmos[vdss]
    let marginb = @n.xdut.xcore.xinput.xmb.nsg13_lv_pmos[vds] - @n.xdut.xcore.xinput.xmb.nsg13_lv_pmos[vdss]
    let margincg = @n.xdut.xcore.xinput.xmcg.nsg13_lv_nmos[vds] - @n.xdut.xcore.xinput.xmcg.nsg13_lv_nmos[vdss]
    let d3 = @n.xdut.xcore.xinput.xm5.nsg13_lv_nmos[vds]
    echo i3_a = $&i3
    echo i4_a = $&i4
    echo gm4_s = $&gm4
    echo unit_a = $&unit
    echo half_a = $&half
    echo margin_m5_v = $&margin5
    echo margin_ib_v = $&marginb
    echo margin_mcg_v = $&margincg
    echo d3_v = $&d3
    echo vbn_v = $&v(xdut.vbn)
  end
end
quit 0
.endc

.end
