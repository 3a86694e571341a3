* gorse_trip

.subckt gorse_trip vdd vss ibias inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 half hyst_en out
xbias vdd vss ibias vbn vbp vcg bias
xcore vdd vss inp inn vbn vbp vcg trim0 trim1 trim2 trim3 trim4 trim5 trim6 half v1 ia ib core
xgain vdd vss ia ib vbn hyst_en outg gain_stage
xout vdd vss outg out outbuf

* The kit's extraction gives no n-well capacitance, so the pair's well on v1
* carries its estimate here, outside the core, in both netlists.
xwell v1 vss cparasitic c=40f

* wire loads
xwire_ia ia vss cparasitic c=10f
xwire_ib ib vss cparasitic c=10f
xwire_vbn vbn vss cparasitic c=20f
xwire_vbp vbp vss cparasitic c=10f
xwire_vcg vcg vss cparasitic c=10f
xwire_outg outg vss cparasitic c=5f
xwire_out out vss cparasitic c=10f
.ends gorse_trip
