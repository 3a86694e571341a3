* trim_dac: 6-bit plus sign current source, steered to ia or v1
.subckt trim_dac vdd vss vbn vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia

* unit reference
* One reference unit shared by 51 source fingers gives a unit of 1/51 uA. I3 is
* 4 - 1.5 reference units, so full scale with the half unit (63.5 units) is
* 0.498 of I3 by construction, whatever the process and temperature.
xmuf ufeed vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one reference unit
xmuc ug vcg ufeed vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ cascode, holds ufeed near vbn as in the fold
xmud ug ug vdd vdd sg13_lv_pmos w=51u l=4u ng=51 as=9.84p ad=9.84p ps=71.68u pd=71.68u $ unit diode, 51 source fingers

* binary sources, always on, steered to sum or dumped to vss
* The sources are PMOS because a weak-inversion NMOS diode at ff and 125 C sits
* below its own saturation voltage, so its saturated copies carry more than it.
* An off switch has its gate at vdd and both ends below 1 V.
xmsrc0 bit0 ug vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit
xmon0 sum trim0_b bit0 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrowest, little leakage onto sum hot, and still passes bit 5 with its gate at ground
xmdump0 vss trim0 bit0 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv0_p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsrc1 bit1 ug vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two units
xmon1 sum trim1_b bit1 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xmdump1 vss trim1 bit1 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv1_p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsrc2 bit2 ug vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units
xmon2 sum trim2_b bit2 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xmdump2 vss trim2 bit2 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv2_p trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsrc3 bit3 ug vdd vdd sg13_lv_pmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ eight units
xmon3 sum trim3_b bit3 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xmdump3 vss trim3 bit3 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminv3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsrc4 bit4 ug vdd vdd sg13_lv_pmos w=16u l=4u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u $ sixteen units
xmon4 sum trim4_b bit4 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xmdump4 vss trim4 bit4 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminv4_n trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

xmsrc5 bit5 ug vdd vdd sg13_lv_pmos w=32u l=4u ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u $ 32 units
xmon5 sum trim5_b bit5 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xmdump5 vss trim5 bit5 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminv5_n trim5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv5_p trim5_b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

* half unit, two unit fingers in series
xmhalf1 half_mid ug vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit finger
xmhalf2 bit_half ug half_mid vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit finger, shares the n-well at vdd
xmon_half sum half_b bit_half vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xmdump_half vss half bit_half vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmon0
xminvh_n half_b half vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminvh_p half_b half vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size

* sign steering
* Sourcing into ia raises the trip and sourcing into v1 lowers it. Transmission
* gates are used because ia sits too low for a PMOS switch at slow_cold and v1
* too high for an NMOS one.
xmsteer_ia_n ia trim6 sum vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sign 1 raises the trip, narrow for little leakage onto sum
xmsteer_ia_p ia sign_b sum vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sign 1 raises the trip
xmsteer_v1_n v1 sign_b sum vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sign 0 lowers it
xmsteer_v1_p v1 trim6 sum vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sign 0 lowers it
xminv_n sign_b trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum size
xminv_p sign_b trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static, minimum size
.ends trim_dac
