* trim_dac: 6-bit plus sign steered current sink with half unit

.subckt trim_dac vdd vss vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia

* reference from vbn
xmref1 mirror vbn stack1 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode copy, 6 in series sink 2 uA / 6
xmref2 stack1 vbn stack2 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode copy, 6 in series sink 2 uA / 6
xmref3 stack2 vbn stack3 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode copy, 6 in series sink 2 uA / 6
xmref4 stack3 vbn stack4 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode copy, 6 in series sink 2 uA / 6
xmref5 stack4 vbn stack5 vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode copy, 6 in series sink 2 uA / 6
xmref6 stack5 vbn vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; bias diode copy, 6 in series sink 2 uA / 6
xmmirror_in mirror mirror vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long to cut the mirror's drain sensitivity
xmmirror_out vcas mirror vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long to cut the mirror's drain sensitivity

* unit diode and cascode replica, 17 units
xmreplica1 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica2 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica3 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica4 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica5 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica6 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica7 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica8 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica9 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica10 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica11 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica12 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica13 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica14 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica15 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica16 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmreplica17 vcas vcas unit_gate vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit cascode
xmdiode1 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode2 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode3 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode4 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode5 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode6 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode7 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode8 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode9 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode10 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode11 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode12 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode13 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode14 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode15 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode16 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink
xmdiode17 unit_gate unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as a unit sink

* bit 0
xmsink0_1 foot0 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmcascode0_1 tap0 vcas foot0 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode

* bit 1
xmsink1_1 foot1 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink1_2 foot1 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmcascode1_1 tap1 vcas foot1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode1_2 tap1 vcas foot1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode

* bit 2
xmsink2_1 foot2 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink2_2 foot2 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink2_3 foot2 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink2_4 foot2 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmcascode2_1 tap2 vcas foot2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode2_2 tap2 vcas foot2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode2_3 tap2 vcas foot2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode2_4 tap2 vcas foot2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode

* bit 3
xmsink3_1 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_2 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_3 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_4 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_5 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_6 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_7 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink3_8 foot3 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmcascode3_1 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_2 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_3 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_4 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_5 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_6 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_7 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode3_8 tap3 vcas foot3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode

* bit 4
xmsink4_1 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_2 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_3 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_4 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_5 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_6 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_7 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_8 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_9 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_10 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_11 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_12 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_13 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_14 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_15 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink4_16 foot4 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmcascode4_1 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_2 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_3 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_4 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_5 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_6 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_7 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_8 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_9 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_10 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_11 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_12 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_13 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_14 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_15 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode4_16 tap4 vcas foot4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode

* bit 5
xmsink5_1 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_2 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_3 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_4 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_5 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_6 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_7 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_8 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_9 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_10 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_11 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_12 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_13 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_14 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_15 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_16 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_17 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_18 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_19 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_20 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_21 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_22 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_23 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_24 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_25 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_26 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_27 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_28 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_29 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_30 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_31 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmsink5_32 foot5 unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink, long for matching
xmcascode5_1 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_2 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_3 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_4 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_5 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_6 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_7 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_8 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_9 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_10 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_11 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_12 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_13 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_14 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_15 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_16 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_17 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_18 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_19 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_20 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_21 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_22 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_23 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_24 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_25 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_26 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_27 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_28 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_29 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_30 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_31 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode
xmcascode5_32 tap5 vcas foot5 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode

* half unit
* One unit is split by two cascodes and the second half always goes to vdd.
xmsink_half foot_half unit_gate vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit sink
xmcascode_half tap_half vcas foot_half vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode, takes half
xmcascode_spill spill vcas foot_half vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit cascode, takes the other half
xmdump_spill vdd vdd spill vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as a dump switch, so both halves see alike drains

* steering to sum or dump
xmsum_trim0 sum trim0 tap0 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_trim0 vdd trim0_b tap0 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side
xmsum_trim1 sum trim1 tap1 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_trim1 vdd trim1_b tap1 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side
xmsum_trim2 sum trim2 tap2 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_trim2 vdd trim2_b tap2 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side
xmsum_trim3 sum trim3 tap3 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_trim3 vdd trim3_b tap3 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side
xmsum_trim4 sum trim4 tap4 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_trim4 vdd trim4_b tap4 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side
xmsum_trim5 sum trim5 tap5 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_trim5 vdd trim5_b tap5 vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side
xmsum_half sum half tap_half vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, drop is negligible at 0.63 uA
xmdump_half vdd half_b tap_half vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch, same as the sum side

* sign
xmsign_v1 v1 trim6 sum vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; saturates when v1 is near vdd
xmsign_ia ia trim6_b sum vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the v1 side

* complements
xminv_trim0_p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_trim1_p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_trim2_p trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_trim3_p trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_trim4_p trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim4_n trim4_b trim4 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_trim5_p trim5_b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim5_n trim5_b trim5 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_half_p half_b half vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_half_n half_b half vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage
xminv_trim6_p trim6_b trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static, long for low leakage
xminv_trim6_n trim6_b trim6 vss vss sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; static, long for low leakage

* wire loads
xcw_mirror mirror vss cparasitic c=3f
xcw_vcas vcas vss cparasitic c=10f
xcw_unit_gate unit_gate vss cparasitic c=10f
xcw_sum sum vss cparasitic c=5f
xcw_tap0 tap0 vss cparasitic c=3f
xcw_tap1 tap1 vss cparasitic c=3f
xcw_tap2 tap2 vss cparasitic c=3f
xcw_tap3 tap3 vss cparasitic c=3f
xcw_tap4 tap4 vss cparasitic c=3f
xcw_tap5 tap5 vss cparasitic c=3f
xcw_tap_half tap_half vss cparasitic c=3f
xcw_trim0_b trim0_b vss cparasitic c=2f
xcw_trim1_b trim1_b vss cparasitic c=2f
xcw_trim2_b trim2_b vss cparasitic c=2f
xcw_trim3_b trim3_b vss cparasitic c=2f
xcw_trim4_b trim4_b vss cparasitic c=2f
xcw_trim5_b trim5_b vss cparasitic c=2f
xcw_half_b half_b vss cparasitic c=2f
xcw_trim6_b trim6_b vss cparasitic c=2f

.ends trim_dac
