.subckt adc_core vdd vss inp inn iref clk ring0 cal bypass_n en0 en1 en2 en3
+ t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 cco1_out cco2_out

xbias vdd vss iref icco1 icco2 igmn idac igmp bias
xgm vdd vss igmp igmn inp inn cal cco1_in cco2_in gm
xcco1 vdd vss icco1 cco1_in t1_0 t1_1 t1_2 t1_3 t1_4 bypass_n cco1_out cco1
xcco2 vdd vss icco2 cco2_in t2_0 t2_1 t2_2 t2_3 t2_4 bypass_n cco2_out cco2
xdac vdd vss idac en0 en1 en2 en3 cpl bypass_n cco1_in cco2_in dac
xdetect vdd vss ring0 clk cal cpl detector

* wire loads
* signal summing nodes run between gm, dac and cco, about 150 um each
cw_cco1_in cco1_in vss 25f
cw_cco2_in cco2_in vss 25f
cw_icco1 icco1 vss 15f
cw_icco2 icco2 vss 15f
cw_igmn igmn vss 15f
cw_igmp igmp vss 15f
cw_idac idac vss 15f

* cco outputs, each with the logic's clock pins and about 200 um of route
cw_cco1_out cco1_out vss 30f
cw_cco2_out cco2_out vss 35f

* control lines from the logic
cw_ring0 ring0 vss 10f
cw_cpl cpl vss 10f
cw_cal cal vss 15f
cw_bypass bypass_n vss 30f
cw_en0 en0 vss 8f
cw_en1 en1 vss 8f
cw_en2 en2 vss 8f
cw_en3 en3 vss 8f
cw_t1_0 t1_0 vss 5f
cw_t1_1 t1_1 vss 5f
cw_t1_2 t1_2 vss 5f
cw_t1_3 t1_3 vss 5f
cw_t1_4 t1_4 vss 5f
cw_t2_0 t2_0 vss 5f
cw_t2_1 t2_1 vss 5f
cw_t2_2 t2_2 vss 5f
cw_t2_3 t2_3 vss 5f
cw_t2_4 t2_4 vss 5f
.ends adc_core
