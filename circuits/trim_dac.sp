* trim_dac: 6-bit plus sign current sink, steered to v1 or ia
.subckt trim_dac vdd vss vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia

* reference, a quarter of the bias diode current
xmtap1 pref vbn tap1 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four copies of the bias diode in series give 0.5 uA
xmtap2 tap1 vbn tap2 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series copy
xmtap3 tap2 vbn tap3 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series copy
xmtap4 tap3 vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series copy

* 6:1 PMOS divider into the unit diode
xmpref1 pref pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six input units
xmpref2 pref pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input unit
xmpref3 pref pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input unit
xmpref4 pref pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input unit
xmpref5 pref pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input unit
xmpref6 pref pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input unit
xmpout unit_gate pref vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit out, about 83 nA

* unit diode, four units wide, with the switch the sinks see
xmdiode unit_gate unit_gate diode_foot vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit near 21 nA, full scale 0.53 of I4
xmdiode_switch diode_foot vdd vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ always on, copies the bit switches' drop

* binary sinks, switched at the source
* A source switch keeps its full gate drive at every corner, where a drain
* switch near v1 would starve at 1.08 V, and an off bit leaks through a stack.
xmsink0 sum unit_gate foot0 vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
xmswitch0 foot0 trim0 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for low leakage hot
xmsink1 sum unit_gate foot1 vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units
xmswitch1 foot1 trim1 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0
xmsink2 sum unit_gate foot2 vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four units
xmswitch2 foot2 trim2 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0
xmsink3 sum unit_gate foot3 vss sg13_lv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ eight units
xmswitch3 foot3 trim3 vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0
xmsink4 sum unit_gate foot4 vss sg13_lv_nmos w=16u l=4u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sixteen units
xmswitch4 foot4 trim4 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wider for 0.33 uA
xmsink5 sum unit_gate foot5 vss sg13_lv_nmos w=32u l=4u ng=32 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 32 units
xmswitch5 foot5 trim5 vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wider for 0.67 uA

* half unit
xmsink_half sum unit_gate foot_half vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ double length for half a unit
xmswitch_half foot_half half vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0

* sign steering
* The on switch runs as a cascode, so sum settles one VGS below vdd and
* the sinks stay saturated.
xmsteer_v1 v1 trim6 sum vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sign 1 raises the trip
xmsteer_ia ia sign_b sum vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sign 0 lowers it
xminv_n sign_b trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv_p sign_b trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

* wire loads
xwire_sum sum vss cparasitic c=5f
xwire_gate unit_gate vss cparasitic c=5f
.ends trim_dac
