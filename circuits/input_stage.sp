* input_stage: asymmetric PMOS pair on the folded low-voltage mirror
.subckt input_stage vdd vss inp inn vbn vbp vcg v1 vrd vrg ia ib

* low-voltage mirror
xm1 v1 vrg vdd vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion for headroom at slow_cold
xm2 d2 vrg vdd vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ copy of M1
xmlim ia inn d2 d2 sg13_lv_pmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u $ twice M3, holds d2 near v1 and bounds ia

* asymmetric pair, one n-well on v1
xm3 d3 inp v1 v1 sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ follower, 12 um2 for 0.9 mV sigma
xm4 ib inn v1 v1 sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ partner, same as M3

* fold
xm5 d3 vbn vss vss sg13_lv_nmos w=4.25u l=4u as=1.445p ad=1.445p ps=9.18u pd=9.18u $ I5, sets I3 near 2.5 uA with Ib
xmcg vrd vcg d3 vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, closes the mirror loop
xmb vrd vbp vdd vdd sg13_lv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ Ib, 2.5 times the vbp diode

* floor reference, a replica of M1 at about 3.7 times its balance density
xmrep y y vdd vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ replica of M1
xmsy y vbn vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 uA into the replica
xmnd x x y vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ level shift for the sensor's VGS
xmsx x vbp vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5 uA into the level shift

* regulated floor on vr
* The sensor only drives a gate, so it can sit well below vr at balance and
* leave the loop unloaded. The clamp supplies vr when the sensor pulls h down.
xmfl h x vrd vss sg13_lv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ sensor, small to load vr lightly
xmlh h vbp vdd vdd sg13_lv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 0.15 uA, the sensor's threshold
xmpc vrd h vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ clamp, wide for the tripped current
xmcc vdd h vdd vdd sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate capacitor, damps the clamp loop
.ends input_stage
