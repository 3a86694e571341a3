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

* unit diode, four units wide
xmdiode unit_gate unit_gate vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit near 21 nA, full scale 0.53 of I4

* binary sinks, always on, steered to sum or dumped to vdd
* An off NMOS leaks about half a unit per um at ff and 125 C, so no sink is
* ever switched off. Each bit's current is steered instead, and the off
* switch sees a negative gate-source voltage.
xmsink0 bit0 unit_gate vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
xmon0 sum trim0 bit0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, leaks under 0.1 nA off
xmdump0 vdd trim0_b bit0 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon0
xminv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv0_p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsink1 bit1 unit_gate vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units
xmon1 sum trim1 bit1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, leaks under 0.1 nA off
xmdump1 vdd trim1_b bit1 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon1
xminv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv1_p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsink2 bit2 unit_gate vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four units
xmon2 sum trim2 bit2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, leaks under 0.1 nA off
xmdump2 vdd trim2_b bit2 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon2
xminv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv2_p trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsink3 bit3 unit_gate vss vss sg13_lv_nmos w=8u l=4u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ eight units
xmon3 sum trim3 bit3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, leaks under 0.1 nA off
xmdump3 vdd trim3_b bit3 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon3
xminv3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsink4 bit4 unit_gate vss vss sg13_lv_nmos w=16u l=4u ng=16 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sixteen units
xmon4 sum trim4 bit4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, leaks under 0.1 nA off
xmdump4 vdd trim4_b bit4 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon4
xminv4_n trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsink5 bit5 unit_gate vss vss sg13_lv_nmos w=32u l=4u ng=32 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 32 units
xmon5 sum trim5 bit5 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow, leaks under 0.1 nA off
xmdump5 vdd trim5_b bit5 vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon5
xminv5_n trim5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv5_p trim5_b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

* half unit
xmsink_half bit_half unit_gate vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ double length for half a unit
xmon_half sum half bit_half vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon0
xmdump_half vdd half_b bit_half vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmon0
xminvh_n half_b half vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminvh_p half_b half vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

* sign steering
* The off switch has its gate at 0 V and both ends well above ground, so it
* sees a negative gate-source voltage and leaks far less than an off sink.
xmsteer_v1 v1 trim6 sum vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sign 1 raises the trip
xmsteer_ia ia sign_b sum vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sign 0 lowers it
xminv_n sign_b trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv_p sign_b trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size
.ends trim_dac
