* input_stage
.subckt input_stage vdd vss inp inn vbn vbp vcg v1 vrd vrg ia ib
xm1 v1 vrg vdd vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 d2 vrg vdd vdd sg13_lv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmlim ia inn d2 d2 sg13_lv_pmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm3 d3 inp v1 v1 sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm4 ib inn v1 v1 sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm5 d3 vbn vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmcg vrd vcg d3 vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb vrd vbp vdd vdd sg13_lv_pmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmrep y y vdd vdd sg13_lv_pmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmsx x vbp vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnd x x y vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsy y vbn vss vss sg13_lv_nmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmfl vdd x vrd vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends input_stage
