* bias: gate lines from the 2 uA bench reference
.subckt bias vdd vss ibias vbn vbp vcg

* NMOS reference diode, two 1 um by 4 um units at 1 uA each
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ unit density that every vbn device copies
xrf ibias vbn vss rhigh w=0.5u l=4u $ about 10 kohm, filters vbn

* vbp line, one reference unit into four PMOS units
* The cascode holds the sink's drain at the reference diode's voltage, because
* a 4 um NMOS at this density moves 10 to 13% over 0.5 V of drain voltage.
xmsp psink vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA
xmcp vbp vcg psink vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ cascode at the fold device's density
xmdp vbp vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ vbp diode, 0.25 uA a unit

* vcg line, a replica of the fold stack: Mcg's density over a reference unit
* d3 then sits at vbn, so M5 copies the reference diode at its own drain voltage.
xmsc vcg vbp vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ 1 uA from vbp
xmcr vcg vcg srep vss sg13_lv_nmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ replica of Mcg, 0.5 uA a unit
xmsr srep srep vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reference unit at 1 uA, sets srep at vbn

* wire loads
xwire_psink psink vss cparasitic c=1f
xwire_srep srep vss cparasitic c=1f
.ends bias
