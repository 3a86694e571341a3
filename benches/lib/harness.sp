* gorse_trip with its supply, reference, input drive, code buffers and load

* supply through its source resistance, on-chip decoupling
rsupply vsup vdd 2
xdecouple vdd 0 cparasitic c=20p

* 2 uA bench reference with 100 Mohm of output resistance
iref vdd ibias 2u
rref vdd ibias 100meg

* inputs through 1 kohm
rinp inp_drive inp 1k
rinn inn_drive inn 1k

* code and hysteresis bits through standard cells
xbuf0 trim0 code0 vdd 0 sg13g2_buf_1
xbuf1 trim1 code1 vdd 0 sg13g2_buf_1
xbuf2 trim2 code2 vdd 0 sg13g2_buf_1
xbuf3 trim3 code3 vdd 0 sg13g2_buf_1
xbuf4 trim4 code4 vdd 0 sg13g2_buf_1
xbuf5 trim5 code5 vdd 0 sg13g2_buf_1
xbuf6 trim6 code6 vdd 0 sg13g2_buf_1
xbufh half code_half vdd 0 sg13g2_buf_1
xbufy hyst_en code_hyst vdd 0 sg13g2_buf_1

xdut vdd 0 ibias inp inn trim0 trim1 trim2 trim3 trim4 trim5 trim6 half hyst_en out gorse_trip

* out drives a standard-cell input
xload load out vdd 0 sg13g2_buf_1
