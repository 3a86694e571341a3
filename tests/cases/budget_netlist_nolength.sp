* budget test netlist with a device that has no length
.subckt top a vss
xn1 a a vss vss sg13_lv_nmos w=1u
.ends top
