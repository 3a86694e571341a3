* budget test netlist: a top with one leaf used twice and a kit device
.subckt leaf a b vss
xn1 a b vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ comment
xcap a vss cparasitic c=5f
.ends leaf

.subckt top a b c vdd vss
xleft a b vss leaf
xright b c vss leaf
xp c a vdd vdd sg13_lv_pmos w=12u l=1u
+ as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends top
