* input_stage: asymmetric PMOS pair on the folded low-voltage mirror
.subckt input_stage vdd vss inp inn vbn vbp vcg v1 vrd vrg ia ib

* low-voltage mirror
xm1 v1 vrg vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ weak inversion for headroom at slow_cold
xm2 d2 vrg vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ copy of M1
xmlim ia inn d2 d2 sg13_lv_pmos w=24u l=1u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u $ twice M3 in four 6 um units as drawn, holds d2 near v1

* asymmetric pair, one n-well on v1
xm3 d3 inp v1 v1 sg13_lv_pmos w=12u l=1u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u $ follower, 12 um2 for 0.9 mV sigma, four 3 um units as drawn
xm4 ib inn v1 v1 sg13_lv_pmos w=12u l=1u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u $ partner, same as M3

* fold, I3 = I5 - Ib = 4 - 1.5 uA
xm5 d3 vbn vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four reference units, drain held near vbn by the vcg replica
xmcg vrd vcg d3 vss sg13_lv_nmos w=3u l=1u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u $ common gate, three units at 0.5 uA as in the replica
xmb vrd vbp vdd vdd sg13_lv_pmos w=6u l=4u ng=6 as=1.44p ad=1.14p ps=10.88u pd=8.28u $ Ib, six vbp units, small against I5 so I3 is no small difference

* The mirror loop loses half its v1 pole when the input is tripped low and M4
* is off. A gate capacitor on vr lowers the crossover so that state keeps its margin.
xmcv vss vrd vss vss sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ inverted at every corner, vr is above 0.5 V

* floor on vr
* One finger of M1 is compared with one reference unit, which bounds M1 and M2
* near ten units, twice their balance current. Below the bound h sits near
* ground and the follower sees a negative gate-source voltage.
xmfs h vrg vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one of M1's ten fingers
xmfk hsink vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one reference unit
xmfkc h vcg hsink vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ cascode, holds the unit's drain near vbn while h is near 1 V
xmfi vdd h vrd vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ follower into vr, wide so h stays below vdd at slow_cold despite body effect
xmfc vss h vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate capacitor, dominant pole of the floor loop
.ends input_stage
