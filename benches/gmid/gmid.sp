* gmid: gate sweeps of sg13_lv_nmos and sg13_lv_pmos at |VDS| = 0.6 V, body at source
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

vg g 0 0

* NMOS at W = 1 um, then the bias diode
vdn_l013 dn_l013 0 0.6
vdn_l05 dn_l05 0 0.6
vdn_l1 dn_l1 0 0.6
vdn_l4 dn_l4 0 0.6
vdn_bias dn_bias 0 0.6
xn_l013 dn_l013 g 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_l05 dn_l05 g 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_l1 dn_l1 g 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_l4 dn_l4 g 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn_bias dn_bias g 0 0 sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS at W = 1 um, then the input pair device and the mirror M1
* The gate is grounded and source and body ride on g, so VSG follows the
* sweep with the drain held 0.6 V below the source.
vdp_l013 g dp_l013 0.6
vdp_l05 g dp_l05 0.6
vdp_l1 g dp_l1 0.6
vdp_l4 g dp_l4 0.6
vdp_pair g dp_pair 0.6
vdp_m1 g dp_m1 0.6
xp_l013 dp_l013 0 g g sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_l05 dp_l05 0 g g sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_l1 dp_l1 0 g g sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_l4 dp_l4 0 g g sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_pair dp_pair 0 g g sg13_lv_pmos w=12u l=1u ng=4 as=4.08p ad=4.08p ps=26.72u pd=26.72u
xp_m1 dp_m1 0 g g sg13_lv_pmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

.dc vg 0 {vdd} 1m

.control
set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set wr_singlescale
set wr_vecnames
save i(vdn_l013) i(vdn_l05) i(vdn_l1) i(vdn_l4) i(vdn_bias) i(vdp_l013) i(vdp_l05) i(vdp_l1) i(vdp_l4) i(vdp_pair) i(vdp_m1)
run
wrdata gmid.dat i(vdn_l013) i(vdn_l05) i(vdn_l1) i(vdn_l4) i(vdn_bias) i(vdp_l013) i(vdp_l05) i(vdp_l1) i(vdp_l4) i(vdp_pair) i(vdp_m1)
quit
.endc

.end
