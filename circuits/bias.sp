* bias: gate lines from the 2 uA bench reference
.subckt bias vdd vss ibias vbn vbp vcg

* reference stack, a replica of the fold stack
* The reference current runs through Mcg's units and then the reference diode,
* so vcg and vbn come straight from it. Mcg's units over the reference units,
* both at their own densities, put d3 at vbn, so M5 copies the reference diode
* at the diode's own drain voltage. No line here depends on another derived
* line, which leaves the block no state without current.
xmcr ibias ibias ref vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ replica of Mcg, four units at 0.5 uA
xmref ref ref vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ two 1 um by 4 um units at 1 uA, the unit every vbn device copies
xrf ref vbn vss rhigh w=0.5u l=4u $ about 10 kohm, filters vbn
xrc ibias vcg vss rhigh w=0.5u l=4u $ about 10 kohm, filters vcg

* vbp line
* Every vbn copy whose drain swings is cascoded from vcg, so its drain sits at
* vbn like the reference diode's. At 1 uA a unit the 4 um NMOS follows its
* drain voltage strongly, and the error would change with temperature.
xmsp psink vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one reference unit
xmcp vbp vcg psink vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ cascode, two fold-device units at 0.5 uA
xmdp vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ four units at 0.25 uA, low saturation voltage for Ib at fast_hot

* wire loads
xwire_ref ref vss cparasitic c=1f
xwire_psink psink vss cparasitic c=1f
.ends bias
