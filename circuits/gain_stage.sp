* gain_stage: ratioed latch loads on ia and ib, rail-to-rail output outg

.subckt gain_stage vdd vss ia ib vbn hyst_en outg

* ib loads
xload_b ib ib vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode unit, long for headroom and lower gm/ID
xcross_b ib ia vss vss sg13_lv_nmos w=1.033u l=4u as=0.3512p ad=0.3512p ps=2.746u pd=2.746u $ fixed cross part, with the slice 6 to 16 mV over corners
xslice_b ib slice_b vss vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slice, 0.1 of the diode, narrowest width for speed

* ia loads, two copies of each ib device
xload_a1 ia ia vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the 2:1 diode
xload_a2 ia ia vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the 2:1 diode
xcross_a1 ia ib vss vss sg13_lv_nmos w=1.033u l=4u as=0.3512p ad=0.3512p ps=2.746u pd=2.746u $ copy of xcross_b
xcross_a2 ia ib vss vss sg13_lv_nmos w=1.033u l=4u as=0.3512p ad=0.3512p ps=2.746u pd=2.746u $ copy of xcross_b
xslice_a1 ia slice_a vss vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of xslice_b
xslice_a2 ia slice_a vss vss sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of xslice_b

* hyst_en complement
xinv_n hyst_en_b hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static pin, minimum size
xinv_p hyst_en_b hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ static pin, minimum size

* Slice gates go to the opposite node with hysteresis on and to their own drain with it off.
* Transmission gates are used because a winning node can sit above 0.7 V at slow_hot.
xcs_bn slice_b hyst_en ia vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xcs_bp slice_b hyst_en_b ia vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xds_bn slice_b hyst_en_b ib vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xds_bp slice_b hyst_en ib vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xcs_an slice_a hyst_en ib vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xcs_ap slice_a hyst_en_b ib vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xds_an slice_a hyst_en_b ia vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only
xds_ap slice_a hyst_en ia vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives a gate only

* output stage
xsense_a mirror ia vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter of the ia diode density, bounds static current
xsense_b outg ib vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xsense_a
xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ carries up to 2.5 uA with low VSG
xmirror_out outg mirror vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy

* wire loads
xcw_ia ia vss cparasitic c=5f
xcw_ib ib vss cparasitic c=5f
xcw_slice_a slice_a vss cparasitic c=2f
xcw_slice_b slice_b vss cparasitic c=2f
xcw_mirror mirror vss cparasitic c=3f
xcw_outg outg vss cparasitic c=5f

.ends gain_stage
