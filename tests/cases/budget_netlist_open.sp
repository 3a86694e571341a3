* budget test netlist that never closes its subcircuit
.subckt broken a vss
xn1 a a vss vss sg13_lv_nmos w=1u l=1u
