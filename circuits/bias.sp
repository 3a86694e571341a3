* bias
.subckt bias vdd vss ibias vbn vbp vcg
* NMOS reference diode
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vbn line filter, about 10 kohm
xrf ibias vbn vss rhigh w=0.5u l=4u
* vbp line, 1 uA into a PMOS diode that Ib copies at 2.5x
xmsp vbp ibias vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vcg line, replica of the fold device on a weak-inversion diode that sets d3
xmsc vcg vbp vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcr vcg vcg srep vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsr srep srep vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bias
