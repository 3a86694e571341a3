* outbuf: output inverter

.subckt outbuf vdd vss outg out

xinv_n out outg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one buf_1 input plus 10 fF in well under 1 ns
xinv_p out outg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for even edges

xcw_out out vss cparasitic c=10f

.ends outbuf
