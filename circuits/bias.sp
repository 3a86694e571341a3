* bias: gate lines from the 2 uA bench reference
.subckt bias vdd vss ibias vbn vbp vcg

* NMOS reference diode
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching with the sinks
xrf ibias vbn vss rhigh w=0.5u l=4u $ about 10 kohm, filters vbn

* vbp line, 1 uA into a PMOS diode that Ib copies at 2.5x
xmsp vbp ibias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the reference
xmdp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vbp diode

* vcg line, a replica of the fold device on a weak-inversion diode that sets d3
xmsc vcg vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA from vbp
xmcr vcg vcg srep vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of Mcg at the same density
xmsr srep srep vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, keeps d3 low but above VDSAT5
.ends bias
