* gain_stage: ratioed loads on ia and ib with switched hysteresis slices, rail-to-rail output outg

.subckt gain_stage vdd vss ia ib vbn hyst_en outg

* Loads on one gate line
* g joins the winning node, so that node's load is a diode and the other
* node's load mirrors it. The decision is where the two nodes meet, with every
* load at the same gate and drain voltage, so the trip is a finger ratio.
* Every finger is 0.15 um by 4 um.
xload_a ia g vss vss sg13_lv_nmos w=6.3u l=4u ng=42 as=2.142p ad=2.142p ps=13.28u pd=13.28u $ 42 fingers, twice xload_b
xload_b ib g vss vss sg13_lv_nmos w=3.15u l=4u ng=21 as=1.071p ad=1.071p ps=6.98u pd=6.98u $ 21 fingers, about 3.5 uA per square at the trip

* Hysteresis slices
* A slice conducts while the other node wins, and both conduct with
* hysteresis off. xslice_b is 0.175 um wide instead of 0.15 um, which puts the
* hysteresis-on midpoint on the hysteresis-off trip.
xslice_a ia g slice_source_a vss sg13_lv_nmos w=0.3u l=4u ng=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 fingers, 1/21 of xload_a
xslice_b ib g slice_source_b vss sg13_lv_nmos w=0.175u l=4u ng=1 as=0.06p ad=0.06p ps=1.03u pd=1.03u $ about 1/18 of xload_b
xswitch_a slice_source_a win_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drop under 1 mV
xswitch_a_off slice_source_a hyst_off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_b slice_source_b win_a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_b_off slice_source_b hyst_off vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Gate line switches
xselect_an g win_a ia vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long for a lower threshold, so it passes 0.55 V at slow_cold
xselect_ap g win_b ia vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_a_off g hyst_off ia vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds g on ia with hysteresis off
xselect_bn select_b win_b ib vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xselect_bp select_b win_a ib vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselect_b_on g hyst_en select_b vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens the ib side with hysteresis off
xselect_b_hold select_b hyst_off ib vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ ties select_b to ib with hysteresis off, so it never floats

* Output stage
xsense_a mirror ia vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_b outg ib vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches xsense_a
xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out outg mirror vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Side select
* A Schmitt trigger on outg moves g, so that g is on one node or the other in
* every dc solution (gain_stage-latch-dc-sweep note).
xschmitt_n1 win_b outg schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xschmitt_n2 schmitt_n outg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xschmitt_nf vdd win_b schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xschmitt_p1 win_b outg schmitt_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xschmitt_p2 schmitt_p outg vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xschmitt_pf vss win_b schmitt_p vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwin_n win_a win_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwin_p win_a win_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhyst_n hyst_off hyst_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhyst_p hyst_off hyst_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Select edges are slowed to a few ns so that g is handed from one node to
* the other without a spike.
xedge_an vss win_a vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 10 fF when win_a is high
xedge_ap vdd win_a vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 10 fF when win_a is low
xedge_bn vss win_b vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xedge_bp vdd win_b vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xcw_ia ia vss cparasitic c=5f
xcw_ib ib vss cparasitic c=5f
xcw_g g vss cparasitic c=5f
xcw_mirror mirror vss cparasitic c=3f
xcw_outg outg vss cparasitic c=5f
xcw_win_a win_a vss cparasitic c=3f
xcw_win_b win_b vss cparasitic c=3f
xcw_schmitt_n schmitt_n vss cparasitic c=1f
xcw_schmitt_p schmitt_p vss cparasitic c=1f

.ends gain_stage
